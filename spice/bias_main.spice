* ----------------------------------------------------------------------------
* bias_main.spice   replica diode and gate filter for MT
* ----------------------------------------------------------------------------

.subckt bias_main iref vbmt vss

* replica MR
xmr  iref iref vss vss sky130_fd_pr__nfet_01v8    w=9.8  l=0.7  nf=1 ad=2.842  as=2.842  pd=20.18 ps=20.18 $ one MT unit, 100 uA sets 3.0 mA in MT

* gate filter
xrf  iref vbmt vss     sky130_fd_pr__res_high_po  w=0.35 l=4.75 $ 5 kohm, 8 MHz corner with xcf, 200 ns start-up with the board DC block
xcf  vbmt vss          sky130_fd_pr__cap_mim_m3_1 w=45   l=45 $ 4 pF, 43 ohm at 915 MHz against the 10 kohm feed

.ends bias_main
