* ----------------------------------------------------------------------------
* mix_if.spice   IF transimpedance stage with its common-mode loops
* ----------------------------------------------------------------------------

.subckt mix_if dp dn ifp ifn vbn vdd vss

* ============================================================================
* Bias and references
* ============================================================================

* PMOS bias
xbiasn     vbp    vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half vbn unit, about 24 uA into the PMOS bias diode
xbiasp     vbp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=19   l=1    nf=1 ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 19 um because the narrow half unit runs low, so each w=40 unit carries 50 uA

* drain and output references
* A vdd divider of matched poly units puts vrefd at 3/11 and vrefo at 4/11
* of vdd (0.44 and 0.59 V at 1.62 V), so both track the supply and neither
* moves with the resistor corner or temperature.
xdiv01     vdd    div1   vss    sky130_fd_pr__res_high_po w=0.69 l=66                                                        $ 11 units of 31.6 kohm, 5 uA at 1.8 V
xdiv02     div1   div2   vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv03     div2   div3   vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv04     div3   div4   vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv05     div4   div5   vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv06     div5   div6   vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv07     div6   vrefo  vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv08     vrefo  vrefd  vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv09     vrefd  div9   vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv10     div9   div10  vss    sky130_fd_pr__res_high_po w=0.69 l=66
xdiv11     div10  vss    vss    sky130_fd_pr__res_high_po w=0.69 l=66
xcrefd     vrefd  vss    sky130_fd_pr__cap_mim_m3_1   w=20   l=20                                                            $ 0.8 pF, holds the tap against gate kickback
xcrefo     vrefo  vss    sky130_fd_pr__cap_mim_m3_1   w=20   l=20                                                            $ 0.8 pF

* ============================================================================
* Amplifier
* ============================================================================

* input stage
* Only a third of the load current is steered by cmfb. The rest comes from
* fixed vbn units, which keeps the output common-mode loop above 60 degrees
* at ss_hot_low_rc with the smaller Miller capacitors.
xtail01    tail   vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 6 PMOS units, 300 uA
xtail02    tail   vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xtail03    tail   vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xtail04    tail   vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xtail05    tail   vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xtail06    tail   vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xinp01     gn     dp     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 80 um a side at 150 uA; l=0.5 holds gds under a tenth of gm, low threshold for headroom
xinp02     gn     dp     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xinp03     gn     dp     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xinp04     gn     dp     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xinn01     gp     dn     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58  $ matches xinp
xinn02     gp     dn     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xinn03     gp     dn     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xinn04     gp     dn     tail   tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=1 ad=5.8    as=5.8    pd=40.58  ps=40.58
xloadp01   gp     cmfb   vss    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2 units, each mirrors the 25 uA of xcmdiode01
xloadp02   gp     cmfb   vss    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xloadp03   gp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2 fixed vbn units, 100 uA
xloadp04   gp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xloadn01   gn     cmfb   vss    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ load unit
xloadn02   gn     cmfb   vss    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
xloadn03   gn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ fixed unit
xloadn04   gn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* class-A outputs
* Rz is placed in series with each Miller capacitor. Its zero, near 300 MHz,
* is what keeps both the differential and the output common-mode loops above
* 60 degrees at ss_hot_low_rc.
xsrcp01    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ 10 PMOS units, 0.53 mA, twice the 0.25 mA peak output current
xsrcp02    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp03    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp04    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp05    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp06    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp07    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp08    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp09    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcp10    ifp    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn01    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ source unit
xsrcn02    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn03    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn04    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn05    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn06    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn07    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn08    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn09    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xsrcn10    ifn    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58
xoutp01    ifp    gp     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 60 um a side, which keeps gp light for the second pole; low threshold for headroom
xoutp02    ifp    gp     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutp03    ifp    gp     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutp04    ifp    gp     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutp05    ifp    gp     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutp06    ifp    gp     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutn01    ifn    gn     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ output unit
xoutn02    ifn    gn     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutn03    ifn    gn     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutn04    ifn    gn     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutn05    ifn    gn     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xoutn06    ifn    gn     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10   l=0.15 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xrzp       gp     zp     vss    sky130_fd_pr__res_high_po w=1.41 l=16                                                        $ 4 kohm
xrzn       gn     zn     vss    sky130_fd_pr__res_high_po w=1.41 l=16                                                        $ 4 kohm
xccp       zp     ifp    sky130_fd_pr__cap_mim_m3_1   w=7.7  l=7.7                                                            $ 0.12 pF, sets about 17 dB of loop gain at 60 MHz
xccn       zn     ifn    sky130_fd_pr__cap_mim_m3_1   w=7.7  l=7.7                                                            $ 0.12 pF

* feedback
* The output is held about 0.11 V above the drain, so each Rf carries about
* 55 uA of DC, which the sinks take out with the quad's current.
xrfp       ifp    dp     vss    sky130_fd_pr__res_high_po w=1.41 l=7.8                                                       $ 2.07 kohm at tt, same body as the constant-gm bias resistor
xrfn       ifn    dn     vss    sky130_fd_pr__res_high_po w=1.41 l=7.8                                                       $ 2.07 kohm
xcfp       ifp    dp     sky130_fd_pr__cap_mim_m3_1   w=18   l=18                                                            $ 0.66 pF, zero at 116 MHz in the feedback factor
xcfn       ifn    dn     sky130_fd_pr__cap_mim_m3_1   w=18   l=18                                                            $ 0.66 pF

* ============================================================================
* Output common-mode loop
* ============================================================================

* sense and amplifier
* The loop can be broken at cmfb, between xcmdiode01 and the gates of
* xloadp/n.
xsensep    ifp    ocm    vss    sky130_fd_pr__res_high_po w=0.69 l=92                                                        $ 44 kohm, 1/10 of the IF load in parallel
xsensen    ifn    ocm    vss    sky130_fd_pr__res_high_po w=0.69 l=92                                                        $ 44 kohm
xcsensep   ifp    ocm    sky130_fd_pr__cap_mim_m3_1   w=9    l=9                                                             $ 0.17 pF, cancels the sense pole and adds lead to the loop
xcsensen   ifn    ocm    sky130_fd_pr__cap_mim_m3_1   w=9    l=9                                                             $ 0.17 pF
xcmtail01  cmt    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=1 ad=11.6   as=11.6   pd=80.58  ps=80.58  $ one PMOS unit, 50 uA, a sixth of the input tail
xcmdegs    cmt    cms    vss    sky130_fd_pr__res_high_po w=0.69 l=7.4                                                       $ 4 kohm, halves the loop gain of the common-mode loop
xcmdegr    cmt    cmr    vss    sky130_fd_pr__res_high_po w=0.69 l=7.4                                                       $ 4 kohm
xcmsense   cmfb   ocm    cms    cmt   sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ wide, which keeps xcmtail01 out of triode at 0.59 V
xcmref     cmx    vrefo  cmr    cmt   sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ matches xcmsense
xcmdiode01 cmfb   cmfb   vss    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ load unit as the diode, 25 uA
xcmdummy01 cmx    cmx    vss    vss   sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ keeps the drains of the pair equal

* ============================================================================
* Drain common-mode loop
* ============================================================================

* trim amplifier
* The loop can be broken at trim, which is driven by xtrmirror and xtrrefp/n
* and feeds only the gates of xtrimp/n. The quad's tails can come up before
* vbn. The drains then sit near vdd, which turns off xtrsensep/n, so trim
* rises to its maximum and pulls the drains down.
xtrtail    trt    vbp    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ a fifth of a PMOS unit, 10 uA
xtrsensep  tra    dp     trt    trt   sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ long and narrow for low gm, so the loop stays slow
xtrsensen  tra    dn     trt    trt   sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pair unit
xtrrefp    trim   vrefd  trt    trt   sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pair unit
xtrrefn    trim   vrefd  trt    trt   sky130_fd_pr__pfet_01v8_lvt w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pair unit
xtrdiode   tra    tra    vss    vss   sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matches xtrmirror
xtrmirror  trim   tra    vss    vss   sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ output to trim
xctrim     trim   vss    sky130_fd_pr__cap_mim_m3_1   w=40   l=40                                                            $ 3.2 pF, dominant pole, crossover 2 to 6 MHz

* sinks
* The fixed sinks take about 70 % of the drain current. The trim units take
* the rest, which covers the tail-to-sink mismatch and the Rf current.
xsinkp01   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 12 vbn units, 0.56 mA, about 70 % of the drain current
xsinkp02   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp03   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp04   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp05   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp06   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp07   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp08   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp09   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp10   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp11   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkp12   dp     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn01   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sink unit
xsinkn02   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn03   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn04   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn05   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn06   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn07   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn08   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn09   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn10   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn11   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsinkn12   dn     vbn    vss    vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
xtrimp01   dp     trim   vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 3 units, 0.2 mA nominal at 0.77 V of trim
xtrimp02   dp     trim   vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtrimp03   dp     trim   vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtrimn01   dn     trim   vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ trim unit
xtrimn02   dn     trim   vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtrimn03   dn     trim   vss    vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

.ends mix_if
