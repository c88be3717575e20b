* gavmix SSB noise estimate from .noise with the quad held
* ----------------------------------------------------------------------------
* mixer_noise.sp   noise shares at the RF, the image and the IF
* ----------------------------------------------------------------------------
* Run by gavlna/mixer_noise.py, which puts the models, the cells, gavmix and
* mix_core ahead of this text, with the lon-side gate bias of the quad on
* the global net vgq_held_off.
.include mixer_board.spice

* The source is noiseless; its share is put back at 290 K by the post
* script. The lon side is held off at vdd, the lop side on at its own bias.
vsup    vdd_board     0          {vdd}
vrf     rfsrc         0          dc 0 ac 1
rsrc    rfsrc         mixrf      50 noisy=0
rlop    lop_board     0          50 noisy=0     $ the LO source's noise belongs to the LO
rlon    lon_board     0          50 noisy=0
vhold   vgq_held_off  0          {vdd}
iif     mixdn         mixdp      dc 0 ac 0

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
