* ----------------------------------------------------------------------------
* supply_decap.spice   damped MOS decoupling on vdd
* ----------------------------------------------------------------------------
* Eight equal units of thin-oxide capacitance, each behind its own n+ diffusion
* resistor. The 0.7 ohm they add in total damps the ring of the 1 nH bond wire
* with 300 pF and still leaves about 1 ohm on vdd at 915 MHz.

.subckt supply_decap vdd vss

* unit 1
xm1  sd1  vdd  sd1  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ 38 pF in inversion, 20 um fingers keep the gate ESR low
xr1  sd1  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ 5.6 ohm, eight in parallel damp with 0.7 ohm

* unit 2
xm2  sd2  vdd  sd2  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ same unit
xr2  sd2  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ same unit

* unit 3
xm3  sd3  vdd  sd3  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ same unit
xr3  sd3  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ same unit

* unit 4
xm4  sd4  vdd  sd4  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ same unit
xr4  sd4  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ same unit

* unit 5
xm5  sd5  vdd  sd5  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ same unit
xr5  sd5  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ same unit

* unit 6
xm6  sd6  vdd  sd6  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ same unit
xr6  sd6  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ same unit

* unit 7
xm7  sd7  vdd  sd7  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ same unit
xr7  sd7  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ same unit

* unit 8
xm8  sd8  vdd  sd8  vss  sky130_fd_pr__nfet_01v8       w=1200  l=4  nf=60  ad=174  as=179.8  pd=1217.4  ps=1257.98  $ same unit
xr8  sd8  vss  vss       sky130_fd_pr__res_generic_nd  w=64    l=3                                                  $ same unit
.ends supply_decap
