.subckt gu_c2_x1 A B Q VDD VSS
.ends
