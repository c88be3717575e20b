* gavlna start-up, idle and 915 MHz tone in transient
* ----------------------------------------------------------------------------
* transient.sp   supply ramp, idle power and noise, tone gain
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* EMF for -30 dBm available from 50 ohm, switched on after the idle window
.param emf    = {2*sqrt(2*50*1e-3*10**(-30/10))}
.param t_tone = 1500n

vsup    vdd_board  0        pwl(0 0 100n {vdd})
vtone   rfsrc      0        dc 0 sin(0 {emf} 915e6 {t_tone})
rsrc    rfsrc      rfboard  50
rload   rfout      0        50

* 100 samples a period of 915 MHz, so the gain window holds whole periods
.tran 10.92896p 1720n 0 20p uic

.control
run

* idle window after start-up, which bench turnon puts at 1.15 us at most
meas tran supply_v avg v(vdd_board) from=1300n to=1500n
meas tran supply_a avg i(vsup)      from=1300n to=1500n
meas tran idle_max max v(rfout)     from=1300n to=1500n
meas tran idle_min min v(rfout)     from=1300n to=1500n
meas tran gate_mt  avg v(rfin)      from=1300n to=1500n
meas tran gate_st  avg v(xdut.gst)  from=1300n to=1500n
let power_mw   = -supply_v*supply_a*1e3
let idle_pp_mv = (idle_max - idle_min)*1e3
let offset_mv  = (gate_mt - gate_st)*1e3
echo "power_mw = $&power_mw"
echo "idle_pp_mv = $&idle_pp_mv"
echo "offset_mv = $&offset_mv"

linearize v(rfout)
wrdata transient.dat v(rfout)
.endc
.end
