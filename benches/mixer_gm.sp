* gavmix transconductor two-tone test at every code, node A held
* ----------------------------------------------------------------------------
* mixer_gm.sp   transconductor IIP3 against the ST2 code
* ----------------------------------------------------------------------------
.include ../spice/coil.spice

.param mix_code    = 8
.param mix_iref_dc = 100u

* EMF of each tone for pin dBm available from 50 ohm
.param pin = -12.5
.param emf = {2*sqrt(2*50*1e-3*10**(pin/10))}

* ============================================================================
* Supply, reference and code pins
* ============================================================================
* No bond wire, because no decap is placed here to return node A's
* even-order current.
vsup       vdd_board  0        {vdd}

gmixiref   vdd_board  mixiref  vdd_board 0  {mix_iref_dc/vdd}
rmixirefp  vdd_board  mixiref  1meg

emixcode3  mixcode3  0  vdd_board 0  {floor(mix_code/8)}
emixcode2  mixcode2  0  vdd_board 0  {floor(mix_code/4) - 2*floor(mix_code/8)}
emixcode1  mixcode1  0  vdd_board 0  {floor(mix_code/2) - 2*floor(mix_code/4)}
emixcode0  mixcode0  0  vdd_board 0  {mix_code - 2*floor(mix_code/2)}

* ============================================================================
* RF source and balun
* ============================================================================
vtone1     rfhalf   0        dc 0 sin(0 {emf} 910e6)
vtone2     rfsrc    rfhalf   dc 0 sin(0 {emf} 920e6)
rsrc       rfsrc    mixrf    50

xmixlser   mixrf    mixrfp   coil l=8.70n q=30
cmixshunt  mixrfp   0        3.13p
cmixser    mixrf    mixrfn   3.48p
xmixlsh    mixrfn   0        coil l=7.90n q=30

* LO pins terminated, LO off
rlop       lop_board  0  50
rlon       lon_board  0  50

* ============================================================================
* Transconductor and its bias
* ============================================================================
xinput  mixrfp mixrfn lop_board lon_board gp gn sp sn vbmt vbst vdd_board 0           mix_input
xgm     gp gn sp sn ap an vdd_board 0                                                 mix_gm
xbias   mixiref icgm vdd_board 0                                                      mix_bias
xmain   icgm vbmt 0                                                                   bias_main
xaux    vbmt vbst mixcode3 mixcode2 mixcode1 mixcode0 srtop srtop srgate vdd_board 0  bias_aux

* node A held at vdd
vap     vdd_board  ap  0
van     vdd_board  an  0

* The default tolerances put a numerical floor under IM3 that reads up to
* 2.5 dB low near the null, so they are tightened here.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

* 50 ns to settle, then one 100 ns period of the 10 MHz grid
.tran 10p 150n 0 10p

.control
let code = 0
while code < 16
  alterparam mix_code = $&code
  reset
  run
  let idiff = i(vap) - i(van)
  linearize idiff
  set file = mixer_gm_code{$&code}.dat
  wrdata $file idiff
  let code = code + 1
end
.endc
.end
