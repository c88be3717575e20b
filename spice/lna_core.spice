* ----------------------------------------------------------------------------
* lna_core.spice   drawn core of the LNA
* ----------------------------------------------------------------------------
* The core is kept free of estimated wire loads, so it can be compared with
* its layout as it stands.

.subckt lna_core rfin gst src out iref vbmt vbst srgate code3 code2 code1 code0 vdd vss
xpair   rfin gst src out vdd vss                          mgtr_pair
xmain   iref vbmt vss                                     bias_main
xaux    vbmt vbst code3 code2 code1 code0 srtop srtop srgate vdd vss  bias_aux
.ends lna_core
