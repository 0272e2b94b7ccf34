* gu_c2_x1 Q rising on B after A, with delay, slew and the supply charge of B's step
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include ${extracted}/gu_c2_x1.spice

* SUPPLY AND INPUTS
vvdd vdd 0 1.2
va a 0 pwl(0 0 0.2n 0 0.28333n 1.2)
vb b 0 pwl(0 0 ${b_start}n 0 ${b_end}n 1.2)

xdut a b q vdd 0 gu_c2_x1
cq q 0 ${load}p

.option method=gear reltol=1e-4
.tran 1p ${end}n 0 5p

* DELAY AND 20 TO 80% SLEW
.meas tran delay trig v(b) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran low when v(q)=0.24 rise=1
.meas tran high when v(q)=0.96 rise=1

* SUPPLY CHARGE IN B'S STEP AND THE CURRENT LEFT AT ITS END
.meas tran charge integ i(vvdd) from=${b_start}n to=${stop}n
.meas tran tail avg i(vvdd) from=${tail_start}n to=${stop}n
.meas tran q_end find v(q) at=${stop}n
.end
