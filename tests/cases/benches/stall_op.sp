* @CELL@ and its kit input inverters at one input state, operating point
.include "@HEADER@"
.include "@NETLIST@"

* SUPPLY AND STIMULUS
VDD vdd 0 {vdd}
VSUP vsup 0 {vdd}
VPRE pre 0 0
VDA da 0 @DA@
VDAN dan 0 @DAN@
VDB db 0 @DB@
VDBN dbn 0 @DBN@
XDA a da vsup 0 sg13g2_inv_1
XDAN a_n dan vsup 0 sg13g2_inv_1
XDB b db vsup 0 sg13g2_inv_1
XDBN b_n dbn vsup 0 sg13g2_inv_1

* CELL AND LOADS
XDUT pre a a_n b b_n y y_n vsup 0 @CELL@
XLOADY yb y vdd 0 sg13g2_inv_1
XLOADYN ynb y_n vdd 0 sg13g2_inv_1

.control
op
let supply = -i(vsup)
print supply
quit
.endc
.end
