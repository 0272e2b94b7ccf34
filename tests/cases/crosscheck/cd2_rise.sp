* gu_cd2_x1 DONE rising on A, once after B and once after B_N
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include ${extracted}/gu_cd2_x1.spice

* SUPPLY AND INPUTS
* The side pin rises first with a 50 ps slew and the arc's A ramp starts once DONE has had time to settle.
vvdd vdd 0 1.2
va a 0 pwl(0 0 ${a_start}n 0 ${a_end}n 1.2)
vside side 0 pwl(0 0 0.2n 0 0.28333n 1.2)
vlow low 0 0

* ONE INSTANCE PER SIDE STATE
xafterb a low side low done_b vdd 0 gu_cd2_x1
xafterbn a low low side done_bn vdd 0 gu_cd2_x1
cb done_b 0 ${load}p
cbn done_bn 0 ${load}p

.option method=gear reltol=1e-4
.tran 1p ${end}n 0 5p

* DELAY AND 20 TO 80% SLEW
.meas tran delay_b trig v(a) val=0.6 rise=1 targ v(done_b) val=0.6 rise=1
.meas tran low_b when v(done_b)=0.24 rise=1
.meas tran high_b when v(done_b)=0.96 rise=1
.meas tran delay_bn trig v(a) val=0.6 rise=1 targ v(done_bn) val=0.6 rise=1
.meas tran low_bn when v(done_bn)=0.24 rise=1
.meas tran high_bn when v(done_bn)=0.96 rise=1
.end
