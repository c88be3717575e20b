* gavlna two-tone test, 900 and 920 MHz at -25 dBm per tone
* ----------------------------------------------------------------------------
* twotone.sp   two-tone IIP3 at the default code
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* EMF of each tone for pin dBm available from 50 ohm
.param pin = -25
.param emf = {2*sqrt(2*50*1e-3*10**(pin/10))}

vsup    vdd_board  0       {vdd}
vpin    pinlevel   0       {pin}
rpin    pinlevel   0       1meg
vtone1  rfhalf     0       dc 0 sin(0 {emf} 900e6)
vtone2  rfsrc      rfhalf  dc 0 sin(0 {emf} 920e6)
rsrc    rfsrc      rfboard 50
rload   rfout      0       50

.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.tran 10p 300n 0 10p

.control
run

* tone power for the post script, which may be swept with --at pin=
let pin_dbm = v(pinlevel)[0]
echo "pin_dbm = $&pin_dbm" > twotone_pin.txt

linearize v(rfout)
wrdata twotone.dat v(rfout)
.endc
.end
