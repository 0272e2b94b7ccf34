* gu_dcvsl_xor2 evaluate, spacer and precharge cycles

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
.include cell.spice
.include sg13g2_stdcell.spice
.temp @TEMP@

* SUPPLY AND STIMULUS
VDD vdd 0 @VDD@
VSS vss 0 0
@STIMULUS@

* CELL UNDER TEST
XDUT pre a a_n b b_n y y_n vdd vss gu_dcvsl_xor2

* RAIL LOADS
XINVY yb y vdd vss sg13g2_inv_1
XINVYN ynb y_n vdd vss sg13g2_inv_1
CY y 0 @CRAIL@
CYN y_n 0 @CRAIL@
CYB yb 0 5f
CYNB ynb 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 2p
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
let tenth = 0.1 * @VDD@
let ninety = 0.9 * @VDD@
* First cycle, A=0 B=0 early: Y falls after PRE rises and comes back after PRE falls
meas tran check_delay trig v(pre) val=@HALF@ rise=1 targ v(y) val=@HALF@ fall=1
meas tran check_low trig v(pre) val=@HALF@ rise=1 targ v(y) val=$&tenth fall=1
meas tran check_precharge trig v(pre) val=@HALF@ fall=1 targ v(y) val=@HALF@ rise=1
meas tran check_high trig v(pre) val=@HALF@ fall=1 targ v(y) val=$&ninety rise=1
* Sixth cycle from 25 ns, A=0 B=0 late: data at 26.3 ns, Y falls, Y_N stays high
meas tran check_data trig v(b_n) val=@HALF@ td=26n rise=1 targ v(y) val=@HALF@ td=26n fall=1
meas tran check_dip min v(y_n) from=26n to=27.5n
meas tran check_glitch max v(ynb) from=26n to=27.5n
wrdata wave.txt v(pre) v(a) v(a_n) v(b) v(b_n) v(y) v(y_n) v(yb) v(ynb)
quit
.endc
.end
