* gu_c2_x1 with its keeper switched off: A and B rise, A falls, and the pair is held at A 0, B 1 for 100 us
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND STIMULUS
* The kit inverters drive the inputs, so each source is the complement of its input
VDD vdd 0 {vdd}
VDA da 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 100.001u 0 100.00105u {vdd})
VDB db 0 PWL(0 {vdd} 50.001u {vdd} 50.00105u 0)
XDA a da vdd 0 sg13g2_inv_1
XDB b db vdd 0 sg13g2_inv_1

* CELL AND LOAD
XDUT a b q vdd 0 gu_c2_x1
XLOAD qb q vdd 0 sg13g2_inv_1

* Q should stay high and qn low, with nothing but charge on qn
.option method=gear
.control
tran 1n 200.001u 0 0.5u
meas tran q_low min v(q) from=100.011u to=200.001u
meas tran qn_high max v(xdut.qn) from=100.011u to=200.001u
quit
.endc
.end
