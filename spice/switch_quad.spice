* ----------------------------------------------------------------------------
* switch_quad.spice   PMOS switching quad with its tail currents
* ----------------------------------------------------------------------------

.subckt switch_quad ap an glp gln dp dn vbn vdd vss

* coupling from node A
* Node A sits at vdd through its coil, so the quad's sources are AC coupled
* and take their DC current from the tails, not from the LO drive.
xcap     ap     qsp    sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4.0 pF, 43 ohm at 915 MHz against about 140 ohm at the quad's sources
xcan     an     qsn    sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4.0 pF

* tail reference
* Low-threshold PMOS throughout, because pfet_01v8 needs near 1 V of gate
* drive and would leave the tails no headroom at 1.62 V. The reference comes
* from iref, as the IF stage's drain sinks do, so that the two sides' DC
* differ only by mirror mismatch. At 0.5 um the tails ran 15 % below their
* diode at ss, -40 C and 1.62 V, where they hold 0.44 V against the diode's
* 0.97 V, so the units are 1 um long.
xtrefn   pgate  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=2    l=1     nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one iref unit, 50 uA
xtrefp   pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ one tail unit as the diode

* tails, 13 units a side
xtailp01 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 50 uA a unit, 0.65 mA a side
xtailp02 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp03 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp04 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp05 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp06 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp07 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp08 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp09 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp10 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp11 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp12 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailp13 qsp    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn01 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ tail unit
xtailn02 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn03 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn04 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn05 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn06 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn07 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn08 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn09 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn10 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn11 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn12 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtailn13 qsn    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

* quad, 20 units of 5 um a switch
* Each pair sits in its own n-well tied to its sources. Without the body
* effect the switches need less gate drive, which keeps the tails in
* saturation. The drains are held near 0.45 V by the IF stage, so the
* switch that is on stays in saturation at every LO peak.
xq1a     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 100 um a switch, the first cut's 80 um scaled with the tail current
xq1b     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1c     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1d     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1e     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1f     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1g     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1h     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1i     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1j     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1k     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1l     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1m     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1n     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1o     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1p     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1q     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1r     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1s     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq1t     dp     glp    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2a     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ switch unit
xq2b     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2c     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2d     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2e     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2f     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2g     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2h     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2i     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2j     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2k     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2l     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2m     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2n     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2o     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2p     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2q     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2r     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2s     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq2t     dn     gln    qsp    qsp  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3a     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ switch unit
xq3b     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3c     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3d     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3e     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3f     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3g     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3h     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3i     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3j     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3k     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3l     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3m     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3n     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3o     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3p     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3q     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3r     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3s     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq3t     dn     glp    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4a     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  $ switch unit
xq4b     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4c     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4d     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4e     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4f     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4g     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4h     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4i     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4j     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4k     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4l     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4m     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4n     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4o     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4p     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4q     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4r     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4s     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
xq4t     dp     gln    qsn    qsn  sky130_fd_pr__pfet_01v8_lvt w=5    l=0.35  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58

.ends switch_quad
