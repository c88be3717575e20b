* ----------------------------------------------------------------------------
* mix_input.spice   ESD, RF termination, coupling and gate feeds of the mixer
* ----------------------------------------------------------------------------

.subckt mix_input rfp rfn lop lon gp gn sp sn vbmt vbst vdd vss

* ESD diodes
* rs_int=30 gives 1 ohm of series resistance. The kit's default (3e-11 ohm)
* and the amplifier's 33 ohm both stopped transients at their first steps
* with the timestep too small; at 1 ohm every run went through.
xdlrfp  vss   rfp    sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=80 rs_int=30    $ 80 um edge as on rfin
xdhrfp  rfp   vdd    sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=80 rs_int=30
xdlrfn  vss   rfn    sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=80 rs_int=30
xdhrfn  rfn   vdd    sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=80 rs_int=30
xdllop  vss   lop    sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=80 rs_int=30
xdhlop  lop   vdd    sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=80 rs_int=30
xdllon  vss   lon    sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=80 rs_int=30
xdhlon  lon   vdd    sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=80 rs_int=30

* RF termination
* 25 ohm a pin, 50 ohm across, so the pins see the available voltage with
* no step-up and each gate about 33 mV a tone at -12.5 dBm.
xrtp    rfp   vss    sky130_fd_pr__res_generic_po w=8     l=4.1          $ 25 ohm
xrtn    rfn   vss    sky130_fd_pr__res_generic_po w=8     l=4.1          $ 25 ohm

* RF coupling
xcrp    rfp   gp     sky130_fd_pr__cap_mim_m3_1   w=50    l=50           $ 5 pF, 35 ohm against about 0.16 pF of MT2 and ST2
xcrn    rfn   gn     sky130_fd_pr__cap_mim_m3_1   w=50    l=50           $ 5 pF

* ST2 coupling
xccp    sp    gp     sky130_fd_pr__cap_mim_m3_1   w=8.25  l=8.25         $ 0.14 pF against five ST2 units and the 19 kohm feed, k of 0.64 at 915 MHz puts the null at code 8
xccn    sn    gn     sky130_fd_pr__cap_mim_m3_1   w=8.25  l=8.25         $ 0.14 pF

* gate feeds
xrmp    vbmt  gp     vss    sky130_fd_pr__res_high_po w=0.35 l=2.4       $ 2.5 kohm, charges the gate node within 0.2 us of start-up
xrmn    vbmt  gn     vss    sky130_fd_pr__res_high_po w=0.35 l=2.4       $ 2.5 kohm
xrap    vbst  sp     vss    sky130_fd_pr__res_high_po w=0.35 l=18        $ 19 kohm, as the amplifier's ST feed
xran    vbst  sn     vss    sky130_fd_pr__res_high_po w=0.35 l=18        $ 19 kohm

.ends mix_input
