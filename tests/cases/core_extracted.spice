* lna_core, extracted by Magic
.subckt lna_core rfin gst src out iref vbmt vbst code3 code2 code1 code0 vdd vss
X1 xpair_cas rfin src vss sky130_fd_pr__nfet_01v8 ad=2.842 pd=20.18 as=2.842 ps=20.18 w=9.8 l=0.7
X2 vdd srtop xaux_srgate vss sky130_fd_pr__nfet_01v8_lvt ad=3.712 pd=26.18 as=3.712 ps=26.18 w=12.8 l=0.15
X3 vdd xaux_pgate srtop vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X4 srtop vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw0 srtop vss 5.1e-14
.ends lna_core
