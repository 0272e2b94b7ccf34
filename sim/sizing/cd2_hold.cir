* gu_cd2_x1 stall with one pair valid and the other at spacer

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
.include cell.spice
.temp @TEMP@
.param vdd=@VDD@

* SUPPLY AND STIMULUS
VDD vdd 0 {vdd}
VSS vss 0 0
VUP up 0 PWL(0 0 0.5n 0 0.55n {vdd})
VPULSE pulse 0 PWL(0 0 0.5n 0 0.55n {vdd} 2n {vdd} 2.05n 0)

* CELLS UNDER TEST
* DONE high held after the A pair (d1a) or the B pair (d1b) returns to spacer,
* DONE low held after only the A pair (d0a) or only the B pair (d0b) becomes valid
XD1A pulse vss up vss d1a vdd vss gu_cd2_x1
XD1B vss up vss pulse d1b vdd vss gu_cd2_x1
XD0A up vss vss vss d0a vdd vss gu_cd2_x1
XD0B vss vss vss up d0b vdd vss gu_cd2_x1
CD1A d1a 0 @CLOAD@
CD1B d1b 0 @CLOAD@
CD0A d0a 0 @CLOAD@
CD0B d0b 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
tran 10p @TSTOP@ 0 @TMAX@
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* Worst level of each node from 3 ns, and its value at 3 ns because the step there can be long
foreach node d0a d0b xd1a.qn xd1b.qn
  meas tran low_$node max v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
foreach node d1a d1b xd0a.qn xd0b.qn
  meas tran high_$node min v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
wrdata wave.txt v(d1a) v(d1b) v(d0a) v(d0b) v(xd1a.qn) v(xd1b.qn) v(xd0a.qn) v(xd0b.qn)
quit
.endc
.end
