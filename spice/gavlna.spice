* ----------------------------------------------------------------------------
* gavlna.spice   sub-GHz cascode MGTR LNA, top level
* ----------------------------------------------------------------------------

.subckt gavlna rfin rfout iref code3 code2 code1 code0 vdd vss
xcore   rfin gst src out iref vbmt vbst code3 code2 code1 code0 vdd vss  lna_core
xmatch  rfin gst src vbmt vbst vdd vss                                   input_match
xtank   out rfout vdd vss                                                tank
xdecap  vdd vss                                                          supply_decap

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
.ends gavlna
