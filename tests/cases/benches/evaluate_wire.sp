* gu_dcvsl_xor2 evaluate delay with code 00 settled before PRE rises, wire load
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND STIMULUS
VDD vdd 0 {vdd}
VPRE pre 0 PWL(0 0 1.5n 0 1.55n {vdd} 4n {vdd} 4.05n 0)
VAN a_n 0 PWL(0 0 0.5n 0 0.55n {vdd})
VBN b_n 0 PWL(0 0 0.5n 0 0.55n {vdd})
VA a 0 0
VB b 0 0

* CELL AND LOADS
XDUT pre a a_n b b_n y y_n vdd 0 gu_dcvsl_xor2
XINVY yb y vdd 0 sg13g2_inv_1
XINVYN ynb y_n vdd 0 sg13g2_inv_1
CY y 0 5f
CYN y_n 0 5f
CYB yb 0 5f
CYNB ynb 0 5f

.control
tran 1p 3n 0 2p
meas tran evaluate trig v(pre) val=@HALF@ rise=1 targ v(y) val=@HALF@ fall=1
quit
.endc
.end
