.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===================
gavlna design notes
===================

Every figure here is from the schematic, simulated in ngspice 45 at tt unless
a corner is named. The runs are ``signoff sim signoff/gavlna.toml BENCH``
and scratch copies of its decks, except where another command is given.

1 DC sweeps of MT and ST
========================

The sweeps are taken by ``make sweeps`` (bench ``dc_sweep``). Each device is
swept inside its own copy of ``mgtr_pair``, with its gate at the voltage
that the bias blocks give at code 8 and its drain behind MC. The coefficients
are Taylor terms of drain current against gate voltage, from five-point
differences with a 10 mV step. The source impedance is that of the passive
input network (transistors left out). The next table holds the record of
2026-12-22 for the final sizes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - MT a1 (mS)
     - 23.2
     - 26.3
     - 20.0
     - 28.2
   * - MT a2 (mA/V2)
     - 43.3
     - 59.1
     - 30.2
     - 67.5
   * - MT a3 (A/V3)
     - -0.047
     - -0.069
     - -0.043
     - -0.068
   * - ST current alone (uA)
     - 227
     - 195
     - 210
     - 258
   * - ST a3 (A/V3)
     - 0.157
     - 0.215
     - 0.132
     - 0.373
   * - k at the ST gate
     - 0.938
     - 0.942
     - 0.946
     - 0.928
   * - a3 of MT + k^3 a3 of ST (A/V3)
     - 0.082
     - 0.111
     - 0.069
     - 0.230
   * - Source impedance at 2f, with trap (ohm)
     - 12.8
     - 13.0
     - 14.0
     - 12.8
   * - Same, 4.4 nH coil and no trap (ohm)
     - 50.7
     - 50.7
     - 50.7
     - 50.7
   * - Source impedance at 20 MHz, with trap (ohm)
     - 1.81
     - 1.81
     - 1.81
     - 1.81
   * - Residual (2/3) a2^2 Z at 2f, with trap (A/V3)
     - 0.049
     - 0.080
     - 0.030
     - 0.118
   * - Same, no trap (A/V3)
     - 0.195
     - 0.310
     - 0.108
     - 0.467
   * - Budget, a quarter of abs(a3 of MT) (A/V3)
     - 0.012
     - 0.017
     - 0.011
     - 0.017

The ST current follows the rule I_ST >= 2 x 6 (n UT)^3 x abs(a3 of MT). The
first MT (0.15 um) had a3 near -0.10 A/V3 and n UT near 41 mV, so the rule
asked for 83 uA and 154 uA was chosen. After MT was lengthened (note 3) ST
was widened by half at the same current density, to 227 uA at code 8.

The static sum of a3 is positive at code 8, so by the sweeps alone ST
over-cancels. The two-tone run puts the best IIP3 at code 8 all the same
(note 3), because the drain-side and source-side gm2 terms shift the null.
The trap cuts the 2f residual by a factor of four, but it stays above its
budget of a quarter of a3 of MT at every corner. This is one input that the
Volterra model must carry.

2 ST gate swing
===============

The first cut gave 0.9 dB of IIP3 over code 0 (mgtr bench), far below the
6 dB row. The ST gate swing was only 0.65 of the MT gate swing, because Cc
(0.45 pF) had been sized against 7 fF of ST capacitance, where 18 ST units
of 8 um give near 0.24 pF. Cc was raised to three 1.5 pF plates, which gave
k of 0.95 and 3.3 dB of improvement.

3 Drain-side interaction of a short MT
======================================

With k restored, a sweep of code 0 to 15 gave only 3.3 dB (IIP3 from 1.1 to
4.4 dBm). Scratch runs located the cause. With the cascode node held by an
ideal source, the IM3 of the pair current fell by 11 to 13 dB from code 0 to
code 8 to 12. With the real MC the cascode node swings about 40 mV per tone
and carries about 1 mV at 20 MHz and at 2f, and a 0.15 um MT mixes these with
the fundamental through its drain dependence. Removing the junction
capacitance of MT, ST or MC changed nothing, and a wider MC or a longer MC
gained less than 0.6 dB. Lengthening MT to 0.5 um (30 units of 7 um, with MR
at the same size) raised the improvement to 6.2 dB, and 27 ST units (from 18)
moved the best code back to 8 with 7.0 dB. A longer MT adds gate capacitance,
so Cex fell from 1.10 pF to 0.45 pF to hold the match.

4 Stability near the trap
=========================

After the match was retuned, mu fell to 0.992 at 1.48 GHz at tt with the
6.9 ohm trap resistor, and to 0.998 at 1.58 GHz at ff_cold with 11.1 ohm.
This is the parallel resonance of Ls and the trap seen through the input
capacitance. The trap resistor is now 13.9 ohm, which gives mu of 1.0014 at
ff_cold and costs 0.2 dB of IIP3 improvement at tt (6.6 to 6.4 dB). The
lowest mu at every corner now lies near 10 GHz and is only 1.0008 to 1.0014,
where the circuit is nearly lossless.

5 Start-up through the board DC block
=====================================

The first transient showed a gain of -50 dB. The MT gate charges through its
feed resistor (19 kohm) into the 100 pF board DC block, a time constant of
1.9 us, and the MR gate filter (20 kohm, 4 pF) adds its own. The board DC
block is now 12 pF (Lg 22 nH absorbs its reactance), the MT feed is 10 kohm
and the MR filter 5 kohm. The bias then settles in about 1.5 us, and the
transient bench takes its idle window from 1.8 to 2.0 us and switches the
tone on at 2.0 us.

6 Bias details found on the way
===============================

- Wired as a plain diode, SR sat 0.25 V below the ST drain, and DIBL bent
  the code law (ST to SR ratio 1.3 instead of 1). The SR drain is now held
  one cascode drop below vdd, and a follower closes the diode.
- The PMOS diode of the code mirror is pfet_01v8_lvt, because the plain
  device at 8/1 has a threshold near 1.0 V and left no headroom for the legs.
- With every leg off, PMOS leakage turned the follower on, so code 0 pulls
  the follower input down as well as vbst.
- The kit's ESD diodes get near 1e-11 ohm of series resistance at these
  areas in ngspice, which put the DC level of rfin 100 mV off. Their
  instances set rs_int to restore 20 to 33 ohm.
- With 400 ohm at the drain, the two-tone peak at the cascode drain reached
  0.49 V. The tap presents 370 ohm instead, for 0.13 dB less gain.
- The decap is 304 pF with 0.7 ohm of damping, since 200 pF already leaves
  about 1 ohm at 915 MHz before any damping is added.

7 SR follower loop
==================

The loop through SR, its cascode and the follower is closed at srtop, and
bench ``loopgain`` opens it at the follower gate with a Middlebrook double
injection, so the DC point stays that of the closed loop. The bias blocks,
``input_match`` and ``mgtr_pair`` are in place, so vbst carries its real
load. The compensation capacitor on srtop (0.8 pF) sets the dominant pole.
The next table holds the phase margin and unity-gain frequency at codes 1,
8 and 15.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Phase margin, code 1 (deg)
     - 88.1
     - 88.7
     - 87.7
     - 91.3
   * - Phase margin, code 8 (deg)
     - 87.9
     - 89.4
     - 88.0
     - 88.6
   * - Phase margin, code 15 (deg)
     - 87.4
     - 90.9
     - 87.8
     - 87.4
   * - Unity gain, code 1 (MHz)
     - 3.3
     - 2.8
     - 2.1
     - 4.6
   * - Unity gain, code 8 (MHz)
     - 17.9
     - 16.8
     - 13.0
     - 26.1
   * - Unity gain, code 15 (MHz)
     - 29.0
     - 27.5
     - 21.9
     - 45.0

The unity-gain frequency follows the SR transconductance, and the phase
margin moves by less than 1 degree between codes 1 and 15 at tt. Scratch
runs over every code from 1 to 15 at tt and ss_cold found the margin
monotonic in code, so codes 1 and 15 bound it. At tt, a break made of 1 MH
from srtop to srfol and 1 F from srfol to an AC source agreed with the probe
within 0.1 degree and 1 % in frequency.
