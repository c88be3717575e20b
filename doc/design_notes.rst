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
and the MR filter 5 kohm. The bias then seemed to settle in about 1.5 us.
Section 19 shows that it did not, and how bias_start mends it. The
transient bench now takes its idle window from 1.3 to 1.5 us, after the
longest turn-on of bench ``turnon``, and switches the tone on at 1.5 us.

6 Bias details found on the way
===============================

- Wired as a plain diode, SR sat 0.25 V below the ST drain, and DIBL bent
  the code law (ST to SR ratio 1.3 instead of 1). The SR drain is now held
  one cascode drop below vdd, and a follower closes the diode.
- The PMOS diode of the code mirror is pfet_01v8_lvt, because the plain
  device at 8/1 has a threshold near 1.0 V and left no headroom for the legs.
- With every leg off, PMOS leakage turned the follower on, so code 0 pulls
  the follower input down as well as vbst.
- The kit's ESD diodes take rs_int in m^2 units, so at area=30 they get
  3e-11 ohm in series. A scratch operating point of the whole amplifier at
  tt with the kit default puts rfin at 0.741 V against 0.831 V, and the
  supply current at 1.49 against 3.20 mA: the 10 kohm feed carries 5.4 uA
  into rfin that neither diode draws (both pass about 1 pA), an error of
  the solution and not a leakage. rs_int=981 and 600 (33 and 20 ohm) give
  the right point, and so does 0.098 (3 milliohm). An earlier form of this
  note said that rs_int restores the diodes' series resistance for the
  signal; it does not. A scratch .ac of the diode at tt gives
  63.1 - j5514 ohm with and without it. The instances keep rs_int for the
  DC point alone, and their comments say so. A first redraw of the
  thick-oxide cascode dropped rs_int on that reading, and its extracted run
  failed power, gain and NF at every corner until rs_int came back.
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
generators. The first drawing, with the 1.8 V cascode, was 103.27 x 88.43 um
(9132 um2). MT is one row of 30 units with MR at its centre and dummies at
both ends, ST is one row of 24 units with SR at its centre and dummies, and
MC sits beside MT. The first drawing routed out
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
     - Rewired (fF)
     - Thick MC (fF)
   * - out to cas
     - 35.8
     - 6.9
     - 33.3
   * - src to cas
     - 73.1
     - 29.7
     - 39.6
   * - rfin to cas
     - 13.6
     - 12.4
     - 12.6
   * - rfin to src
     - 14.0
     - 13.3
     - 15.6
   * - cas, every pair
     - 146.2
     - 65.0
     - 137.3

Two failures met while drawing are worth keeping. The kit's MIM generator
clamps w and l to 30 um, so the 45 um bias capacitor is drawn with wmax and
lmax raised. The first DRC run failed on metal 1 and via 1 spacing where the
MT dummy strips and the ST dummy gate risers landed on one vss track, and
same-net vias closer than 0.6 um are now merged on metal 1.

About 24 fF of the src to cas figure lies in the local interconnect of the
interleaved MT and ST units and cannot be routed away. The extraction is of
capacitance only, so the resistance of the cas strips (near 10 ohm by hand,
mostly local interconnect) and of the src straps is not simulated.

On the extracted core the improvement over code 0 at tt was 7.96 dB against
8.17 dB on the schematic (bench ``mgtr``, 2026-12-23), and 7.2 to 7.9 dB at
the other corners.

The thick-oxide cascode (section 14) redrew the core at 105.07 x 93.79 um
(9854 um2, ``signoff run signoff/lna_core.toml`` of 2026-12-23). MC is two
cells of 40 fingers of nfet_g5v0d10v5, one beside each of the MT and ST
rows, ST grew to 36 units, and the MT and ST gates are contacted at both
ends of every finger (section 15), with the src straps on an m2 bus. The
third column of the table above holds its extraction from the same run. The
33.3 fF from out to cas is put down to the MC fingers, whose 10 um drain and
source strips alternate 80 times; that is an estimate, as the extraction
does not say where each coupling lies. The lowest mu stays
at 1.0086 or more at every corner with the 3 ohm at rfout (row
``stability``, signoff run 2026-12-23).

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

A third fault, ``start_bypass_open``, came with bias_start (section 19). It
puts the gates of both bypass switches on vss. On a copy at tt on the
extracted core the ST gate ends the turn-on phase of bench ``turnon``
14.7 mV from its operating point, so the bench gives no settling time. The
faults check counts that as an error of the row and not as a catch, since a
fault is caught only when its row goes from pass to fail, and the bench's
record ends before the 2 us limit. The fault stays planted and stands in
``signoff/pending`` as a miss.

14 Thick-oxide cascode
======================

A 915 MHz tone stepped on the extracted core at ff_cold took the drain of
the 1.8 V cascode to 3.18 V from its source and 2.55 V from its gate at
0 dBm, and the cascode node to -0.22 V. Its drain to bulk already reaches
2.4 V at -25 dBm per tone, since out sits at vdd. No clamp on out can hold
a 1.8 V MC inside 1.98 V and still give an input P1dB of -10 dBm, because
that P1dB needs about 1.4 V peak on out, and vdd plus 1.4 V less the
cascode node is over 1.98 V at ff_cold. MC is therefore a thick-oxide
nfet_g5v0d10v5 (5.5 V gate, 10.5 V drain), whose gate stays on vdd.

The first attempts lost most of the IIP3 improvement. They were scratch runs
of bench ``mgtr`` on the schematic at tt, with the tank retuned for each
drain capacitance, and the next table holds them.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Improvement at tt (dB)
     - Note
   * - 1.8 V MC, 32 x 3.33/0.15 (before)
     - 8.01
     - drain to bulk over 1.98 V at ff_cold
   * - nfet_g5v0d10v5, 200 to 1200 um, L 0.5 to 1.0
     - 3.4 to 5.4
     - cascode node 0.73 V at tt, 0.49 V at ss_cold for 800 um
   * - The same with its bulk on its source (deep n-well)
     - 3.3 to 3.7
     - the drain junction couples out into the cascode node
   * - 1.8 V MC under a 5 V native nfet_05v0_nvt, gate on vdd
     - 0.4 (IIP3 -5.9 dBm)
     - the native source sits near 1.45 V, above the out trough
   * - nfet_g5v0d10v5 800 um, ST at 32 units, Cc unchanged
     - 6.18
     -
   * - nfet_g5v0d10v5 800 um, ST at 36 units, Cc 9.6 pF
     - 7.05
     - adopted

Two scratch runs found the cause. With out held at vdd and the drain current
read through a 0 V source, the thick cascode gives 9.5 dB and the 1.8 V one
only 4.7 dB. With 250 ohm across the tank, which cuts the swing on out by
about 6 dB, the thick cascode gives 9.7 dB and the 1.8 V one 6.6 dB. The
static drain dependence is not the cause, since the thick device moves its
source by 0.030 V per volt of drain at tt against 0.066 for the 1.8 V one.
The 1.8 V cascode returned an out-side term that offset part of the source
residual, and the thick one returns a different one. A denser ST restores
the balance. The ST array grew from 24 to 36 units with Cc raised from 6.4
to 9.6 pF to keep k near 0.94.

The denser ST costs NF through the input match. The next table holds the
scratch runs at 36 units (improvement at tt, NF and S11 at ss_hot, both on
the schematic before the gate resistance was added).

.. list-table::
   :header-rows: 1

   * - Variant
     - Improvement (dB)
     - NF ss_hot (dB)
     - S11 ss_hot (dB)
   * - ST 36, Lg 20 nH, Ls 2.6 nH (adopted)
     - 7.05
     - 3.94
     - -11.0
   * - ST 40, Cc 10.7 pF
     - 7.31
     - 4.04
     - -10.5
   * - ST 44, Cc 11.7 pF
     - 7.41
     - 4.13
     - -10.1
   * - ST 36, Lg 18 nH
     - 6.36
     - 3.68
     - -12.7
   * - ST 36, Lg 22 nH
     - 7.67
     - 4.31
     - -8.7
   * - ST 36, Ls 2.3 nH
     - 6.29
     - 3.84
     - -9.4
   * - ST 36, Ls 2.9 nH
     - 7.26
     - 4.06
     - -12.8

Lg at 18 nH would give the NF margin but leaves about 0.3 dB between the
extracted improvement and its limit of 6 dB, which the mismatch samples
take. The design keeps 20 nH.

On the extracted core with the gate resistance (``signoff run
signoff/gavlna.toml``, 2026-12-23) the improvement at tt is 6.64 dB, 6.42 to
6.88 dB over 20 mismatch samples, and IIP3 is 6.19 to 7.96 dBm over the
corners against 10.37 dBm at tt with the 1.8 V cascode. At 0 dBm the worst
MC pair is 4.74 V from drain to bulk at ff_cold, within the device's
ratings, and input P1dB is -8.1 to -7.3 dBm.

15 Gate resistance
==================

The MT and ST arrays are contacted at both ends of every finger, so the
distributed gate is R_sq W / (12 L) a finger with the two ends' contacts in
parallel. MT has two contacts an end and ST one, since its spread 0.33 um
poly head takes no second. At the high-R corner (53.5 ohm/sq, 214 ohm a
contact) MT gives 3.9 ohm (62.4 ohm of poly and 53.5 ohm of contacts a
finger, 30 fingers) and ST 13.5 ohm (380 and 107 ohm a finger, 36 fingers),
against 11.9 and 43 ohm with contacts on one end. MR, SR and the dummies are
contacted on top only, because they take their strips out through the
bottom and carry DC alone.

Each value stands in gavlna.spice as a res_generic_po between the input
network and the core's gate nets, sized for the high-R corner, so it follows
the res corner that signoff swaps in. The metal feeds along the rows are not
counted. The drawn core grew to 105.07 x 93.79 um, and the bottom gate straps
doubled the wiring capacitance on rfin to 30 fF.

16 Noise figure margin
======================

With the gate resistance in place, ``signoff run signoff/gavlna.toml`` of
2026-12-23 on the extracted core gives an NF of 4.33 dB at ss_hot, inside
the limit of 4.5 dB but over the 4.0 dB that the project row ``nf_margin``
keeps as margin for the estimated gate resistance. A scratch ``.noise`` of
that run's ss_hot deck, with the contributions summed in power, splits the
added noise as follows: the MT array 65 %, the thick-oxide MC 8.1 %, the ST
array 7.6 %, the loss of Lg 5.5 %, the loss of Ld 4.0 %, the two gate
resistors 3.4 %, the trap resistor 1.7 %, the loss of Ls 1.5 % and the gate
feeds 2.3 %. Against the amplifier with the 1.8 V cascode (3.59 dB
extracted), schematic scratch runs at ss_hot put about 0.3 dB on the denser
ST and its larger Cc (3.62 to 3.94 dB), about 0.15 dB on the thick MC (3.47
to 3.62 dB, 600 um with ST at 24 units) and about 0.2 dB on the gate
resistance (3.94 to 4.14 dB).

The attempts below were scratch runs on the schematic with the gate
resistance: NF from bench ``noise`` at ss_hot and the improvement from bench
``mgtr`` at tt. The schematic reads 0.19 dB lower in NF than the extracted
core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - NF ss_hot (dB)
     - Improvement tt (dB)
     - Note
   * - As built, ST 36, MC 80 units, Lg 20 nH
     - 4.14
     - 6.79
     -
   * - 1. MC at 60 units (600 um), tank retuned
     - 4.12
     - 6.73
     - MC's own noise was not the lever
   * - 2. Lg 18 nH with ST 44 and Cc 11.7 pF
     - 4.06
     - 6.32
     - the improvement falls faster than the NF
   * - 3. MT at 34 units, 3.4 mA
     - 4.39
     - 5.55
     - the larger gate moves the match, S11 -10.8 dB at ss_hot
   * - 3b. MT at 34 units with ST 40
     - 4.49
     - 5.78
     -

NF rises through the band at every corner (``make plots``, 2026-12-23: at
ss_hot 4.22 dB at 905 MHz and 4.45 dB at 925 MHz), so the input network's
noise match lies below the band. A smaller Lg moves it up, which is why
attempt 2 gains NF, but the same retuning changes the swing that reaches
ST through Cc and costs the improvement.

No attempt lowers the NF by the 0.33 dB needed without taking the
improvement under its limit of 6 dB, since the ST density that restores the
improvement under the thick cascode is what loads the input. ``nf_margin``
therefore stays unmet in ``signoff/pending`` with its best figure, 4.33 dB at
ss_hot on the extracted core; the specification's own limit of 4.5 dB is
met at every corner.

17 Code sweep runs that stopped
===============================

``make linearity`` of 2026-12-23 on the extracted core gave no transistor
figure at codes 3 and 11: the two-tone transient stopped at its first step
with "timestep too small" at the branch of the code0 source, after a normal
operating point. The other 14 codes ran. A scratch rerun of the code 3 deck
with ``method=gear`` ran through. The bench is unchanged, since the signed
rows run at code 8, where every corner ran; the target now runs all its
sweeps, prints the failed runs, names them on the plot and then fails.

18 Mixer, first cut
===================

gavmix is the double-balanced form of the MGTR mixer (Kim, Kim and Lee,
"Highly Linear Receiver Front-End Adopting MOSFET Transconductance
Linearization by Multiple Gated Transistors", Section III). Each half of the
transconductor is 10 units of the amplifier's MT unit (9.8/0.7 um, 100 uA a
unit from the mixer's own bias_main) and 12 units of its ST unit (12.8/0.15
um) behind a 3.2 pF Cc2, so ST2 runs at the amplifier's current density at
the same code. Each half returns through a 4 x 10/0.15 um cascode to node A,
which a 22 nH coil of Q 10 holds at vdd and a 0.88 pF capacitor tunes to
915 MHz. The RF current folds through 4 pF into the sources of a PMOS quad
(pfet_01v8_lvt, 16 x 5/0.35 um a switch), whose DC current comes from PMOS
tails of 0.55 mA a side. The IF loads are 1.09 kohm and 0.5 pF a side. The
RF pins are terminated in 25 ohm each and AC coupled to the gates; the LO
pins in 50 ohm each, coupled to the switch gates through 3.2 pF and biased
at 0.35 of vdd through 5 kohm.

The failures met on the way to the first cut, each from scratch runs at tt
on the schematic, are listed below with their cause and fix.

The first transient gave a conversion gain of 1.8 dB. pfet_01v8 at 0.5 um
needs about 1 V of gate drive, which left the tails 0.37 V; the tails and
switches became pfet_01v8_lvt, and each switch pair sits in its own n-well
tied to its sources. The switch gates were then biased at a fifth of vdd.
Because the quad's sources follow the lower gate, they fall by the LO swing
at every LO peak, and the switch that is on went into triode with the IF
near 0.7 V. With the IF shorted in a scratch run the IF current doubled,
which located the loss. Before that was found, a wider quad (100 against
60 um a switch) lost 0.9 dB, and twice the LO amplitude gained only 0.7 dB,
so the LO drive itself was not the limit. At 0.35 of vdd the gain rose by
3 dB. At 0.3 of vdd, 60 and 100 um switches gave 9.5 and 10.4 dB, and 80 um
was taken between them. Node A's coil grew from 15 to 22 nH and the IF
capacitor fell from 1 to 0.5 pF. The first
cut gives 10.35 dB at tt (signoff run of 2026-12-23, schematic).

Transients stopped at their first steps with "timestep too small" at the
ESD diodes, the supply bond wire or a code source, depending on small
changes to the netlist. Runs without the mixer's ESD diodes went through,
and so did runs with 1 ohm of diode series resistance (rs_int=30); the kit
default of 3e-11 ohm and the amplifier's 33 ohm both stopped. The mixer's
diodes therefore carry rs_int=30. The amplifier's tighter tolerances
(reltol 1e-5, abstol 1e-14, vntol 1e-8) also stopped the mixer's two-tone
run, which uses the defaults.

The IF drifted 62 mV in an idle window 0.5 us after the supply ramp, because
vbmt and the 9 pF MT2 gate nodes behind 10 kohm feeds took about 150 ns a
time constant to settle. The MT2 feeds are 2.5 kohm, the LO bias divider
draws 20 uA a side, and the idle window lies 1.5 to 1.7 us after the ramp.
The idle IF is then 0.49 mV peak to peak at tt but 1.42 mV at ss_cold
(scratch run, schematic), so ``mixer_quiet`` stands in ``signoff/pending``.

The MGTR cancellation does not show in the mixer. At -12.5 dBm per tone the
IIP3 at tt is 6.72 dBm at code 0, 6.77 dBm at code 2, 6.42 dBm at code 4 and
5.60 dBm at code 8 (scratch runs of bench ``mixer_twotone``, schematic),
while the conversion gain rises with the code from 9.0 dB at code 2 to
10.1 dB at code 8. The IM3 therefore comes from after the transconductor,
where more RF current from ST2 makes it worse. The likely source, not yet
shown by a run, is the quad: the tails carry 0.55 mA a side against a peak
RF current of about 0.45 mA a half at this level, so the quad's sources come
near cut-off at the two-tone peaks, and the IF swings about 0.24 V a side.
Two scratch runs of ``mixer_twotone`` at tt on the schematic tried each part
of that, as recorded attempts on ``mixer_improvement``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - IIP3, code 8 (dBm)
     - IIP3, code 0 (dBm)
     - Improvement (dB)
     - Conversion gain (dB)
   * - first cut, tails 0.55 mA, IF 1.09 kohm
     - 5.60
     - 6.72
     - -1.12
     - 10.1
   * - 1. tails 0.8 mA, IF 0.75 kohm (same IF common mode)
     - 8.74
     - 8.61
     - 0.13
     - 8.1
   * - 2. tails 0.55 mA, IF 0.55 kohm (IF common mode 0.3 V)
     - 7.13
     - 8.21
     - -1.08
     - 7.8

More tail current raises the IIP3 at both codes by about 2 dB and a smaller
IF swing by about 1.5 dB, but neither brings out the cancellation, and the
first costs about 0.9 mW. The first cut keeps its tails and load.

The default code was chosen from the same sweep at -12.5 dBm per tone. With
no null, the IIP3 of code 2 lies 0.05 dB above that of code 0, and code 8
gives up 1.2 dB of IIP3 for 1.1 dB more conversion gain. The default stays
at code 8, because the locked function row needs that gain at
ss_hot_low_rc (7.18 dB against 6 dB), and the code is to be chosen again
once the quad no longer sets the IM3. ``mixer_iip3``
and ``mixer_improvement`` stand in ``signoff/pending`` until the quad is
linear enough for ST2's cancellation to matter.

The SSB NF estimate is 20.5 dB at tt against 14 dB. MT2's channel noise is
70 % of the output noise at 915 MHz. The 25 ohm terminations put only half
the source's EMF across the gates, so the transconductor's noise, referred
to the source, lies about 14 dB above the source's own before the image
band doubles it. A lower NF needs voltage gain ahead of the gates or a
noiseless match, which X4 trades against linearity. ``mixer_nf`` and
``frontend_nf`` stand in ``signoff/pending``.

The board image filter of the front-end testbench was searched over about 30
ladder and bridged-T forms with coils of Q 30 (numpy, outside the project).
None reached 15 dB of rejection from 812 to 838 MHz with 1 dB or less of
loss across 902 to 928 MHz; the filter used gives 16.0 dB of rejection and
0.96 dB of loss at 915 MHz but 1.33 dB at 902 MHz (ngspice AC in 50 ohm).
With every capacitor 2 % off, the rejection falls to 11.7 dB. The filter is
a board part and holds no row; its loss is part of the cascade's figures.

The mixer's two-tone runs take their 100 ns window after 50 ns. Moving the
window to start at 40 and 30 ns changed the IIP3 at tt by 0.02 dB at
-12.5 dBm per tone and by 0.09 dB at -25 dBm (the records of the signoff run
of 2026-12-23, schematic), so the quad and node A have settled by 50 ns.

19 Turn-on and code steps
=========================

Against the operating point, the first bench ``turnon`` (scratch runs at tt
on the schematic, no RF tone) put the ST gate within 2 mV only 3.8 us after
the supply ramp and 4.4 us after code 0 to 8, and the MT gate 2.9 and
3.8 us. The transient bench's idle window at 1.8 us sat 12 mV from the ST
gate's final value. The slow parts are RC. The MT gate is fed from the MR
diode through 5 and 10 kohm and carries the 12 pF board DC block, Cc and
its own gates, about 24 pF. The ST gate is fed through 50 and 19 kohm and
hangs on Cc. Halving the feeds (5 kohm each) brought the ST gate to 1.0 us
and the MT gate to 1.7 us, but the feeds sit on the RF input and the NF
has no margin left, so the feeds stay.

``bias_start`` bypasses both feeds instead. Each code pin has a 48 ns RC
copy, and a PMOS pair raises the bit's own flag while the pin and its copy
differ. Any flag empties a retriggerable RC timer, whose capacitor also
starts empty at power-up, and the timer holds two low-threshold switches
closed, iref to the MT gate and srgate to the ST gate, with a 5 uA sink on
srgate. The feeds carry no DC current, so the bias is the same when the
switches open (within 1 uV in an operating point with and without the
block). bias_aux now also pulls srgate down at code 0, since the follower
cannot. The switches leave about 1 fF on rfin and 0.6 fF on gst. In a
scratch sp run on the schematic at tt the first cut of the block moved S11
at 915 MHz by 0.03 dB and S21 by 0.002 dB.

The first cut, with a 0.42 um ST switch, a 10 uA sink and a pulse of about
0.55 us, settled in 0.54 us at tt on the extracted core but failed at
1.62 V. Three further forms were run at ss_cold and ss_hot on the extracted
core (bench ``turnon``, against the operating point).

.. list-table::
   :header-rows: 1

   * - Form
     - Turn-on, ss_cold
     - Turn-on, ss_hot
     - Code 0 to 8, ss_cold
     - Code 0 to 8, ss_hot
   * - First cut
     - ST 10.5 mV off at 1.4 us
     - settled
     - not run to a figure
     - ST 15.8 mV off at 1.2 us
   * - Pulse 1.6 times longer
     - ST 4.5 mV off at 1.4 us
     - settled
     - ST 18.3 mV off
     - ST 2.5 mV off
   * - 1 um ST switch, 5 uA sink
     - 0.58 us
     - 0.72 us
     - ST 36.0 mV off
     - ST 8.7 mV off
   * - Both
     - 0.58 us
     - 1.13 us
     - ST 8.6 mV off
     - 0.69 us
   * - Both, 50 fF on hold, as built
     - 0.59 us
     - 1.24 us
     - not settled in 1.2 us
     - not settled in 1.2 us

The code 0 to 8 columns take the final gain from the last 50 periods of the
record. For the built form at ss_cold and ss_hot the bypass pulse still runs
there and the gain is 0.33 dB above and 0.47 dB below its code-8 value, so
the times of 1.02 and 0.83 us that the bench printed are not settling times
(datasheet section 5.1). The code 0 to 8 figures of the earlier forms were
read the same way and were not run again.

The 50 fF capacitor on hold, the node between the first two inverters of
the pulse buffer, is there for the simulator. Without it the two-tone runs
of bench ``mgtr`` stopped on their first step at ss_hot and ss_hot_low_rc
(timestep too small at hold), with abstol at 1e-13 A and at 1e-14 A; it
also lengthens the pulse a little. The 10 uA sink left the ST gate low at
the end of the pulse at ss_cold. At
1.62 V the MT switch has only 0.8 V of gate drive (5.3 kohm against
1.4 kohm at 1.8 V). After code 0 to 8 the ST gate rises by 0.68 V, and Cc
carries that step onto the MT gate, which overshoots by 160 mV at ss_cold
and drives the supply current to 8 mA before the weak switch brings it
back. That step is still 2.5 mV off 1.2 us after the edge at
ss_hot_low_rc, and bench ``turnon`` prints it as not measured there. No row
holds it. Turn-on takes 0.59 to 1.24 us over the five corners (``signoff
sim`` of bench ``turnon``, 2026-12-23), inside the 2 us of row ``turnon``
and above its aim of 1 us at ss_hot.

Bench ``turnon`` reads its record at 15 samples a period and takes 64 s a
corner on average in the signoff run of 2026-12-23, with eight runs in
parallel, a little over a minute. Its phases end at 2.3, 3.1 and 4.3 us
(section 24).

A bench fault is worth keeping. The first board section stepped the code
with ``{from3} + {bit3 - from3}*v(codestep)``, and ngspice pasted the braced
difference in as text, so a bit that stayed high stood at 2 vdd in every
operating point. The terms are now in parentheses.

One numerical sensitivity stays open. Driving the static code pins from a
PWL-fed linear source in place of the B-sources of the board section moved
the two-tone IIP3 at tt on the extracted core from 7.85 to 8.42 dBm (IM3
at -78.3 against -79.4 dBm, with the same gain of 12.46 dB), although
the pins carry the same DC in both. The B-sources are kept, since the
sign-off figures were taken with them, and the cause was not found.

20 Replica drain
================

xcr, which holds the SR drain, was still a 0.42/0.15 um thin-oxide device
with its gate on vdd after MC became thick oxide. The SR drain sat 72 mV
above the ST drain at tt, and ST carried 0.82 of 36 times the SR current
(bench ``mgtr``, extracted core). xcr is now an nfet_g5v0d10v5 of
1.75/0.5 um, at MC's current density at code 8 (7 uA against 3.2 mA in
800 um). The SR drain now sits 36 mV below the ST drain at tt and the
ratio is 0.92, 0.84 to 1.04 over the 20 mismatch samples. The rest of the
gap is the DC drop on Ls and the common source, which SR does not see.
Project row ``st_ratio`` holds the ratio between 0.8 and 1.25 at every
corner. The improvement at tt went from 6.64 to 6.52 dB (bench ``mgtr``),
the lowest mismatch sample from 6.42 to 6.19 dB, and IIP3 still peaks at
code 6 (``make linearity``).

With the thick xcr and before bias_start, the code-0 run of bench
``mgtr`` stopped at its first step at tt on the schematic (timestep too
small at gst_gate). With bias_start and the capacitor on its hold node the
bench runs at every corner at its own tolerances.

The ST and SR currents come from an expanded listing of the simulated
netlist, since the extracted core names its devices by number. ngspice's
savecurrents option ended every run on this netlist in a segmentation fault
at exit, so ``gavlna/mgtr.py`` finds ST and SR by their nets in the listing
and reads their drain currents in an operating point of its own.

21 Blocker recovery
===================

Bench ``compression`` now returns to -30 dBm after its 0 dBm step and holds
that level for 1.05 us. Windows of 10 periods slide a period at a time, and
the recovery time runs from the end of the 0 dBm step to the end of the
last window whose gain is more than 0.2 dB, or whose MT or ST gate is more
than 2 mV, from the first -30 dBm step. Recovery takes 0.40 to 0.47 us over
the five corners (signoff run 2026-12-23), inside the 1 us of row
``recovery``.

The bench took 4.5 minutes a corner. It now steps -30, -12, -10, -8, -6,
-4, -2 and 0 dBm, each level for 165 ns after a first level of 110 ns, at
36 samples a period, and reads each crest from a parabola through its
samples. It takes 135 s a corner on average in the same run, with eight
runs in parallel. The drift between the last two windows of a step is at
most 1.38 mV over the corners, against 2 mV. Against the signoff run
before the change, P1dB at tt went from -7.62 to -7.65 dBm and the stress
figures moved by 1.6 % at most (the ESD diodes at tt, 1.56 to 1.54 V),
with the replica drain change of section 20 in the same comparison.

22 Supply rejection
===================

The supply rejection, rfout over board vdd, is printed by bench ``ac``. At
915 MHz it is -13.2 to -15.3 dB over the corners, at 10 MHz -45.9 to
-48.1 dB and at 1 MHz -66.8 to -70.1 dB. The ripple reaches out through
Ld, and the tank raises it by its loaded Q. Eight more decoupling units
(600 pF, 0.35 ohm of damping) give -20.3 dB at 915 MHz at tt in a scratch
run, for eight more MOS units of about 4800 um2 each, four times the drawn
core, and a less damped bond-wire resonance near 200 MHz. The decoupling is
left as it is.

23 The model, sample by sample
==============================

With the thick cascode the model follows the transistors sample by sample.
Over the 20 fixed-seed samples of the agreement bench at tt the model gives
7.24 to 8.03 dBm and the transistors 7.71 to 8.11 dBm, with a magnitude of
error of 0.02 to 0.54 dB (``signoff sim`` of bench ``agreement`` with 20
samples, 2026-12-23, before the code-pin fix of section 19), and 0.06 to
0.40 dB in the signoff run of the same day. The mismatch bench now runs the
two-tone transient beside the model in each sample, and project row
``model_sample_error`` holds each sample to 3 dB. A sample whose model already fails
the -8 dBm bar is not compared; its error row then reads no value and
fails. With the MT gate feed on vss (fault ``mt_feed_to_vss``) the
two-tone transient stopped at 2 ns (timestep too small in bias_start), and
the comparison made the mismatch bench fail instead of the yield row.

Against code the model is still high where the cancellation is deepest:
+2.1 dB at code 3 and +1.7 dB at code 4, within 0.45 dB from code 6 up
(``make linearity``). Two runs at code 3 show what it misses. At -35 dBm
per tone the transistors give 8.89 dBm and the model 9.54 dBm, 0.65 dB
apart, against 2.1 dB at -25 dBm. With the bond wire set to 1 fH, so that
MC's gate sits on an ideal supply, the transistors give 6.26 dBm against
6.77 dBm, further from the model. The missing part therefore grows with
the level, as the fifth and higher orders do, and is not the supply node of
MC's gate. The model stops at fifth order. A seventh order needs the linear
transfers to 7 times 920 MHz (the grid now ends at 5.12 GHz) and a seventh
degree in the gate axis of the pair's fit, and has not been tried.

24 Turn-on past its row
=======================

Bench ``turnon`` read its turn-on phase from 0.1 to 1.5 us, and a turn-on
that had not settled there gave no figure. With the start-up bypass left
open (planted fault ``start_bypass_open``) the faults check therefore saw an
error, not a failing row, and counted a miss. The code step now comes at
2.3 us, so the turn-on phase runs 2.2 us, past the 2 us of row ``turnon``.
A turn-on that has not settled within the phase is printed as the phase's
length, a lower bound, and the post script refuses to print such a bound
when the phase is not longer than the limit. With the fault, on a copy at
tt on the extracted core, the ST gate ends the phase 7.66 mV from its
operating point and the bench prints 2.2 us, which fails the row
(``signoff sim`` of bench ``turnon``, 2026-12-24). The clean design still
turns on in 0.91 us at tt. The patch was made again, because the size
comments added to bias_start had moved its lines.

25 One two-tone run a mismatch sample
=====================================

Each of the 20 mismatch samples ran the default-code two-tone transient
twice, once in bench ``mgtr`` for rows ``mismatch_iip3`` and
``mismatch_improvement`` and once in bench ``mismatch`` beside the model.
Bench ``mismatch`` now runs the two-tone transients of ``mgtr.sp`` (default
code and code 0) in each sample and prints the transistor figures of both
rows beside the model's, and the two rows read it. Bench ``mgtr`` keeps
its two-tone runs for ``mgtr_improvement`` at tt, and the ST to SR ratio
of ``st_ratio`` comes from an operating point in bench ``replica`` at
every corner, so neither runs in the samples and the ratio is no longer
printed sample by sample. The planted fault ``mt_feed_to_vss`` is now held
to row ``model_iip3``, whose model runs once a corner. On row
``mismatch_yield`` its 20 samples ran two at a time and took 8 of the
faults check's minutes, and the whole of ``.ci/run`` took 37 min 48 s in a
run that shared the machine with other simulations. Two samples take 2 min 23 s on two cores
(``signoff sim`` of bench ``mismatch``, 2026-12-24), against three
two-tone transients and two operating points a sample before.

26 Mixer, second cut
====================

The second cut keeps the first cut up to the quad and changes what follows
it, so that the transconductor's IM3 sets the IIP3 and ST2's cancellation
shows. The IF stage was built first, because it sets the power that is
left, and the transconductor took the rest. Every figure in this section is
from ``signoff sim`` on the schematic with estimated wire loads,
2026-12-24, unless a scratch run is named.

Blocks
------

``mix_if`` holds each quad drain at a virtual ground near 0.45 V. It is a
two-stage Miller amplifier with a low-threshold PMOS input pair (300 uA),
class-A low-threshold NMOS outputs with PMOS sources, and poly feedback
resistors of 2.07 kohm (res_high_po, 1.41 um wide) with 0.66 pF across
each. NMOS sinks on the iref mirror take about 80 % of each drain's DC, and
trim units take the rest. A slow loop (10 uA, 3.2 pF) trims them to 3/11
of vdd at the drains, and the output loop holds the IF at 4/11 of vdd.
``mix_load`` keeps the node A tuning and returns each drain to vss through
1.5 pF. ``switch_quad`` has 20 units of 5/0.35 um a switch and tails of
13 units of 10/1 um a side (0.65 mA), all mirrored from iref, and
``lo_bias`` sets the switch gates at 0.3 of vdd from a 10 uA divider.
``mix_gm`` has 4 MT2 units and 5 ST2 units a half behind 0.14 pF, and a
cascode of 12 thick-oxide units of 10/0.5 um a half. ``mix_bias`` takes
iref into its own diode and feeds MR2 from a K = 4 beta multiplier whose
NMOS units run at the current density of an MT2 unit and whose resistor is
the feedback resistor's poly, so that gm of MT2 times the feedback
resistance holds over the corners (0.97 dB of spread in gm times R over
the five corners in its own runs, against 4.44 dB with a plain 100 uA).

The figures of the whole mixer at -12.5 dBm per tone are listed below
(benches ``mixer_twotone``, ``mixer_transient`` and ``mixer_if_loops``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_low_rc
   * - IIP3, worse side (dBm)
     - 18.35
     - 15.07
     - 14.52
     - 17.36
     - 17.25
   * - IIP3 over code 0 (dB)
     - 5.14
     - 4.23
     - 3.34
     - 2.75
     - 3.30
   * - Conversion gain, transient (dB)
     - 10.97
     - 10.96
     - 10.34
     - 10.99
     - 9.30
   * - Peak RF current of a half over tail DC
     - 0.44
     - 0.46
     - 0.41
     - 0.47
     - 0.42
   * - Drain swing, peak (mV)
     - 36.3
     - 34.7
     - 37.3
     - 36.5
     - 33.9
   * - Differential loop phase margin (deg)
     - 68.2
     - 62.5
     - 74.4
     - 66.5
     - 62.4
   * - Output common-mode loop (deg)
     - 75.3
     - 72.7
     - 76.4
     - 74.3
     - 62.9
   * - Drain loop (deg)
     - 87.6
     - 86.9
     - 90.4
     - 85.4
     - 90.5

The conversion gain spans 9.30 to 10.99 dB, 1.7 dB, against 7.26 to
13.11 dB in the first cut. The supply power is 7.11 mW at tt with the LO on.
These figures include the supply filter described below; before it the
improvement at tt was 5.20 dB.

Failures on the way
-------------------

The scratch run with an ideal linear transconductor (0.119 mA a tone a
half into node A) feeding the real quad, ``lo_bias``, ``mix_load`` and the
first ``mix_if`` gave 15.9 dBm at -12.5 dBm per tone and 7.15 dB of gain at
tt, against the 24 dBm that the plan asks of it. With the drains held by
ideal sources instead, node A and the quad gave 28.7 dBm, so the IF stage
set the IM3. A retune of the stage (a longer input pair with more current,
low-threshold outputs, a higher output reference) reached 18.9 dBm in the
same scratch run, where ideal-element diagnostics put the output stage
first. 24 dBm was not reached at this power. In the whole mixer, whose real
transconductor drives the stage about 3.7 dB harder than the scratch run
did, the improvement was then 3.65 dB at tt. Three recorded attempts
followed on ``mixer_improvement`` in bench ``mixer_twotone`` at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code 8 (dBm)
     - Code 0 (dBm)
     - Improvement (dB)
     - Gain (dB)
   * - 3. Rf from 2.07 to 1.74 kohm, about 60 uA less bias
     - 16.96
     - 13.22
     - 3.74
     - 9.83
   * - 4. Rf back, Miller capacitor 0.17 pF, a third of the first-stage
       load off cmfb
     - 17.93
     - 13.20
     - 4.74
     - 10.98
   * - 5. Miller capacitor 0.12 pF, 3.96 kohm zero resistor, 6 output
       units a side, output reference at 4/11 of vdd (kept, before the
       supply filter)
     - 18.42
     - 13.22
     - 5.20
     - 10.95

A lower Rf bought 0.13 dB for 1.15 dB of gain, because the output stage's
IM3 follows its current, not its swing. The loop gain at 60 MHz, where the
worse IM3 product falls, is what worked: it rose from 13.5 to 16.9 dB at
tt (differential loop gain at 60 MHz, printed by a scratch copy of bench
``mixer_if_loops`` on the schematic, before the supply filter). The Miller capacitor was limited by the output common-mode loop at
ss_hot_low_rc, which fell to 44 degrees until a third of the first-stage
load was moved from cmfb to fixed units. A class-AB output with AC-coupled
PMOS sources put too much capacitance on the first stage and left the
differential loop at 52 to 58 degrees, and was dropped.

The thin-oxide cascode of the first cut would take node A's swing above
vdd across its drain and bulk. Bench ``mixer_stress`` gave 2.65 V there at
tt on the first cut, so the cascode is thick oxide. The thick cascode
holds the MT2 drain at 0.73 V at tt and 0.51 V at ss_cold, lower than the
thin one did, and moved the transconductor's null from code 8 past code 15
with 1 ST2 unit. ST2 went to 5 units a half behind 0.14 pF, which puts the
null at code 8 at tt (30.56 dBm against 14.04 dBm at code 0) and at code 9
at ss_cold, 0.16 dB above code 8 (bench ``mixer_gm``). No ST2 size and Cc2
found put both corners on code 8. The null falls at code 5 at ff_cold and
at codes 7 to 9 hot.

With the switch gates at 0.35 of vdd the tails of 5/0.5 um held only
94 mV over their saturation at ss_cold and 1.62 V and ran 19 % below their
diode. The gates now sit at 0.3 of vdd, where the drains at 0.45 V still
keep the on-switch saturated at the LO peak, and the tails are 1 um long,
7 % below their diode there.

ST2's 5 units add about a quarter to the RF current of a half, so the peak
RF current over the tail DC is 0.44 at tt, over its 0.4 budget (0.41 to
0.47 at the other corners, within 0.5). 0.72 mA tails would bring it to 0.4
and need 0.14 mA more than the 7.2 mW of ``mixer_power`` leaves at
7.11 mW.

The noise estimate of the second cut is 28.4 to 31.4 dB, against 18.3 to
22.7 dB for the first cut. At 45 MHz the sinks and their trim units give 64 % of the
IF-side noise at tt, the tails 17 %, the first-stage loads 10 % and the
input pair 4 % (device shares of the 45 MHz .noise run of bench
``mixer_noise`` in the CI run of the final design, 2026-12-24, schematic). A sink of about
0.7 mA in 0.45 V of headroom has a noise current near that of a 650 ohm
resistor, and the stage's feedback turns it into IF voltage as it does the
signal. ``mixer_nf`` and ``frontend_nf`` stay in ``signoff/pending``.

At +5 dBm through the balun with the LO on, the largest voltage across any
1.8 V device was the supply across the supply decoupling and the other
rail-to-rail devices: 1.80 V at tt and 1.981 V at ff_cold, where the supply
is 1.98 V and the 1 nH bond wire rang 1 mV above it when the tone and the
LO stepped on. From 10 to 40 ns the peak was 1.98001 V, and 1.97998 V after
that. The core's own devices stay below the supply. Envelopes ramped over
20 ns were tried to take the ring out and stopped on the ESD diodes'
internal nodes at every corner, with and without Gear's method. The fix is
one ohm of metal 1 in gavmix between the vdd pin and the mixer's inner
rail, ahead of the decoupling. It drops 4 mV at the mixer's current and
keeps the inner rail below 1.977 V at ff_cold. The largest 1.8 V voltage is
then 1.980 V, a code input of bias_aux whose gate sits at the code pin,
driven from the 1.98 V board supply, against its source on vss. The
thick-oxide cascode sees 2.29 V and the ESD diodes 2.27 V there, against
their 5.5 V ratings.

The drains rise to 1.32 to 1.74 V for about 250 ns after the supply ramp,
while the tails run ahead of the trim of the sinks and the input pair is
off, and settle within 600 ns. Both drains and outputs are at their common
modes in the idle window at every corner, and the IF pins are quiet to
0.022 mV peak to peak there, ss_cold included.

27 Mixer code, low LO, step-up and crossings
============================================

The runs of this section were made before the supply filter of section 26,
which moved the mixer's IIP3 and improvement by 0.1 dB or less and its
conversion gain by 0.02 dB or less at the five corners. The default code was chosen again at -12.5 dBm per tone. The whole mixer
at tt gives 17.82, 18.19, 18.42, 18.64 and 18.72 dBm at codes 6 to 10, each
against 13.22 dBm at code 0 (``signoff sim`` of bench ``mixer_twotone``
with ``--at mix_code``, 2026-12-24). It still rises past code 8 because
beyond the transconductor's null its IM3 changes sign and partly cancels
the IF stage's, a cancellation between two stages that does not follow the
corners. Code 8, where the transconductor's own null lies (bench
``mixer_gm``), stays the default.

With the LO 3 dB low at ss_hot_low_rc the conversion gain is 7.47 dB,
against 9.32 dB at the full LO and the locked 6 dB, and 9.56 dB at tt
(``signoff sim`` of bench ``mixer_transient`` on a copy with the LO EMF
divided by the square root of 2, 2026-12-24). The row holds, so nothing was
mended.

One recorded attempt on ``mixer_nf`` put a 2:1 step-up ahead of the pins:
the board balun was retuned for 200 ohm across (17.4 nH, 1.74 pF) and the
pins terminated in 100 ohm each. At tt the noise estimate fell from 29.8 to
23.9 dB, still over 14 dB, and S11 was -23.7 dB, but the gates then see
twice the voltage, the RF current of a half reaches about 0.88 of its tail,
and the four two-tone transients had not finished after 30 minutes. The
25 ohm input meets more rows and is kept.

The mixer's short benches ran once at the three crossings outside the
sign-off set (``make crossings``, 2026-12-24, schematic). The mixer works
at each, with 9.38 to 11.95 dB of conversion gain, but two rows miss. At
ff, 1.62 V and 85 C the IF common mode is 0.389 V against 0.5 V: the output
common-mode loop runs out of range, with cmfb at its diode's full current
(0.76 V) and the output NMOS gates still at 0.60 V. At ss with low R and C
and -40 C the differential and output common-mode loops keep 57.6 and 57.2
degrees against 60. Both stand in ``signoff/pending`` as crossing cases.
The record is in ``signoff/crossings/record.md``.
