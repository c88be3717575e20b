* ----------------------------------------------------------------------------
* mix_load.spice   tuned-load capacitors and IF loads of the mixer
* ----------------------------------------------------------------------------

.subckt mix_load ap an ifp ifn vss

* node A tuning
* The coils are in gavmix. Node A must be high at 915 MHz and low at 2f and
* at the tone spacing, so the tuning capacitors go to vss, where the
* pair's even-order current returns.
xctp   ap    vss    sky130_fd_pr__cap_mim_m3_1   w=21    l=21            $ 0.88 pF; with the quad held, the fold peaks near 955 MHz, 0.2 dB above 915 MHz
xctn   an    vss    sky130_fd_pr__cap_mim_m3_1   w=21    l=21            $ 0.88 pF

* IF loads
xrip   ifp   vss    vss    sky130_fd_pr__res_high_po w=1.41 l=3.85      $ 1.09 kohm, 0.55 mA of tail puts the IF near 0.6 V
xrin   ifn   vss    vss    sky130_fd_pr__res_high_po w=1.41 l=3.85      $ 1.09 kohm
xcip   ifp   vss    sky130_fd_pr__cap_mim_m3_1   w=15.8  l=15.8          $ 0.5 pF, LO rejection beside the next stage's 1 pF
xcin   ifn   vss    sky130_fd_pr__cap_mim_m3_1   w=15.8  l=15.8          $ 0.5 pF

.ends mix_load
