.SUBCKT gu_dcvsl_xor2 PRE A A_N B B_N Y Y_N VDD VSS
*.PININFO PRE:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MPP1 Y PRE VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MPP2 Y_N PRE VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
MPK1 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MPK2 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MNX1 Y Y_N ty VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNX2 Y_N Y tn VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN1 ty B na VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 ty B_N nan VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 tn B_N na VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 tn B nan VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNA na A foot VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNAN nan A_N foot VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNF foot PRE VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MSP1 ys Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MSN1 ys Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MWP1 Y ys VDD VDD sg13_lv_pmos m=1 w=0.15u l=1.0u ng=1
MWN1 Y ys VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
MSP2 yns Y_N VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MSN2 yns Y_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MWP2 Y_N yns VDD VDD sg13_lv_pmos m=1 w=0.15u l=1.0u ng=1
MWN2 Y_N yns VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
.ENDS
