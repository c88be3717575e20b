* gavlna and gavmix in cascade, SSB noise estimate with the quad held
* ----------------------------------------------------------------------------
* frontend_noise.sp   cascade noise shares at the RF, the image and the IF
* ----------------------------------------------------------------------------
* Run by gavlna/mixer_noise.py, as mixer_noise.sp is. The image band at
* 825 MHz passes the amplifier and the board image filter as simulated.
.include ../spice/gavlna.spice
.include board.spice
.include mixer_board.spice
.include image_filter.spice

vsup    vdd_board     0          {vdd}
vrf     rfsrc         0          dc 0 ac 1
rsrc    rfsrc         rfboard    50 noisy=0
rlop    lop_board     0          50 noisy=0     $ the LO source's noise belongs to the LO
rlon    lon_board     0          50 noisy=0
vhold   vgq_held_off  0          {vdd}
iif     mixdn         mixdp      dc 0 ac 0
xfilter rfout         mixrf      image_filter
.control
set filetype=ascii
op
noise v(ifp,ifn) vrf lin 1 915e6 915e6 1
setplot noise1
write mixer_noise_rf.raw
noise v(ifp,ifn) vrf lin 1 825e6 825e6 1
setplot noise3
write mixer_noise_image.raw
noise v(ifp,ifn) vrf lin 1 45e6 45e6 1
setplot noise5
write mixer_noise_if.raw

* transimpedance from the quad drains to the IF pins, source quiet
alter vrf acmag = 0
alter iif acmag = 1
ac lin 1 45e6 45e6
let zif = v(ifp) - v(ifn)
write mixer_zif_if.raw zif
ac lin 1 825e6 825e6
let zif = v(ifp) - v(ifn)
write mixer_zif_image.raw zif
ac lin 1 915e6 915e6
let zif = v(ifp) - v(ifn)
write mixer_zif_rf.raw zif
.endc
.end
