* ----------------------------------------------------------------------------
* mgtr_pair.spice   MGTR input pair and common-gate cascode
* ----------------------------------------------------------------------------

.subckt mgtr_pair rfin gst src out vdd vss

* main transistor MT, 30 units
* Units stay separate instances, so that the layout can draw the array with
* the replica MR as one more unit at its centre. L is 0.5 um, not minimum,
* because the drain-source interaction of a 0.15 um MT with the cascode node
* swing limited the gm3 cancellation to about 3 dB.
xmt01   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ 30 x 7 um = 210 um, 3.0 mA, moderate inversion
xmt02   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt03   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt04   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt05   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt06   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt07   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt08   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt09   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt10   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt11   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt12   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt13   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt14   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt15   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt16   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt17   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt18   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt19   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt20   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt21   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt22   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt23   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt24   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt25   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt26   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt27   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt28   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt29   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit
xmt30   cas   rfin  src   vss  sky130_fd_pr__nfet_01v8 w=7     l=0.5   nf=1 ad=2.03   as=2.03   pd=14.58  ps=14.58  $ array unit

* secondary transistor ST, 27 units
* ST runs near 1 uA/um at code 8, in weak inversion up to code 15. Its gate
* capacitance, near 0.3 pF, sets the size of Cc in input_match.
xst01   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 27 x 8 um = 216 um, SR in bias_aux is one more unit
xst02   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst03   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst04   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst05   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst06   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst07   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst08   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst09   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst10   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst11   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst12   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst13   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst14   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst15   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst16   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst17   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst18   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst19   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst20   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst21   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst22   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst23   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst24   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst25   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst26   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit
xst27   cas   gst   src   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ array unit

* cascode MC
xmc01   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ 100 um, holds the MT drain near 0.85 V at tt and 0.63 V at ss_cold
xmc02   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc03   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc04   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc05   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc06   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc07   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc08   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc09   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc10   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc11   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc12   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc13   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc14   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc15   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc16   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc17   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc18   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc19   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc20   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc21   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc22   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc23   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc24   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc25   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc26   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc27   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc28   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc29   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit
xmc30   out   vdd   cas   vss  sky130_fd_pr__nfet_01v8 w=3.33  l=0.15  nf=1 ad=0.9657 as=0.9657 pd=7.24   ps=7.24   $ array unit

.ends mgtr_pair
