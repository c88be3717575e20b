* ----------------------------------------------------------------------------
* mix_load.spice   tuned-load and quad drain capacitors of the mixer
* ----------------------------------------------------------------------------

.subckt mix_load ap an dp dn vss

* node A tuning
* The coils are in gavmix. Node A must be high at 915 MHz and low at 2f and
* at the tone spacing, so the tuning capacitors go to vss, where the
* pair's even-order current returns.
xctp   ap    vss    sky130_fd_pr__cap_mim_m3_1   w=21    l=21            $ 0.88 pF with the 22 nH coil and the node's devices
xctn   an    vss    sky130_fd_pr__cap_mim_m3_1   w=21    l=21            $ 0.88 pF

* quad drain return
* The IF stage cannot follow the LO and RF currents of the quad, so they
* return to vss here instead of swinging the drains.
xcdp   dp    vss    sky130_fd_pr__cap_mim_m3_1   w=27.2  l=27.2          $ 1.5 pF, 116 ohm at 915 MHz, 2.4 kohm at 45 MHz against the stage's low input
xcdn   dn    vss    sky130_fd_pr__cap_mim_m3_1   w=27.2  l=27.2          $ 1.5 pF

.ends mix_load
