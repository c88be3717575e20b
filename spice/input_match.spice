* ----------------------------------------------------------------------------
* input_match.spice   ESD, input capacitors, gate feeds, degeneration, 2f trap
* ----------------------------------------------------------------------------

.subckt input_match rfin gst src vbmt vbst vdd vss

* ESD diodes
* The kit's default rs_int gives 3e-11 ohm at this area. With it, the
* operating point at tt puts rfin 91 mV low: its 10 kohm feed carries 5.4 uA
* that no device draws, since both diodes pass about 1 pA. rs_int=981 and
* 600 give 33 and 20 ohm (3 milliohm already mends it); at 915 MHz the
* diodes are the same with and without.
xdesd_low   vss   rfin   sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=80 rs_int=981   $ 80 um edge for a modest HBM level, 32 fF
xdesd_high  rfin  vdd    sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=80 rs_int=600   $ same edge as the low diode, 22 fF

* input capacitors
xcex        rfin  src    sky130_fd_pr__cap_mim_m3_1 w=3     l=3        $ 20 fF trim, the 0.7 um MT gate alone sets input Q near 1
xcc1        gst   rfin   sky130_fd_pr__cap_mim_m3_1 w=39.9  l=39.9     $ 3 x 3.2 pF against 0.63 pF of ST, k near 0.94
xcc2        gst   rfin   sky130_fd_pr__cap_mim_m3_1 w=39.9  l=39.9     $ plate of Cc
xcc3        gst   rfin   sky130_fd_pr__cap_mim_m3_1 w=39.9  l=39.9     $ plate of Cc

* gate feeds
xrmain      vbmt  rfin   vss  sky130_fd_pr__res_high_po w=0.35 l=9.5    $ 10 kohm, 120 ns start-up with the 12 pF board DC block
xraux       vbst  gst    vss  sky130_fd_pr__res_high_po w=0.35 l=18     $ 19 kohm, 0.04 dB of NF

* degeneration
* Ls is smaller than the 3.5 nH the match needs because the trap looks
* capacitive at 915 MHz and raises the net inductance.
xls         src   vss    coil l=2.6n q=10                                $ with the trap, sets the real input near 50 ohm

* 2f trap
* The series resistor damps the parallel resonance of Ls and the trap near
* 1.3 GHz, which otherwise pulls mu below 1 between 1.4 and 1.7 GHz.
xrtrap      src   trap1  sky130_fd_pr__res_generic_po w=7 l=2              $ 13.9 ohm, keeps mu above 1 near 1.6 GHz at ff_cold
xltrap      trap1 trap2  coil l=3n q=10                                  $ larger than 2 nH to keep trap loss low at 915 MHz
xctrap      trap2 vss    sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36    $ 2.52 pF, resonates with 3 nH at 1.83 GHz

.ends input_match
