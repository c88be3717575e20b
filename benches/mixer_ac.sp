* gavmix RF and LO port match
* ----------------------------------------------------------------------------
* mixer_ac.sp   S11 of the RF source port and the LO ports
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/mix_core.spice
.include ../spice/gavmix.spice
.include mixer_board.spice

* Each port is a 1 V EMF behind 50 ohm, so S11 = 2 v(port) - 1. The LO
* ports are driven together in antiphase, as in use, and the LO is off, so
* the quad sits at its idle point.
vsup    vdd_board  0          {vdd}
vrf     rfsrc      0          dc 0 ac 1
rsrc    rfsrc      mixrf      50
vlop    lopsrc     0          dc 0 ac 0
vlon    lonsrc     0          dc 0 ac 0 180
rlop    lopsrc     lop_board  50
rlon    lonsrc     lon_board  50

.control
op
ac lin 53 850e6 980e6
let s11_rf = 2*v(mixrf) - 1
set wr_singlescale
set wr_vecnames
wrdata mixer_ac_rf.dat s11_rf

alter vrf acmag = 0
alter vlop acmag = 1
alter vlon acmag = 1
ac lin 53 850e6 980e6
let s11_lop = 2*v(lop_board) - 1
let s11_lon = 2*v(lon_board) + 1
wrdata mixer_ac_lo.dat s11_lop s11_lon
.endc
.end
