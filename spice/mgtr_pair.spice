* ----------------------------------------------------------------------------
* mgtr_pair.spice   MGTR input pair and common-gate cascode
* ----------------------------------------------------------------------------

.subckt mgtr_pair rfin gst src out vdd vss

* main transistor MT, 30 units
* Keep MT as separate unit instances, so the layout can draw the array with the
* bias_main replica MR as one more unit at its centre.
xmt01   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ 30 x 3.33 um = 100 um, 3.0 mA at 30 uA/um, moderate inversion
xmt02   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt03   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt04   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt05   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt06   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt07   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt08   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt09   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt10   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt11   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt12   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt13   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt14   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt15   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt16   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt17   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt18   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt19   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt20   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt21   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt22   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt23   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt24   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt25   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt26   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt27   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt28   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt29   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmt30   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit

* secondary transistor ST, 18 units
xst01   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 18 x 8 um = 144 um, about 1 uA/um at code 8, weak inversion up to code 15
xst02   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst03   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst04   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst05   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst06   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst07   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst08   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst09   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst10   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst11   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst12   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst13   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst14   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst15   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst16   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst17   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more
xst18   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit, SR is one more

* cascode MC
xmc01   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ same 100 um as MT, MT drain 0.85 V at tt and 0.63 V at ss cold
xmc02   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc03   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc04   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc05   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc06   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc07   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc08   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc09   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc10   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc11   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc12   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc13   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc14   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc15   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc16   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc17   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc18   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc19   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc20   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc21   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc22   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc23   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc24   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc25   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc26   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc27   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc28   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc29   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low
xmc30   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit, short fingers keep gate resistance low

.ends mgtr_pair
