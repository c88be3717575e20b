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
* Plain capacitors, because they stand for routing and pad metal, not for
* drawn devices. They go once the core is extracted.
cpad    rfin   vss  250f   $ RF pad, 60 um square on metal 5, and its ESD strap
cwgate  rfin   vss  30f    $ 150 um of route to the MT gate array
cwgst   gst    vss  10f    $ route to the ST gate
cwsrc   src    vss  40f    $ common source strap to the Ls and trap pads
cwout   out    vss  40f    $ cascode drain to the Ld pad
cwvdd   vdd    vss  60f    $ supply ring
.ends gavlna
