* gavlna S-parameters from 0.8 to 1.0 GHz
* ----------------------------------------------------------------------------
* ac.sp   gain, match and isolation in band
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* port 1 sits ahead of the DC block and Lg
vsup    vdd_board  0  {vdd}
vport1  rfboard    0  dc 0 ac 1 portnum 1 z0 50
vport2  rfout      0  dc 0 ac 0 portnum 2 z0 50

.control
sp lin 201 0.8e9 1.0e9
set wr_singlescale
set wr_vecnames
wrdata ac.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
