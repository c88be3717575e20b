# gavlna

gavlna is a 902 to 928 MHz cascode low-noise amplifier IP on SKY130 for a sub-GHz ISM receiver. Its input stage is a multiple gated transistor (MGTR) pair. A main nfet_01v8 (MT) in moderate inversion and a secondary nfet_01v8 (ST) in weak inversion share the input, and the positive gm3 of ST cancels the negative gm3 of MT (Kim, Kim and Lee, "Highly Linear Receiver Front-End Adopting MOSFET Transconductance Linearization by Multiple Gated Transistors", Section II). A common-gate cascode returns the drain current to a tapped parallel LC load. The circuit is hand-written SPICE, simulated in ngspice 45 with the kit's combined models.

## 1 Block diagram

The amplifier is drawn below. Lg and the input DC block are board parts, and Ls, the trap coil and Ld are lumped coils outside the drawn core.

```
              board           |                         chip
                              |
 50 ohm --||-- Lg 20 nH ------+-- rfin ---+------------ MT gate (30 x 9.8/0.7)
        12 pF  (Q 30)         |   ESD     |  Cex 20 fF to src
                              |           +--|| Cc 6.4 pF -- gst -- ST gate (24 x 12.8/0.15)
                              |           |                          |
 iref 100 uA ----------------> bias_main --- vbmt --10k--> rfin      |
 code3..0 ------------------->  bias_aux  --- vbst --19k--> gst      |
                              |                                      |
                              |  MT, ST drains -- cas -- MC (gate on vdd) -- out
                              |  common source -- src -- Ls 2.6 nH to vss
                              |                     +-- 13.9 ohm + 3 nH + 2.52 pF to vss (2f trap)
                              |  out -- Ld 15 nH to vdd, C1/C2 tap, 9.1 pF DC block -- rfout
                              |  vdd -- 304 pF damped MOS decap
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

The figures below come from `signoff run signoff/gavlna.toml --only spec` on 2026-12-23, on the schematic (no layout is extracted yet), at the default code 8. Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 85 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| IIP3, 900 and 920 MHz at -25 dBm per tone (dBm) | -6 or more | 10.5 | 9.7 | 8.7 | 9.7 |
| IIP3 over code 0, secondary off (dB) | 6 or more, tt | 8.2 | | | |
| Gain S21 at 915 MHz (dB) | 10 or more | 13.0 | 13.1 | 11.9 | 13.9 |
| Worst S11, 902 to 928 MHz (dB) | -7 or less | -13.9 | -15.8 | -12.5 | -15.2 |
| NF at 915 MHz, 290 K source (dB) | 4.5 or less | 2.67 | 2.14 | 3.46 | 1.89 |
| Lowest mu, 0.1 to 10 GHz | 1 or more | 1.0013 | 1.0010 | 1.0009 | 1.0018 |
| Lowest input resistance, 0.9 to 2 GHz (ohm) | 0 or more | 10.3 | 11.6 | 12.3 | 8.0 |
| rfout peak to peak when idle (mV) | 1 or less | 0.0007 | 0.0014 | 0.0017 | 0.0001 |
| Tone gain after start-up, transient (dB) | 10 or more | 13.1 | 13.1 | 11.9 | 13.9 |
| Idle supply power (mW) | 12 or less, tt | 5.63 | | | |

The S-parameters at the four corners and the two-tone output spectrum at tt come from the same run, drawn by `make plots` (schematic).

![S21 and S11 at the four corners](doc/sparams.png)

![Two-tone output at tt](doc/twotone.png)

IIP3 with code 0 is 2.3 dBm at tt in the same run. The stretch goal of 0 dBm IIP3 at tt is met on the schematic. The rows model_agreement and mismatch_yield are not built yet and stand in `signoff/pending`, which also lists the drawn core, the planted faults and the other open parts.

## 4 Use

Two commands serve the design.

| Command | What it does |
|---|---|
| `make sim` | runs the main benches at tt through `signoff sim` and prints one table |
| `make layout` | draws the core with Magic into build/gds/lna_core.gds |
| `make check` | runs the pytest tests, draws the core, then runs `signoff run` on each configuration in `signoff/` |

`make sweeps` prints the DC sweeps of MT and ST at each corner, and `make plots` draws the plots from the last `signoff run`. The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The Python package `gavlna/` holds the measurements that the benches' post scripts run (two-tone IIP3, S-parameter figures and noise figure), and needs numpy. CI runs `.ci/run`, which installs the Python packages in `requirements.txt` and calls `make check`.

## 5 Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: gavlna, lna_core, mgtr_pair, bias_main, bias_aux, supply_decap, input_match, tank, coil |
| benches/ | ngspice decks (twotone, mgtr, ac, noise, stability, transient, dc_sweep, loopgain) and the board around the IP |
| gavlna/ | measurement code for the benches |
| layout/ | Magic script that draws lna_core from the kit's device generators |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes and the picture of the drawn core |
| tests/ | pytest tests of the measurements, with their cases |
