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
* Second measurement of the first cycle for the runner's cross-check
meas tran check_delay trig v(pre) val=@HALF@ rise=1 targ v(y) val=@HALF@ fall=1
wrdata wave.txt v(pre) v(a) v(a_n) v(b) v(b_n) v(y) v(y_n) v(yb) v(ynb)
quit
.endc
.end
