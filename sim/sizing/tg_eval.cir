* gu_tgedcvsl_xor2 evaluate and precharge cycles beside gu_dcvsl_xor2

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
.include cell.spice
.include sg13g2_stdcell.spice
.temp @TEMP@

* SUPPLY AND STIMULUS
VDD vdd 0 @VDD@
VSS vss 0 0
@STIMULUS@

* CELLS UNDER TEST
XDUT pre a a_n b b_n y y_n vdd vss gu_tgedcvsl_xor2
XREF pre a a_n b b_n ry ry_n vdd vss gu_dcvsl_xor2

* RAIL LOADS
XINVY yb y vdd vss sg13g2_inv_1
XINVYN ynb y_n vdd vss sg13g2_inv_1
CY y 0 @CRAIL@
CYN y_n 0 @CRAIL@
CYB yb 0 5f
CYNB ynb 0 5f
XRINVY ryb ry vdd vss sg13g2_inv_1
XRINVYN rynb ry_n vdd vss sg13g2_inv_1
CRY ry 0 @CRAIL@
CRYN ry_n 0 @CRAIL@
CRYB ryb 0 5f
CRYNB rynb 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 2p
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
let tenth = 0.1 * @VDD@
let ninety = 0.9 * @VDD@
* First cycle, A=0 B=0: Y of both gates falls after PRE rises, and Y comes back after PRE falls
meas tran check_delay trig v(pre) val=@HALF@ rise=1 targ v(y) val=@HALF@ fall=1
meas tran check_low trig v(pre) val=@HALF@ rise=1 targ v(y) val=$&tenth fall=1
meas tran check_precharge trig v(pre) val=@HALF@ fall=1 targ v(y) val=@HALF@ rise=1
meas tran check_high trig v(pre) val=@HALF@ fall=1 targ v(y) val=$&ninety rise=1
meas tran check_reference trig v(pre) val=@HALF@ rise=1 targ v(ry) val=@HALF@ fall=1
* Second cycle from 5 ns, A=0 B=1 with both pairs at 5.3 ns: f rises, fn falls, Y_N falls, Y stays high
meas tran check_setup_f trig v(b) val=@HALF@ td=5n rise=1 targ v(xdut.f) val=$&ninety td=5n rise=1
meas tran check_setup_fn trig v(b) val=@HALF@ td=5n rise=1 targ v(xdut.fn) val=$&tenth td=5n fall=1
meas tran check_dip min v(y) from=6n to=7.5n
meas tran check_glitch max v(yb) from=6n to=7.5n
wrdata wave.txt v(pre) v(a) v(a_n) v(b) v(b_n) v(y) v(y_n) v(yb) v(ynb) v(ry) v(ry_n) v(xdut.f) v(xdut.fn)
quit
.endc
.end
