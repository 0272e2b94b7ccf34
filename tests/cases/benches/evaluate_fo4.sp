* gu_dcvsl_xor2 beside gu_tgedcvsl_xor2: code 01, then 00, each set up 1 ns before PRE rises, FO4 load
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND STIMULUS
VDD vdd 0 {vdd}
VPRE pre 0 PWL(0 0 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0 5.2n 0 5.25n {vdd} 7.2n {vdd} 7.25n 0)
VA a 0 0
VAN a_n 0 PWL(0 0 0.2n 0 0.25n {vdd} 2.6n {vdd} 2.65n 0 4.2n 0 4.25n {vdd} 6.6n {vdd} 6.65n 0)
VB b 0 PWL(0 0 0.2n 0 0.25n {vdd} 2.6n {vdd} 2.65n 0)
VBN b_n 0 PWL(0 0 4.2n 0 4.25n {vdd} 6.6n {vdd} 6.65n 0)

* CELLS AND LOADS
XDC pre a a_n b b_n y_dc yn_dc vdd 0 gu_dcvsl_xor2
XTG pre a a_n b b_n y_tg yn_tg vdd 0 gu_tgedcvsl_xor2
XINVDC ydcb y_dc vdd 0 sg13g2_inv_1
XINVDCN yndcb yn_dc vdd 0 sg13g2_inv_1
XINVTG ytgb y_tg vdd 0 sg13g2_inv_1
XINVTGN yntgb yn_tg vdd 0 sg13g2_inv_1
CYDC y_dc 0 8f
CYNDC yn_dc 0 8f
CYTG y_tg 0 8f
CYNTG yn_tg 0 8f
CYDCB ydcb 0 5f
CYNDCB yndcb 0 5f
CYTGB ytgb 0 5f
CYNTGB yntgb 0 5f

* Y falls in the second cycle only, Y_N in the first
.control
tran 1p 8n 0 2p
meas tran dcvsl trig v(pre) val=@HALF@ rise=2 targ v(y_dc) val=@HALF@ fall=1
meas tran tgedcvsl trig v(pre) val=@HALF@ rise=2 targ v(y_tg) val=@HALF@ fall=1
quit
.endc
.end
