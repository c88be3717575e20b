* ----------------------------------------------------------------------------
* bias_aux.spice   code-weighted bias for the secondary transistor
* ----------------------------------------------------------------------------

.subckt bias_aux vbmt vbst code3 code2 code1 code0 srtop srfol srgate vdd vss

* code legs, weights 1 2 4 8
* The unit mirrors vbmt at long L to reach about 2 uA from the replica MR, so
* the leg current tracks MR only approximately over process.
xleg0a  leg0   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 2 uA unit, 5 um^2 for leg matching
xleg1a  leg1   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg1b  leg1   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg2a  leg2   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg2b  leg2   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg2c  leg2   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg2d  leg2   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3a  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3b  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3c  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3d  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3e  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3f  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3g  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit
xleg3h  leg3   vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ leg unit

* code switches
xsw0    pgate  code0  leg0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum width for the unit leg, 10 mV drop
xsw1    pgate  code1  leg1   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ scaled with the 2-unit leg
xsw2    pgate  code2  leg2   vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ scaled with the 4-unit leg
xsw3    pgate  code3  leg3   vss  sky130_fd_pr__nfet_01v8     w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3    ps=7.3    $ scaled with the 8-unit leg

* PMOS mirror, 2 to 1
* Low-threshold PMOS keeps the leg drains above 0.3 V at 1.62 V and -40 C.
xpd1    pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 8 um^2 units, low source-gate drop for headroom
xpd2    pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ diode unit
xpo     srtop  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ half the diode, 8 uA into SR at code 8

* replica SR with drain held like the ST drain
* The loop is closed at srtop = srfol one level up, so a testbench can open it
* at the follower gate.
* A diode-connected SR would sit 0.25 V below the ST drain and, through DIBL,
* bend the code law and the ST to SR ratio. Hold SR drain one cascode drop below
* vdd instead, as MC holds ST, and close the diode through a follower.
xsr     srdrain srgate vss    vss  sky130_fd_pr__nfet_01v8     w=12.8 l=0.15 nf=1 ad=3.712  as=3.712  pd=26.18  ps=26.18  $ one ST unit, 1.9 um^2 for ST current matching
xcr     srtop  vdd    srdrain vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.75 l=0.5  nf=1 ad=0.5075 as=0.5075 pd=4.08   ps=4.08   $ thick oxide like MC at its current density, so the SR drain tracks cas
xfol    vdd    srfol  srgate vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ low threshold keeps PMOS and cascode headroom
xfsink  srgate vbmt   vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=5    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ one leg unit, 2 uA follower bias
xccomp  srtop  vss                sky130_fd_pr__cap_mim_m3_1    w=20   l=20 $ 0.8 pF dominant pole for the SR loop

* gate filter
xrs     srgate vbst   vss         sky130_fd_pr__res_high_po     w=0.35 l=49 $ 50 kohm, 1.5 MHz corner with xcs
xcs     vbst   vss                sky130_fd_pr__cap_mim_m3_1    w=32   l=32 $ 2 pF, 85 ohm at 915 MHz against the 20 kohm feed

* code-0 detect, NOR4
xnp0    nor1   code3  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series stack, wider than the NMOS
xnp1    nor2   code2  nor1   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series stack
xnp2    nor3   code1  nor2   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series stack
xnp3    off    code0  nor3   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series stack
xnn0    off    code3  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum device, static logic
xnn1    off    code2  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum device
xnn2    off    code1  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum device
xnn3    off    code0  vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum device

* pull-downs at code 0
* With no leg current the PMOS output leakage lifts srtop and turns on the
* follower, so srtop is pulled down along with vbst. The follower cannot pull
* srgate down either, so srgate is pulled down too, and bias_start empties
* the ST gate through its bypass rather than through xraux and xrs.
xoff    vbst   off    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ only discharges xcs, no DC load
xofftop srtop  off    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ only sinks PMOS leakage
xoffsr  srgate off    vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ no DC load, empties the ST gate at code 0

.ends bias_aux
