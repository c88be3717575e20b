* gavlna noise figure from 800 MHz to 1 GHz
* ----------------------------------------------------------------------------
* noise_band.sp   input-referred noise across the band, for the datasheet
* ----------------------------------------------------------------------------
.include ../spice/coil.spice
.include ../spice/gavlna.spice
.include board.spice

* Source and load are noiseless, as in noise.sp.
vsup    vdd_board  0        {vdd}
vin     rfsrc      0        dc 0 ac 1
rsrc    rfsrc      rfboard  50 noisy=0
rload   rfout      0        50 noisy=0

.control
noise v(rfout) vin lin 41 0.8e9 1.0e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_band.dat inoise_spectrum onoise_spectrum
let points = length(inoise_spectrum)
echo "points = $&points"
.endc
.end
