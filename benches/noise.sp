* gavlna noise figure at 915 MHz
* ----------------------------------------------------------------------------
* noise.sp   input-referred noise against a 290 K source
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* Source and load are noiseless: the load's noise belongs to the next stage,
* and the source's is put back at 290 K by the post script.
vsup    vdd_board  0        {vdd}
vin     rfsrc      0        dc 0 ac 1
rsrc    rfsrc      rfboard  50 noisy=0
rload   rfout      0        50 noisy=0

.control
noise v(rfout) vin lin 1 915e6 915e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
