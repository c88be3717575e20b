dc_sweep  MT and ST Taylor coefficients at the working bias
* ----------------------------------------------------------------------------
* dc_sweep.sp   Taylor coefficients of MT and ST at bias
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/mgtr_pair.spice
.include ../spice/bias_main.spice
.include ../spice/bias_aux.spice

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.temp 27

* ============================================================================
* Supply, reference and code
* ============================================================================
vdd    vdd   0    1.8
iref   vdd   iref 100u
vaux   vdd   vdda 0
vc3    code3 0    1.8
vc2    code2 0    0
vc1    code1 0    0
vc0    code0 0    0

* ============================================================================
* Bias and pair
* ============================================================================
xmain  iref vbmt 0                              bias_main
xaux   vbmt vbst code3 code2 code1 code0 vdda 0 bias_aux

* Feed resistors stand in for the ones held by input_match.
rfmt   vbmt rfin 10k
rfst   vbst gst  20k
vout   vdd  out  0
xpair  rfin gst  0 out vdd 0                     mgtr_pair

* ============================================================================
* Devices alone
* ============================================================================
* Copies of MT (30 units) and ST (18 units) with gate and drain on sources,
* set in the control section from the biased operating point.
vgmt   gmt   0   0.85
vdmt   dmt   0   0.85
xmt    dmt   gmt 0 0 sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 nf=1 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 m=30
vgst   gst2  0   0.6
vdst   dst   0   0.85
xst    dst   gst2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=18

.control
set noaskquit

* ============================================================================
* Operating point at code 8
* ============================================================================
op
let mt_id     = 30*@m.xpair.xmt01.msky130_fd_pr__nfet_01v8[id]
let st_id     = 18*@m.xpair.xst01.msky130_fd_pr__nfet_01v8[id]
let mc_id     = i(vout)
let mt_vth    = @m.xpair.xmt01.msky130_fd_pr__nfet_01v8[vth]
let st_vth    = @m.xpair.xst01.msky130_fd_pr__nfet_01v8[vth]
let mc_vdsat  = @m.xpair.xmc01.msky130_fd_pr__nfet_01v8[vdsat]
let mt_vd     = v(xpair.cas)
let mc_vds    = v(out) - v(xpair.cas)
let sr_id     = @m.xaux.xsr.msky130_fd_pr__nfet_01v8[id]
let leg_vds   = v(xaux.leg3)
let leg_vdsat = @m.xaux.xleg3a.msky130_fd_pr__nfet_01v8[vdsat]
let bias_i    = 100u + i(vaux)
let bias_p    = 1.8*bias_i
set vbmt = "$&v(vbmt)"
set vbst = "$&v(vbst)"
set vcas = "$&mt_vd"
echo "vbmt = $vbmt"
echo "vbst = $vbst"
echo "mt_id = $&mt_id"
echo "st_id = $&st_id"
echo "mc_id = $&mc_id"
echo "mt_vth = $&mt_vth"
echo "st_vth = $&st_vth"
echo "mt_vd = $vcas"
echo "mc_vds = $&mc_vds"
echo "mc_vdsat = $&mc_vdsat"
echo "sr_id = $&sr_id"
echo "leg8_vds = $&leg_vds"
echo "leg8_vdsat = $&leg_vdsat"
echo "bias_i = $&bias_i"
echo "bias_p = $&bias_p"

* ============================================================================
* Taylor coefficients
* ============================================================================
* Five-point central differences with a 10 mV step, fourth point rounded up
* so the sweep always ends on it.
alter vdmt dc = $vcas
alter vdst dc = $vcas

let vlo = $vbmt - 0.02
let vhi = $vbmt + 0.02001
set vlo = "$&vlo"
set vhi = "$&vhi"
dc vgmt $vlo $vhi 0.01
let id    = -i(vdmt)
let h     = 0.01
let mt_a1 = (id[3] - id[1])/(2*h)
let mt_a2 = (id[3] - 2*id[2] + id[1])/(2*h*h)
let mt_a3 = (id[4] - 2*id[3] + 2*id[1] - id[0])/(12*h*h*h)
set mt_a3 = "$&mt_a3"
echo "mt_a1 = $&mt_a1"
echo "mt_a2 = $&mt_a2"
echo "mt_a3 = $mt_a3"

let vlo = $vbst - 0.02
let vhi = $vbst + 0.02001
set vlo = "$&vlo"
set vhi = "$&vhi"
dc vgst $vlo $vhi 0.01
let id    = -i(vdst)
let h     = 0.01
let st_a1 = (id[3] - id[1])/(2*h)
let st_a2 = (id[3] - 2*id[2] + id[1])/(2*h*h)
let st_a3 = (id[4] - 2*id[3] + 2*id[1] - id[0])/(12*h*h*h)
echo "st_a1 = $&st_a1"
echo "st_a2 = $&st_a2"
echo "st_a3 = $&st_a3"

* Secondary gate sees 0.95 of the input, so its a3 counts with 0.95 cubed.
let a3_sum = $mt_a3 + 0.857375*st_a3
echo "a3_sum = $&a3_sum"

* ============================================================================
* Code sweep
* ============================================================================
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        set code = "$&code"
        alter vc3 dc = $b3*1.8
        alter vc2 dc = $b2*1.8
        alter vc1 dc = $b1*1.8
        alter vc0 dc = $b0*1.8
        op
        let st_id = 18*@m.xpair.xst01.msky130_fd_pr__nfet_01v8[id]
        let bias_i = 100u + i(vaux)
        let leg_vds = v(xaux.leg3)
        set vbst = "$&v(vbst)"
        echo "st_id_c$code = $&st_id"
        echo "vbst_c$code = $vbst"
        echo "bias_i_c$code = $&bias_i"
        echo "leg8_vds_c$code = $&leg_vds"
        let vlo = $vbst - 0.02
        let vhi = $vbst + 0.02001
        set vlo = "$&vlo"
        set vhi = "$&vhi"
        dc vgst $vlo $vhi 0.01
        let id = -i(vdst)
        let h  = 0.01
        let st_a3 = (id[4] - 2*id[3] + 2*id[1] - id[0])/(12*h*h*h)
        echo "st_a3_c$code = $&st_a3"
      end
    end
  end
end
.endc

.end
