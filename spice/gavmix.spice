* ----------------------------------------------------------------------------
* gavmix.spice   MGTR Gilbert mixer with tuned load, top level
* ----------------------------------------------------------------------------

.subckt gavmix rfp rfn lop lon ifp ifn iref code3 code2 code1 code0 vdd vss
xcore   gp gn sp sn ap an dp dn lop lon ifp ifn iref vbmt vbst code3 code2 code1 code0 vddm vss  mix_core
xinput  rfp rfn lop lon gp gn sp sn vbmt vbst vddm vss                                       mix_input
xload   ap an dp dn vss                                                                       mix_load
xdecap  vddm vss                                                                        supply_decap  $ the amplifier's decap, where node A's even-order current returns

* ============================================================================
* Supply filter
* ============================================================================
* At 1.98 V the bond wire rang the supply 1 mV past the 1.98 V rating of
* every device across it when a +5 dBm tone and the LO stepped on. One ohm
* ahead of the decoupling drops 4 mV at the mixer's current, which keeps the
* inner rail below the rating.
rsup    vdd   vddm  sky130_fd_pr__res_generic_m1 w=5 l=40         $ 1 ohm of metal 1, 8 squares, 0.8 mA/um at 4 mA

* ============================================================================
* Tuned-load coils
* ============================================================================
* Outside every listed block, as the amplifier's coils are, so that the
* blocks can be drawn.
xlap    vddm  ap    coil l=22n q=10                             $ 1.26 kohm at resonance, 14 mV of DC drop
xlan    vddm  an    coil l=22n q=10                             $ 1.26 kohm

* ============================================================================
* Estimated wire loads
* ============================================================================
cprfp   rfp   vss   250f   $ RF pad, 60 um square on metal 5, and its ESD strap
cprfn   rfn   vss   250f   $ RF pad
cplop   lop   vss   250f   $ LO pad
cplon   lon   vss   250f   $ LO pad
cwgp    gp    vss   30f    $ 150 um from the coupling capacitor to the MT2 array
cwgn    gn    vss   30f    $ 150 um
cwap    ap    vss   60f    $ node A, cascode drain to the coil pad and the quad
cwan    an    vss   60f    $ node A
cwdp    dp    vss   20f    $ quad drain to its return capacitor
cwdn    dn    vss   20f    $ quad drain
cwifp   ifp   vss   40f    $ IF route to its pad
cwifn   ifn   vss   40f    $ IF route
cwvdd   vddm  vss   60f    $ supply ring around the core and the decap
.ends gavmix
