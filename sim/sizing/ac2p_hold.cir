* gu_ac2p_x1 stall with A high and P low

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
* Q high held after P falls (q1), Q low held after A rises alone (q0)
XQ1 up pulse q1 vdd vss gu_ac2p_x1
XQ0 up vss q0 vdd vss gu_ac2p_x1
CQ1 q1 0 @CLOAD@
CQ0 q0 0 @CLOAD@

.control
set wr_singlescale
set wr_vecnames
tran 10p @TSTOP@ 0 @TMAX@
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* Worst level of each node from 3 ns, and its value at 3 ns because the step there can be long
foreach node q0 xq1.qn
  meas tran low_$node max v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
foreach node q1 xq0.qn
  meas tran high_$node min v($node) from=3n to=@TSTOP@
  meas tran start_$node find v($node) at=3n
end
wrdata wave.txt v(q1) v(q0) v(xq1.qn) v(xq0.qn)
quit
.endc
.end
