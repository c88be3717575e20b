* ----------------------------------------------------------------------------
* mix_core.spice   core of the mixer to be drawn
* ----------------------------------------------------------------------------
* The core holds no estimated wire loads, so it can later be compared with
* its layout as it stands.

.subckt mix_core gp gn sp sn ap an dp dn lop lon ifp ifn iref vbmt vbst code3 code2 code1 code0 vdd vss
xgm     gp gn sp sn ap an vdd vss                                 mix_gm
xquad   ap an glp gln dp dn iref vdd vss                          switch_quad
xif     dp dn ifp ifn iref vdd vss                                mix_if
xlob    lop lon glp gln vgq vgq vdd vss                           lo_bias
xbias   iref icgm vdd vss                                         mix_bias
xmain   icgm vbmt vss                                             bias_main
xaux    vbmt vbst code3 code2 code1 code0 srtop srtop srgate vdd vss  bias_aux
.ends mix_core
