* gavlna turn-on and code change in transient
* ----------------------------------------------------------------------------
* turnon.sp   supply and reference ramp, then code 8 to 0 and back to 8
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* EMF for a -40 dBm probe available from 50 ohm, on from the start, so the
* 915 MHz gain can be read in every window of the settling
.param emf    = {2*sqrt(2*50*1e-3*10**(-40/10))}
.param t_ramp = 100n
.param t_stop = 4300n

* The operating point takes the DC value, the transient the ramp from 0 V.
vsup    vdd_board  0        dc {vdd} pwl(0 0 {t_ramp} {vdd})
vtone   rfsrc      0        dc 0 sin(0 {emf} 915e6)
rsrc    rfsrc      rfboard  50
rload   rfout      0        50

.save v(rfout) v(rfin) v(xdut.gst) i(vsup)

* 15 samples a period of 915 MHz, enough for a gain read against its own
* final value. Each phase ends in a final window of 50 periods, so a
* settling longer than about 2.1 us after the ramp, 0.7 us at code 0 or
* 1.1 us after the return to code 8 is reported as not settled. The
* turn-on phase runs past the 2 us of its row, so a turn-on that has not
* settled is printed as the phase's length, a lower bound above the limit.
.tran 72.8597p {t_stop} 0 72.8597p uic

.control
* final gate biases at code 8, for the post script
op
let op_rfin = v(rfin)
let op_gst  = v(xdut.gst)
echo "op_rfin = $&op_rfin" > turnon_op.txt
echo "op_gst = $&op_gst" >> turnon_op.txt

* the code pins carry 8, then 0 from 2.3 us to 3.1 us, then 8 again
alterparam code_from = 8
alterparam code      = 0
alterparam t_code    = 2300n
alterparam t_back    = 3100n
reset
run
set wr_vecnames
linearize
wrdata turnon.dat v(rfout) v(rfin) v(xdut.gst) i(vsup)
.endc
.end
