* ----------------------------------------------------------------------------
* mix_bias.spice   constant-gm bias for the MT2 replica
* ----------------------------------------------------------------------------

.subckt mix_bias iref icgm vdd vss

* reference diode
* The quad's tails and the IF stage mirror from iref in the same unit.
xdn1     iref   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 50 uA unit, l=1 for mirror matching
xdn2     iref   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* beta multiplier, K = 4
* The NMOS units run at the current density of an MT2 unit, so gm of MT2
* follows 1/R of the poly. The current itself does not stay constant. It
* goes from about 65 uA an MT2 unit at ss and -40 C to 150 uA at ss, 85 C
* and low poly resistance.
xm1      ngate  ngate  vss    vss  sky130_fd_pr__nfet_01v8     w=2.45 l=0.7  nf=1 ad=0.7105 as=0.7105 pd=5.48   ps=5.48   $ quarter MT2 unit at 25 uA
xm2a     pgate  ngate  src    vss  sky130_fd_pr__nfet_01v8     w=2.45 l=0.7  nf=1 ad=0.7105 as=0.7105 pd=5.48   ps=5.48   $ four units of xm1
xm2b     pgate  ngate  src    vss  sky130_fd_pr__nfet_01v8     w=2.45 l=0.7  nf=1 ad=0.7105 as=0.7105 pd=5.48   ps=5.48
xm2c     pgate  ngate  src    vss  sky130_fd_pr__nfet_01v8     w=2.45 l=0.7  nf=1 ad=0.7105 as=0.7105 pd=5.48   ps=5.48
xm2d     pgate  ngate  src    vss  sky130_fd_pr__nfet_01v8     w=2.45 l=0.7  nf=1 ad=0.7105 as=0.7105 pd=5.48   ps=5.48
xrsa     src    rmid   vss         sky130_fd_pr__res_high_po   w=1.41 l=8.05                                             $ 2.13 kohm, the width of the IF feedback resistor
xrsb     rmid   vss    vss         sky130_fd_pr__res_high_po   w=1.41 l=8.05                                             $ 4.27 kohm in all, sets 100 uA into MR2 at tt

* PMOS mirror
* xm4 and the output units drive diodes of equal current density (xm1 and
* MR2), so their drains sit at the same voltage and the 4 to 1 ratio holds
* over supply.
xm3      pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ low threshold keeps xm2 out of triode at 1.62 V
xm4      ngate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ long channel for low output conductance

* output to MR2, four units
xmoa     icgm   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 100 uA at tt, four times xm4
xmob     icgm   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmoc     icgm   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58
xmod     icgm   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58

* start-up
* The flag stays high while ngate is below a threshold, and xkick then pulls
* pgate down until the loop carries current. The loop does not leave its
* zero-current state without it.
xsup     flag   vss    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=8    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up of 1 to 2.4 uA, at l=20 the ss model fails its check
xsen     flag   ngate  vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.7  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ holds the flag under 50 mV in operation
xkick    pgate  flag   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small, off with the flag low

.ends mix_bias
