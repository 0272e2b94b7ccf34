* gu_tgedcvsl_xor2, wiring capacitors only
.subckt gu_tgedcvsl_xor2 PRE A A_N B B_N Y Y_N VDD VSS
Cw0 Y Y_N 0.6f
Cw1 A_N Y_N 1.25f
Cw2 B Y 0.5f
Cw3 Y_N VSS 2e-15
.ends gu_tgedcvsl_xor2
