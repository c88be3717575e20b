* ----------------------------------------------------------------------------
* gavlna.spice   sub-GHz cascode MGTR LNA, top level
* ----------------------------------------------------------------------------

.subckt gavlna rfin rfout iref code3 code2 code1 code0 vdd vss
xcore   rfin_gate gst_gate src out iref vbmt vbst srgate code3 code2 code1 code0 vdd vss  lna_core
xmatch  rfin gst src vbmt vbst vdd vss                                   input_match
xtank   out rfout vdd vss                                                tank
xdecap  vdd vss                                                          supply_decap
xstart  code3 code2 code1 code0 iref rfin srgate gst vdd vss             bias_start

* ============================================================================
* Estimated wire loads
* ============================================================================
* Plain capacitors for the pad and the routes between the drawn core and
* the parts outside it. Wiring inside the core comes from its extraction.
cpad    rfin   vss  250f   $ RF pad, 60 um square on metal 5, and its ESD strap
cwgate  rfin   vss  30f    $ 150 um from the pad to the core edge
cwgst   gst    vss  10f    $ from Cc to the core edge
cwsrc   src    vss  40f    $ common source strap from the core to the Ls and trap pads
cwout   out    vss  40f    $ cascode drain from the core to the Ld pad
cwvdd   vdd    vss  60f    $ supply ring around the core and the decap
cwsrg   srgate vss  15f    $ srgate from the core edge to the bias_start switch
cwstart rfin   vss  2f     $ bypass switch stub beside the MT gate feed

* ============================================================================
* Gate resistance
* ============================================================================
* The C-only extraction and the kit's nfet_01v8 carry no gate resistance, so
* each array's poly and contacts stand here as one poly resistor, which
* follows the res corner. Both arrays are contacted on both ends.
xrgmt   rfin   rfin_gate  sky130_fd_pr__res_generic_po w=13.9 l=1  $ MT, 30 fingers of 9.8/0.7, 2 contacts an end, 3.9 ohm at high R
xrgst   gst    gst_gate   sky130_fd_pr__res_generic_po w=4    l=1  $ ST, 36 fingers of 12.8/0.15, 1 contact an end, 13.5 ohm at high R
.ends gavlna
