* gu_c2_x1 beside its keeper-less twin: B rises, A rises last, B falls, A falls last, light load
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND STIMULUS
VDD vdd 0 {vdd}
VA a 0 PWL(0 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0)
VB b 0 PWL(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0)

* CELLS AND LOADS
XFULL a b q vdd 0 gu_c2_x1
XTWIN a b qt vdd 0 gu_c2_x1_twin
XINVQ qb q vdd 0 sg13g2_inv_1
XINVQT qtb qt vdd 0 sg13g2_inv_1
CQ q 0 1f
CQT qt 0 1f
CQB qb 0 5f
CQTB qtb 0 5f

.control
tran 1p 4.5n 0 5p
meas tran full_fall trig v(a) val=@HALF@ fall=1 targ v(q) val=@HALF@ fall=1
meas tran twin_fall trig v(a) val=@HALF@ fall=1 targ v(qt) val=@HALF@ fall=1
quit
.endc
.end
