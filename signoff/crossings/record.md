# Crossings record

The mixer's short benches ran once at the crossings of the specification's ranges that the sign-off corners leave out, on the schematic with estimated wire loads (`make crossings`, 2026-12-24, before the one-ohm supply filter in gavmix, which moved the mixer's figures at the five corners by 0.1 dB or less). The amplifier's record is in doc/design_notes.rst, section 10. The crossing ss_hot_low_rc is a sign-off corner of signoff/gavlna.toml.

The crossings are ff_hot_low (ff, 1.62 V, 85 C), ss_cold_low_rc (ss, 1.62 V, -40 C, low R and C) and ff_cold_high_rc (ff, 1.98 V, -40 C, high R and C). Their figures are listed in the next table.

| Figure | Limit | ff_hot_low | ss_cold_low_rc | ff_cold_high_rc |
|---|---|---|---|---|
| Conversion gain after start-up (dB) | 6 or more | 9.38 | 10.29 | 11.95 |
| IF pins idle, peak to peak (mV) | 1 or less | 0.0077 | 0.0003 | 0.0128 |
| IF common mode, LO on (V) | 0.5 to 0.8 | 0.389, missed | 0.657 | 0.636 |
| Worst S11 through the balun (dB) | -10 or less | -31.7 | -20.9 | -27.7 |
| SR loop phase margin (deg) | 60 or more | 86.5 | 81.8 | 86.7 |
| IF differential loop phase margin (deg) | 60 or more | 89.1 | 57.6, missed | 63.5 |
| IF output common-mode loop phase margin (deg) | 60 or more | 73.9 | 57.2, missed | 85.6 |
| Drain loop phase margin (deg) | 60 or more | 92.1 | 87.7 | 82.9 |

The two misses stand in signoff/pending. At ff_hot_low the output common-mode loop runs out of range; at ss_cold_low_rc the IF stage's two fast loops fall below 60 degrees.
