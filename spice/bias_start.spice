* ----------------------------------------------------------------------------
* bias_start.spice   gate-feed bypass after power-up and code changes
* ----------------------------------------------------------------------------

.subckt bias_start code3 code2 code1 code0 iref rfin srgate gst vdd vss

* delayed code, 48 ns
xrd3    code3  late3  vss         sky130_fd_pr__res_high_po     w=0.35 l=60  $ 60 kohm, with xcd a 48 ns copy of the pin
xrd2    code2  late2  vss         sky130_fd_pr__res_high_po     w=0.35 l=60  $ 60 kohm, with xcd a 48 ns copy of the pin
xrd1    code1  late1  vss         sky130_fd_pr__res_high_po     w=0.35 l=60  $ 60 kohm, with xcd a 48 ns copy of the pin
xrd0    code0  late0  vss         sky130_fd_pr__res_high_po     w=0.35 l=60  $ 60 kohm, with xcd a 48 ns copy of the pin
xcd3    late3  vss                sky130_fd_pr__cap_mim_m3_1    w=20   l=20  $ 0.8 pF of the pin copy
xcd2    late2  vss                sky130_fd_pr__cap_mim_m3_1    w=20   l=20  $ 0.8 pF of the pin copy
xcd1    late1  vss                sky130_fd_pr__cap_mim_m3_1    w=20   l=20  $ 0.8 pF of the pin copy
xcd0    late0  vss                sky130_fd_pr__cap_mim_m3_1    w=20   l=20  $ 0.8 pF of the pin copy

* edge flags
* A PMOS pair raises the flag of its bit while the pin and its delayed copy
* differ, for either edge. Every bit keeps its own flag, because one shared
* node is pulled back up through the pairs of the bits that stay high.
xrise3  flag3  late3  code3  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ lvt pair, raises the flag while pin and copy differ
xfall3  flag3  code3  late3  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ the other edge of the pair
xrest3  flag3  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ long and weak, so a flag edge wins over it
xrise2  flag2  late2  code2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ lvt pair, raises the flag while pin and copy differ
xfall2  flag2  code2  late2  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ the other edge of the pair
xrest2  flag2  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ long and weak, so a flag edge wins over it
xrise1  flag1  late1  code1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ lvt pair, raises the flag while pin and copy differ
xfall1  flag1  code1  late1  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ the other edge of the pair
xrest1  flag1  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ long and weak, so a flag edge wins over it
xrise0  flag0  late0  code0  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ lvt pair, raises the flag while pin and copy differ
xfall0  flag0  code0  late0  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ the other edge of the pair
xrest0  flag0  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ long and weak, so a flag edge wins over it

* retriggerable timer
* The timer capacitor starts empty, so the supply ramp fires a pulse of its
* own. The pulse is long enough for the gates at 1.62 V, where the MT
* bypass has only 0.8 V of gate drive.
xrt     vdd    timer  vss         sky130_fd_pr__res_high_po     w=0.35 l=910  $ about 0.9 Mohm, sets the pulse with xct
xct     timer  vss                sky130_fd_pr__cap_mim_m3_1    w=30   l=30  $ 1.8 pF timer
xclr3   timer  flag3  vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ empties xct while its flag is up
xclr2   timer  flag2  vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ empties xct while its flag is up
xclr1   timer  flag1  vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ empties xct while its flag is up
xclr0   timer  flag0  vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58  $ empties xct while its flag is up

* pulse buffer
* The first inverter has long channels to limit its crossbar current (20 uA
* peak at 1.8 V) while the timer crosses its threshold slowly.
xb1p    hold   timer  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ long channel limits crossbar current on the slow timer edge
xb1n    hold   timer  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ same as xb1p
xchold  hold   vss                sky130_fd_pr__cap_mim_m3_1    w=5    l=5    $ 50 fF, the two-tone runs stopped on their first step at hold without it
xb2p    holdb  hold   vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ second stage, sharp edge
xb2n    holdb  hold   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ second stage
xb3p    bypass holdb  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94   ps=3.94  $ drives both switch gates
xb3n    bypass holdb  vss    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26  $ drives both switch gates

* bypass switches
* Every fF left on rfin or gst moves S11 by about 0.025 dB, so the switches
* are low-threshold and small, with rfin on the shared middle diffusion of
* the MT bypass. They carry no DC current once the bias has settled.
xswm    iref   bypass rfin   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 nf=2 ad=0.58   as=0.29   pd=5.16   ps=2.58  $ 0.94 fF off on rfin, 1.4 kohm on at 1.8 V
xsws    srgate bypass gst    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58  $ 1 um, so the ST gate settles at 1.62 V within the pulse

* follower boost
* The SR follower sinks only 2 uA, too little to pull the ST gate back after
* the replica loop overshoots at power-up, so 5 uA mirrored from MR is
* added on srgate while the bypass is on. Twice that left the ST gate
* 10 mV low at the end of the pulse at ss_cold.
xbsm    boost  iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.7  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58  $ 0.5/0.7 against the 9.8/0.7 MR, 5 uA
xbss    srgate bypass boost  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ gates the sink with the pulse

.ends bias_start
