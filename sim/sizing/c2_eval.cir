* gu_c2_x1 input orders and output delay

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
.include cell.spice
.temp @TEMP@

* SUPPLY AND STIMULUS
VDD vdd 0 @VDD@
VSS vss 0 0
@STIMULUS@

* CELL UNDER TEST
XDUT a b q vdd vss gu_c2_x1
CQ q 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 2p
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* First order: A then B, so B is the last input on both edges
meas tran check_delay trig v(b) val=@HALF@ rise=1 targ v(q) val=@HALF@ rise=1
meas tran check_fall trig v(b) val=@HALF@ fall=1 targ v(q) val=@HALF@ fall=1
wrdata wave.txt v(a) v(b) v(q) v(xdut.qn)
quit
.endc
.end
