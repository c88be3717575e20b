* ----------------------------------------------------------------------------
* mixer_board.spice   application board around gavmix
* ----------------------------------------------------------------------------
* Each testbench gives vdd_board its supply, mixrf its RF source or port,
* and lop_board and lon_board their LO sources. Net and parameter names
* carry "mix" so that a testbench can hold the amplifier's board as well.

.param mix_code    = 8
.param mix_iref_dc = 100u

* ============================================================================
* Supply bond wire
* ============================================================================
lmixbond  vdd_board  mixvdd_wire  1n
rmixbond  mixvdd_wire  mixvdd     0.1

* ============================================================================
* Reference and code pins
* ============================================================================
gmixiref   vdd_board  mixiref  vdd_board 0  {mix_iref_dc/vdd}
rmixirefp  vdd_board  mixiref  1meg

emixcode3  mixcode3  0  vdd_board 0  {floor(mix_code/8)}
emixcode2  mixcode2  0  vdd_board 0  {floor(mix_code/4) - 2*floor(mix_code/8)}
emixcode1  mixcode1  0  vdd_board 0  {floor(mix_code/2) - 2*floor(mix_code/4)}
emixcode0  mixcode0  0  vdd_board 0  {mix_code - 2*floor(mix_code/2)}

* ============================================================================
* RF balun
* ============================================================================
* Lattice balun, tuned for 25 ohm in parallel with 0.35 pF a pin, an estimate
* of the mixer's pins that the S11 of bench mixer_ac bears out. Coils of
* Q 30, as for the amplifier's Lg.
xmixlser   mixrf   mixrfp  coil l=8.70n q=30
cmixshunt  mixrfp  0       3.13p                 $ 3.48 pF less the pin capacitance
cmixser    mixrf   mixrfn  3.48p
xmixlsh    mixrfn  0       coil l=7.90n q=30     $ below 8.70 nH to cancel the pin capacitance

* ============================================================================
* Mixer and next stage
* ============================================================================
xmix      mixrfp mixrfn lop_board lon_board ifp ifn mixiref mixcode3 mixcode2 mixcode1 mixcode0 mixvdd 0  gavmix

cnextp    ifp  0    1p
cnextn    ifn  0    1p
rnext     ifp  ifn  10k noisy=0      $ its noise belongs to the next stage
