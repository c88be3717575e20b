* ----------------------------------------------------------------------------
* mix_gm.spice   MGTR transconductor halves and their cascodes
* ----------------------------------------------------------------------------

.subckt mix_gm gp gn sp sn ap an vdd vss

* main transistor MT2, positive half
* The unit is the amplifier's MT unit, so the MR2 replica in bias_main sets
* 100 uA a unit and 1.0 mA a half from 100 uA on iref.
xmtp01   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ 10 x 9.8 um a half, moderate inversion, gm near 8 mS
xmtp02   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp03   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp04   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp05   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp06   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp07   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp08   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp09   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp10   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18

* secondary transistor ST2, positive half
* A third of the amplifier's ST array, as MT2 is a third of MT, so ST2 runs
* at the amplifier's current density at the same code.
xstp01   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ 12 x 12.8 um a half, weak inversion, SR2 in bias_aux is one more unit
xstp02   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp03   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp04   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp05   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp06   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp07   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp08   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp09   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp10   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp11   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp12   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18

* cascode, positive half
* Node A sits within a coil drop of vdd, so a 1.8 V device sees only its
* own gate-source voltage from drain to source.
xmcp01   ap     vdd    casp   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 4 x 10 um, holds the MT2 drain at 0.87 V at tt (operating point)
xmcp02   ap     vdd    casp   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp03   ap     vdd    casp   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp04   ap     vdd    casp   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

* main transistor MT2, negative half
xmtn01   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmtn02   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn03   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn04   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn05   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn06   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn07   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn08   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn09   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn10   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18

* secondary transistor ST2, negative half
xstn01   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xstn02   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn03   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn04   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn05   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn06   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn07   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn08   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn09   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn10   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn11   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn12   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18

* cascode, negative half
xmcn01   an     vdd    casn   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmcn02   an     vdd    casn   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn03   an     vdd    casn   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn04   an     vdd    casn   vss  sky130_fd_pr__nfet_01v8 w=10    l=0.15  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

.ends mix_gm
