.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===================
gavlna design notes
===================

Every figure here is from the schematic, simulated in ngspice 45 at tt, unless
a corner or the extracted core is named. The runs are ``signoff sim signoff/gavlna.toml BENCH``
and scratch copies of its decks, except where another command is given.

1 DC sweeps of MT and ST
========================

The sweeps are taken by ``make sweeps`` (bench ``dc_sweep``). Each device is
swept inside its own copy of ``mgtr_pair``, with its gate at the voltage
that the bias blocks give at code 8 and its drain behind MC. The coefficients
are Taylor terms of drain current against gate voltage, from five-point
differences with a 10 mV step. The source impedance is that of the passive
input network (transistors left out). The next table holds the record of
2026-12-23 for the final sizes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - MT a1 (mS)
     - 23.6
     - 27.1
     - 20.6
     - 28.5
   * - MT a2 (mA/V2)
     - 45.5
     - 64.0
     - 32.5
     - 70.3
   * - MT a3 (A/V3)
     - -0.042
     - -0.056
     - -0.041
     - -0.052
   * - ST current alone (uA)
     - 184
     - 155
     - 170
     - 211
   * - ST a3 (A/V3)
     - 0.175
     - 0.221
     - 0.135
     - 0.340
   * - k at the ST gate
     - 0.941
     - 0.945
     - 0.948
     - 0.932
   * - a3 of MT + k^3 a3 of ST (A/V3)
     - 0.104
     - 0.130
     - 0.074
     - 0.223
   * - Source impedance at 2f, with trap (ohm)
     - 13.6
     - 13.5
     - 14.6
     - 14.2
   * - Same, 3.5 nH coil and no trap (ohm)
     - 40.3
     - 40.3
     - 40.3
     - 40.3
   * - Source impedance at 20 MHz, with trap (ohm)
     - 1.53
     - 1.53
     - 1.53
     - 1.53
   * - Residual (2/3) a2^2 Z at 2f, with trap (A/V3)
     - 0.054
     - 0.088
     - 0.031
     - 0.124
   * - Same, no trap (A/V3)
     - 0.162
     - 0.263
     - 0.087
     - 0.352
   * - Budget, a quarter of abs(a3 of MT) (A/V3)
     - 0.010
     - 0.014
     - 0.010
     - 0.013

The ST current follows the rule I_ST >= 2 x 6 (n UT)^3 x abs(a3 of MT). The
first MT (0.15 um) had a3 near -0.10 A/V3 and n UT near 41 mV, so the rule
asked for 83 uA and 154 uA was chosen. After MT was lengthened (note 3) ST
was widened by half at the same current density, to 227 uA at code 8. With
MT at 0.7 um and ST at a lower density (note 7) it carries 184 uA.

The static sum of a3 is positive at code 8, so by the sweeps alone ST
over-cancels. The two-tone run puts the best IIP3 at code 8 all the same
(note 3), because the drain-side and source-side gm2 terms shift the null.
The trap cuts the 2f residual by a factor of three, but it stays above its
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

7 Margin on the IIP3 improvement
================================

At MT 30 x 7/0.5 um and ST 27 x 8/0.15 um, IIP3 against code was a plateau
near +9 dBm and the improvement over code 0 was 6.4 dB. Scratch runs split
the floor under the null. With the cascode node held by an ideal source, the
null was sharp (13.9 dBm at code 2), so the source-side residual does not set
the plateau. Holding only the MT drain or only the ST drain ideal left the
plateau near +10 dBm, and shorting the cascode node at 2f or at 20 MHz
lowered IIP3 at codes 4 and 8. The cascode-node swing against the drain
dependence of both devices therefore sets the floor, and its 2f and
tone-spacing parts appear to supply some of the cancellation that ST was
sized for.

The floor is moved by the MT length and the ST density, as the next table
shows (tt, improvement over code 0).

.. list-table::
   :header-rows: 1

   * - MT unit
     - ST units
     - Improvement (dB)
     - S21 (dB)
   * - 7/0.5
     - 27 x 8/0.15
     - 6.4
     - 13.0
   * - 8.4/0.6
     - 40 x 8/0.15
     - 7.4
     - 13.0
   * - 9.8/0.7
     - 36 x 8/0.15
     - 7.8
     - 12.3
   * - 9.8/0.7
     - 24 x 12.8/0.15
     - 8.2
     - 13.0
   * - 10.5/0.75
     - 25 x 12.8/0.15
     - 8.3
     - 12.5

A longer MT lowers the drain dependence and raises the plateau, but its
gate capacitance lowers the gain, so Cex fell to a 20 fF trim, Ls to
2.6 nH and the board Lg to 20 nH. Raising the ST current at 1 uA/um placed
the null right at tt but over-cancelled at ss_hot and ff_cold (6.1 and
5.6 dB). The same current at 0.63 uA/um, in 24 units of 12.8 um with SR as
one more unit, holds the null near code 8 at every corner. MC at 32 units
was as good as 30 to 34, while 24 and 40 units lost 0.6 dB and more.
A smaller trap resistor gave no gain, and at 7 ohm it cut mu to 0.96 at
ff_cold.

Three attempts were recorded at all four corners before the final sizes, as
the next table shows (bench ``mgtr``, schematic, improvement over code 0 in
dB). MC at 60 units is the cascode-node lever alone, and it lost the
improvement at ss_hot and ff_cold because the null moved away from code 8
there.

.. list-table::
   :header-rows: 1

   * - Circuit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - First circuit (MT 7/0.5, ST 27 x 8/0.15, MC 30)
     - 6.41
     - 7.02
     - 6.93
     - 7.15
   * - Attempt 1, MC at 60 units
     - 6.58
     - 6.57
     - 4.58
     - 3.84
   * - Attempt 2, MT 9.1/0.65, ST 40 x 8/0.15, Ls 2.8 nH, Lg 20.5 nH
     - 7.62
     - 7.27
     - 6.06
     - 5.61
   * - Attempt 3, MT 9.8/0.7, ST 25 x 12.8/0.15, Ls 2.6 nH, Lg 19 nH
     - 7.94
     - 7.53
     - 6.99
     - 7.48
   * - Final, MT 9.8/0.7, ST 24 x 12.8/0.15, MC 32, Lg 20 nH
     - 8.17
     - 7.70
     - 7.25
     - 7.65

The improvement with the final sizes is given in the next table. IIP3 at tt
is 8.4, 10.0, 10.5, 10.3 and 10.1 dBm at codes 4, 6, 8, 10 and 12. With
150 fF more on the common source and 100 fF on the cascode node the
improvement at tt is 8.1 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - IIP3 at code 8 (dBm)
     - 10.5
     - 9.7
     - 8.7
     - 9.7
   * - IIP3 at code 0 (dBm)
     - 2.3
     - 2.0
     - 1.5
     - 2.1
   * - Improvement (dB)
     - 8.2
     - 7.7
     - 7.2
     - 7.6

8 SR follower loop
==================

The loop through SR, its cascode and the follower is closed at srtop. Bench
``loopgain`` (``gavlna/loopgain.py``) takes the core as signoff simulates it,
extracted or schematic, and opens the loop at the follower gate with a
Middlebrook double injection, so the DC point stays that of the closed loop.
``input_match`` is in place, so vbst carries its real load. The compensation
capacitor on srtop (0.8 pF) sets the dominant pole. The next table holds the
phase margin and unity-gain frequency at codes 1, 8 and 15 on the extracted
core (run of 2026-12-23, final sizes).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_low_rc
   * - Phase margin, code 1 (deg)
     - 86.5
     - 86.8
     - 86.1
     - 90.0
     - 84.4
   * - Phase margin, code 8 (deg)
     - 82.6
     - 84.4
     - 83.3
     - 84.0
     - 82.2
   * - Phase margin, code 15 (deg)
     - 79.7
     - 82.7
     - 80.6
     - 79.6
     - 79.8
   * - Unity gain, code 1 (MHz)
     - 2.7
     - 2.4
     - 1.8
     - 3.9
     - 2.0
   * - Unity gain, code 8 (MHz)
     - 15.3
     - 14.2
     - 10.8
     - 21.1
     - 12.3
   * - Unity gain, code 15 (MHz)
     - 24.8
     - 23.5
     - 18.2
     - 35.7
     - 20.6

The unity-gain frequency follows the SR transconductance. The schematic of
the same sizes gives 85.8 degrees at code 15 at tt, so the wiring of the
drawn core costs about 6 degrees there. Scratch runs over every code from 1
to 15 at tt and ss_cold, on the first sizes, found the margin monotonic in
code, so codes 1 and 15 bound it. At tt, a break made of 1 MH from srtop to
srfol and 1 F from srfol to an AC source agreed with the probe within
0.1 degree and 1 % in frequency, also on the first sizes.

9 Stability of the extracted core
=================================

With the core extracted, mu fell just under 1 in two places (bench
``stability`` through ``signoff sim`` on 2026-12-23, extracted core, read
to six places from its S-parameter file). Near 6 GHz it
was 0.99981 at ss_hot, and removing the 36 fF of wiring between out and the
cascode node alone restored it, because that capacitance lies across MC.
Near 10 GHz it was 0.9999 at ss with low R and C (a crossing), where both
ports are nearly lossless and mu tends to 1 at any corner. A 3 ohm poly
resistor in series at rfout (``tank``) now adds loss at the output port,
which puts the lowest mu at 1.009 to 1.010, at 0.1 GHz, at every corner and
crossing, for 0.2 to 0.3 dB of gain. A resistor of 50 ohm in the MC gate was
tried and lowered mu to 0.9986 near 5 GHz. The post script prints mu to six
places, because four places rounded 0.99998 up to 1.0000.

10 Corner crossings
===================

``make crossings`` runs the benches ac, stability, transient, mgtr and
loopgain on the extracted core at four crossings of the specification's
ranges. The crossing ss_hot_low_rc (ss, 1.62 V, 85 C, low R and C) is also a
sign-off corner of ``gavlna.toml``, because it gave the lowest mu and S11.
The next table holds the final run of 2026-12-23, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low (ff, 1.62 V, 85 C)
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_cold_high_rc
   * - S21 (dB)
     - 12.12
     - 13.09
     - 11.74
     - 13.18
   * - Worst S11 (dB)
     - -11.1
     - -12.8
     - -10.5
     - -14.6
   * - Lowest mu
     - 1.0088
     - 1.0100
     - 1.0097
     - 1.0091
   * - IIP3 at code 8 (dBm)
     - 6.92
     - 7.60
     - 7.35
     - 8.90
   * - IIP3 over code 0 (dB)
     - 5.04
     - 6.16
     - 6.21
     - 6.03
   * - SR loop phase margin, lowest of codes 1, 8, 15 (deg)
     - 81.1
     - 81.7
     - 79.8
     - 80.7

Every row of the specification that holds at every corner is met at the
crossings. The improvement over code 0 is specified at tt only, and it is
lowest at ff with 1.62 V and 85 C (5.0 dB), where the null has moved away
from code 8. The start-up transient was read from the same run, with the
tone gain 11.8 to 13.2 dB and the idle output below 0.003 mV peak to peak.

11 Drawn core
=============

``layout/lna_core.tcl`` draws the core in Magic from the kit's device
generators, 103.27 x 88.43 um (9132 um2). MT is one row of 30 units with MR
at its centre and dummies at both ends, ST is one row of 24 units with SR at
its centre and dummies, and MC sits beside MT. The first drawing routed out
and the cascode node through shared channels. That left 36 fF between them
and 73 fF between src and the cascode node, which cost mu near 6 GHz (note
9). MC now takes its source strips up to a cas bus and its drain strips down
to an m3 bus that leaves on m4, and the cascode node is strapped only at the
top of the MT and ST strips. The next table holds the wiring capacitance of
``signoff extract signoff/lna_core.toml`` (summed by ``tools/wiring_pairs.py``)
before and after.

.. list-table::
   :header-rows: 1

   * - Net pair
     - First drawing (fF)
     - Now (fF)
   * - out to cas
     - 35.8
     - 6.9
   * - src to cas
     - 73.1
     - 29.7
   * - rfin to cas
     - 13.6
     - 12.4
   * - rfin to src
     - 14.0
     - 13.3
   * - cas, every pair
     - 146.2
     - 65.0

Two failures met while drawing are worth keeping. The kit's MIM generator
clamps w and l to 30 um, so the 45 um bias capacitor is drawn with wmax and
lmax raised. The first DRC run failed on metal 1 and via 1 spacing where the
MT dummy strips and the ST dummy gate risers landed on one vss track, and
same-net vias closer than 0.6 um are now merged on metal 1.

About 24 fF of the src to cas figure lies in the local interconnect of the
interleaved MT and ST units and cannot be routed away. The extraction is of
capacitance only, so the resistance of the cas strips (near 10 ohm by hand,
mostly local interconnect) and of the src straps is not simulated.

On the extracted core the improvement over code 0 at tt is 7.96 dB against
8.17 dB on the schematic (bench ``mgtr``, 2026-12-23), and 7.2 to 7.9 dB at
the other corners.

12 Volterra model
=================

``gavlna/model.py`` builds the model of the degenerated stage from one deck,
``benches/model.sp``, which it runs on the same netlist that the benches use
(the extracted core at sign-off). The deck sweeps the pair about its bias in
the amplifier itself, so a mismatch sample's own MR, SR and devices set the
sweep, and takes the linear transfers of the amplifier on the 20 MHz grid of
the two tones. The first model followed the plan. MT and ST were swept apart,
combined as gn(MT) + k^n gn(ST), and fed back through the source impedance at
2f and at the tone spacing. It put the null at code 2, as the transistors do
only with the cascode node held, and missed by 5.6 dB at the default code.
Each later attempt added one more dependence of the pair current, swept on a
grid about the bias. The next table holds the model's worse-side IIP3 at tt
(bench ``model`` with ``--at code=0,2,8``) against the two-tone transient of
the same extracted netlist (``make linearity``).

.. list-table::
   :header-rows: 1

   * - Model
     - Code 0 (dBm)
     - Code 2 (dBm)
     - Code 8 (dBm)
   * - Transistors, two-tone transient
     - 2.41
     - 5.83
     - 10.37
   * - Gates only, as planned
     - 4.46
     - 13.84
     - 4.78
   * - With the cascode node
     - 3.86
     - 13.19
     - 7.50
   * - With the gate charges of MT and ST
     - 4.27
     - 10.87
     - 7.18
   * - With the common source (body effect)
     - 4.05
     - 10.30
     - 9.21
   * - With the cascode MC, as built
     - 3.00
     - 7.55
     - 11.96

The common source swings about half as much as the MT gate at 900 MHz (bench
``model`` at tt prints 0.54), in near quadrature, and through the body effect that turns part of the ST
product out of phase with the MT product. That quadrature part is what no
code can cancel, and it sets the plateau. The cascode node swings 1.15 times
the gate (same run), and MC's own nonlinearity against that swing and the drain swing
moves the plateau to code 8. The gate charges change the result by less than
0.5 dB. The model built this way has 1.59 dB of error at tt (limit 3 dB, aim
1 dB), and 0.9 to 1.6 dB at the other corners (``make model``). It runs to
fifth order, and at -25 dBm per tone it rises 0.5 dB over its third-order
value where the transistors fall 0.6 dB. The drain swing of MC then nears
the edge of its grid, and a polynomial of sixth degree cannot follow the
approach to triode, so the aim of 1 dB is not met. Three fit degrees were
tried on the same grids. Degree 5 gives 11.58 dBm, degree 6 11.96 dBm and
degree 7 diverges, so the model keeps degree 6.

Against code (``make linearity``) the model still peaks at code 5 with
14.8 dBm, where the transistors give 9.1 dBm, so from codes 3 to 7 it is 2.6
to 5.7 dB high. Outside that range it is within 1.6 dB. The cancellation
there is deepest, and the terms that the model leaves out (the gate charges'
dependence on the drain and source, the supply node of MC's gate and the
seventh order) decide what is left.

The deck holds the cascode node, the common source and the MC drain with
sources behind 1 mohm only for its DC grids, and sets them back to 1 Tohm
before its AC runs. Its other added sources are zero volts or open at the
operating point. The transistor figure of the ``agreement`` bench comes from
the unchanged two-tone deck.

One bench failure of the model is worth keeping. A command bench gets a
swept parameter (``--at code=0``) only in its header, ahead of the board's
``.param code = 8``, so the first code sweep of the model printed the code 8
figures at every code without an error. The model now repeats the header's
values of the board's and the deck's parameters after their text.

The model's S21 is within 0.22 dB of the ``ac`` bench at every corner. Its
NF reads 1.0 to 1.7 dB below ``.noise``, because it takes the long-channel
gamma of 2/3 and leaves out the tank coil, the gate feeds and MC.

13 Planted circuit faults
=========================

Each circuit fault was chosen after computing its shift on a clean copy at
tt with the extracted core (benches ``model``, ``twotone`` and ``ac``,
2026-12-23). The next table holds the candidates.

.. list-table::
   :header-rows: 1

   * - Slip
     - Model IIP3 (dBm)
     - Transistor IIP3 (dBm)
     - S11 (dB)
     - Planted
   * - None
     - 11.96
     - 10.37
     - -12.14
     - 
   * - Code legs drawn at L = 0.5 um for 5 um
     - 8.70
     - 7.17
     - -16.73
     - no, 16.7 dB above the bar of -8 dBm
   * - MT gate feed on vss for vbmt
     - -22.18
     - transient fails
     - -4.86
     - ``mt_feed_to_vss``, fails ``mismatch_yield``
   * - Cex returned to vss
     - 12.02
     - 10.24
     - -11.94
     - no, Cex is a 20 fF trim
   * - Cc returned to vss
     - 2.17
     - 1.57
     - -12.89
     - no, S11 improves
   * - Ls entered as 0.26 nH
     - 2.39
     - 3.26
     - -2.52
     - ``ls_decade_low``, fails ``s11``

As the review predicted for SR, a slip in the code mirror moves the model by
a few dB while the design holds about 20 dB over the -8 dBm bar. Returning
Cex to vss no longer reaches S11, since the MT gate alone sets the input Q,
so the S11 fault is a slip in the value of Ls.

The first faults check of ``mt_feed_to_vss`` counted no catch. With MT off,
the fitted a1 of MT came out slightly negative in 8 of the 20 samples, the
model's channel noise term went negative and its NF raised a math error, so
those runs gave no value. The noise term now takes the magnitude of each
a1, and the check catches the fault in all 20 samples.
