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
* DONE high held after one pair returns to spacer, by the keeper NMOS on the rail left high:
* B (d1a), A_N (d1b), A (d1c) and B_N (d1d)
XD1A pulse vss up vss d1a vdd vss gu_cd2_x1
XD1B vss up vss pulse d1b vdd vss gu_cd2_x1
XD1C up vss pulse vss d1c vdd vss gu_cd2_x1
XD1D vss pulse vss up d1d vdd vss gu_cd2_x1
* DONE low held after one rail alone becomes valid, by the keeper PMOS pair of the other bit:
* A (d0a), B_N (d0b), A_N (d0c) and B (d0d)
XD0A up vss vss vss d0a vdd vss gu_cd2_x1
XD0B vss vss vss up d0b vdd vss gu_cd2_x1
XD0C vss up vss vss d0c vdd vss gu_cd2_x1
XD0D vss vss up vss d0d vdd vss gu_cd2_x1
CD1A d1a 0 @CLOAD@
CD1B d1b 0 @CLOAD@
CD1C d1c 0 @CLOAD@
CD1D d1d 0 @CLOAD@
CD0A d0a 0 @CLOAD@
CD0B d0b 0 @CLOAD@
CD0C d0c 0 @CLOAD@
CD0D d0d 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
tran 10p @TSTOP@ 0 @TMAX@
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* Worst level of each node from 3 ns, and its value at 3 ns because the step there can be long
foreach node d0a d0b d0c d0d xd1a.qn xd1b.qn xd1c.qn xd1d.qn
  meas tran low_$node max v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
foreach node d1a d1b d1c d1d xd0a.qn xd0b.qn xd0c.qn xd0d.qn
  meas tran high_$node min v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
wrdata wave.txt v(d1a) v(d1b) v(d1c) v(d1d) v(d0a) v(d0b) v(d0c) v(d0d) v(xd1a.qn) v(xd1b.qn) v(xd1c.qn) v(xd1d.qn) v(xd0a.qn) v(xd0b.qn) v(xd0c.qn) v(xd0d.qn)
quit
.endc
.end
