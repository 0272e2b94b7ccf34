* gu_dcvsl_xor2 with its staticizers switched off: code 00 with the A pair first, each state held 100 us
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND STIMULUS
* The kit inverters drive the input rails, so each source is the complement of its rail
VDD vdd 0 {vdd}
VSUP vsup 0 {vdd}
VPRE pre 0 PWL(0 0 200.001u 0 200.00105u {vdd} 500.001u {vdd} 500.00105u 0)
VDA da 0 {vdd}
VDAN dan 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 300.001u 0 300.00105u {vdd})
VDB db 0 {vdd}
VDBN dbn 0 PWL(0 {vdd} 100.001u {vdd} 100.00105u 0 400.001u 0 400.00105u {vdd})
XDA a da vsup 0 sg13g2_inv_1
XDAN a_n dan vsup 0 sg13g2_inv_1
XDB b db vsup 0 sg13g2_inv_1
XDBN b_n dbn vsup 0 sg13g2_inv_1

* CELL AND LOADS
XDUT pre a a_n b b_n y y_n vsup 0 gu_dcvsl_xor2
XLOADY yb y vdd 0 sg13g2_inv_1
XLOADYN ynb y_n vdd 0 sg13g2_inv_1

* Y is the low rail of code 00, left floating once both pairs are back at spacer
.option method=gear
.control
tran 1n 600.001u 0 0.5u
meas tran low_rail_high max v(y) from=400.011u to=500.001u
quit
.endc
.end
