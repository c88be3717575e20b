* gavmix IF stage loop gains, differential, output common mode and drain trim
* ----------------------------------------------------------------------------
* mixer_if_loops.sp   phase margins of the three IF stage loops
* ----------------------------------------------------------------------------
* Run by gavlna/ifloops.py, which puts the models, the cells, and mix_if,
* mix_core, gavmix and the board opened at fbp/fbn, cmfb and trim ahead of
* this text. The LO is off, so the quad sits at its idle point, and the IF
* pins carry the next stage.

vsup    vdd_board  0          {vdd}
rsrc    mixrf      0          50
rlop    lop_board  0          50
rlon    lon_board  0          50

* ============================================================================
* Loop probes
* ============================================================================
* Middlebrook's double injection at each break. The voltage sources keep
* each loop closed at DC, and the differential pair of probes is driven in
* antiphase, so only the differential loop is excited.
vinjp   fbp    ifp    dc 0 ac 0
vinjn   fbn    ifn    dc 0 ac 0 180
iinjp   0      ifp    dc 0 ac 0
iinjn   0      ifn    dc 0 ac 0 180
vinjc   cmfbl  cmfb   dc 0 ac 0
iinjc   0      cmfb   dc 0 ac 0
vinjt   triml  trim   dc 0 ac 0
iinjt   0      trim   dc 0 ac 0

.control
set noaskquit
let pm_all  = vector(3)
let ugf_all = vector(3)
let dc_all  = vector(3)
let index   = 0

* common modes at the operating point
op
let drain_cm_v = (v(xmix.dp) + v(xmix.dn))/2
let if_cm_v    = (v(ifp) + v(ifn))/2
echo "drain_cm_v = $&drain_cm_v"
echo "if_cm_op_v = $&if_cm_v"

while index < 3

* voltage injection
  if index = 0
    alter vinjp acmag = 1
    alter vinjn acmag = 1
  end
  if index = 1
    alter vinjc acmag = 1
  end
  if index = 2
    alter vinjt acmag = 1
  end
  ac dec 40 1e3 1e10
  if index = 0
    let tv = -v(ifp)/v(fbp)
  end
  if index = 1
    let tv = -v(cmfb)/v(cmfbl)
  end
  if index = 2
    let tv = -v(trim)/v(triml)
  end
  set voltage_plot = $curplot
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter vinjc acmag = 0
  alter vinjt acmag = 0

* current injection
  if index = 0
    alter iinjp acmag = 1
    alter iinjn acmag = 1
  end
  if index = 1
    alter iinjc acmag = 1
  end
  if index = 2
    alter iinjt acmag = 1
  end
  ac dec 40 1e3 1e10
  if index = 0
    let ti = (1 + i(vinjp))/(-i(vinjp))
  end
  if index = 1
    let ti = (1 + i(vinjc))/(-i(vinjc))
  end
  if index = 2
    let ti = (1 + i(vinjt))/(-i(vinjt))
  end
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter iinjc acmag = 0
  alter iinjt acmag = 0

  let tv      = {$voltage_plot}.tv
  let loop    = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = cph(loop)*180/pi
  let ugf_hz   = -1
  let phase_at = 1e9
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_at find loop_ph at=ugf_hz
  if real(loop[0]) < 0
    echo "Error: loop $&index has positive feedback at DC"
  end
  if ugf_hz < 0
    echo "Error: no unity-gain crossing of loop $&index"
  end
  if phase_at > 1e8
    echo "Error: no phase at the unity-gain frequency of loop $&index"
  end
  * The phase is read against its DC value and taken within one turn,
  * because cph can slip a whole turn where a pole and zero sit close.
  let lag            = phase_at - loop_ph[0]
  let lag            = lag - 360*floor((lag + 180)/360)
  let dc_all[index]  = loop_db[0]
  let pm_all[index]  = 180 + lag
  let ugf_all[index] = ugf_hz*1e-6
  let index = index + 1
end

* ============================================================================
* Figures
* ============================================================================
let if_loop_pm_deg     = pm_all[0]
let if_loop_ugf_mhz    = ugf_all[0]
let if_loop_dc_db      = dc_all[0]
let cm_loop_pm_deg     = pm_all[1]
let cm_loop_ugf_mhz    = ugf_all[1]
let cm_loop_dc_db      = dc_all[1]
let drain_loop_pm_deg  = pm_all[2]
let drain_loop_ugf_mhz = ugf_all[2]
let drain_loop_dc_db   = dc_all[2]
echo "if_loop_pm_deg = $&if_loop_pm_deg"
echo "if_loop_ugf_mhz = $&if_loop_ugf_mhz"
echo "if_loop_dc_db = $&if_loop_dc_db"
echo "cm_loop_pm_deg = $&cm_loop_pm_deg"
echo "cm_loop_ugf_mhz = $&cm_loop_ugf_mhz"
echo "cm_loop_dc_db = $&cm_loop_dc_db"
echo "drain_loop_pm_deg = $&drain_loop_pm_deg"
echo "drain_loop_ugf_mhz = $&drain_loop_ugf_mhz"
echo "drain_loop_dc_db = $&drain_loop_dc_db"
.endc
.end
