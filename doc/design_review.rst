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
     - Row ``model_agreement`` (1.59 dB at tt, signoff run 2026-12-23) and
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
       only from 12.0 to 8.7 dBm, and the MT gate feed on vss moves it to
       -22.2 dBm.
     - Fault ``mt_feed_to_vss`` on row ``mismatch_yield``, caught in the
       ``faults`` check (signoff run 2026-12-23)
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
       Lg 20 nH. The improvement at tt is 8.2 dB on the schematic and 7.7 dB
       on the extracted core.
     - Row ``mgtr_improvement`` on the extracted core, ``make linearity``
       (IIP3 against code and input power)
   * - V2
     - 150 fF more on the common source and 100 fF on the cascode node leave
       6.14 dB, and eight mismatch samples gave 6.25 to 6.57 dB, so
       extraction and mismatch each take most of the margin.
     - major
     - The margin of V1, and rows of 20 fixed-seed mismatch samples on the
       transistors. On the extracted core the samples give 7.47 to 8.12 dB.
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
       corner. MC stays at 32 units, since 60 units lost 2.3 to 3.3 dB at
       ss_hot and ff_cold. Attempts are recorded in the design notes.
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
       rfout. The lowest mu is now near 1.009 at 0.1 GHz at every corner.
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
       (``tests/faults/mt_feed_to_vss.patch``). The model's IIP3 falls to
       -22.2 dBm in every mismatch sample.
     - planted
     - None, a deliberate test bug applied to a copy.
     - ``faults`` check, row ``mismatch_yield`` (signoff run 2026-12-23)
   * - F2
     - Planted: Ls entered as 0.26 nH (``tests/faults/ls_decade_low.patch``).
       S11 moves to -2.5 dB.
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
