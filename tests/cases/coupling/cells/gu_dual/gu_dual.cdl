.SUBCKT gu_dual PRE A A_N B B_N Y Y_N VDD VSS
*.PININFO PRE:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MPP1 Y PRE VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MPP2 Y_N PRE VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
.ENDS
