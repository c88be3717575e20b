* gavmix device stress at +5 dBm through the balun with the LO on
* ----------------------------------------------------------------------------
* mixer_stress.sp   terminal voltages at the largest RF input
* ----------------------------------------------------------------------------
* Run by gavlna/stress.py, which finds every MOSFET and ESD diode of the
* mixer in an expanded listing and writes their terminal voltages from this
* run. +5 dBm is what the amplifier gives at its 0 dBm maximum input.
.include ../spice/coil.spice
.include ../spice/mix_core.spice
.include ../spice/gavmix.spice
.include mixer_board.spice

.param pin    = 5
.param emf    = {2*sqrt(2*50*1e-3*10**(pin/10))}
.param lo_emf = {2*sqrt(2*50*1e-3)}

vsup    vdd_board  0          {vdd}
vtone   rfsrc      0          dc 0 sin(0 {emf} 915e6)
rsrc    rfsrc      mixrf      50
vlop    lopsrc     0          dc 0 sin(0 {lo_emf} 870e6)
vlon    lonsrc     0          dc 0 sin(0 {-lo_emf} 870e6)
rlop    lopsrc     lop_board  50
rlon    lonsrc     lon_board  50

* The tone and the LO start together from the operating point, and the
* record keeps the onset and 50 LO periods after it. The trapezoidal rule
* stopped on the ESD diodes' internal nodes at ss and -40 C, or crawled for
* ten minutes at ff and -40 C, and so did ramped sources. Gear's method with
* a relative tolerance of 3e-3 ran every corner in under a minute.
.options method=gear reltol=3e-3
.tran 10p 60n 0 10p

.control
run
.endc
.end
