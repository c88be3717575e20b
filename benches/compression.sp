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
* through the gate feeds, so every step holds two windows of 50 periods
* after the bias has come to rest. After the 0 dBm step the tone falls back
* to -30 dBm for the recovery from a blocker.
.param first    = 110n
.param step     = 165n
.param ramp     = 2n
.param recovery = 1050n
.param top      = {first + 7*step}

vsup    vdd_board  0        {vdd}
venv    env        0        pwl(
+ 0                       {emf(-30)}   {first}            {emf(-30)}
+ {first+ramp}            {emf(-12)}   {first+1*step}     {emf(-12)}
+ {first+1*step+ramp}     {emf(-10)}   {first+2*step}     {emf(-10)}
+ {first+2*step+ramp}     {emf(-8)}    {first+3*step}     {emf(-8)}
+ {first+3*step+ramp}     {emf(-6)}    {first+4*step}     {emf(-6)}
+ {first+4*step+ramp}     {emf(-4)}    {first+5*step}     {emf(-4)}
+ {first+5*step+ramp}     {emf(-2)}    {first+6*step}     {emf(-2)}
+ {first+6*step+ramp}     {emf(0)}     {top}              {emf(0)}
+ {top+ramp}              {emf(-30)}   {top+recovery}     {emf(-30)})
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

* 36 samples a period of 915 MHz; the post script reads each crest from a
* parabola through its samples
.tran 30.3582p {top+recovery}

.control
run
set wr_vecnames
linearize
wrdata compression.dat all
.endc
.end
