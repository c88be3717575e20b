# gavlna

gavlna is a 902 to 928 MHz cascode low-noise amplifier IP on SKY130 for a sub-GHz ISM receiver. Its input stage is a multiple gated transistor (MGTR) pair. A main nfet_01v8 (MT) in moderate inversion and a secondary nfet_01v8 (ST) in weak inversion share the input, and the positive gm3 of ST cancels the negative gm3 of MT (Kim, Kim and Lee, "Highly Linear Receiver Front-End Adopting MOSFET Transconductance Linearization by Multiple Gated Transistors", Section II). A common-gate cascode returns the drain current to a tapped parallel LC load. The circuit is hand-written SPICE, simulated in ngspice 45 with the kit's combined models.

## 1 Block diagram

The amplifier is drawn below. Lg and the input DC block are board parts, and Ls, the trap coil and Ld are lumped coils. The drawn core lna_core holds the MGTR pair, the cascode and both bias blocks. The input capacitors, ESD, coils, tank and supply decap stay schematic blocks at the top level.

```
              board           |                         chip
                              |              +------ lna_core (drawn) -------------------+
 50 ohm --||-- Lg 20 nH ------+-- rfin ---+--|--------- MT gate (30 x 9.8/0.7)          |
        12 pF  (Q 30)         |   ESD     |  |  Cex 20 fF to src                         |
                              |           +--|| Cc 6.4 pF -- gst -- ST gate (24 x 12.8/0.15)
                              |              |                                           |
 iref 100 uA ---------------->|-- bias_main (MR at the MT centre) -- vbmt --10k--> rfin  |
 code3..0 ------------------->|-- bias_aux (SR at the ST centre)  -- vbst --19k--> gst   |
                              |              |  MT, ST drains -- cas -- MC x 32 (gate on vdd) -- out
                              |              +-------------------------------------------+
                              |  common source -- src -- Ls 2.6 nH to vss
                              |                     +-- 13.9 ohm + 3 nH + 2.52 pF to vss (2f trap)
                              |  out -- Ld 15 nH to vdd, C1/C2 tap, 9.1 pF DC block, 3 ohm -- rfout
                              |  vdd -- 304 pF damped MOS decap (outside the core)
```

## 2 Pins

The pins of the IP are listed in the next table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 0.85 V DC at tt | RF input and MT gate, through the board's Lg and DC block |
| rfout | output | AC coupled | RF output into 50 ohm |
| iref | input | 100 uA into the pin | reference current, on the same supply |
| code3..code0 | input | static CMOS levels | secondary bias code, 0 turns the secondary off, default 8 |
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground; the cascode gate is tied to vdd |

## 3 Results

The figures below come from `signoff run signoff/gavlna.toml` on 2026-12-23, at the default code 8. Every bench that carries a row ran the extracted core (capacitance only, from `signoff/lna_core.toml`), with every other block as its schematic. Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 85 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C) and the crossing ss_hot_low_rc (ss, 1.62 V, 85 C, low R and C), which the project signs off as well.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_low_rc |
|---|---|---|---|---|---|---|
| IIP3, 900 and 920 MHz at -25 dBm per tone (dBm) | -6 or more | 10.37 | 9.25 | 8.78 | 10.03 | 7.35 |
| IIP3 over code 0, secondary off (dB) | 6 or more, tt | 7.96 | | | | |
| Gain S21 at 915 MHz (dB) | 10 or more | 12.63 | 12.83 | 11.52 | 13.47 | 11.74 |
| Worst S11, 902 to 928 MHz (dB) | -7 or less | -12.1 | -13.7 | -11.0 | -13.1 | -10.5 |
| NF at 915 MHz, 290 K source (dB) | 4.5 or less | 2.79 | 2.23 | 3.59 | 1.99 | 3.50 |
| Lowest mu, 0.1 to 10 GHz | 1 or more | 1.0091 | 1.0095 | 1.0094 | 1.0095 | 1.0097 |
| Lowest input resistance, 0.9 to 2 GHz (ohm) | 0 or more | 10.2 | 11.4 | 12.0 | 8.0 | 9.0 |
| rfout peak to peak when idle (mV) | 1 or less | 0.0007 | 0.0013 | 0.0017 | 0.0001 | 0.0001 |
| Tone gain after start-up, transient (dB) | 10 or more | 12.66 | 12.80 | 11.56 | 13.48 | 11.76 |
| Idle supply power (mW) | 12 or less, tt | 5.63 | | | | |
| SR loop phase margin, lowest of codes 1, 8, 15 (deg) | 60 or more | 79.7 | 82.7 | 80.6 | 79.5 | 79.7 |
| Model IIP3, from the corner's own sweeps (dBm) | -6 or more | 11.96 | 10.82 | 9.83 | 9.13 | 10.78 |
| Model IIP3 less transistor IIP3, magnitude (dB) | 3 or less, tt | 1.59 | | | | |

In 20 fixed-seed mismatch samples at tt in the same run, IIP3 at code 8 is 9.69 to 10.47 dBm and the improvement over code 0 is 7.47 to 8.12 dB (rows mismatch_iip3 and mismatch_improvement, at least -6 dBm and 6 dB). In the same 20 samples the Volterra model, fed each sample's sweeps, gives 11.3 to 15.5 dBm, so every sample meets the -8 dBm of mismatch_yield. These samples are drawn on the extracted core, whose capacitance-only extraction leaves the DC sweeps as the schematic has them. IIP3 with code 0 is 2.41 dBm at tt. The stretch goal of 0 dBm IIP3 at tt is met. On the schematic of the same sizes the improvement at tt is 8.17 dB.

The drawn core is 103.27 x 88.43 um (9132 um2). `signoff run signoff/lna_core.toml` passes DRC (KLayout deck and Magic full rules) and LVS, holds the pair current at 3.09 to 3.26 mA over the corners, and catches its planted layout fault, a replica MR drawn as two full units.

![The drawn core](doc/lna_core_layout.png)

The S-parameters at the four corners and the two-tone spectrum at tt come from the same run, and NF across the band from the noise_band runs of `make plots` (both on the extracted core). IIP3 against code and against input power at tt comes from `make linearity` (extracted core).

![S21 and S11 at the four corners](doc/sparams.png)

![NF against frequency at the four corners](doc/noise.png)

![Two-tone output at tt](doc/twotone.png)

![IIP3 against code and input power](doc/linearity.png)

The Volterra model (`gavlna/model.py`) is built at each corner from sweeps of the pair about its bias on grids of gate, cascode node and common source, a sweep of MC, the gate capacitance of MT and ST, and the linear transfers of the amplifier on the tone grid, all from one deck on the same netlist. Against the two-tone transient it is 1.59 dB high at tt (limit 3 dB), and 0.9 to 1.6 dB off at the other corners (`make model`). The aim of 1 dB is not met, and the model peaks at code 5 where the transistors do not (doc/design_notes.rst, section 12).

The faults check of the same run catches both planted circuit faults: the MT gate feed on vss, which drops the model's IIP3 to -22 dBm and fails mismatch_yield, and Ls entered a decade low, which fails s11. Returning Cex to vss, the fault of the plan, moves S11 only from -12.14 to -11.94 dB since Cex became a 20 fF trim, so it is not planted (doc/design_notes.rst, section 13).

Every row of the specification is met on the extracted core. `signoff/pending` holds one item, the MGTR Gilbert mixer that follows the amplifier, which is not built yet and has no row in the locked limits. `signoff run` ends SIGNOFF PASS for both gavlna.toml and lna_core.toml. The datasheet is doc/datasheet.rst.

## 4 Use

The make targets are listed in the next table.

| Command | What it does |
|---|---|
| `make sim` | runs the main benches at tt in one `signoff sim` call across the cores, and prints each row beside its limit |
| `make layout` | draws the core with Magic into build/gds/lna_core.gds |
| `make check` | runs the pytest tests, draws the core, then runs `signoff run` on each configuration in `signoff/` |
| `make linearity` | IIP3 of the transistors and the model against code 0 to 15 and against input power from -35 to -20 dBm per tone at tt, and doc/linearity.png |
| `make crossings` | the short benches at four crossings of the corners (signoff/crossings/crossings.toml), outside CI |
| `make sweeps` | DC sweeps of MT and ST about their operating points at each corner |
| `make model` | the Volterra model beside the transistors (IIP3, S21, NF) at the four corners |
| `make plots`, `make picture` | datasheet plots from the last `signoff run` with NF across the band, and the picture of the drawn core |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The Python package `gavlna/` holds the measurements that the benches run (two-tone IIP3, S-parameter figures, noise figure and the SR loop gain) and the Volterra model, and needs numpy. CI runs `.ci/run`, which installs the Python packages in `requirements.txt` and calls `make check`.

## 5 Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: gavlna, lna_core, mgtr_pair, bias_main, bias_aux, supply_decap, input_match, tank, coil |
| benches/ | ngspice decks (twotone, mgtr, ac, noise, noise_band, stability, transient, loopgain, model, dc_sweep, core_current) and the board around the IP |
| gavlna/ | measurement code for the benches and the Volterra model |
| tools/ | tables, plots and the wiring summary of the extracted core |
| layout/ | Magic script that draws lna_core from the kit's device generators |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes and the plots |
| tests/ | pytest tests of the measurements, with their cases, and the planted faults in tests/faults/ |
