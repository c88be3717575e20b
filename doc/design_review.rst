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
A run named "pending" does not exist yet and stands in ``signoff/pending``.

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
       2f and 20 MHz in ``design_notes.rst``; the model's printed residual
       (pending)
   * - R3
     - Fifth-order terms at 36 mV per tone put a cubic-only model more than
       3 dB from the two-tone run near the default code.
     - major
     - The model evaluates the swept I(V) at the test amplitude up to fifth
       order, and the default code is chosen on the transient.
     - Row ``model_agreement`` and a model test on a known quintic (pending)
   * - R4
     - A common-offset sweep ignores the Cc divider, so the model sees all of
       a3 of ST where the transistors see k^3 of it.
     - major
     - MT and ST are swept apart and combined as gn(MT) + k^n gn(ST), with k
       from an AC run.
     - ``dc_sweep`` sweeps MT and ST apart; the known-divider model test and
       ``model_agreement`` (pending)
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
       copy first.
     - ``faults`` check (pending)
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
