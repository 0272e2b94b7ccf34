* gu_tgedcvsl_xor2 stall with PRE high and the pairs returning to spacer one at a time

.lib cornerMOSlv.lib @LIB@
.option seed=@SEED@
* Gear integration, because trapezoidal rings on the supply currents at the long steps of the stall
.option method=gear
.include cell.spice
.include sg13g2_stdcell.spice
.temp @TEMP@
.param vdd=@VDD@

* STAGE
* The cell with a kit inverter on each input and each rail. The cell and its input inverters draw from
* their own supply, so that a path from B to B_N through the TG block shows in its current.
.subckt stage pre na na_n nb nb_n y y_n supply vdd vss
XDUT pre a a_n b b_n y y_n supply vss gu_tgedcvsl_xor2
XIA a na supply vss sg13g2_inv_1
XIAN a_n na_n supply vss sg13g2_inv_1
XIB b nb supply vss sg13g2_inv_1
XIBN b_n nb_n supply vss sg13g2_inv_1
XLY yb y vdd vss sg13g2_inv_1
XLN ynb y_n vdd vss sg13g2_inv_1
CY y 0 @CRAIL@
CYN y_n 0 @CRAIL@
.ends

* SUPPLY AND STIMULUS
* Codes arrive at 0.3 ns and PRE rises at 1 ns and stays high. The pair that goes first returns to
* spacer at 2 ns, the other at 50 us. The sources drive the input inverters, so they are inverted.
VDD vdd 0 {vdd}
VSS vss 0 0
VPRE pre 0 PWL(0 0 1n 0 1.05n {vdd})
VFIRST first 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0 2n 0 2.05n {vdd})
VSECOND second 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0 50u 0 50.00005u {vdd})
VIDLE idle 0 {vdd}

* STAGES UNDER TEST
* Named by the pair that goes first, then the code A B; inputs in the order A A_N B B_N
Va00 sa00 0 {vdd}
Va01 sa01 0 {vdd}
Va10 sa10 0 {vdd}
Va11 sa11 0 {vdd}
Vb00 sb00 0 {vdd}
Vb01 sb01 0 {vdd}
Vb10 sb10 0 {vdd}
Vb11 sb11 0 {vdd}
Xa00 pre idle first idle second a00y a00yn sa00 vdd vss stage
Xa01 pre idle first second idle a01y a01yn sa01 vdd vss stage
Xa10 pre first idle idle second a10y a10yn sa10 vdd vss stage
Xa11 pre first idle second idle a11y a11yn sa11 vdd vss stage
Xb00 pre idle second idle first b00y b00yn sb00 vdd vss stage
Xb01 pre idle second first idle b01y b01yn sb01 vdd vss stage
Xb10 pre second idle idle first b10y b10yn sb10 vdd vss stage
Xb11 pre second idle first idle b11y b11yn sb11 vdd vss stage

.control
set wr_singlescale
set wr_vecnames
tran 10p @TSTOP@ 0 @TMAX@
* SECOND MEASUREMENTS FOR THE RUNNER'S CROSS-CHECKS
* Worst level of each node from 5 ns, and its value at 5 ns because the step there can be long
* Y is low on codes 00 and 11, Y_N on 01 and 10
foreach node a00y a01yn a10yn a11y b00y b01yn b10yn b11y xa00.ynb xa01.yb xa10.yb xa11.ynb xb00.ynb xb01.yb xb10.yb xb11.ynb
  meas tran low_$node max v($node) from=5n to=@TSTOP@
  meas tran start_$node find v($node) at=5n
end
foreach node a00yn a01y a10y a11yn b00yn b01y b10y b11yn xa00.yb xa01.ynb xa10.ynb xa11.yb xb00.yb xb01.ynb xb10.ynb xb11.yb
  meas tran high_$node min v($node) from=5n to=@TSTOP@
  meas tran start_$node find v($node) at=5n
end
* Supply current of each stage with one pair at spacer and with both
foreach stage a00 a01 a10 a11 b00 b01 b10 b11
  meas tran stall_one_$stage avg i(v$stage) from=45u to=49.5u
  meas tran stall_both_$stage avg i(v$stage) from=95u to=@TSTOP@
end
wrdata wave.txt v(pre) v(a00y) v(a00yn) v(a01y) v(a01yn) v(a10y) v(a10yn) v(a11y) v(a11yn) v(b00y) v(b00yn) v(b01y) v(b01yn) v(b10y) v(b10yn) v(b11y) v(b11yn) v(xa00.yb) v(xa00.ynb) v(xa01.yb) v(xa01.ynb) v(xa10.yb) v(xa10.ynb) v(xa11.yb) v(xa11.ynb) v(xb00.yb) v(xb00.ynb) v(xb01.yb) v(xb01.ynb) v(xb10.yb) v(xb10.ynb) v(xb11.yb) v(xb11.ynb) i(va00) i(va01) i(va10) i(va11) i(vb00) i(vb01) i(vb10) i(vb11)
quit
.endc
.end
