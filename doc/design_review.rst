.. ---------------------------------------------------------------------------
.. design_review.rst   faults found in the plan and their cover
.. ---------------------------------------------------------------------------

=====================
gavlna design review
=====================

1 Findings
==========

The plan was reviewed by reading and hand calculation before any circuit
existed, and a second reading added cases C1 and C2. The table below holds
each failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With MT alone at -9 dBm, a3 of MT near -1.6 A/V3 cannot be cancelled
       by an ST that gives at most I/(6 (n UT)^3).
     - blocker
     - The budget starts from the swept a3 of MT, and the ST current follows
       I_ST >= 2 x 6 (n UT)^3 x abs(a3 of MT).
     - ``make sweeps`` (bench ``dc_sweep``), row ``mgtr_improvement``
   * - R2
     - gm2 products return through Ls at 2f and at the tone spacing, and the
       residual (2/3) a2^2 Zeff caps the improvement at 3 to 6 dB.
     - major
     - Series LC trap from the common source to vss at 1.83 GHz, Ls retuned.
     - Row ``mgtr_improvement``; the source impedance of ``input_match`` at f,
       2f and 20 MHz in ``design_notes.rst``; the residual that bench
       ``model`` prints
   * - R3
     - Fifth-order terms at 36 mV per tone put a cubic-only model more than
       3 dB from the two-tone run near the default code.
     - major
     - The model evaluates the swept I(V) at the test amplitude up to fifth
       order, and the default code is chosen on the transient.
     - Row ``model_agreement`` (0.22 dB at tt, signoff run 2026-12-23) and
       ``test_quintic_at_the_test_amplitude`` in ``tests/test_model.py``
   * - R4
     - A common-offset sweep ignores the Cc divider, so the model sees all of
       a3 of ST where the transistors see k^3 of it.
     - major
     - MT and ST are swept apart and combined as gn(MT) + k^n gn(ST), with k
       from an AC run.
     - ``dc_sweep`` and ``model.sp`` sweep MT and ST apart;
       ``test_divider_moves_the_cubic_term_by_k_cubed`` and row
       ``model_agreement``
   * - R5
     - With 2 pF of decap the vdd bond wire resonates near 3.5 GHz with kilohms,
       so MC's source has negative conductance and mu cannot see it.
     - major
     - Damped MOS decap of 300 pF on chip (``supply_decap``).
     - Rows ``quiet`` and ``stability`` at every corner
   * - R6
     - The S21 budget left out the load coil's loss, which costs 2.6 dB.
     - major
     - The budget carries Rp/(Rp + RT), the tap presents about 370 ohm and
       Ld is 15 nH.
     - Rows ``gain`` and ``function`` at ``ss_hot``
   * - R7
     - A planted SR-width slip moves the model's IIP3 by 3 dB, far inside the
       margin to -8 dBm, so the fault cannot fail its row.
     - major
     - The model-moving fault is chosen by computing its shift on a clean
       copy first (design notes, section 13). A code-leg slip moved the model
       only from 12.0 to 8.7 dBm, and the MT gate feed on vss moved it to
       -22.2 dBm with the 1.8 V cascode and to -22.1 dBm with the thick one.
     - Fault ``mt_feed_to_vss``, caught in the ``faults`` check on row
       ``mismatch_yield`` (signoff run 2026-12-23) and since on row
       ``model_iip3``, which reads the same model at every corner in one
       run each (-22.25 dBm at ff_cold, ``signoff sim`` of bench ``model``
       on a patched copy, 2026-12-24)
   * - R8
     - Start-up never exercised, code leg headroom, SR mismatch, the
       temperature law of weak-inversion a3, and MC drain to bulk at ff_cold.
     - minor
     - iref ramps with vdd, PMOS diode in pfet_01v8_lvt, SR of 1.2 um2,
       sweeps at every corner, the voltage stated under absolute maximum
       ratings.
     - Bench ``transient`` (rows ``function``, ``power``, ``quiet``),
       ``make sweeps`` at every corner
   * - C1
     - A lossless trap and Ls resonate in parallel near 1.23 GHz, and feedback
       through Ct makes the input resistance near -39 ohm at 1.37 GHz.
     - major
     - 13.9 ohm in series with the trap. About 6 ohm keeps the input
       resistance positive at tt, but mu stayed below 1 near 1.6 GHz at
       ff_cold up to 11 ohm.
     - Project row ``input_resistance`` (lowest input resistance from 0.9 to
       2 GHz) at every corner
   * - C2
     - NF taken against the source resistor at corner temperature reads
       4.3 dB at ``ss_hot`` where the 290 K figure is 4.9 dB.
     - major
     - The source and load are noiseless in ``.noise`` and the figure is
       taken against 4kTR at 290 K.
     - ``tests/test_sparams.py::test_hot_corner_is_held_to_290_k``, row ``nf``

2 Findings on the first circuit
===============================

The first circuit was read as netlists and run at tt on the schematic, and
the revised plan was then read against those runs. The table below holds
cases V1 to V9 in the same form, cases E1 and E2 found on the drawn core,
case M1 found while building the model, and the planted faults F1 to F3
with the check that catches each.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - IIP3 against code is a plateau (7.4 to 9.0 dBm from code 4 to 12),
       so a floor under the a3 null sets the ceiling and the improvement over
       code 0 is 6.41 dB against its limit of 6 dB.
     - major
     - MT lengthened to 0.7 um (30 x 9.8/0.7) and ST run at 0.63 uA/um
       (24 x 12.8/0.15), with Cc 6.4 pF, Cex a 20 fF trim, Ls 2.6 nH and
       Lg 20 nH. The improvement at tt was 8.2 dB on the schematic and
       7.7 dB on the extracted core; with the thick-oxide cascode of W1 it
       is 6.52 dB on the extracted core, with ST at 36 units, Cc at 9.6 pF
       and the thick-oxide xcr of W6 (signoff run 2026-12-23).
     - Row ``mgtr_improvement`` on the extracted core, ``make linearity``
       (IIP3 against code and input power)
   * - V2
     - 150 fF more on the common source and 100 fF on the cascode node leave
       6.14 dB, and eight mismatch samples gave 6.25 to 6.57 dB, so
       extraction and mismatch each take most of the margin.
     - major
     - The margin of V1, and rows of 20 fixed-seed mismatch samples on the
       transistors. On the extracted core the samples gave 7.47 to
       8.12 dB, and give 6.42 to 6.88 dB with the thick-oxide cascode
       (signoff run 2026-12-23).
     - Rows ``mismatch_iip3`` and ``mismatch_improvement`` (bench ``mgtr``),
       ``mgtr_improvement`` on the extracted core
   * - V3
     - IIP3 falls from 9.75 to 7.25 dBm between -35 and -20 dBm per tone and
       the high IM3 side is 0.8 dB worse than the low, so a small-signal
       cubic model sits about 1 dB high.
     - minor
     - The model works at the test amplitude to fifth order and reports both
       sides.
     - ``make linearity`` (transistors and model); row ``model_agreement``
   * - V4
     - A source network that is inductive at f and near zero at 2f is
       capacitive between its resonances, and its input resistance goes
       negative unless the trap's series resistance is large, so the trap
       cannot lower the residual further.
     - blocker for V1
     - Z at 2f near 12 ohm is kept for the given Ls, and the margin is taken
       elsewhere (V9).
     - Rows ``input_resistance`` and ``stability`` at every corner
   * - V5
     - A separate damping branch at the source must be near 4 ohm close to
       1.75 GHz, which leaves S11 near -2 dB or a negative input resistance
       at 915 MHz.
     - major
     - Not built.
     - Rows ``s11`` and ``input_resistance``
   * - V6
     - The tone-spacing part of the residual alone (0.014 A/V3) exceeds its
       budget of 0.012 A/V3, and +9 dBm over +2.4 dBm is 6.6 dB, not 8.
     - major
     - The residual is printed rather than budgeted, and the aim is a lower
       third-order floor.
     - ``make sweeps`` prints the residual at each corner, row
       ``mgtr_improvement``
   * - V7
     - A peaked IIP3 against code loses about 1.2 dB in the worst of 20
       samples at 30 % sigma of the ST current.
     - minor
     - No peak is required, and the 20 transistor samples must hold.
     - Rows ``mismatch_iip3`` and ``mismatch_improvement``
   * - V8
     - 200 pF behind the 1 nH bond wire with a few ohms of damping leaves
       3 ohm on vdd at 915 MHz and costs 0.9 dB of gain at ss_hot.
     - minor
     - 304 pF with 0.7 ohm of damping, at the top level outside the core.
     - Rows ``gain`` at ss_hot and ``quiet``
   * - V9
     - Part of the floor is on the drain side: MC at twice its width gives
       7.05 dB at tt but 5.3 and 4.75 dB at ss_hot and ff_cold, so the
       balance of drain and source parts moves over corners.
     - major
     - With the cascode node held by an ideal source the null is sharp
       (13.9 dBm at code 2), so the drain part sets the plateau. The longer MT
       lowers it, and the lower ST density keeps the null near code 8 at every
       corner. The 1.8 V MC stayed at 32 units, since 60 units lost 2.3 to
       3.3 dB at ss_hot and ff_cold; the thick-oxide MC of W1 moved the
       balance again, and ST grew to 36 units. Attempts are recorded in the
       design notes.
     - Bench ``mgtr`` at every corner (design notes), rows
       ``mgtr_improvement`` and ``model_agreement``. The model carries the
       cascode node, the common source and MC (design notes, section 12)
   * - E1
     - On the extracted core mu fell to 0.9998 near 6 GHz at ss_hot, from
       36 fF of wiring between out and the cascode node across MC, and to
       0.9999 near 10 GHz at ss with low R and C, where both ports are
       nearly lossless.
     - major
     - out and cas rewired apart (6.9 fF), and 3 ohm of poly in series at
       rfout. The lowest mu was then near 1.009 at 0.1 GHz at every corner.
       The thick-oxide cascode (W1) brings out to cas back to 33.3 fF
       inside its fingers, and mu stays at 1.0086 or more (signoff run
       2026-12-23).
     - Row ``stability`` at every corner and at the added corner
       ``ss_hot_low_rc``, ``make crossings``
   * - E2
     - With Cex reduced to a 20 fF trim, Cex returned to vss moves S11 only
       from -13.9 to -13.7 dB, so that planted fault can no longer fail
       ``s11``.
     - minor
     - The S11 fault is Ls entered a decade low (-2.5 dB). Cex to vss was
       computed on a clean copy of the extracted design (-12.14 to
       -11.94 dB) and is not planted.
     - Fault ``ls_decade_low`` on row ``s11``, caught in the ``faults``
       check (signoff run 2026-12-23)
   * - M1
     - The model of gates, k and source impedance alone put the null at
       code 2 and was 5.6 dB from the transistors at code 8, because the
       common source swings half as much as the gate in near quadrature and
       reaches ST through the body effect, and the cascode node and MC add
       their own terms.
     - major
     - The pair is swept on grids of gate, cascode node and common source,
       MC on a grid of its source and drain, and the gate charges from C(V).
       The attempts are in the design notes, section 12.
     - Row ``model_agreement`` at tt, ``make model`` at four corners (0.9 to
       1.6 dB), ``make linearity``
   * - F1
     - Planted: the far end of the MT gate feed on vss
       (``tests/faults/mt_feed_to_vss.patch``). On a patched copy at tt the
       model's IIP3 falls from 7.9 to -22.1 dBm.
     - planted
     - None, a deliberate test bug applied to a copy.
     - ``faults`` check, row ``model_iip3`` (row ``mismatch_yield`` in the
       signoff run of 2026-12-23)
   * - F2
     - Planted: Ls entered as 0.26 nH (``tests/faults/ls_decade_low.patch``).
       On a patched copy at tt S11 moves from -10.5 to -2.7 dB.
     - planted
     - None, a deliberate test bug applied to a copy.
     - ``faults`` check, row ``s11`` at every corner (signoff run 2026-12-23)
   * - F3
     - Planted: MR drawn as two full MT units
       (``tests/faults/replica_two_units.patch``), which halves the mirror
       ratio.
     - planted
     - None, a deliberate test bug applied to a copy.
     - ``faults`` check of ``signoff/lna_core.toml``, item ``lvs``

3 Findings on the amplifier as built
====================================

The amplifier as signed off was reviewed again on its extracted core, by
stepped-tone and schematic scratch runs, and a second time after the
thick-oxide cascode. The table below holds findings W1 to W8 in the same
form. Case D1 is a reading of the first redraw that the runs showed to be
wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A 915 MHz tone stepped on the extracted core at ff_cold took the 1.8 V
       cascode's drain to source to 2.09 V at -10 dBm and 3.18 V at 0 dBm,
       its drain to gate to 2.55 V and the cascode node to -0.22 V at 0 dBm,
       against 1.98 V for the 1.8 V devices.
     - major
     - MC is a thick-oxide nfet_g5v0d10v5 (80 x 10/0.5, rated 5.5 V and
       10.5 V drain), and the absolute maximum RF input is 0 dBm. A clamp on
       out could not hold a 1.8 V MC and give -10 dBm of P1dB. The thick
       cascode lost part of the improvement, which ST at 36 units and Cc at
       9.6 pF restore (design notes, section 14). At 0 dBm the worst MT or
       ST pair is 1.53 V (MT gate to bulk), MC 4.72 V (drain to bulk) and
       the ESD diodes 1.79 V, all at ff_cold; P1dB is -8.1 to -7.2 dBm
       (signoff run 2026-12-23, with the recovery step of bench
       ``compression``).
     - Bench ``compression`` and rows ``stress``, ``stress_hv``,
       ``stress_esd`` and ``p1db`` at every corner on the extracted core
       (signoff run 2026-12-23); ``tests/test_compression.py``
   * - W2
     - The capacitance-only extraction and nfet_01v8 carry no gate
       resistance; with one-sided contacts, about 12 ohm for MT and 70 ohm
       for ST at high R would put the extracted NF at ss_hot near 4.3 dB.
     - major
     - Every MT and ST finger is contacted at both ends. The arrays' gate
       resistance, 3.9 and 13.5 ohm at high R from the drawn squares and
       contacts, stands at the top level as two poly resistors that follow
       the res corner (design notes, section 15). NF at ss_hot is 4.33 dB
       on the extracted core, inside 4.5 dB. The 0.5 dB margin is not met
       after three recorded attempts (design notes, section 16).
     - Rows ``nf`` and ``gain`` at every corner, project row ``nf_margin``,
       listed unmet in ``signoff/pending`` (signoff run 2026-12-23)
   * - W4
     - The datasheet put Ls and Ld on board or package pads that the design
       does not have, while the specification and the netlists have them as
       on-chip coils outside the drawn core.
     - minor
     - The datasheet's application circuit, the README and both block
       diagrams place Ls, the trap coil and Ld on chip outside the core and
       only Lg and the DC block on the board. The datasheet states that the
       coil model has series loss and no shunt capacitance.
     - Read against ``spice/gavlna.spice``, ``spice/input_match.spice``,
       ``spice/tank.spice`` and ``benches/board.spice``
   * - W3
     - In the 20 mismatch samples before the thick cascode, the model's IIP3
       ran against the transistors' (sample 11: 15.53 against 9.69 dBm), and
       the model peaked at code 5 where the transistors did not.
     - major
     - Project row ``model_sample_error`` holds the magnitude of model less
       transistor IIP3 to 3 dB in each of the 20 samples; the mismatch bench
       runs the two-tone transient beside the model in each sample. With the
       thick cascode the worst sample is 0.40 dB off. ``make linearity``
       prints the error at codes 0 to 15, at most +2.1 dB at code 3. At
       code 3 the model is 0.65 dB high at -35 dBm per tone and 2.1 dB high
       at -25 dBm, and an ideal supply moves the transistors 0.5 dB away
       from the model, so the level dependence of the higher orders is what
       it misses (design notes, section 23).
     - Row ``model_sample_error`` (signoff run 2026-12-23), ``make
       linearity``, scratch two-tone runs at code 3
   * - W5
     - At ss_hot on the schematic the bias took about 3 us to settle after a
       mode change. The slow parts were the RC of the gate feeds into the
       board DC block and Cc, 3.8 us for the ST gate after turn-on and 4.4 us
       after code 0 to 8 at tt.
     - major
     - Block ``bias_start`` bypasses both gate feeds for a pulse after the
       supply ramp and after every code edge, and bias_aux
       pulls srgate down at code 0 (design notes, section 19). Turn-on takes
       0.59 to 1.24 us over the corners; code 0 to 8 takes 0.95 us at tt
       and 0.69 us at ff_cold, is still 2.5 mV off 1.2 us after the step at
       ss_hot_low_rc, and has no time at ss_cold and ss_hot, where the
       bypass pulse outlasts the record (datasheet section 5.1).
     - Bench ``turnon`` and project row ``turnon`` at every corner (2 us,
       aim 1 us); planted fault ``tests/faults/start_bypass_open.patch``,
       caught by row ``turnon`` because the bench prints an unsettled
       turn-on as its 2.2 us phase; ``tests/test_turnon.py``
   * - W6
     - The SR drain sat 0.07 to 0.10 V above the ST drain, because xcr was
       a thin-oxide device with its gate on vdd while MC is thick oxide. The
       ST current was 0.82 of 36 times SR at tt.
     - minor
     - xcr is an nfet_g5v0d10v5 of 1.75/0.5 um, at MC's current density at
       code 8, and the core is redrawn. The SR drain now sits 36 mV below
       the ST drain at tt and the ratio is 0.92; the improvement at tt went
       from 6.64 to 6.52 dB, and IIP3 still peaks at code 6 (design notes,
       section 20).
     - Bench ``replica`` (bench ``mgtr`` before 2026-12-24) prints
       ``st_ratio`` with both drain voltages at every corner; ``signoff run signoff/lna_core.toml`` (DRC, LVS)
   * - W7
     - Board vdd to rfout was -13.7 dB at 915 MHz in AC at tt, through Ld.
     - minor
     - Bench ``ac`` prints the supply rejection at 1, 10 and 915 MHz; it is
       -13.2 to -15.3 dB at 915 MHz over the corners. Twice the decoupling
       gives -20.3 dB at tt in a scratch run, for eight more MOS units of
       about 4800 um2 each, and is not adopted (design notes, section 22).
     - Bench ``ac`` at every corner; datasheet section 5
   * - W8
     - Code-step times were read inside the bypass pulse; no document
       named the ground return that mu needs.
     - minor
     - Times withdrawn; ground return stated.
     - Datasheet sections 4, 5.1 and 7; README section 2
   * - D1
     - A scratch .ac of the ESD diode gives the same impedance with and
       without rs_int, which was read as rs_int doing nothing. Dropping it
       put rfin 91 mV low at tt and the supply power at 2.09 mW on the
       extracted core, and failed gain and NF at every corner.
     - major
     - rs_int stays on both diodes, for the DC point alone; the kit default
       of 3e-11 ohm at this area leaves 5.4 uA of error current at rfin
       (design notes, section 6).
     - Rows ``power``, ``function`` and ``gain`` (signoff run 2026-12-23);
       scratch operating points with and without rs_int

4 Findings on the mixer plan
============================

The plan of the MGTR Gilbert mixer and of the front end was reviewed by
reading and hand calculation before the mixer existed. The table below holds
its findings X1 to X5 in the same form. The figures in the last column come
from the mixer as first built, a schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - Node A sits at vdd through its coil, so only the gate drive would
       set the quad's DC current. With 0.55 V of LO at the gates the current
       averaged over a cycle rises 2.4 to 5 times, the mixer draws 4.7 to
       7 mA against 3.5 mA, and the IF common mode rises past the 0.92 V at
       which the switches leave saturation at 1.62 V.
     - blocker
     - The quad's sources are AC coupled to node A (4 pF a side) and fed by
       PMOS tails of 0.55 mA a side, mirrored from iref through bias_main,
       so the LO no longer sets the quad's current.
     - Bench ``mixer_transient``: rows ``mixer_power`` (tt) and
       ``mixer_if_cm`` (every corner); the supply power with the LO off and
       on is printed (``idle_power_mw``, ``power_mw``)
   * - X2
     - The LO pins are AC coupled, so a DC LO in .op and .noise leaves all
       four switches equally on, and doubling only the transconductor's
       share for the image band leaves the SSB estimate about 0.6 dB low.
     - major
     - lo_bias keeps separate lop-side and lon-side gate-bias nets, joined
       in mix_core. The noise testbench moves the lon side onto a net held
       at vdd and leaves the lop side on. Every input-side share, the
       source's included, is doubled for the SSB figure.
     - Bench ``mixer_noise``, row ``mixer_nf``; ``tests/test_mixer_noise.py``
   * - X3
     - By Friis the amplifier as built (2.79 dB, 12.63 dB) and a 12 dB mixer
       give 4.33 dB against a 4 dB budget, and with no image filter the
       amplifier's noise at 825 MHz converts as well, for 5.3 to 6.2 dB.
     - major
     - The front-end testbench holds a lumped board image filter (coils of
       Q 30), and its noise estimate takes the 825 MHz band through the
       amplifier and the filter as simulated. Budgets are 4.7 dB by Friis,
       5 dB planned and a row of 6 dB.
     - Bench ``frontend_noise``, row ``frontend_nf``
   * - X4
     - Behind the amplifier the mixer sees -12.4 dBm per tone, 12.6 dB above
       the planned -25 dBm, so a row at -25 dBm says nothing of the chain,
       and at four times the gate swing the fifth order can cost about
       7 dB.
     - major
     - The main two-tone level is -12.5 dBm per tone, with -25 dBm printed
       beside it. The RF pins are terminated in 25 ohm each, so the gates
       see the available voltage with no step-up, and the tails carry
       0.55 mA a side, above the estimated 0.45 mA peak RF current of a half.
     - Bench ``mixer_twotone``, rows ``mixer_iip3`` (every corner) and
       ``mixer_improvement`` (tt); bench ``frontend``, row ``frontend_iip3``
   * - X5
     - The mixer's two-tone runs, transients and the chain at 2 minutes a
       run add about 110 core-minutes, for a CI run near 34 minutes.
     - minor
     - One 100 ns FFT period after 50 ns of settling on the 10 MHz grid for
       the mixer's two-tone runs, 100 ns after 100 ns for the cascade, and
       the front-end benches at tt alone.
     - The time of ``.ci/run`` on a clean clone (README, section 4)

5 Findings on the mixer's first cut
===================================

The first cut was run at tt and ss_cold on the schematic with scratch
variants, and the plan's section on the second cut was then reviewed in
its own right (section 6). The table below holds the findings on the first
cut, Y1 to Y5. The last column names the runs of the second cut, each on
the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - With node A held the transconductor gave 15.6, 19.3 and 11.5 dBm at
       codes 0, 1 and 8 at tt, so ST2 was about eight times too strong and
       code 8 made it 4.2 dB worse than code 0.
     - serious
     - MT2 cut to 4 units a half, ST2 sized for its null at code 8 behind
       the thick cascode: 5 units a half behind 0.14 pF. The transconductor
       gives 30.56 dBm at code 8 against 14.04 dBm at code 0 at tt. At
       ss_cold it peaks at code 9, 0.16 dB above code 8.
     - Bench ``mixer_gm`` (``make transconductor``), codes 0 to 15 at tt and
       ss_cold, printed and labelled as the block alone
   * - Y2
     - The tails carried 0.505 mA a side against an RF peak of 0.64 mA a
       half. With an ideal linear transconductor the rest of the mixer
       allowed only 5.8 dBm, and node A swung 191 mV a tone.
     - serious
     - Tails of 0.65 mA a side on 1 um units, 4 MT2 units. The peak RF
       current of a half over its tail DC is 0.44 at tt and 0.41 to 0.47
       at the other corners, against a budget of 0.4 at tt and 0.5 at
       every corner.
     - Bench ``mixer_twotone`` prints ``modulation``, ``rf_peak_half_ma``
       and ``tail_ma`` at every corner
   * - Y3
     - The IF spanned 0.35 to 0.86 V at tt and the on-switch VSD fell to
       0.14 V, so the switches went into triode.
     - serious
     - Block ``mix_if``, a transimpedance stage that holds the quad drains
       near 0.45 V. The drains swing 34 to 37 mV peak at -12.5 dBm per
       tone over the corners.
     - Bench ``mixer_twotone`` prints ``drain_swing_mv``; rows
       ``mixer_if_loop_phase_margin``, ``mixer_cm_loop_phase_margin`` and
       ``mixer_drain_loop_phase_margin``
   * - Y4
     - The conversion gain spread from 7.13 to 12.97 dB over the corners,
       and an LO 3 dB low cost 1.57 dB at tt.
     - serious
     - MT2 is biased from block ``mix_bias``, a constant-gm cell whose
       resistor is the IF stage's feedback poly. The gain spans 9.30 to
       10.99 dB over the five corners.
     - Bench ``mixer_transient``, rows ``mixer_function`` and
       ``mixer_function_tt``; the low-LO run at ss_hot_low_rc in the design
       notes
   * - Y5
     - MT2's noise resistance at the halved EMF put the SSB estimate near
       20 dB.
     - serious
     - A 2:1 step-up ahead of 100 ohm a pin was run as a recorded attempt
       (design notes); the 25 ohm input is kept. The second cut's IF stage
       adds the noise of its drain sinks, and the estimate is 28.4 to
       31.4 dB.
     - Bench ``mixer_noise``, row ``mixer_nf`` (in ``signoff/pending``)

6 Findings on the second-cut plan
=================================

The plan's section on the second cut was reviewed by hand calculation
against the first cut's runs before the IF stage existed. Its findings Z1
to Z5 set the order of the work.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - On 0.8 mA the IF stage would have an open-loop gain of 2 to 4 at
       45 MHz, the drains would swing 150 to 300 mV and each output, which
       must deliver 0.25 mA at the envelope peak, would cut off.
     - blocker
     - ``mix_if`` was sized first, at ss_hot and 1.62 V, on about 1.44 mA
       at tt with class-A outputs. The differential loop gain is 16.9 dB at
       60 MHz at tt (scratch copy of bench ``mixer_if_loops``, schematic).
     - Bench ``mixer_if_loops`` at every corner; bench ``mixer_twotone``
       (``drain_swing_mv``)
   * - Z2
     - The ratio of RF peak to tail current caps MT2's gm times any
       step-up, so the SSB estimate cannot fall much below 16.5 dB.
     - major
     - ``mixer_nf`` stays in ``signoff/pending`` with its best figure; the
       2:1 step-up was run once as a recorded attempt.
     - Bench ``mixer_noise``
   * - Z3
     - One common-mode loop was planned for two common-mode nodes, and with
       the tails up before the sinks the drains would rise and turn the
       PMOS input pair off.
     - major
     - A slow loop trims the sinks to 3/11 of vdd at the drains, and the
       output loop holds the IF at 4/11 of vdd. In bench
       ``mixer_transient`` every node starts at 0 V with the trim
       capacitor empty, so the tails come up ahead of the sinks. The drains
       rise to 1.53 V at tt, the loop pulls them down, and both drains and
       outputs sit at their common modes in the idle window.
     - Bench ``mixer_transient`` (``drain_peak_v``, ``drain_cm_v``,
       ``if_cm_idle_v``); row ``mixer_drain_loop_phase_margin``
   * - Z4
     - Scaled from the first cut, 6 MT2 units gave a ratio of 0.50 to 0.55
       against a 0.7 mA tail.
     - major
     - 4 MT2 units and 0.65 mA tails. ST2's 5 units add about a quarter to
       the RF current, so the ratio is 0.44 at tt, over its 0.4 budget,
       because 0.72 mA tails would need 0.14 mA that ``mixer_power`` does
       not leave.
     - Bench ``mixer_twotone`` (``modulation``)
   * - Z5
     - A 20 dBm stage after the transconductor would have left an
       improvement of only 4.1 to 5.4 dB.
     - major
     - The scratch run with an ideal linear transconductor gave 15.9 dBm
       with the first ``mix_if`` and 18.9 dBm after it was retuned, short of
       24 dBm. The stage's loop gain at 60 MHz was then raised in the whole
       mixer until the improvement reached 5.20 dB at tt (5.14 dB with
       the supply filter of the final design).
     - Design notes, section 26; row ``mixer_improvement``
