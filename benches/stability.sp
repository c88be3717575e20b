* gavlna S-parameters from 0.1 to 10 GHz for stability
* ----------------------------------------------------------------------------
* stability.sp   mu and input resistance over a wide band
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

vsup    vdd_board  0  {vdd}
vport1  rfboard    0  dc 0 ac 1 portnum 1 z0 50
vport2  rfout      0  dc 0 ac 0 portnum 2 z0 50

.control
sp dec 100 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata stability.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
