* ----------------------------------------------------------------------------
* mix_gm.spice   MGTR transconductor halves and their cascodes
* ----------------------------------------------------------------------------

.subckt mix_gm gp gn sp sn ap an vdd vss

* main transistor MT2, positive half
* The unit is the amplifier's MT unit, and the MR2 replica in bias_main
* sets about 100 uA a unit at tt (0.4 mA a half) from the constant-gm
* current of mix_bias.
xmtp01   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ 4 x 9.8 um a half, moderate inversion, 0.24 mA RF peak at tt against a 0.7 mA tail
xmtp02   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp03   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtp04   casp   gp     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18

* secondary transistor ST2, positive half
* Five units behind a 0.14 pF Cc2 put the null at code 8 at tt, and ss_cold
* stays within 0.2 dB of its own peak at code 9. Fewer units behind a larger
* Cc2 put the ss_cold peak up to two codes above the tt one.
xstp01   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ 5 x 12.8 um a half, weak inversion, each unit biased as SR2
xstp02   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp03   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp04   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstp05   casp   sp     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18

* cascode, positive half
* Node A swings above vdd through its coil, and at 1.98 V and +5 dBm a thin
* drain would pass its 1.98 V rating to the bulk, so the cascode is thick
* oxide, as the amplifier's MC is.
xmcp01   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 12 x 10 um thick oxide, near MC's current density, MT2 drain at 0.74 V at tt
xmcp02   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp03   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp04   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp05   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp06   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp07   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp08   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp09   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp10   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp11   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcp12   ap     vdd    casp   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

* main transistor MT2, negative half
xmtn01   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmtn02   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn03   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18
xmtn04   casn   gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18

* secondary transistor ST2, negative half
xstn01   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xstn02   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn03   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn04   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18
xstn05   casn   sn     vss    vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18

* cascode, negative half
xmcn01   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmcn02   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn03   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn04   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn05   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn06   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn07   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn08   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn09   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn10   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn11   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn12   an     vdd    casn   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58

.ends mix_gm
