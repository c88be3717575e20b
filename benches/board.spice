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

* A bench may step the code: the pins hold code_from, then code from t_code
* to t_back, then code_from again, each edge 1 ns long as from a register on
* the board. Each pin is a bit of the code times the board supply.
.param code_from = {code}
.param t_code    = 0
.param t_back    = 1
.param bit3 = {floor(code/8)}      from3 = {floor(code_from/8)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}  from2 = {floor(code_from/4) - 2*floor(code_from/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}  from1 = {floor(code_from/2) - 2*floor(code_from/4)}
.param bit0 = {code - 2*floor(code/2)}           from0 = {code_from - 2*floor(code_from/2)}
bstep     codestep  0  v = min(max((time - {t_code})/1n, 0), 1) - min(max((time - {t_back})/1n, 0), 1)
bcode3    code3  0  v = v(vdd_board)*(({from3}) + ({bit3 - from3})*v(codestep))
bcode2    code2  0  v = v(vdd_board)*(({from2}) + ({bit2 - from2})*v(codestep))
bcode1    code1  0  v = v(vdd_board)*(({from1}) + ({bit1 - from1})*v(codestep))
bcode0    code0  0  v = v(vdd_board)*(({from0}) + ({bit0 - from0})*v(codestep))

* ============================================================================
* Input network and amplifier
* ============================================================================
cblock    rfboard  rflg  12p
xlg       rflg     rfin  coil l={lg} q=30

xdut      rfin rfout iref code3 code2 code1 code0 vdd 0  gavlna
