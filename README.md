# gavlna

gavlna is the front end of a 902 to 928 MHz ISM receiver on SKY130: a cascode low-noise amplifier (gavlna) and the MGTR Gilbert mixer with a tuned load that follows it (gavmix), each with its own bias reference and code pins. The amplifier is signed off on its drawn and extracted core. The mixer is in its second cut on transistors, a schematic with estimated wire loads, in which the MGTR sets its IIP3 at tt. It meets its function, linearity, loop, quiet and stress rows at every corner and still misses its noise estimate (section 3).

The amplifier's input stage is a multiple gated transistor (MGTR) pair. A main nfet_01v8 (MT) in moderate inversion and a secondary nfet_01v8 (ST) in weak inversion share the input, and the positive gm3 of ST cancels the negative gm3 of MT (Kim, Kim and Lee, "Highly Linear Receiver Front-End Adopting MOSFET Transconductance Linearization by Multiple Gated Transistors", Section II). A common-gate cascode returns the drain current to a tapped parallel LC load. The circuit is hand-written SPICE, simulated in ngspice 45 with the kit's combined models.

## 1 Block diagram

The amplifier is drawn below. Only Lg and the input DC block are board parts. Ls, the trap coil and Ld are on-chip coils outside the drawn core, modelled as lumped coils of Q 10 with their series loss and no shunt capacitance. The drawn core lna_core holds the MGTR pair, the thick-oxide cascode and both bias blocks. The input capacitors, ESD, coils, tank, supply decap and bias_start, which bypasses the gate feeds for a pulse after the supply ramp and after every code edge, stay schematic blocks at the top level, and the gate resistance of the MT and ST arrays stands between them and the core as two poly resistors, since the capacitance-only extraction leaves it out.

```
              board           |                         chip
                              |                  +------ lna_core (drawn) ----------------------+
 50 ohm --||-- Lg 20 nH ------+-- rfin --+-- Rg 3.9 ohm --|-- MT gate (30 x 9.8/0.7)             |
        12 pF  (Q 30)         |   ESD    |  Cex 20 fF to src                                     |
                              |          +-|| Cc 9.6 pF -- gst -- Rg 13.5 ohm --|-- ST gate (36 x 12.8/0.15)
                              |                  |                                              |
 iref 100 uA ---------------->|-- bias_main (MR at the MT centre) -- vbmt --10k--> rfin         |
 code3..0 ------------------->|-- bias_aux (SR at the ST centre)  -- vbst --19k--> gst          |
                              |   bias_start: iref -> rfin and srgate -> gst while a pulse runs |
                              |                  |  MT, ST drains -- cas -- MC 80 x 10/0.5       |
                              |                  |  nfet_g5v0d10v5, gate on vdd -- out           |
                              |                  +----------------------------------------------+
                              |  common source -- src -- Ls 2.6 nH to vss (on chip)
                              |                     +-- 13.9 ohm + 3 nH + 2.52 pF to vss (2f trap, on chip)
                              |  out -- Ld 15 nH to vdd (on chip), C1/C2 tap, 9.1 pF DC block, 3 ohm -- rfout
                              |  vdd -- 304 pF damped MOS decap (outside the core)
```

The gate resistances are the high-R values; each is a kit poly resistor, so it follows the res corner.

The mixer and the board parts between the two blocks are drawn below. Each half of the RF transconductor is an MGTR pair behind a thick-oxide cascode, and node A of each half is held at vdd by an on-chip coil of Q 10 (outside every listed block, in gavmix.spice) tuned to 915 MHz. The RF current folds through 4 pF into a PMOS quad whose DC current comes from PMOS tails, so the LO does not set it. The quad's drains are held near 0.45 V by mix_if, a transimpedance stage whose NMOS sinks take the quad's DC and whose poly feedback resistors set the IF. MT2 is biased from mix_bias, a constant-gm cell whose resistor is the same poly as the feedback resistors. The LO is on the low side, 870 MHz for the 915 MHz channel, and the IF is 45 MHz.

```
 board                               |                       chip (gavmix)
 rfout of gavlna -- image filter --  |
 (812-838 MHz trap, coils Q 30)      |
   -- lattice balun (8.7 nH, 3.48 pF, coils Q 30) -- rfp, rfn -- 25 ohm each to vss, ESD
                                     |    -||- 5 pF -- MT2 gate (4 x 9.8/0.7 a half) ---+
                                     |          +-||- Cc2 0.14 pF -- ST2 gate (5 x 12.8/0.15)
                                     |    vbmt --2.5k--> MT2 gate, vbst --19k--> ST2 gate
                                     |    MT2, ST2 drains -- cascode 12 x 10/0.5 thick oxide -- node A
                                     |    node A -- 22 nH (Q 10) to vdd, 0.88 pF to vss
                                     |    node A -||- 4 pF -- quad sources <-- PMOS tail 0.65 mA
                                     |    quad drains dp, dn -- 1.5 pF each to vss
                                     |    mix_if: dp, dn held near 0.45 V; sinks, drain and output CM loops
                                     |      Rf 2.07 kohm || 0.66 pF from ifp to dp and ifn to dn
 LO 870 MHz, 0 dBm, 50 ohm each  --  |-- lop, lon -- 50 ohm each to vss, ESD
 side, in antiphase                  |    -||- 3.2 pF -- switch gates, 5k to 0.3 vdd
 next stage: 1 pF a side, 10 kohm -- |-- ifp, ifn (IF common mode 4/11 of vdd)
 iref 100 uA, code3..0 ------------> |-- mix_bias: iref diode, constant-gm current into MR2 (bias_main)
                                     |    bias_aux (SR2), as in the amplifier
```

## 2 Pins

The pins of the amplifier are listed in the next table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 0.82 V DC at tt (bench transient, extracted core) | RF input, to the MT gate through its gate resistance, from the board's Lg and DC block |
| rfout | output | AC coupled | RF output into 50 ohm |
| iref | input | 100 uA into the pin | reference current, on the same supply |
| code3..code0 | input | static CMOS levels | secondary bias code, 0 turns the secondary off, default 8 |
| vdd | supply | 1.62 to 1.98 V | supply; the cascode gate is tied to vdd |
| vss | ground | 0 V | ground, tied to the board ground with no series inductance |

The pins of the mixer are listed in the next table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfp, rfn | input | 0 V DC, 25 ohm each to vss | differential RF input from the board balun |
| lop, lon | input | 0 V DC, 50 ohm each to vss | LO in antiphase, 0 dBm available on each from 50 ohm |
| ifp, ifn | output | 0.56 to 0.65 V common mode | differential IF at 45 MHz, DC coupled to the next stage |
| iref | input | 100 uA into the pin | the mixer's own reference current |
| code3..code0 | input | static CMOS levels | ST2 bias code, 0 turns ST2 off, default 8 |
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |

## 3 Results

The figures below come from `signoff run signoff/gavlna.toml` on 2026-12-23, at the default code 8, with the thick-oxide cascode and the gate resistance in place. The transient figures (idle output, tone gain, power) come from `signoff sim` of bench `transient` at the five corners on the same day, after its windows moved to 1.3 us, and the turn-on times from `signoff sim` of bench `turnon` after the last change to bias_start; that change moves no steady-state figure. The turn-on phase of bench turnon now runs 2.2 us; at tt the turn-on time is unchanged at 0.91 us (`signoff sim` of bench turnon, 2026-12-24). Every bench that carries a row ran the extracted core (capacitance only, from `signoff/lna_core.toml`), with every other block as its schematic. Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 85 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C) and the crossing ss_hot_low_rc (ss, 1.62 V, 85 C, low R and C), which the project signs off as well.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_low_rc |
|---|---|---|---|---|---|---|
| IIP3, 900 and 920 MHz at -25 dBm per tone (dBm) | -6 or more | 7.85 | 7.15 | 7.28 | 5.65 | 6.86 |
| IIP3 over code 0, secondary off (dB) | 6 or more, tt | 6.52 | | | | |
| Gain S21 at 915 MHz (dB) | 10 or more | 12.48 | 12.85 | 11.32 | 13.26 | 11.17 |
| Worst S11, 902 to 928 MHz (dB) | -7 or less | -10.6 | -11.5 | -9.8 | -11.5 | -9.2 |
| NF at 915 MHz, 290 K source (dB) | 4.5 or less | 3.33 | 2.71 | 4.31 | 2.35 | 4.17 |
| NF margin, project row (dB) | 4.0 or less | 3.33 | 2.71 | 4.31, unmet | 2.35 | 4.17, unmet |
| Lowest mu, 0.1 to 10 GHz | 1 or more | 1.0087 | 1.0088 | 1.0086 | 1.0094 | 1.0096 |
| Lowest input resistance, 0.9 to 2 GHz (ohm) | 0 or more | 11.3 | 12.5 | 13.6 | 8.7 | 10.2 |
| rfout peak to peak when idle (mV) | 1 or less | 0.0024 | 0.0038 | 0.0044 | 0.0009 | 0.0007 |
| Tone gain after start-up, transient (dB) | 10 or more | 12.47 | 12.78 | 11.29 | 13.27 | 11.16 |
| Idle supply power (mW) | 12 or less, tt | 5.81 | | | | |
| Turn-on, gain within 0.2 dB and ST gate within 2 mV (us) | 2 or less | 0.91 | 0.59 | 1.24 | 0.65 | 0.73 |
| Input P1dB at 915 MHz (dBm) | -10 or more | -7.65 | -8.05 | -7.20 | -7.66 | -7.47 |
| MT or ST, largest voltage across two terminals at 0 dBm (V) | 1.98 or less | 1.49 | 1.47 | 1.44 | 1.53 | 1.42 |
| MC (thick oxide), same (V) | 5.5 or less | 4.07 | 3.59 | 3.49 | 4.72 | 3.72 |
| ESD diodes, same (V) | 5.5 or less | 1.53 | 1.48 | 1.45 | 1.79 | 1.44 |
| Recovery after the 0 dBm step, at -30 dBm (us) | 1 or less | 0.47 | 0.45 | 0.44 | 0.41 | 0.40 |
| SR loop phase margin, lowest of codes 1, 8, 15 (deg) | 60 or more | 78.1 | 81.5 | 79.1 | 77.2 | 78.2 |
| ST current over 36 times SR (bench mgtr, signoff sim; now bench replica) | 0.8 to 1.25 | 0.92 | 0.88 | 0.92 | 0.92 | 0.92 |
| Model IIP3, from the corner's own sweeps (dBm) | -6 or more | 7.63 | 6.62 | 7.22 | 4.08 | 7.18 |
| Model IIP3 less transistor IIP3, magnitude (dB) | 3 or less, tt | 0.22 | | | | |

In 20 fixed-seed mismatch samples at tt in the same run (bench mismatch now runs each sample's two-tone transients once, at code 8 and code 0, beside the model), IIP3 at code 8 is 7.63 to 8.06 dBm and the improvement over code 0 is 6.19 to 6.82 dB (rows mismatch_iip3 and mismatch_improvement, at least -6 dBm and 6 dB). In the same 20 samples the Volterra model, fed each sample's sweeps, gives 7.35 to 7.85 dBm, so every sample meets the -8 dBm of mismatch_yield, and it is 0.06 to 0.40 dB from the transistors' two-tone sample by sample (project row model_sample_error, 3 dB). These samples are drawn on the extracted core, whose capacitance-only extraction leaves the DC sweeps as the schematic has them. The stretch goal of 0 dBm IIP3 at tt is met.

The absolute maximum RF input is 0 dBm. Bench `compression` steps a 915 MHz tone from -30 dBm to 0 dBm in 165 ns steps, checks that the gate biases have settled at every step, takes the stress over the last 50 periods at 0 dBm, and then returns to -30 dBm for the recovery from the blocker, where the worst pairs are MT gate to bulk, MC drain to bulk (rated 10.5 V; the row holds it to 5.5 V) and the high ESD diode, all at ff_cold. The aim of -5 dBm for P1dB is not met. Compared with the 1.8 V cascode of the first sign-off (IIP3 10.37 dBm at tt, NF 3.59 dB at ss_hot), the thick cascode and the gate resistance cost about 2.4 dB of IIP3 at tt and 0.7 dB of NF at ss_hot (doc/design_notes.rst, sections 14 to 16).

The mixer's figures are in the next table. They come from `signoff sim` of the mixer's benches at the five corners on 2026-12-24, with every mixer block as its schematic with estimated wire loads. The noise figures are estimates from .noise with the quad held in one state (lon side off), since ngspice has no periodic noise analysis. Rows marked unmet stand in `signoff/pending` with their figures.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_low_rc |
|---|---|---|---|---|---|---|
| Conversion gain after start-up, -40 dBm at 915 MHz (dB) | 6 or more | 10.97 | 10.96 | 10.34 | 10.99 | 9.30 |
| Supply power, LO on, bias included (mW) | 7.2 or less, tt | 7.11 | | | | |
| IF common mode, LO on (V) | 0.5 to 0.8 | 0.599 | 0.654 | 0.555 | 0.648 | 0.563 |
| IF pins peak to peak when idle (mV) | 1 or less | 0.0017 | 0.0128 | 0.0208 | 0.0001 | 0.0006 |
| LO at the RF source (dBm) | -50 or less | -153 | -207 | -137 | -133 | -149 |
| IIP3 at the RF source, 910 and 920 MHz at -12.5 dBm per tone (dBm) | 5 or more | 18.35 | 15.07 | 14.52 | 17.36 | 17.25 |
| IIP3 over code 0, same level (dB) | 5 or more, tt | 5.14 | | | | |
| Worst S11 through the balun, 902 to 928 MHz (dB) | -10 or less | -41.3 | -27.2 | -20.4 | -20.7 | -28.3 |
| SSB NF estimate, image band doubled (dB) | 14 or less | 29.8, unmet | 29.8, unmet | 31.4, unmet | 28.4, unmet | 30.8, unmet |
| SR loop phase margin, lowest of codes 1, 8, 15 (deg) | 60 or more | 83.6 | 81.4 | 81.4 | 85.5 | 82.3 |
| IF stage differential loop phase margin (deg) | 60 or more | 68.2 | 62.5 | 74.4 | 66.5 | 62.4 |
| IF stage output common-mode loop phase margin (deg) | 60 or more | 75.3 | 72.7 | 76.4 | 74.3 | 62.9 |
| Drain loop phase margin (deg) | 60 or more | 87.6 | 86.9 | 90.4 | 85.4 | 90.5 |
| Largest voltage across a 1.8 V device, +5 dBm, LO on (V) | 1.98 or less | 1.80 | 1.62 | 1.62 | 1.98 | 1.62 |
| Peak RF current of a half over its tail DC, -12.5 dBm per tone | printed | 0.44 | 0.46 | 0.41 | 0.47 | 0.42 |
| Quad drain swing, -12.5 dBm per tone (mV peak) | printed | 36.3 | 34.7 | 37.3 | 36.5 | 33.9 |

The conversion gain spreads 1.7 dB over the corners (9.30 to 10.99 dB), against 5.9 dB in the first cut, because MT2 is biased from a constant-gm cell whose resistor is the feedback poly. The transconductor alone, with node A held (bench `mixer_gm`, `make transconductor`, schematic), peaks at the default code 8 at tt, 30.56 dBm against 14.04 dBm at code 0; at ss_cold it peaks at code 9, 0.16 dB above code 8. At -25 dBm per tone the mixer's IIP3 at tt is 16.10 dBm. The peak RF current of a half is 0.44 of its tail at tt, over the plan's 0.4, because ST2 adds about a quarter to it and the power leaves no room for larger tails. At +5 dBm through the balun every core device stays below the supply. One ohm of metal ahead of the mixer's decoupling keeps the inner rail 4 mV below the pin, so the bond wire's ring as the tone and LO step on stays under the 1.98 V rating at ff_cold, where the largest 1.8 V voltage is now a code input of bias_aux at the 1.98 V supply (doc/design_notes.rst, section 26). The thick-oxide cascode sees 2.29 V and the ESD diodes 2.27 V at ff_cold, against 5.5 V. The LO ports' worst reflection from 857 to 883 MHz is -21.7 dB at tt and -17.4 dB at ss_hot. With the LO 3 dB low at ss_hot_low_rc the conversion gain is 7.47 dB. A 2:1 step-up ahead of 100 ohm a pin brought the noise estimate to 23.9 dB at tt but doubled the RF current into the quad, and the 25 ohm input is kept (doc/design_notes.rst, section 27).

The mixer's short benches at the three crossings outside the sign-off set are in signoff/crossings/record.md. The mixer works at each, but at ff, 1.62 V and 85 C its IF common mode falls to 0.389 V, and at ss with low R and C and -40 C two of the IF stage's loops keep 57 degrees; both stand in `signoff/pending`.

The cascade at tt, two tones at 910 and 920 MHz at -25 dBm per tone into the amplifier, with the board image filter and balun between the blocks and each block with its own iref and code 8, is in the next table (`signoff sim` of benches frontend and frontend_noise, 2026-12-24, amplifier extracted, mixer schematic).

| Figure | Limit | tt |
|---|---|---|
| Conversion gain, IF over the available voltage at the amplifier's input (dB) | 20 or more | 22.54 |
| IIP3 at the amplifier's input, worse IM3 side (dBm) | -6 or more | 3.39 |
| SSB NF estimate, 825 MHz image band through the filter (dB) | 6 or less | 18.29, unmet |

In `--schematic` runs of a bench that holds both blocks (bench `frontend`), signoff writes bias_main and bias_aux twice, once inside lna_core's schematic and once as cells of their own, and ngspice ignores the second, identical copy with a warning. With the drawn core, as in `signoff run`, each is defined once.

The drawn core is 110.05 x 93.79 um (10322 um2, `make layout`). `signoff run signoff/lna_core.toml` passes DRC (KLayout deck and Magic full rules) and LVS, holds the pair current at 3.13 to 3.34 mA over the corners (extracted core, 2026-12-23), and catches its planted layout fault, a replica MR drawn as two full units.

![The drawn core](doc/lna_core_layout.png)

The S-parameters at the four corners, the compression curves and the two-tone spectrum at tt come from the same run, and NF across the band from the noise_band runs of `make plots` (both on the extracted core). IIP3 against code and against input power at tt comes from `make linearity` (extracted core).

![S21 and S11 at the four corners](doc/sparams.png)

![Gain against input power at the four corners](doc/compression.png)

![NF against frequency at the four corners](doc/noise.png)

![Two-tone output at tt](doc/twotone.png)

![IIP3 against code and input power](doc/linearity.png)

The Volterra model (`gavlna/model.py`) is built at each corner from sweeps of the pair about its bias on grids of gate, cascode node and common source, a sweep of MC, the gate capacitance of MT and ST, and the linear transfers of the amplifier on the tone grid, all from one deck on the same netlist. Against the two-tone transient it is 0.22 dB off at tt (limit 3 dB), and 0.06 to 1.57 dB off at the other corners, the most at ff_cold (benches model and twotone of the signoff run, 2026-12-23).

The faults check of `signoff run` catches the three planted circuit faults: the MT gate feed on vss, which fails model_iip3 (the model's IIP3 at every corner; mismatch_yield fails as well, but its 20 samples took 8 minutes of the check), Ls entered a decade low, which fails s11, and the start-up bypass left open, which fails turnon. On patched copies at tt (extracted core) the first drops the model's IIP3 from 7.9 to -22.1 dBm and the second moves S11 from -10.5 to -2.7 dB (2026-12-23). With the third the ST gate ends the 2.2 us turn-on phase of bench turnon 7.66 mV from its operating point, and the bench prints the phase's length, 2.2 us, as a lower bound above the 2 us limit (`signoff sim` of bench turnon on the patched copy, 2026-12-24).

`signoff/pending` holds the project row nf_margin, unmet after three recorded attempts (best 4.31 dB at ss_hot against 4.0 dB; the specification's 4.5 dB is met), the mixer's noise estimate and the cascade's with their figures, the two crossing cases of the mixer, and the mixer's core and its layout fault, which are not drawn yet. Every row of the specification is met, the mixer's locked function rows on its schematic at every corner, so `signoff run` on gavlna.toml ends SIGNOFF OPEN, with every open item in that list; lna_core.toml ends SIGNOFF PASS. The datasheet is doc/datasheet.rst.

## 4 Use

The make targets are listed in the next table.

| Command | What it does |
|---|---|
| `make sim` | runs the main benches of both blocks and the cascade at tt in one `signoff sim` call across the cores, and prints each row beside its limit; it ends in an error while a row is missed at tt, as the pending mixer_nf and frontend_nf are |
| `make layout` | draws the core with Magic into build/gds/lna_core.gds |
| `make check` | runs the pytest tests, draws the core, then runs `signoff run` on each configuration in `signoff/` |
| `make linearity` | IIP3 of the transistors and the model against code 0 to 15 and against input power from -35 to -20 dBm per tone at tt, and doc/linearity.png |
| `make crossings` | the short benches of both blocks at four crossings of the corners (signoff/crossings/crossings.toml), outside CI |
| `make transconductor` | the mixer's transconductor alone, node A held, IIP3 at codes 0 to 15 at tt and ss_cold (bench mixer_gm), outside CI |
| `make sweeps` | DC sweeps of MT and ST about their operating points at each corner |
| `make model` | the Volterra model beside the transistors (IIP3, S21, NF) at the four corners; it ends in an error, after printing its log, while a row of its benches is missed, as the pending nf_margin is at ss_hot |
| `make plots`, `make picture` | datasheet plots from the last `signoff run` with NF across the band, and the picture of the drawn core |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The Python package `gavlna/` holds the measurements that the benches run (two-tone IIP3 of both blocks and of the mixer's transconductor alone, S-parameter and port figures, noise figure and the mixer's SSB estimate, compression and device stress of both blocks, the SR loop gain of both blocks and the IF stage's three loops) and the Volterra model, and needs numpy. CI runs `.ci/run`, which installs the Python packages in `requirements.txt` and calls `make check`.

## 5 Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: gavlna, lna_core, mgtr_pair, bias_main, bias_aux, bias_start, supply_decap, input_match, tank, coil, and the mixer's gavmix, mix_core, mix_gm, switch_quad, lo_bias, mix_input, mix_load, mix_if, mix_bias |
| benches/ | ngspice decks of the amplifier (twotone, mgtr, ac, noise, noise_band, stability, transient, turnon, compression, loopgain, model, dc_sweep, core_current), of the mixer (mixer_transient, mixer_twotone, mixer_ac, mixer_noise, mixer_loopgain, mixer_if_loops, mixer_stress, mixer_gm) and of the cascade (frontend, frontend_noise), with the boards around each block and the image filter |
| gavlna/ | measurement code for the benches and the Volterra model |
| tools/ | tables, plots and the wiring summary of the extracted core |
| layout/ | Magic script that draws lna_core from the kit's device generators |
| signoff/ | sign-off configurations, the locked limits, the pending list and the crossings record |
| doc/ | datasheet, design review table, design notes and the plots |
| tests/ | pytest tests of the measurements, with their cases, and the planted faults in tests/faults/ |
