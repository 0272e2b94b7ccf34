* gu_dcvsl_xor2, wiring capacitors only
.subckt gu_dcvsl_xor2 PRE A A_N B B_N Y Y_N VDD VSS
Cw0 Y Y_N 1.1e-15
Cw1 Y__2 Y_N 0.2f
Cw2 A Y 0.4f
Cw3 B_N Y_N 0.7f
Cw4 PRE Y 0.9f
Cw5 Y VDD 3e-15
.ends gu_dcvsl_xor2
