* gavlna DC sweeps of MT and ST about their operating points
* ----------------------------------------------------------------------------
* dc_sweep.sp   Taylor coefficients of MT and ST at bias
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/mgtr_pair.spice
.include ../spice/bias_main.spice
.include ../spice/bias_aux.spice

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* ============================================================================
* Amplifier at its operating point, code 8
* ============================================================================
vsup    vdd    0      {vdd}
iref    vdd    iref   100u
vcode3  code3  0      {vdd}
vcode2  code2  0      0
vcode1  code1  0      0
vcode0  code0  0      0

xmain   iref vbmt 0                                bias_main
xaux    vbmt vbst code3 code2 code1 code0 srtop srtop srgate vdd 0  bias_aux
xmatch  rfin gst src vbmt vbst vdd 0               input_match
xpair   rfin gst src out vdd 0                     mgtr_pair
vout    vdd  out  0

* AC probe of the coupling ratio k at the ST gate
iprobe  0    rfin  dc 0 ac 1

* ============================================================================
* Devices alone
* ============================================================================
* Each device is swept inside its own copy of mgtr_pair, so its drain sits
* behind MC as in the amplifier. The other gate is held at vss.
vgmt    gatemt  0  0.85
vgst    gatest  0  0.6
xpairmt gatemt 0      0 outmt vdd 0                mgtr_pair
xpairst 0      gatest 0 outst vdd 0                mgtr_pair
voutmt  vdd    outmt  0
voutst  vdd    outst  0

* ============================================================================
* Source impedance of the passive input network
* ============================================================================
* The transistors are left out, so their capacitance is not in this figure.
* The coil of 3.5 nH alone is the degeneration that the same match would need
* without the trap.
xmatchp rfinp gstp srcp 0 0 vdd 0                  input_match
xlgp    rfinp lgp  coil l=20n q=30
cblockp lgp   srcbp 12p
rsrcp   srcbp 0    50
izp     0     srcp dc 0 ac 1
xlsn    srcn  0    coil l=3.5n q=10
izn     0     srcn dc 0 ac 1

.control
set noaskquit

* ============================================================================
* Operating point
* ============================================================================
op
let mt_vgs = v(rfin) - v(src)
let st_vgs = v(gst) - v(src)
let pair_id = i(vout)*1e3
set vgs_mt = "$&mt_vgs"
set vgs_st = "$&st_vgs"
echo "vgs_mt = $vgs_mt"
echo "vgs_st = $vgs_st"
echo "pair_id_ma = $&pair_id"
echo "cas_v = $&v(xpair.cas)"
alter vgmt dc = $vgs_mt
alter vgst dc = $vgs_st
op
let st_alone_id = i(voutst)*1e6
let mt_alone_id = i(voutmt)*1e3
echo "mt_id_ma = $&mt_alone_id"
echo "st_id_ua = $&st_alone_id"

* ============================================================================
* Five-point derivatives, 10 mV step
* ============================================================================
let lo = $vgs_mt - 0.02
let hi = $vgs_mt + 0.02
dc vgmt $&lo $&hi 0.01
let f = i(voutmt)
let mt_a1 = (f[0] - 8*f[1] + 8*f[3] - f[4])/(12*0.01)
let mt_a2 = (-f[0] + 16*f[1] - 30*f[2] + 16*f[3] - f[4])/(12*0.01^2)/2
let mt_a3 = (-f[0] + 2*f[1] - 2*f[3] + f[4])/(2*0.01^3)/6
set a1mt = "$&mt_a1"
set a2mt = "$&mt_a2"
set a3mt = "$&mt_a3"

let lo = $vgs_st - 0.02
let hi = $vgs_st + 0.02
dc vgst $&lo $&hi 0.01
let g = i(voutst)
let st_a1 = (g[0] - 8*g[1] + 8*g[3] - g[4])/(12*0.01)
let st_a2 = (-g[0] + 16*g[1] - 30*g[2] + 16*g[3] - g[4])/(12*0.01^2)/2
let st_a3 = (-g[0] + 2*g[1] - 2*g[3] + g[4])/(2*0.01^3)/6
set a1st = "$&st_a1"
set a2st = "$&st_a2"
set a3st = "$&st_a3"
echo "mt_a1 = $a1mt"
echo "mt_a2 = $a2mt"
echo "mt_a3 = $a3mt"
echo "st_a1 = $a1st"
echo "st_a2 = $a2st"
echo "st_a3 = $a3st"

* ============================================================================
* Coupling ratio and source impedance
* ============================================================================
ac lin 1 915e6 915e6
let k = mag((v(gst) - v(src))/(v(rfin) - v(src)))
set kst = "$&k"
echo "k = $kst"
let a3_sum = $a3mt + $kst^3*$a3st
echo "a3_sum = $&a3_sum"
let a2_sum = $a2mt + $kst^2*$a2st
set a2sum = "$&a2_sum"

ac lin 1 1.83e9 1.83e9
let z2f = mag(v(srcp))
let z2f_ls = mag(v(srcn))
set z2f_trap = "$&z2f"
set z2f_none = "$&z2f_ls"
ac lin 1 20e6 20e6
let zdf = mag(v(srcp))
let zdf_ls = mag(v(srcn))
echo "zsrc_2f_ohm = $z2f_trap"
echo "zsrc_2f_no_trap_ohm = $z2f_none"
echo "zsrc_df_ohm = $&zdf"
echo "zsrc_df_no_trap_ohm = $&zdf_ls"

* residual (2/3) a2^2 |Z| against a quarter of a3 of MT
let budget = abs($a3mt)/4
let residual_2f = (2/3)*$a2sum^2*$z2f_trap
let residual_2f_none = (2/3)*$a2sum^2*$z2f_none
echo "residual_2f = $&residual_2f"
echo "residual_2f_no_trap = $&residual_2f_none"
echo "residual_budget = $&budget"
.endc
.end
