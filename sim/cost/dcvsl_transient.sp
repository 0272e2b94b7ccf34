gu_dcvsl_xor2 extracted, one 4 ns evaluate transient for the CI budget
.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/gu_dcvsl_xor2.spice
.param vdd=1.2
.options savecurrents=0
VDD vdd 0 {vdd}
VPRE pre 0 pwl(0 0 1n 0 1.05n {vdd})
VA a 0 {vdd}
VAN a_n 0 0
VB b 0 0
VBN b_n 0 {vdd}
XDUT pre a a_n b b_n y y_n vdd 0 gu_dcvsl_xor2
CY y 0 12f
CYN y_n 0 12f
.control
set num_threads=1
tran 10p 4n
meas tran t_eval trig v(pre) val=0.6 rise=1 targ v(y_n) val=0.6 fall=1
quit
.endc
.end
