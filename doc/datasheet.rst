.. ---------------------------------------------------------------------------
.. datasheet.rst   gavlna datasheet
.. ---------------------------------------------------------------------------

==========================================================
gavlna  902 to 928 MHz cascode MGTR low-noise amplifier
==========================================================

1 Description
=============

gavlna is a single-ended cascode low-noise amplifier for the 902 to 928 MHz
ISM band on SKY130, built for high IIP3 per milliwatt. The input stage is a
multiple gated transistor (MGTR) pair. The main transistor MT (30 units of
9.8/0.7 um) carries about 3 mA in moderate inversion, and the secondary
transistor ST (36 units of 12.8/0.15 um) shares its input through a 9.6 pF
coupling capacitor and runs in weak inversion. The positive gm3 of ST cancels
the negative gm3 of MT, as in the MGTR paper, Section II. A series LC trap at
the common source lowers the impedance at 2f, which cuts the gm2 feedback
term of the same section, eqs. (2) to (5). A common-gate cascode MC, a
thick-oxide nfet_g5v0d10v5 (80 units of 10/0.5 um) so that it survives the
largest input, isolates the output, and a tapped parallel LC tank loads
it.

MT is biased by a current mirror from its replica MR, drawn as one more unit
at the centre of the MT array. The bias of ST is a gate offset taken from its
replica SR, one unit at the centre of the ST array, whose current is set by a
4-bit code of binary-weighted mirror legs. Bias by current mirror keeps the
improvement over process and temperature, as the MGTR paper reports in
Section V.

The block diagram below shows the signal path and the bias.

::

    board                          | chip
    rfboard -- 12 pF -- Lg 20 nH --|-- rfin --+-- Rg 3.9 ohm ------- MT gate
                                   |          |
                                   |       Cc 9.6 pF
                                   |          |
                                   |         gst -- Rg 13.5 ohm --- ST gate

    MT, ST drains -- cas -- MC, thick oxide (gate on vdd) -- out -- Ld, tapped tank -- rfout
    MT, ST sources -- src -- Ls 2.6 nH, and the 2f trap, to vss

    iref 100 uA -- bias_main (MR) -- 10 kohm ----------------------> rfin
    code3..code0 -- bias_aux (legs, SR) -- 19 kohm ----------------> gst

The drawn core (lna_core) holds the pair, MC and both bias blocks. Ls, the
trap coil and Ld are on-chip coils outside the drawn core, with the trap,
the tank and the supply decap; only Lg and the input DC block are on the
board. Rg is the gate resistance of each array (section 5).

2 Pins
======

The next table lists the pins of ``gavlna`` (``spice/gavlna.spice``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, to the MT gate through its gate resistance, after the off-chip Lg and DC block; 0 dBm at most
   * - rfout
     - output
     - RF output into 50 ohm, DC blocked on chip
   * - iref
     - input
     - reference current, 100 uA into the MR diode
   * - code3 to code0
     - input
     - secondary-bias code, static CMOS levels, code3 the MSB
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - ground and substrate

3 Absolute maximum ratings
==========================

The absolute maximum RF input is 0 dBm available from 50 ohm at 915 MHz,
continuous. Bench ``compression`` of ``signoff run signoff/gavlna.toml``
(2026-12-23, extracted core, every corner) steps a 915 MHz tone from -30 to
0 dBm and takes, over the last 50 periods at 0 dBm, the largest voltage
across any two terminals of each device on out, cas, src and rfin. Rows
``stress``, ``stress_hv`` and ``stress_esd`` hold them at every corner. The
gates of MT and ST are taken behind their gate resistance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Simulated at 0 dBm, worst corner
   * - RF input at rfin, 915 MHz
     - 0 dBm
     - bench ``compression``, every corner
   * - MT, ST (nfet_01v8), any two terminals
     - 1.98 V
     - 1.53 V, MT gate to bulk, ff_cold
   * - MC (nfet_g5v0d10v5), gate to any terminal
     - 5.5 V
     - at most 4.72 V, the largest pair of all, which is drain to bulk at
       ff_cold; the row holds every pair of MC to 5.5 V
   * - MC, drain to source and to bulk
     - 10.5 V
     - the same 4.72 V
   * - ESD diodes (05v5), across
     - 5.5 V
     - 1.79 V, the high diode, ff_cold
   * - vdd to vss
     - -0.3 to 1.98 V
     - not simulated beyond the operating range
   * - code pins, iref
     - -0.3 V to vdd + 0.3 V
     - not simulated

What was not checked against a rating: the MIM capacitors of the input
network and the tank (C1 carries the swing on out), the poly resistors with
the gate resistance, the bias blocks, the code logic and the decap. Nor was
a tone away from 915 MHz simulated, where the input match reflects more of
it, nor any ESD event; the diodes are sized by their edge alone.
At 0 dBm the cascode node falls to -0.26 V at ff_cold, so the MT and ST
drain junctions are forward-biased by that much at the trough of each cycle.

4 Operating conditions
======================

Every figure in this datasheet is taken under the conditions below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, through a 1 nH, 0.1 ohm bond wire
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 100 uA, ramping with the supply
   * - Secondary-bias code
     - 8 (default), untrimmed
   * - Ground
     - vss tied to the board ground with no series inductance
   * - Source and load
     - 50 ohm
   * - Two-tone test
     - 900 and 920 MHz at -25 dBm per tone

The four sign-off corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C,
high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_cold (1.98 V,
-40 C, low R and C). The project adds ss_hot_low_rc (ss, 1.62 V, 85 C, low
R and C), where the extracted core had its lowest mu and S11.

5 Electrical characteristics
============================

The next table holds the figures of ``signoff run signoff/gavlna.toml`` of
2026-12-23 on the extracted core, with every other block as its schematic
and the gate resistance in place. Minimum and maximum are over the four
sign-off corners, and the fifth column gives ss_hot_low_rc. Typical is tt.
S12 and S22 are printed by bench ``ac`` of the same run and carry no row.
The tone gain, idle output and supply power come from ``signoff sim`` of
bench ``transient`` at the five corners on the same day, after its idle
window moved to 1.3 us.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - ss_hot_low_rc
     - Limit
   * - IIP3, worse IM3 side (dBm)
     - 5.65
     - 7.85
     - 7.85
     - 6.86
     - at least -6
   * - IIP3 over code 0, tt (dB)
     -
     - 6.52
     -
     -
     - at least 6
   * - Gain S21 at 915 MHz (dB)
     - 11.32
     - 12.48
     - 13.26
     - 11.17
     - at least 10
   * - S11, 902 to 928 MHz, worst (dB)
     - -11.54
     - -10.59
     - -9.80
     - -9.21
     - at most -7
   * - NF at 915 MHz (dB)
     - 2.35
     - 3.33
     - 4.31
     - 4.17
     - at most 4.5; 4.0 kept as margin, unmet
   * - Input P1dB at 915 MHz (dBm)
     - -8.05
     - -7.65
     - -7.20
     - -7.47
     - at least -10
   * - S12 at 915 MHz (dB)
     - -47.60
     - -45.45
     - -45.45
     - -46.58
     -
   * - S12, 902 to 928 MHz, worst (dB)
     - -47.47
     - -45.21
     - -45.21
     - -46.21
     -
   * - S22 at 915 MHz (dB)
     - -12.65
     - -12.65
     - -8.47
     - -8.96
     -
   * - S22, 902 to 928 MHz, worst (dB)
     - -11.59
     - -11.59
     - -7.28
     - -7.69
     -
   * - Lowest mu, 0.1 to 10 GHz
     - 1.0086
     - 1.0087
     - 1.0094
     - 1.0096
     - at least 1
   * - Tone gain after start-up (dB)
     - 11.29
     - 12.47
     - 13.27
     - 11.16
     - at least 10
   * - Idle output after start-up (mV peak to peak)
     - 0.0009
     - 0.0024
     - 0.0044
     - 0.0007
     - at most 1
   * - Supply power, tt (mW)
     -
     - 5.81
     -
     -
     - at most 12
   * - SR loop phase margin, codes 1, 8, 15 (deg)
     - 77.2
     - 78.1
     - 81.5
     - 78.2
     - at least 60
   * - Lowest input resistance, 0.9 to 2 GHz (ohm)
     - 8.65
     - 11.30
     - 13.64
     - 10.22
     - at least 0

S12 and S22 by corner, from the same run: S12 at 915 MHz is -45.45 (tt),
-47.60 (ss_cold), -45.63 (ss_hot) and -45.86 dB (ff_cold); S22 at 915 MHz is
-12.65, -11.01, -11.19 and -8.47 dB, and its worst across the band is
-11.59, -9.76, -9.81 and -7.28 dB.

The gate resistance of the MT and ST arrays is not in the extraction, which
is of capacitance only, nor in the kit's transistor model. It is estimated
from the drawn poly and contacts, with every finger contacted at both ends:
3.9 ohm for MT (30 fingers of 9.8/0.7 um, two contacts an end) and 13.5 ohm
for ST (36 fingers of 12.8/0.15 um, one contact an end) at the high-R
corner, 53.5 ohm/sq and 214 ohm a contact. Each stands at the top level as a
kit poly resistor that follows the res corner, and every figure here
includes it. The metal feeds along the rows are not counted.

In 20 fixed-seed mismatch samples at tt on the extracted core, IIP3 is 7.79
to 8.10 dBm and the improvement over code 0 is 6.42 to 6.88 dB. The stretch
goal of 0 dBm at tt is met.

.. image:: sparams.png

S21 and S11 at the four corners, from the ``ac`` runs of the same signoff
run on the extracted core.

.. image:: noise.png

NF against frequency at the four corners, from the ``noise_band`` runs of
``make plots`` on the extracted core (2026-12-23). NF rises through the
band, since the input network's noise match lies below it: at ss_hot it is
4.22 dB at 905 MHz and 4.45 dB at 925 MHz. The specification's row is taken
at 915 MHz.

.. image:: compression.png

Gain against available input power at 915 MHz at the four corners, from the
``compression`` runs of the same signoff run on the extracted core. P1dB is
-8.1 to -7.2 dBm; the aim of -5 dBm is not met.

.. image:: twotone.png

The two-tone output spectrum at tt, from the ``twotone`` run of the same
signoff run on the extracted core.

5.1 Settling, blocker recovery and supply rejection
---------------------------------------------------

Block ``bias_start`` closes two switches across the gate feeds, iref to the
MT gate and srgate to the ST gate, for a pulse after the supply ramp
and after every edge of a code pin, so the gate biases settle without the
RC of the feeds. The next table holds the settling and recovery figures on
the extracted core. Turn-on and the code steps come from bench ``turnon``
(``signoff sim``, 2026-12-23, five corners, after the last change to
bias_start), which ramps the supply and iref in 100 ns under a -40 dBm
probe at 915 MHz, and reads each time against the operating point and the
final gain. Recovery comes from bench ``compression`` of the signoff run
of 2026-12-23, after a 0 dBm step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_low_rc
   * - Turn-on, gain within 0.2 dB and ST gate within 2 mV (us)
     - 2 or less
     - 0.91
     - 0.59
     - 1.24
     - 0.65
     - 0.73
   * - Code 0 to 8, the same (us)
     - none
     - 0.95
     - not given
     - not given
     - 0.69
     - not settled in 1.2 us
   * - Code 8 to 0 (us)
     - none
     - not given
     - not given
     - not given
     - not given
     - not given
   * - Recovery after 0 dBm, gain within 0.2 dB, MT and ST gates within 2 mV (us)
     - 1 or less
     - 0.47
     - 0.45
     - 0.44
     - 0.41
     - 0.40

After a code edge the gain is held off its final value while bias_start's
bypass pulse runs, and the 0.8 us code-0 phase of bench ``turnon`` ends
inside that pulse at tt, ss_cold and ss_hot, and only 0.15 and 0.06 us after
it at ff_cold and ss_hot_low_rc, while the gain still recovers, so no code 8
to 0 time is given. The pulse is retriggered by the return to code 8 at 3.1
us, and at ss_cold and ss_hot it still runs at the end of the record, 1.2 us
later. There the gain at the end of the record is 0.33 dB above and 0.47 dB
below its code-8 value before the steps, so no code 0 to 8 time is given at
those corners either (``signoff sim`` of a scratch copy of bench ``turnon``
that also saves the bypass node, 2026-12-24, extracted core; the tt, ff_cold
and ss_hot_low_rc pulses end within the code 0 to 8 phase, 0.94, 0.68 and
0.76 us after the return).

At ss_hot_low_rc the ST gate is 2.5 mV low 1.2 us after code 0 to 8,
because the MT bypass has little gate drive at 1.62 V and the step of the
ST gate is carried onto the MT gate by Cc. A code change at 1.62 V should
therefore be followed by more than 1.2 us before the gain is relied on. No
row holds the code steps, and longer records were not run.

The supply rejection, rfout over board vdd through the 1 nH bond wire, is
printed by bench ``ac`` (``signoff sim``, 2026-12-23, five corners). It is
given in the next table. The ripple reaches out through Ld and is raised
by the tank. Twice the on-chip decoupling would give -20.3 dB at 915 MHz at
tt (scratch run) for four times the core's area, and is not built.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_cold (dB)
     - ss_hot_low_rc (dB)
   * - 1 MHz
     - -68.2
     - -66.9
     - -66.8
     - -70.1
     - -70.1
   * - 10 MHz
     - -47.0
     - -45.9
     - -45.9
     - -48.1
     - -48.0
   * - 915 MHz
     - -14.0
     - -13.6
     - -13.2
     - -15.3
     - -14.5

The replica SR sets the ST current. Bench ``replica`` (``mgtr`` until
2026-12-24, with the same operating point) prints the ST current
over 36 times the SR current (project row ``st_ratio``, 0.8 to 1.25): it is
0.92 at tt with the ST drain at 0.725 V and the SR drain at 0.689 V, 0.88
at ss_cold and 0.92 at ss_hot, ss_hot_low_rc and ff_cold (``signoff sim``
of bench ``mgtr``, 2026-12-23), and 0.84 to 1.04 over the 20 mismatch
samples of the signoff run of the same day, before bench ``mgtr`` left the
mismatch samples to bench ``mismatch``. The rest of the gap is the DC drop on Ls and the common source.

6 Secondary-bias code
=====================

The code on code3 to code0 sets the SR current, and so the gate offset of ST,
in 15 steps. Code 0 turns the legs off and pulls the ST gate to vss through
the bias filter, which leaves the same match with ST idle. That mode is the
comparison of the improvement row. The next table holds IIP3 against code at
tt from ``make linearity`` (2026-12-23, after the replica drain change) on
the extracted core, with the model beside it.

.. list-table::
   :header-rows: 1

   * - Code
     - Mode
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
   * - 0
     - ST off, grounded gate
     - 1.34
     - 2.18
   * - 2
     - low offset
     - 5.41
     - 7.27
   * - 3
     -
     - 6.77
     - 8.88
   * - 4
     -
     - 7.68
     - 9.32
   * - 6
     -
     - 8.09
     - 8.45
   * - 8
     - default
     - 7.85
     - 7.63
   * - 11
     -
     - 7.44
     - 7.03
   * - 12
     -
     - 7.34
     - 6.93
   * - 15
     - highest offset
     - 7.04
     - 6.77

IIP3 peaks at 8.09 dBm at code 6 and stays within 1.1 dB of it from code 5
to code 15, so the default code needs no trim. The model puts its peak of
9.32 dBm at code 4, 1.2 dB above the transistors' peak, and is up to
2.1 dB high at code 3. It is within 0.45 dB of them from code 6 up
(``make linearity``, the plot below).

IIP3 depends on the tone level: at code 8 it is 8.97 dBm at -35 dBm per
tone, 10.69 dBm at -30 dBm, 7.85 dBm at the specified -25 dBm and 2.18 dBm
at -20 dBm, where fifth-order terms take over from the cancelled third.
The model, a fifth-order evaluation at each level, stays near 7.6 dBm and
misses this.

.. image:: linearity.png

IIP3 against code and against input power at tt, transistors and model,
from ``make linearity`` on the extracted core.

7 Application circuit
=====================

Only Lg and the input DC block are board parts; every other coil is on chip,
outside the drawn core, and has no pad of its own. The coils are modelled as
lumped inductors with a series loss resistor set from their Q at 915 MHz,
because the kit has no inductor model. The model has no shunt capacitance,
so it carries no self-resonance and no substrate loss; that is a limit of
every figure in this datasheet.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Placement
   * - DC block
     - 12 pF
     - board, ahead of Lg
   * - Gate coil Lg
     - 20 nH, Q 30
     - board, between the DC block and rfin
   * - Degeneration Ls
     - 2.6 nH, Q 10
     - on chip, outside the core, from the common source to vss
   * - Trap coil
     - 3 nH, Q 10, in series with 13.9 ohm and 2.52 pF
     - on chip, outside the core, from the common source to vss
   * - Drain coil Ld
     - 15 nH, Q 10
     - on chip, outside the core, from vdd to out
   * - Supply bond wire
     - 1 nH, 0.1 ohm
     - package
   * - Reference
     - 100 uA
     - into iref

Every figure assumes vss tied to the board ground with no series
inductance. Inductance in the ground return, such as a bond wire, takes mu
below 1 above the band. With the whole of vss through 0.25 nH and 30 mohm
to the board ground, the lowest mu is 0.931 at 1.82 GHz at ff_cold, 0.966
at tt and 0.965 at ss_hot_low_rc; through 1 nH and 0.1 ohm it is 0.789 at
ff_cold (``signoff sim`` of bench ``stability`` on scratch copies of the
board, 2026-12-24, extracted core).

The 300 pF damped MOS decap, the tank capacitors, the output DC block and
the 3 ohm series resistor at rfout are on chip as well.

8 Layout
========

The drawn core is 105.07 x 93.79 um (9854 um2), drawn by
``layout/lna_core.tcl`` in Magic from the kit's device generators. MT is one
row of 30 units with MR at its centre and dummies at both ends, and ST is one
row of 36 units with SR at its centre. The thick-oxide MC is two cells of 40
fingers, one beside each row. Every MT and ST finger is contacted at both
ends. DRC is clean in KLayout and Magic and LVS matches (``signoff run
signoff/lna_core.toml``, 2026-12-23, SIGNOFF PASS).

.. image:: lna_core_layout.png

The drawn core, from ``make picture``.

9 Model against transistors
===========================

``gavlna/model.py`` is a Volterra model of the degenerated stage, built at
each corner from sweeps and AC runs of the same netlist (design notes,
section 12). The next table holds it beside the transistors on the extracted
core, from the ``model``, ``twotone``, ``ac`` and ``noise`` benches of
``signoff run`` (2026-12-23).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 model (dBm)
     - IIP3 transistors (dBm)
     - S21 model (dB)
     - S21 transistors (dB)
     - NF model (dB)
     - NF transistors (dB)
   * - tt
     - 7.63
     - 7.85
     - 12.30
     - 12.48
     - 1.66
     - 3.33
   * - ss_cold
     - 6.62
     - 7.15
     - 12.72
     - 12.85
     - 1.38
     - 2.71
   * - ss_hot
     - 7.22
     - 7.28
     - 11.17
     - 11.32
     - 2.16
     - 4.31
   * - ff_cold
     - 4.08
     - 5.65
     - 13.04
     - 13.26
     - 1.17
     - 2.35

The IIP3 error is 0.22 dB at tt in bench ``agreement``, against the
specification's limit of 3 dB, and 1.57 dB at ff_cold. The model's NF
leaves out the tank coil, the gate feeds, the gate resistance and MC and
takes the long-channel gamma, so it reads 1.2 to 2.2 dB low.

In 20 fixed-seed mismatch samples at tt (same run) the model gives 7.35 to
7.85 dBm and the transistors 7.63 to 8.06 dBm, every sample above the
specification's -8 dBm. Sample by sample the model is 0.06 to 0.40 dB from
the transistors (project row ``model_sample_error``, 3 dB), and the two
move together (correlation 0.77 over the samples). The model's mismatch
figures are therefore consistent with the transistors in these samples,
but they come from one corner and 20 samples and are not by themselves
evidence of yield; the transistor rows ``mismatch_iip3`` and
``mismatch_improvement`` hold the same samples. Against code the model is
up to 2.1 dB high at code 3, where the cancellation is deepest and the
fifth and higher orders, which grow with the tone level, decide the IM3
(design notes, section 23). The mismatch samples are drawn on the
extracted core, whose capacitance-only extraction leaves the DC sweeps as
the schematic has them.

10 Mixer
========

gavmix is the double-balanced MGTR Gilbert mixer with a tuned load that
follows the amplifier. Its RF pins take the amplifier's output through a
board image filter and a lumped balun, its LO pins take 870 MHz in
antiphase at 0 dBm a side, and its 45 MHz IF drives the next stage directly
from a transimpedance stage that holds the quad's drains near 0.45 V. MT2
is biased from a constant-gm cell whose resistor is the same poly as the
stage's feedback resistors. It has its own iref and code pins, and code 8
is the default. The mixer is a schematic with estimated wire loads; its
core is not drawn yet.

The mixer's figures from ``signoff sim`` of its benches on 2026-12-24
(schematic) are listed in the next table, as worst over tt, ss_cold,
ss_hot, ff_cold and ss_hot_low_rc unless a corner is named. The noise
figures are estimates from .noise with the quad held in one state.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Value
     - Limit
   * - Conversion gain
     - -40 dBm at 915 MHz, IF over the available RF voltage
     - 9.30 dB (10.97 dB at tt)
     - 6 dB or more
   * - Supply power
     - LO on, bias included, tt
     - 7.11 mW
     - 7.2 mW or less
   * - IF common mode
     - LO on
     - 0.555 to 0.654 V
     - 0.5 to 0.8 V
   * - IF pins idle
     - LO off, after start-up
     - 0.021 mV peak to peak
     - 1 mV or less
   * - IIP3 at the RF source
     - 910 and 920 MHz, -12.5 dBm per tone
     - 14.52 dBm (18.35 dBm at tt)
     - +5 dBm or more
   * - IIP3 over code 0
     - same, tt
     - 5.14 dB
     - 5 dB or more
   * - S11 through the balun
     - 902 to 928 MHz
     - -20.4 dB
     - -10 dB or less
   * - LO port reflection
     - 857 to 883 MHz, ports in antiphase, LO off
     - -17.4 dB
     - printed
   * - LO at the RF source
     - 0 dBm LO
     - -133 dBm
     - -50 dBm or less
   * - SSB noise figure, estimate
     - image band doubled
     - 28.4 to 31.4 dB, unmet
     - 14 dB or less
   * - IF stage loops, phase margin
     - differential, output common mode, drain trim
     - 62.4, 62.9 and 85.4 degrees
     - 60 degrees or more
   * - Largest voltage across a 1.8 V device
     - +5 dBm through the balun, LO on
     - 1.980 V at ff_cold (1.80 V at tt)
     - 1.98 V or less

The maximum RF input is +5 dBm at the mixer's source, which is what the
amplifier gives at its 0 dBm maximum. There every device of the core stays
below the supply. The mixer's inner rail sits one ohm of metal behind the
vdd pin, 4 mV below it, so the bond wire's ring at the onset of a blocker
stays under the rating. The largest 1.8 V voltage at ff_cold is a code
input at the 1.98 V supply. The drains rise to 1.3 to
1.7 V for about 250 ns after the supply ramp and settle within 600 ns,
so the IF is ready 1 us after the supply. An LO 3 dB low costs 1.85 dB of
conversion gain at ss_hot_low_rc (7.47 dB, run before the supply filter).

The cascade at tt, with each block at its own iref and code 8, gives
22.54 dB of conversion gain and 3.39 dBm of IIP3 at the amplifier's input,
against 20 dB and -6 dBm. Its SSB noise estimate, with the 825 MHz band
taken through the amplifier and the board filter, is 18.29 dB against 6 dB.
The mixer's design and its failures are in the design notes, sections 18,
26 and 27.
