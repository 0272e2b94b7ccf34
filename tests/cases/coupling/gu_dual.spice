* gu_dual, extracted by Magic
.subckt gu_dual PRE A A_N B B_N Y Y_N VDD VSS
X0 Y PRE VDD VDD sg13_lv_pmos ad=0.308p pd=2.28u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X1 VDD PRE Y_N VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.35p ps=2.4u w=0.7u l=0.13u pre_layout=0
Cw0 A Y 9e-16
Cw1 A VDD 3.1e-15
Cw2 B Y_N 1.2843e-15
Cw3 PRE Y 0.5f
Cw4 VDD Y 5.2e-15
Cw5 Y Y_N 1.1e-15
Cw6 Y_N B 2e-16
Cw7 Y_N 0 4e-15
.ends gu_dual
