* ----------------------------------------------------------------------------
* mgtr_pair.spice   MGTR input pair and common-gate cascode
* ----------------------------------------------------------------------------

.subckt mgtr_pair rfin gst src out vdd vss

* main transistor MT, 30 units
* Units stay separate instances, so that the layout can draw the array with
* the replica MR as one more unit at its centre. L is 0.7 um, not minimum,
* because the drain dependence of MT against the cascode node swing sets the
* floor under the gm3 null (6.4 dB of IIP3 improvement at 0.5 um, 8.2 dB at
* 0.7 um).
xmt01   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ 30 x 9.8 um = 294 um, 3.0 mA, moderate inversion
xmt02   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt03   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt04   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt05   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt06   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt07   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt08   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt09   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt10   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt11   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt12   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt13   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt14   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt15   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt16   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt17   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt18   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt19   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt20   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt21   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt22   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt23   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt24   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt25   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt26   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt27   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt28   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt29   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit
xmt30   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=9.8   l=0.7   nf=1 ad=2.842  as=2.842  pd=20.18  ps=20.18  $ array unit

* secondary transistor ST, 36 units
* ST runs near 0.63 uA/um at code 8, in weak inversion up to code 15. At
* 1 uA/um the null held at tt but moved off code 8 at ss_hot and ff_cold.
* The array grew from 24 units when the thick-oxide cascode raised the drain
* side of the third-order floor. The gate capacitance, near 0.63 pF, sets
* the size of Cc in input_match.
xst01   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ 36 x 12.8 um = 461 um, SR in bias_aux is one more unit
xst02   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst03   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst04   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst05   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst06   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst07   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst08   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst09   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst10   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst11   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst12   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst13   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst14   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst15   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst16   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst17   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst18   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst19   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst20   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst21   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst22   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst23   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst24   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst25   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst26   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst27   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst28   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst29   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst30   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst31   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst32   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst33   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst34   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst35   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit
xst36   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=12.8  l=0.15  nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ array unit

* cascode MC
* Thick oxide, so that the drain swing at the largest input stays inside the
* device's rating. Its drain to bulk alone reaches 2.4 V at ff_cold in normal
* use. The width keeps the higher threshold from pulling the cascode node
* down, and it lowers the drain-side IM3 that the swing on out returns.
xmc01   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 80 x 10 um = 800 um, cascode node near 0.73 V at tt and 0.49 V at ss_cold
xmc02   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc03   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc04   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc05   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc06   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc07   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc08   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc09   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc10   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc11   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc12   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc13   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc14   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc15   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc16   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc17   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc18   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc19   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc20   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc21   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc22   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc23   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc24   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc25   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc26   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc27   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc28   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc29   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc30   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc31   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc32   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc33   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc34   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc35   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc36   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc37   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc38   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc39   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc40   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc41   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc42   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc43   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc44   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc45   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc46   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc47   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc48   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc49   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc50   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc51   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc52   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc53   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc54   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc55   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc56   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc57   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc58   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc59   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc60   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc61   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc62   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc63   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc64   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc65   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc66   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc67   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc68   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc69   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc70   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc71   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc72   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc73   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc74   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc75   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc76   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc77   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc78   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc79   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit
xmc80   out   vdd   cas   vss  sky130_fd_pr__nfet_g5v0d10v5 w=10    l=0.5   nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ array unit

.ends mgtr_pair
