* gavlna compression and device stress, 915 MHz tone stepped to 0 dBm
* ----------------------------------------------------------------------------
* compression.sp   stepped single-tone gain, bias settling, stress
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* EMF amplitude for p dBm available from 50 ohm
.func emf(p) {2*sqrt(2*50*1e-3*10**(p/10))}

* Each rise in level pulls the gate bias down by a few mV, and it recovers
* through the gate feeds. Steps are 240 ns; in signoff run of 2026-12-23 on
* the extracted core the bias moved at most 0.97 mV between the last two
* windows at 0 dBm (ss_cold), against the 2 mV that the post script allows.
.param step = 240n
.param ramp = 2n

vsup    vdd_board  0        {vdd}
venv    env        0        pwl(
+ 0               {emf(-30)}   {1*step}    {emf(-30)}
+ {1*step+ramp}   {emf(-20)}   {2*step}    {emf(-20)}
+ {2*step+ramp}   {emf(-14)}   {3*step}    {emf(-14)}
+ {3*step+ramp}   {emf(-12)}   {4*step}    {emf(-12)}
+ {4*step+ramp}   {emf(-10)}   {5*step}    {emf(-10)}
+ {5*step+ramp}   {emf(-8)}    {6*step}    {emf(-8)}
+ {6*step+ramp}   {emf(-6)}    {7*step}    {emf(-6)}
+ {7*step+ramp}   {emf(-4)}    {8*step}    {emf(-4)}
+ {8*step+ramp}   {emf(-2)}    {9*step}    {emf(-2)}
+ {9*step+ramp}   {emf(0)}     {10*step}   {emf(0)})
brf     rfsrc      0        v = v(env)*sin(6.283185307179586*915e6*time)
rsrc    rfsrc      rfboard  50
rload   rfout      0        50

* The cascode node is saved under its schematic and its extracted name.
* ngspice drops the one that the netlist lacks, and the post script needs
* exactly one of them. MT and ST gates are the nets behind the gate
* resistance.
.save v(env) v(rfout) v(rfin) v(xdut.gst) v(xdut.src) v(xdut.out) v(vdd)
.save v(xdut.xcore.xpair.cas) v(xdut.xcore.xpair_cas)
.save v(xdut.rfin_gate) v(xdut.gst_gate)

* 100 samples a period of 915 MHz
.tran 10.92896p {10*step} 0 10p

.control
run
set wr_vecnames
linearize
wrdata compression.dat all
.endc
.end
