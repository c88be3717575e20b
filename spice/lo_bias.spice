* ----------------------------------------------------------------------------
* lo_bias.spice   LO terminations, coupling and switch gate bias
* ----------------------------------------------------------------------------
* The lop-side and lon-side bias nets leave as separate ports and are joined
* one level up, so a noise testbench can hold one side of the quad off.

.subckt lo_bias lop lon glp gln biasp biasn vdd vss

* terminations
xrtp   lop    vss    sky130_fd_pr__res_generic_po w=4    l=4.1          $ 50 ohm, LO port return loss
xrtn   lon    vss    sky130_fd_pr__res_generic_po w=4    l=4.1          $ 50 ohm

* coupling to the switch gates
xclp   lop    glp    sky130_fd_pr__cap_mim_m3_1   w=40   l=40          $ 3.2 pF against about 0.4 pF of two switch gates
xcln   lon    gln    sky130_fd_pr__cap_mim_m3_1   w=40   l=40          $ 3.2 pF

* gate feeds
xrgp   biasp  glp    vss    sky130_fd_pr__res_high_po w=0.35 l=4.75    $ 5 kohm, 10 MHz corner with the coupling capacitor
xrgn   biasn  gln    vss    sky130_fd_pr__res_high_po w=0.35 l=4.75    $ 5 kohm

* switch gate bias, lop side
* The quad's sources follow the lower gate, so at each LO peak they fall by
* the LO swing. The IF stage holds the drains near 0.45 V, so at 0.3 of vdd
* the switch that is on stays out of triode at the LO peak and the tails
* keep their saturation at ss, -40 C and 1.62 V, where 0.35 of vdd left them
* 94 mV and 19 % short of their reference.
xrup   vdd    biasp  vss    sky130_fd_pr__res_high_po w=0.35 l=126     $ 126 kohm, 10 uA a side, the gates settle within 0.5 us of start-up
xrdp   biasp  vss    vss    sky130_fd_pr__res_high_po w=0.35 l=54      $ 54 kohm, 0.3 of vdd
xcbp   biasp  vss    sky130_fd_pr__cap_mim_m3_1   w=32   l=32          $ 2 pF

* switch gate bias, lon side
xrun   vdd    biasn  vss    sky130_fd_pr__res_high_po w=0.35 l=126     $ 126 kohm
xrdn   biasn  vss    vss    sky130_fd_pr__res_high_po w=0.35 l=54      $ 54 kohm, 0.3 of vdd
xcbn   biasn  vss    sky130_fd_pr__cap_mim_m3_1   w=32   l=32          $ 2 pF

.ends lo_bias
