* gavmix two-tone test, 910 and 920 MHz with the LO at 870 MHz
* ----------------------------------------------------------------------------
* mixer_twotone.sp   IIP3 at two levels, default code and code 0
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/mix_core.spice
.include ../spice/gavmix.spice
.include mixer_board.spice

* EMF of each tone for pin dBm available from 50 ohm. -12.5 dBm per tone is
* what the amplifier delivers at the specification's -25 dBm.
.param pin    = -12.5
.param emf    = {2*sqrt(2*50*1e-3*10**(pin/10))}
.param lo_emf = {2*sqrt(2*50*1e-3)}

vsup    vdd_board  0          {vdd}
vtone1  rfhalf     0          dc 0 sin(0 {emf} 910e6)
vtone2  rfsrc      rfhalf     dc 0 sin(0 {emf} 920e6)
rsrc    rfsrc      mixrf      50
vlop    lopsrc     0          dc 0 sin(0 {lo_emf} 870e6)
vlon    lonsrc     0          dc 0 sin(0 {-lo_emf} 870e6)
rlop    lopsrc     lop_board  50
rlon    lonsrc     lon_board  50

* Unit counts of the cascode and tail arrays, so that one saved unit gives
* the current of its array. They must follow mix_gm and switch_quad.
.param cascode_units = 12
.param tail_units    = 13
vcasn   casunits   0  {cascode_units}
vtailn  tailunits  0  {tail_units}

.save v(ifp) v(ifn) v(xmix.dp) v(xmix.dn) v(casunits) v(tailunits)
.save @m.xmix.xcore.xgm.xmcp01.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xmix.xcore.xgm.xmcn01.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @m.xmix.xcore.xquad.xtailp01.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xmix.xcore.xquad.xtailn01.msky130_fd_pr__pfet_01v8_lvt[id]

* 50 ns for the LO to settle the quad, then one 100 ns period of the
* 10 MHz grid
* The amplifier's tighter tolerances stop this run at its first step.
.tran 10p 150n 0 10p

.control
let index = 0
while index < 4
  if index = 1
    alterparam pin = -25
  end
  if index = 2
    alterparam pin = -12.5
    alterparam mix_code = 0
  end
  if index = 3
    alterparam pin = -25
  end
  if index > 0
    reset
  end
  run
  let vif = v(ifp) - v(ifn)

  * the half currents, the tails and the drain swing of the main run
  if index = 0
    let half_p = @m.xmix.xcore.xgm.xmcp01.msky130_fd_pr__nfet_g5v0d10v5[id]*v(casunits)
    let half_n = @m.xmix.xcore.xgm.xmcn01.msky130_fd_pr__nfet_g5v0d10v5[id]*v(casunits)
    let tail_p = @m.xmix.xcore.xquad.xtailp01.msky130_fd_pr__pfet_01v8_lvt[id]*v(tailunits)
    let tail_n = @m.xmix.xcore.xquad.xtailn01.msky130_fd_pr__pfet_01v8_lvt[id]*v(tailunits)
    let drains = v(xmix.dp) - v(xmix.dn)
    linearize vif half_p half_n tail_p tail_n drains
    set wr_vecnames
    wrdata mixer_twotone_inside.dat half_p half_n tail_p tail_n drains
    unset wr_vecnames
  else
    linearize vif
  end
  if index = 0
    wrdata mixer_twotone_default_high.dat vif
  end
  if index = 1
    wrdata mixer_twotone_default_low.dat vif
  end
  if index = 2
    wrdata mixer_twotone_code0_high.dat vif
  end
  if index = 3
    wrdata mixer_twotone_code0_low.dat vif
  end
  let index = index + 1
end
.endc
.end
