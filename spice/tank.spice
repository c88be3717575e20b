* ----------------------------------------------------------------------------
* tank.spice   tapped parallel LC load of the cascode
* ----------------------------------------------------------------------------
* Tuned to 915 MHz with about 0.6 pF of thick-oxide cascode drain and wiring
* capacitance on out.
* The tap presents 370 ohm at out rather than 400 ohm, so the two-tone drain
* peak at -25 dBm per tone stays under 0.5 V at the low-capacitance corner.

.subckt tank out rfout vdd vss

* drain coil
xld    vdd    out    coil                          l=15n    q=10        $ Rp 870 ohm, smaller L keeps the drain swing down

* capacitive tap
xc1a   out    tap    sky130_fd_pr__cap_mim_m3_1    w=22.61  l=22.61     $ C1 2.07 pF in two plates, sets 915 MHz with C2
xc1b   out    tap    sky130_fd_pr__cap_mim_m3_1    w=22.61  l=22.61     $ second C1 plate
xc2a   tap    vss    sky130_fd_pr__cap_mim_m3_1    w=21.55  l=21.55     $ C2 1.88 pF in two plates, sets RT with C1
xc2b   tap    vss    sky130_fd_pr__cap_mim_m3_1    w=21.55  l=21.55     $ second C2 plate

* output DC block
xcb1   tap    rfoutb  sky130_fd_pr__cap_mim_m3_1    w=30     l=30        $ 9.1 pF in five full plates, tuned out by C1 and C2
xcb2   tap    rfoutb  sky130_fd_pr__cap_mim_m3_1    w=30     l=30        $ DC block plate
xcb3   tap    rfoutb  sky130_fd_pr__cap_mim_m3_1    w=30     l=30        $ DC block plate
xcb4   tap    rfoutb  sky130_fd_pr__cap_mim_m3_1    w=30     l=30        $ DC block plate
xcb5   tap    rfoutb  sky130_fd_pr__cap_mim_m3_1    w=30     l=30        $ DC block plate

* output loss
* Both ports are nearly lossless near 10 GHz, where mu of the extracted core
* fell to 0.9999 at ss with low R and C. A few ohms in series at rfout add
* the loss that holds mu above 1 for 0.2 dB of gain.
xrstab rfoutb rfout  sky130_fd_pr__res_generic_po  w=16     l=1         $ 3 ohm

* DC bleeds
xrb1   tap    vss    vss  sky130_fd_pr__res_high_po  w=0.35 l=20        $ 21 kohm, the tap has no other DC path
xrb2   rfout  vss    vss  sky130_fd_pr__res_high_po  w=0.35 l=20        $ 21 kohm, holds rfout at vss when the board couples AC
.ends tank
