* gavmix SR follower loop gain at codes 8, 1 and 15
* ----------------------------------------------------------------------------
* mixer_loopgain.sp   phase margin of the mixer's SR follower loop
* ----------------------------------------------------------------------------
* Run by gavlna/loopgain.py, which puts the models and the simulated cells
* ahead of this text, with mix_core rewritten as mix_core_open.

.param code = 8

* ============================================================================
* Core at its operating point
* ============================================================================
vsup    vdd    0      {vdd}
iref    vdd    iref   100u
rirefpar vdd  iref   1meg
vcode3  code3  0      {vdd*floor(code/8)}
vcode2  code2  0      {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1  code1  0      {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0  code0  0      {vdd*(code - 2*floor(code/2))}

xcore   gp gn sp sn ap an dp dn lop lon ifp ifn iref vbmt vbst code3 code2 code1 code0 srtop srfol vdd 0  mix_core_open
xinput  rfp rfn lop lon gp gn sp sn vbmt vbst vdd 0                                           mix_input
xload   ap an dp dn 0                                                                         mix_load
vap     vdd  ap  0
van     vdd  an  0

* ============================================================================
* Loop probe at the follower gate
* ============================================================================
* Middlebrook's double injection. vinj keeps srtop and srfol one net at DC,
* so the loop keeps its own operating point, and the two AC runs give the
* voltage and current return ratios. The current ratio takes i(vinj) with
* the sign ngspice gives it, flowing from srfol into srtop.
vinj    srfol  srtop  dc 0 ac 1
iinj    0      srtop  dc 0 ac 0

.control
set noaskquit
let pm_all   = vector(3)
let ugf_all  = vector(3)
let vbst_all = vector(3)
let codes    = vector(3)
let codes[0] = 8
let codes[1] = 1
let codes[2] = 15
let index    = 0

while index < 3
  let code_now = codes[index]
  if index > 0
    alterparam code = $&code_now
    reset
  end

* voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  op
  let vbst_all[index] = v(vbst)*1e3
  ac dec 50 1e3 1e10
  let tv = -v(srtop)/v(srfol)
  set voltage_plot = $curplot

* current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 50 1e3 1e10
  let ti = (1 + i(vinj))/(-i(vinj))
  let tv = {$voltage_plot}.tv
  let loop    = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = cph(loop)*180/pi

  let ugf_hz   = -1
  let phase_at = 1e9
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_at find loop_ph at=ugf_hz
  if real(loop[0]) < 0
    echo "Error: the SR loop has positive feedback at DC at code $&code_now"
  end
  if ugf_hz < 0
    echo "Error: no unity-gain crossing of the SR loop at code $&code_now"
  end
  if phase_at > 1e8
    echo "Error: no phase at the unity-gain frequency at code $&code_now"
  end
  let dc_gain_db     = loop_db[0]
  let pm_all[index]  = 180 + phase_at
  let ugf_all[index] = ugf_hz*1e-6
  echo "code $&code_now: dc loop gain $&dc_gain_db dB"
  let index = index + 1
end

* ============================================================================
* Figures
* ============================================================================
let pm_deg         = pm_all[0]
let ugf_mhz        = ugf_all[0]
let vbst_mv        = vbst_all[0]
let pm_code1_deg   = pm_all[1]
let ugf_code1_mhz  = ugf_all[1]
let vbst_code1_mv  = vbst_all[1]
let pm_code15_deg  = pm_all[2]
let ugf_code15_mhz = ugf_all[2]
let vbst_code15_mv = vbst_all[2]
let pm_min_deg     = vecmin(pm_all)
echo "vbst_mv = $&vbst_mv"
echo "vbst_code1_mv = $&vbst_code1_mv"
echo "vbst_code15_mv = $&vbst_code15_mv"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_code1_deg = $&pm_code1_deg"
echo "ugf_code1_mhz = $&ugf_code1_mhz"
echo "pm_code15_deg = $&pm_code15_deg"
echo "ugf_code15_mhz = $&ugf_code15_mhz"
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
