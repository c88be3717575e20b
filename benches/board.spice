* ----------------------------------------------------------------------------
* board.spice   application board around gavlna
* ----------------------------------------------------------------------------
* Each bench gives vdd_board its supply and rfboard its source or port.

.param code    = 8
.param iref_dc = 100u
.param lg      = 20n

* ============================================================================
* Supply bond wire
* ============================================================================
lbond     vdd_board  vdd_wire  1n
rbond     vdd_wire   vdd       0.1

* ============================================================================
* Reference and code pins
* ============================================================================
* The reference ramps with the board supply, so start-up is exercised.
giref     vdd_board  iref  vdd_board 0  {iref_dc/vdd}
rirefpar  vdd_board  iref  1meg

ecode3    code3  0  vdd_board 0  {floor(code/8)}
ecode2    code2  0  vdd_board 0  {floor(code/4) - 2*floor(code/8)}
ecode1    code1  0  vdd_board 0  {floor(code/2) - 2*floor(code/4)}
ecode0    code0  0  vdd_board 0  {code - 2*floor(code/2)}

* ============================================================================
* Input network and amplifier
* ============================================================================
cblock    rfboard  rflg  12p
xlg       rflg     rfin  coil l={lg} q=30

xdut      rfin rfout iref code3 code2 code1 code0 vdd 0  gavlna
