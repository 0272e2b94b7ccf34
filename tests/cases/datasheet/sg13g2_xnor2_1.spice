* sg13g2_xnor2_1, ports only
.subckt sg13g2_xnor2_1 Y A B VDD VSS
Cw0 Y A 0.1f
.ends sg13g2_xnor2_1
