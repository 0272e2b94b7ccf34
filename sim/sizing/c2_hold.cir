* gu_c2_x1 stall with A and B unequal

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
* Q high held after A falls (q1a) or B falls (q1b), Q low held after A rises (q0a) or B rises (q0b)
XQ1A pulse up q1a vdd vss gu_c2_x1
XQ1B up pulse q1b vdd vss gu_c2_x1
XQ0A up vss q0a vdd vss gu_c2_x1
XQ0B vss up q0b vdd vss gu_c2_x1
CQ1A q1a 0 @CLOAD@
CQ1B q1b 0 @CLOAD@
CQ0A q0a 0 @CLOAD@
CQ0B q0b 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
tran 10p @TSTOP@ 0 @TMAX@
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* Worst level of each node from 3 ns, and its value at 3 ns because the step there can be long
foreach node q0a q0b xq1a.qn xq1b.qn
  meas tran low_$node max v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
foreach node q1a q1b xq0a.qn xq0b.qn
  meas tran high_$node min v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
wrdata wave.txt v(q1a) v(q1b) v(q0a) v(q0b) v(xq1a.qn) v(xq1b.qn) v(xq0a.qn) v(xq0b.qn)
quit
.endc
.end
