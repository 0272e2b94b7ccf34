* gu_dcvsl_xor2 inputs to spacer with PRE high: codes 00, 11 and 01 arriving together, A pair leaving first, wire load
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND STIMULUS
VDD vdd 0 {vdd}
VPRE pre 0 PWL(0 0 0.8n 0 0.85n {vdd} 3.2n {vdd} 3.25n 0 4.8n 0 4.85n {vdd} 7.2n {vdd} 7.25n 0
+ 8.8n 0 8.85n {vdd} 11.2n {vdd} 11.25n 0)
VA a 0 PWL(0 0 5.1n 0 5.15n {vdd} 6.6n {vdd} 6.65n 0)
VAN a_n 0 PWL(0 0 1.1n 0 1.15n {vdd} 2.6n {vdd} 2.65n 0 9.1n 0 9.15n {vdd} 10.6n {vdd} 10.65n 0)
VB b 0 PWL(0 0 5.1n 0 5.15n {vdd} 6.9n {vdd} 6.95n 0 9.1n 0 9.15n {vdd} 10.9n {vdd} 10.95n 0)
VBN b_n 0 PWL(0 0 1.1n 0 1.15n {vdd} 2.9n {vdd} 2.95n 0)

* CELL AND LOADS
XDUT pre a a_n b b_n y y_n vdd 0 gu_dcvsl_xor2
XINVY yb y vdd 0 sg13g2_inv_1
XINVYN ynb y_n vdd 0 sg13g2_inv_1
CY y 0 5f
CYN y_n 0 5f
CYB yb 0 5f
CYNB ynb 0 5f

* Y_N stays high in the 11 cycle and is low in the 01 cycle, each from the first spacer edge to PRE falling
.control
tran 1p 12n 0 5p
meas tran held_low min v(y_n) from=6.6n to=7.2n
meas tran low_least min v(y_n) from=10.6n to=11.2n
meas tran low_greatest max v(y_n) from=10.6n to=11.2n
quit
.endc
.end
