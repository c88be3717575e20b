* gavlna two-tone test at the default code and with the secondary off
* ----------------------------------------------------------------------------
* mgtr.sp   IIP3 gain of the secondary over code 0
* ----------------------------------------------------------------------------
* Run by gavlna/mgtr.py, which puts the models and the simulated cells
* ahead of this text, and by bench mismatch in each sample. Bench replica
* reads the ST and SR currents from an operating point of the same circuit
* in a run of its own.
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* EMF of each tone for -25 dBm available from 50 ohm
.param emf = {2*sqrt(2*50*1e-3*10**(-25/10))}

vsup    vdd_board  0       {vdd}
vtone1  rfhalf     0       dc 0 sin(0 {emf} 900e6)
vtone2  rfsrc      rfhalf  dc 0 sin(0 {emf} 920e6)
rsrc    rfsrc      rfboard 50
rload   rfout      0       50

.options reltol=1e-5 abstol=1e-14 vntol=1e-8
.tran 10p 300n 0 10p

.control
run
linearize v(rfout)
wrdata mgtr_default.dat v(rfout)

* code 0 keeps Cc in place, so the match is the same with the ST gate grounded
alterparam code=0
reset
run
linearize v(rfout)
wrdata mgtr_code0.dat v(rfout)
.endc
.end
