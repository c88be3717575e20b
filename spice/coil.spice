* ----------------------------------------------------------------------------
* coil.spice   lumped coil with series loss
* ----------------------------------------------------------------------------
* The kit has no inductor model. The loss is a plain resistor set from Q at
* 915 MHz, so it is noisy in .noise and flat with frequency.

.subckt coil a b l=10n q=10 f0=915e6
lcoil  a  mid  {l}
rloss  mid b   {6.2831853*f0*l/q}
.ends coil
