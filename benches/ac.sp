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

* supply rejection, rfout over board vdd, with both ports terminated
alter @vport1[acmag] = 0
alter @vsup[acmag]   = 1
ac lin 1 1e6 1e6
let psr_1mhz_db = db(v(rfout)/v(vdd_board))
echo "psr_1mhz_db = $&psr_1mhz_db"
ac lin 1 10e6 10e6
let psr_10mhz_db = db(v(rfout)/v(vdd_board))
echo "psr_10mhz_db = $&psr_10mhz_db"
ac lin 1 915e6 915e6
let psr_915mhz_db = db(v(rfout)/v(vdd_board))
echo "psr_915mhz_db = $&psr_915mhz_db"
.endc
.end
