* gu_cd2_x1 input orders and output delay

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
.include cell.spice
.temp @TEMP@

* SUPPLY AND STIMULUS
VDD vdd 0 @VDD@
VSS vss 0 0
@STIMULUS@

* CELL UNDER TEST
XDUT a a_n b b_n done vdd vss gu_cd2_x1
CDONE done 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 2p
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* First order: A_N then B, so B is the last input on both edges
meas tran check_delay trig v(b) val=@HALF@ rise=1 targ v(done) val=@HALF@ rise=1
meas tran check_fall trig v(b) val=@HALF@ fall=1 targ v(done) val=@HALF@ fall=1
* DONE 0.9 ns after B rises at 1.5 ns, and DONE held high while A_N falls at 2.5 ns
meas tran check_settled find v(done) at=2.4n
meas tran check_held min v(done) from=2.5n to=3.5n
wrdata wave.txt v(a) v(a_n) v(b) v(b_n) v(done) v(xdut.qn)
quit
.endc
.end
