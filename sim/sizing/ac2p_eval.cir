* gu_ac2p_x1 input orders and output delay

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
.include cell.spice
.temp @TEMP@

* SUPPLY AND STIMULUS
VDD vdd 0 @VDD@
VSS vss 0 0
@STIMULUS@

* CELL UNDER TEST
XDUT a p q vdd vss gu_ac2p_x1
CQ q 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 2p
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* First order: A then P, so P rises last and A falls while P is still high
meas tran check_delay trig v(p) val=@HALF@ rise=1 targ v(q) val=@HALF@ rise=1
meas tran check_fall trig v(a) val=@HALF@ fall=1 targ v(q) val=@HALF@ fall=1
* Q 0.9 ns after P rises at 1.5 ns, and Q held low while P falls at 3.5 ns
meas tran check_settled find v(q) at=2.4n
meas tran check_held max v(q) from=3.5n to=4.5n
wrdata wave.txt v(a) v(p) v(q) v(xdut.qn)
quit
.endc
.end
