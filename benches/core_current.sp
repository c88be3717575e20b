* lna_core pair current at the default code
* ----------------------------------------------------------------------------
* core_current.sp   DC current of the drawn core
* ----------------------------------------------------------------------------
.include ../spice/mgtr_pair.spice
.include ../spice/bias_main.spice
.include ../spice/bias_aux.spice
.include ../spice/lna_core.spice

* Code 8, with the gate feeds of input_match and the coil as a DC short
vsup    vdd    0      {vdd}
iref    vdd    iref   100u
rirefpar vdd  iref   1meg
vcode3  code3  0      {vdd}
vcode2  code2  0      0
vcode1  code1  0      0
vcode0  code0  0      0
rmain   vbmt   rfin   10k
raux    vbst   gst    19k
vsrc    src    0      0
vout    vdd    out    0

xcore   rfin gst src out iref vbmt vbst srgate code3 code2 code1 code0 vdd 0  lna_core

.control
op
let pair_ma = i(vout) * 1e3
echo "pair_ma = $&pair_ma"
.endc
.end
