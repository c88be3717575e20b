* gavlna and gavmix in cascade, two tones at -25 dBm
* ----------------------------------------------------------------------------
* frontend.sp   cascade conversion gain and IIP3
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include ../spice/mix_core.spice
.include ../spice/gavmix.spice
.include board.spice
.include mixer_board.spice
.include image_filter.spice

* EMF of each tone for -25 dBm available from 50 ohm at the amplifier
.param emf    = {2*sqrt(2*50*1e-3*10**(-25/10))}
.param lo_emf = {2*sqrt(2*50*1e-3)}

vsup    vdd_board  0          {vdd}
vtone1  rfhalf     0          dc 0 sin(0 {emf} 910e6)
vtone2  rfsrc      rfhalf     dc 0 sin(0 {emf} 920e6)
rsrc    rfsrc      rfboard    50
vlop    lopsrc     0          dc 0 sin(0 {lo_emf} 870e6)
vlon    lonsrc     0          dc 0 sin(0 {-lo_emf} 870e6)
rlop    lopsrc     lop_board  50
rlon    lonsrc     lon_board  50

* amplifier output through the board image filter into the mixer's balun
xfilter rfout      mixrf      image_filter

* 100 ns for both blocks to settle, then one 100 ns period of the 10 MHz grid
.tran 10p 200n 0 10p

.control
run
let vif = v(ifp) - v(ifn)
linearize vif
wrdata frontend.dat vif
.endc
.end
