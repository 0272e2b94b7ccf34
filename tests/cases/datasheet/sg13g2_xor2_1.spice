* sg13g2_xor2_1, ports only
.subckt sg13g2_xor2_1 X A B VDD VSS
Cw0 X A 0.1f
.ends sg13g2_xor2_1
