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
transistor ST (24 units of 12.8/0.15 um) shares its input through a 6.4 pF
coupling capacitor and runs in weak inversion. The positive gm3 of ST cancels
the negative gm3 of MT, as in the MGTR paper, Section II. A series LC trap at
the common source lowers the impedance at 2f, which cuts the gm2 feedback
term of the same section, eqs. (2) to (5). A common-gate cascode MC isolates
the output, and a tapped parallel LC tank loads it.

MT is biased by a current mirror from its replica MR, drawn as one more unit
at the centre of the MT array. The bias of ST is a gate offset taken from its
replica SR, one unit at the centre of the ST array, whose current is set by a
4-bit code of binary-weighted mirror legs. Bias by current mirror keeps the
improvement over process and temperature, as the MGTR paper reports in
Section V.

The block diagram below shows the signal path and the bias.

::

    rfboard -- 12 pF -- Lg 20 nH -- rfin --+------------------ MT gate
                                           |
                                        Cc 6.4 pF
                                           |
                                          gst ------------------ ST gate

    MT, ST drains -- cas -- MC (gate on vdd) -- out -- tapped tank -- rfout
    MT, ST sources -- src -- Ls 2.6 nH, and the 2f trap, to vss

    iref 100 uA -- bias_main (MR) -- 10 kohm ----------------------> rfin
    code3..code0 -- bias_aux (legs, SR) -- 19 kohm ----------------> gst

The drawn core (lna_core) holds the pair, MC and both bias blocks. The coils,
the trap, the tank and the supply decap are outside it.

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
     - RF input at the MT gate, after the off-chip Lg and DC block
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

The ratings below follow the kit's 1.8 V devices. They were not stressed in
simulation. The MC drain was read from a scratch run of the two-tone deck at
ff_cold on the extracted core (2026-12-23).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - vdd to vss
     - -0.3 to 1.98 V
   * - code pins, iref
     - -0.3 V to vdd + 0.3 V
   * - MC drain (out) at -25 dBm per tone, ff_cold
     - 2.45 V peak, so drain to bulk exceeds 1.98 V at the crest

Note that the drain of MC rises above the supply by the tank swing, which
reaches 0.5 V at -25 dBm per tone at ff_cold. A larger input drives the drain
further above the rating of the 1.8 V device.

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
2026-12-23 on the extracted core, with every other block as its schematic.
Minimum and maximum are over the four sign-off corners, and the fifth column
gives ss_hot_low_rc. Typical is tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - ss_hot_low_rc
     - Limit
   * - IIP3, worse IM3 side (dBm)
     - 8.78
     - 10.37
     - 10.37
     - 7.35
     - at least -6
   * - IIP3 over code 0, tt (dB)
     - 
     - 7.96
     - 
     - 
     - at least 6
   * - Gain S21 at 915 MHz (dB)
     - 11.52
     - 12.63
     - 13.47
     - 11.74
     - at least 10
   * - S11, 902 to 928 MHz, worst (dB)
     - -13.69
     - -12.14
     - -11.03
     - -10.50
     - at most -7
   * - NF at 915 MHz (dB)
     - 1.99
     - 2.79
     - 3.59
     - 3.50
     - at most 4.5
   * - Lowest mu, 0.1 to 10 GHz
     - 1.0091
     - 1.0091
     - 1.0095
     - 1.0097
     - at least 1
   * - Tone gain after start-up (dB)
     - 11.56
     - 12.66
     - 13.48
     - 11.76
     - at least 10
   * - Idle output after start-up (mV peak to peak)
     - 0.0001
     - 0.0007
     - 0.0017
     - 0.0001
     - at most 1
   * - Supply power, tt (mW)
     - 
     - 5.63
     - 
     - 
     - at most 12
   * - SR loop phase margin, codes 1, 8, 15 (deg)
     - 79.5
     - 79.7
     - 82.7
     - 79.7
     - at least 60
   * - Lowest input resistance, 0.9 to 2 GHz (ohm)
     - 7.99
     - 10.20
     - 12.03
     - 9.00
     - at least 0

In 20 fixed-seed mismatch samples at tt on the
extracted core, IIP3 is 9.69 to 10.47 dBm and the improvement over code 0 is
7.47 to 8.12 dB. The stretch goal of 0 dBm at tt is met.

.. image:: sparams.png

S21 and S11 at the four corners, from the ``ac`` runs of the same signoff
run on the extracted core.

.. image:: noise.png

NF against frequency at the four corners, from the ``noise_band`` runs of
``make plots`` on the extracted core.

.. image:: twotone.png

The two-tone output spectrum at tt, from the ``twotone`` run of the same
signoff run on the extracted core.

6 Secondary-bias code
=====================

The code on code3 to code0 sets the SR current, and so the gate offset of ST,
in 15 steps. Code 0 turns the legs off and pulls the ST gate to vss through
the bias filter, which leaves the same match with ST idle. That mode is the
comparison of the improvement row. The next table holds IIP3 against code at
tt from ``make linearity`` (2026-12-23) on the extracted core, with the
model beside it.

.. list-table::
   :header-rows: 1

   * - Code
     - Mode
     - IIP3, transistors (dBm)
     - IIP3, model (dBm)
   * - 0
     - ST off, grounded gate
     - 2.41
     - 3.00
   * - 2
     - low offset
     - 5.83
     - 7.55
   * - 4
     - 
     - 8.31
     - 12.29
   * - 8
     - default
     - 10.37
     - 11.96
   * - 12
     - 
     - 10.15
     - 10.00
   * - 15
     - highest offset
     - 9.81
     - 9.59

IIP3 rises up to code 7 and stays within 0.6 dB from code 7 to code 15, so
the default code needs no trim at the four corners. The model puts a peak of
14.8 dBm at code 5, where the transistors give 9.1 dBm. Outside codes 3 to 7
it is within 1.6 dB of the transistors.

.. image:: linearity.png

IIP3 against code and against input power at tt, transistors and model,
from ``make linearity`` on the extracted core.

7 Application circuit
=====================

The amplifier needs the parts below on the board or in the package. The
coils are modelled as lumped inductors with a series loss resistor set from
their Q at 915 MHz, because the kit has no inductor model.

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
     - from the common source pad to vss
   * - Trap coil
     - 3 nH, Q 10, in series with 13.9 ohm and 2.52 pF on chip
     - from the common source to vss
   * - Drain coil Ld
     - 15 nH, Q 10
     - from vdd to out
   * - Supply bond wire
     - 1 nH, 0.1 ohm
     - package
   * - Reference
     - 100 uA
     - into iref

The 300 pF damped MOS decap, the tank capacitors, the output DC block and
the 3 ohm series resistor at rfout are on chip.

8 Layout
========

The drawn core is 103.27 x 88.43 um (9132 um2), drawn by
``layout/lna_core.tcl`` in Magic from the kit's device generators. MT is one
row of 30 units with MR at its centre and dummies at both ends, and ST is one
row of 24 units with SR at its centre. DRC is clean in KLayout and Magic and
LVS matches (``signoff run signoff/lna_core.toml``, 2026-12-23).

.. image:: lna_core_layout.png

The drawn core, from ``make picture``.

9 Model against transistors
===========================

``gavlna/model.py`` is a Volterra model of the degenerated stage, built at
each corner from sweeps and AC runs of the same netlist (design notes,
section 12). The next table holds it beside the transistors on the extracted
core, from ``make model`` (2026-12-23).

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
     - 11.96
     - 10.37
     - 12.46
     - 12.63
     - 1.45
     - 2.79
   * - ss_cold
     - 10.82
     - 9.25
     - 12.73
     - 12.83
     - 1.19
     - 2.23
   * - ss_hot
     - 9.83
     - 8.78
     - 11.38
     - 11.52
     - 1.88
     - 3.59
   * - ff_cold
     - 9.13
     - 10.03
     - 13.25
     - 13.47
     - 1.03
     - 1.99

The IIP3 error is 1.59 dB at tt, against the specification's limit of 3 dB.
The model's NF leaves out the tank coil, the gate feeds and MC and takes the
long-channel gamma, so it reads 1.0 to 1.7 dB low. In 20 fixed-seed mismatch
samples at tt on the extracted core the model gives 11.3 to 15.5 dBm, every
sample above the specification's -8 dBm. The mismatch samples are drawn on
the extracted core, whose capacitance-only extraction leaves the DC sweeps as
the schematic has them.
