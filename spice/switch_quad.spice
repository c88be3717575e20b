* ----------------------------------------------------------------------------
* switch_quad.spice   PMOS switching quad with its tail currents
* ----------------------------------------------------------------------------

.subckt switch_quad ap an glp gln ifp ifn vbmt vdd vss

* coupling from node A
* Node A sits at vdd through its coil, so the quad's sources are AC coupled
* and take their DC current from the tails, not from the LO drive.
xcap     ap     qsp    sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4.0 pF, 43 ohm at 915 MHz against about 175 ohm at the quad's sources
xcan     an     qsn    sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4.0 pF

* tail reference
* Low-threshold PMOS throughout, because pfet_01v8 at 0.5 um needs near 1 V
* of gate drive and would leave the tails no headroom at 1.62 V.
xtrefn   pgate  vbmt   vss    vss  sky130_fd_pr__nfet_01v8 w=4.9  l=0.7   nf=1 ad=1.421  as=1.421  pd=10.38  ps=10.38  $ half an MT2 unit, 50 uA from bias_main
xtrefp   pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ one tail unit as the diode

* tails, 11 units a side
xtailp01 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 0.55 mA a side, above the estimated 0.45 mA peak RF current of a half at -12.5 dBm
xtailp02 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp03 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp04 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp05 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp06 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp07 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp08 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp09 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp10 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailp11 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn01 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ tail unit
xtailn02 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn03 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn04 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn05 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn06 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn07 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn08 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn09 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn10 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xtailn11 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.5   nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58

* quad, 16 units of 5 um a switch
* Each pair sits in its own n-well tied to its sources. Without the body
* effect the switches need less gate drive, which keeps the tails in
* saturation.
xq1a     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 80 um a switch, between 60 and 100 um, which gave 9.5 and 10.4 dB at 0.3 vdd of gate bias
xq1b     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1c     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1d     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1e     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1f     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1g     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1h     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1i     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1j     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1k     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1l     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1m     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1n     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1o     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1p     ifp    glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2a     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ switch unit
xq2b     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2c     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2d     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2e     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2f     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2g     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2h     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2i     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2j     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2k     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2l     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2m     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2n     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2o     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2p     ifn    gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3a     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ switch unit
xq3b     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3c     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3d     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3e     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3f     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3g     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3h     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3i     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3j     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3k     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3l     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3m     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3n     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3o     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3p     ifn    glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4a     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ switch unit
xq4b     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4c     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4d     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4e     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4f     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4g     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4h     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4i     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4j     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4k     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4l     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4m     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4n     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4o     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4p     ifp    gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58

.ends switch_quad
