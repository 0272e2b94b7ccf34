* Setup trial of one code of a dual-rail XOR2 against PRE rising after a previous token, each rail loaded by a kit inverter and 1 fF
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include ${extracted}/${cell}.spice
.include ${extracted}/sg13g2_inv_1.spice

* SUPPLY AND INPUTS
vvdd vdd 0 1.2
vpre pre 0 ${PRE}
va a 0 ${A}
va_n a_n 0 ${A_N}
vb b 0 ${B}
vb_n b_n 0 ${B_N}

* CELL AND RAIL LOADS
xdut pre a a_n b b_n y y_n vdd 0 ${cell}
xinv_y inv_y y vdd 0 sg13g2_inv_1
xinv_y_n inv_y_n y_n vdd 0 sg13g2_inv_1
cy y 0 1f
cy_n y_n 0 1f

.option method=gear reltol=1e-4
.tran 1p ${end}n 0 5p

* FALLING RAIL FROM THE SECOND PRE EDGE AND GLITCH ON THE STAYING RAIL
.meas tran delay trig v(pre) val=0.6 td=${window}n rise=1 targ v(${rail}) val=0.6 td=${window}n fall=1
.meas tran rail_end find v(${rail}) at=${stop}n
.meas tran glitch_start find v(inv_${stay}) at=${window}n
.meas tran glitch_peak max v(inv_${stay}) from=${window}n to=${stop}n
.end
