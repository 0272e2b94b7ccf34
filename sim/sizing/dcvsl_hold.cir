* gu_dcvsl_xor2 stall with PRE high

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
.include cell.spice
.include sg13g2_stdcell.spice
.temp @TEMP@
.param vdd=@VDD@

* SUPPLY AND STIMULUS
* PRE rises at 1 ns and stays high; the A pair returns to spacer at 2 ns, the B pair at 2.3 ns
VDD vdd 0 {vdd}
VSS vss 0 0
VPRE pre 0 PWL(0 0 1n 0 1.05n {vdd})
VPA pa 0 PWL(0 0 0.3n 0 0.35n {vdd} 2n {vdd} 2.05n 0)
VPB pb 0 PWL(0 0 0.3n 0 0.35n {vdd} 2.3n {vdd} 2.35n 0)

* CELLS UNDER TEST
* One instance per code (A B) and one left at spacer
XC00 pre vss pa vss pb c00y c00yn vdd vss gu_dcvsl_xor2
XC01 pre vss pa pb vss c01y c01yn vdd vss gu_dcvsl_xor2
XC10 pre pa vss vss pb c10y c10yn vdd vss gu_dcvsl_xor2
XC11 pre pa vss pb vss c11y c11yn vdd vss gu_dcvsl_xor2
XCSP pre vss vss vss vss cspy cspyn vdd vss gu_dcvsl_xor2

* RAIL LOADS
XI00Y c00yb c00y vdd vss sg13g2_inv_1
XI00N c00ynb c00yn vdd vss sg13g2_inv_1
XI01Y c01yb c01y vdd vss sg13g2_inv_1
XI01N c01ynb c01yn vdd vss sg13g2_inv_1
XI10Y c10yb c10y vdd vss sg13g2_inv_1
XI10N c10ynb c10yn vdd vss sg13g2_inv_1
XI11Y c11yb c11y vdd vss sg13g2_inv_1
XI11N c11ynb c11yn vdd vss sg13g2_inv_1
XISPY cspyb cspy vdd vss sg13g2_inv_1
XISPN cspynb cspyn vdd vss sg13g2_inv_1
C00Y c00y 0 @CRAIL@
C00N c00yn 0 @CRAIL@
C01Y c01y 0 @CRAIL@
C01N c01yn 0 @CRAIL@
C10Y c10y 0 @CRAIL@
C10N c10yn 0 @CRAIL@
C11Y c11y 0 @CRAIL@
C11N c11yn 0 @CRAIL@
CSPY cspy 0 @CRAIL@
CSPN cspyn 0 @CRAIL@

.control
set wr_singlescale
set wr_vecnames
tran 10p @TSTOP@ 0 @TMAX@
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* Worst level of each node from 5 ns, and its value at 5 ns because the step there can be long
* Y is low on codes 00 and 11, Y_N on 01 and 10, and the spacer instance keeps both rails high
foreach node c00y c01yn c10yn c11y c00ynb c01yb c10yb c11ynb cspyb cspynb
  meas tran low_$node max v($node) from=5n to=@TSTOP@
  meas tran start_$node find v($node) at=5n
end
foreach node c00yn c01y c10y c11yn c00yb c01ynb c10ynb c11yb cspy cspyn
  meas tran high_$node min v($node) from=5n to=@TSTOP@
  meas tran start_$node find v($node) at=5n
end
wrdata wave.txt v(pre) v(c00y) v(c00yn) v(c01y) v(c01yn) v(c10y) v(c10yn) v(c11y) v(c11yn) v(cspy) v(cspyn) v(c00yb) v(c00ynb) v(c01yb) v(c01ynb) v(c10yb) v(c10ynb) v(c11yb) v(c11ynb) v(cspyb) v(cspynb)
quit
.endc
.end
