* gavlna Volterra model inputs at one corner
* ----------------------------------------------------------------------------
* model.sp   pair sweeps and linear transfers of the amplifier
* ----------------------------------------------------------------------------
* Run by gavlna/model.py, which puts ahead of this text the models, the
* simulated cells, lna_core with its cascode node as a port, board.spice and
* the body of gavlna. Sources are added to that body: vdmt and vdst in
* series with the gate feeds, vpair in the drain supply, iinj from the
* cascode node to the common source, and vhold behind 1 Tohm on the cascode
* node, vholdsrc on the common source and vholdout on the cascode drain,
* and imc across MC. All are zero or open at the operating point.

* ============================================================================
* Drive and load, as in the two-tone test
* ============================================================================
vsup    vdd_board  0        {vdd}
vdrive  rfsrc      0        dc 0 ac 1
rsrc    rfsrc      rfboard  50
rload   rfout      0        50

* ============================================================================
* Source impedance of the passive input network
* ============================================================================
* A copy of input_match on the same board parts, with no transistors, for
* the source impedance that the model prints beside its residual.
xmatchp rfinp gstp srcp 0 0 vdd 0                 input_match
xlgp    rfinp lgp   coil l={lg} q=30
cblockp lgp   srcbp 12p
rsrcp   srcbp 0     50
izsrc   0     srcp  dc 0 ac 0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* ============================================================================
* Operating point
* ============================================================================
op
let vgs_mt  = v(rfin) - v(src)
let vgs_st  = v(gst) - v(src)
let pair_ma = i(vpair)*1e3
let cas_v   = v(cas)
echo "vgs_mt = $&vgs_mt"
echo "vgs_st = $&vgs_st"
echo "pair_ma = $&pair_ma"
let src_v   = v(src)
let out_v   = v(out)
echo "cas_v = $&cas_v"
echo "src_v = $&src_v"
echo "out_v = $&out_v"

* ============================================================================
* Pair current against each gate, the cascode node and the common source
* ============================================================================
* rhold and rholdsrc tie the cascode node and the common source to vhold and
* vholdsrc for these grids only. The pair current is then what MC carries
* less what vhold takes. The other gate stays at its bias, and each grid is
* written in seven blocks, one for each step of the common source.
alter rhold = 1e-3
alter rholdsrc = 1e-3
let cas_low  = cas_v - 0.15
let cas_high = cas_v + 0.1501
set caslo = "$&cas_low"
set cashi = "$&cas_high"
let out_low  = out_v - 0.3
let out_high = out_v + 0.3001
set outlo = "$&out_low"
set outhi = "$&out_high"
set appendwrite
foreach source -0.045 -0.03 -0.015 0 0.015 0.03 0.045
  alter vholdsrc dc = $source
  dc vdmt -0.1 0.1001 0.02 vhold $caslo $cashi 0.05
  let vmt   = v(rfin) - v(src)
  let vst   = v(gst) - v(src)
  let ipair = i(vpair) - i(vhold)
  let vcas  = v(cas)
  let vsrc  = v(src)
  wrdata grid_mt.dat vmt vst ipair vcas vsrc
end
foreach source -0.045 -0.03 -0.015 0 0.015 0.03 0.045
  alter vholdsrc dc = $source
  dc vdst -0.08 0.0801 0.016 vhold $caslo $cashi 0.05
  let vmt   = v(rfin) - v(src)
  let vst   = v(gst) - v(src)
  let ipair = i(vpair) - i(vhold)
  let vcas  = v(cas)
  let vsrc  = v(src)
  wrdata grid_st.dat vmt vst ipair vcas vsrc
end
unset appendwrite
alter rholdsrc = 1e12

* MC against its source (the cascode node) and its drain, both held
alter rholdout = 1e-3
dc vhold $caslo $cashi 0.05 vholdout $outlo $outhi 0.1
let vcas = v(cas)
let vdrn = v(out)
let imc  = i(vpair) - i(vholdout)
wrdata grid_mc.dat vcas vdrn imc
alter rholdout = 1e12
alter rhold = 1e12

* ============================================================================
* Linear transfers on the two-tone grid
* ============================================================================
* Every mixing product of the tones up to fifth order falls on a multiple of
* 20 MHz below 5.12 GHz. The 1 kHz point stands for DC, where the DC block
* and the coils are open or shorted but the bias loops are still at rest.
* Gain and noise are taken at 915 MHz, off the grid.
ac lin 1 1e3 1e3
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata drive_dc.dat vmt vst vcas vsrc vdrn vout
ac lin 1 915e6 915e6
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata drive_915.dat vmt vst vcas vsrc vdrn vout
ac lin 256 20e6 5.12e9
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata drive.dat vmt vst vcas vsrc vdrn vout

alter vdrive acmag = 0
alter iinj acmag = 1
ac lin 1 1e3 1e3
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata inject_dc.dat vmt vst vcas vsrc vdrn vout
ac lin 1 915e6 915e6
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata inject_915.dat vmt vst vcas vsrc vdrn vout
ac lin 256 20e6 5.12e9
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata inject.dat vmt vst vcas vsrc vdrn vout

* the nonlinear current of MC, from the drain into the cascode node
alter iinj acmag = 0
alter imc acmag = 1
ac lin 1 1e3 1e3
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata mc_dc.dat vmt vst vcas vsrc vdrn vout
ac lin 256 20e6 5.12e9
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata mc.dat vmt vst vcas vsrc vdrn vout

* the gate charge currents of MT and ST, from each gate into the source
alter imc acmag = 0
alter igmt acmag = 1
ac lin 256 20e6 5.12e9
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata gate_mt.dat vmt vst vcas vsrc vdrn vout
alter igmt acmag = 0
alter igst acmag = 1
ac lin 256 20e6 5.12e9
let vmt  = v(rfin) - v(src)
let vst  = v(gst) - v(src)
let vout = v(rfout)
let vcas = v(cas)
let vsrc = v(src)
let vdrn = v(out)
wrdata gate_st.dat vmt vst vcas vsrc vdrn vout

alter igst acmag = 0
alter izsrc acmag = 1
ac lin 256 20e6 5.12e9
let zsrc = v(srcp)
wrdata zsrc.dat zsrc

* ============================================================================
* Gate capacitance of one unit of each array against its gate
* ============================================================================
* MT_UNIT and ST_UNIT are one device of each array, named by model.py for
* the netlist in use. The cascode node is free, as in the amplifier.
save all @MT_UNIT[cgg] @ST_UNIT[cgg]
dc vdmt -0.1 0.1001 0.01
let vmt = v(rfin) - v(src)
let cgg = @MT_UNIT[cgg]
wrdata cgg_mt.dat vmt cgg
dc vdst -0.08 0.0801 0.008
let vst = v(gst) - v(src)
let cgg = @ST_UNIT[cgg]
wrdata cgg_st.dat vst cgg
.endc
.end
