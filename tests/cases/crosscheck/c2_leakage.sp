* gu_c2_x1 leakage with A low, B high and Q held high
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include ${extracted}/gu_c2_x1.spice

vvdd vdd 0 1.2
va a 0 0
vb b 0 1.2
xdut a b q vdd 0 gu_c2_x1
cq q 0 1f

* The inputs leave the C-element holding, so the operating point is steered to Q high.
.nodeset v(q)=1.2 v(xdut.qn)=0

* Gmin and source stepping drop the nodeset and can settle in the other held state, so both are off and a
* failed solve is an error.
.option reltol=1e-6 abstol=1e-18 gminsteps=0 srcsteps=0
.control
op
let leakage_pw = -1.2 * i(vvdd) * 1e12
let q_level = v(q)
print leakage_pw q_level
.endc
.end
