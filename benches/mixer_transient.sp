* gavmix start-up, idle IF and 915 MHz conversion in transient
* ----------------------------------------------------------------------------
* mixer_transient.sp   supply ramp, idle window, LO and tone on
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/mix_core.spice
.include ../spice/gavmix.spice
.include mixer_board.spice

* -40 dBm available at 915 MHz and 0 dBm of LO on each pin, from 50 ohm,
* switched on together after the idle window
.param emf    = {2*sqrt(2*50*1e-3*10**(-40/10))}
.param lo_emf = {2*sqrt(2*50*1e-3)}
.param t_on   = 1800n

vsup    vdd_board  0          pwl(0 0 100n {vdd})
vtone   rfsrc      0          dc 0 sin(0 {emf} 915e6 {t_on})
rsrc    rfsrc      mixrf      50
vlop    lopsrc     0          dc 0 sin(0 {lo_emf} 870e6 {t_on})
vlon    lonsrc     0          dc 0 sin(0 {-lo_emf} 870e6 {t_on})
rlop    lopsrc     lop_board  50
rlon    lonsrc     lon_board  50

* Every node starts from 0 V, the trim capacitor of the drain loop too, so
* the sinks start on their fixed units alone while the tails carry their
* full current: the tails come up ahead of the sinks, the worst order for
* the drains.
.save v(ifp) v(ifn) v(mixrf) v(vdd_board) i(vsup) v(xmix.dp) v(xmix.dn)
.tran 10p 2200n 0 20p uic

.control
run

* idle window, LO off
meas tran idle_maxp max v(ifp) from=1600n to=1800n
meas tran idle_minp min v(ifp) from=1600n to=1800n
meas tran idle_maxn max v(ifn) from=1600n to=1800n
meas tran idle_minn min v(ifn) from=1600n to=1800n
meas tran idle_a    avg i(vsup) from=1600n to=1800n
let idle_pp_mv = max(idle_maxp - idle_minp, idle_maxn - idle_minn)*1e3
echo "idle_pp_mv = $&idle_pp_mv"

* drains and outputs after start-up, and the drains' excursion on the way
meas tran drain_peak_p max v(xmix.dp) from=100n to=1600n
meas tran drain_peak_n max v(xmix.dn) from=100n to=1600n
meas tran drain_idle_p avg v(xmix.dp) from=1600n to=1800n
meas tran drain_idle_n avg v(xmix.dn) from=1600n to=1800n
meas tran out_idle_p   avg v(ifp)     from=1600n to=1800n
meas tran out_idle_n   avg v(ifn)     from=1600n to=1800n
let drain_peak_v  = max(drain_peak_p, drain_peak_n)
let drain_cm_v    = (drain_idle_p + drain_idle_n)/2
let if_cm_idle_v  = (out_idle_p + out_idle_n)/2
let if_idle_min_v = min(out_idle_p, out_idle_n)
let if_idle_max_v = max(out_idle_p, out_idle_n)
echo "drain_peak_v = $&drain_peak_v"
echo "drain_cm_v = $&drain_cm_v"
echo "if_cm_idle_v = $&if_cm_idle_v"
echo "if_idle_min_v = $&if_idle_min_v"
echo "if_idle_max_v = $&if_idle_max_v"

* conversion window, LO and tone on
meas tran supply_v avg v(vdd_board) from=2000n to=2200n
meas tran supply_a avg i(vsup)      from=2000n to=2200n
meas tran idle_v   avg v(vdd_board) from=1600n to=1800n
meas tran cm_p     avg v(ifp)       from=2000n to=2200n
meas tran cm_n     avg v(ifn)       from=2000n to=2200n
let power_mw      = -supply_v*supply_a*1e3
let idle_mw       = -idle_v*idle_a*1e3
let if_cm_v       = (cm_p + cm_n)/2
echo "power_mw = $&power_mw"
echo "idle_power_mw = $&idle_mw"
echo "if_cm_v = $&if_cm_v"

* IF and the RF source port for the post script
let vif = v(ifp) - v(ifn)
let vrf = v(mixrf)
linearize vif vrf
wrdata mixer_if.dat vif
wrdata mixer_rf.dat vrf
.endc
.end
