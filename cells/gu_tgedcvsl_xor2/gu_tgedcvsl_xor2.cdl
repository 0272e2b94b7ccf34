.SUBCKT gu_tgedcvsl_xor2 PRE A A_N B B_N Y Y_N VDD VSS
*.PININFO PRE:I A:I A_N:I B:I B_N:I Y:O Y_N:O VDD:B VSS:B
MPP1 Y PRE VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MPP2 Y_N PRE VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
MPK1 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MPK2 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
MNX1 Y Y_N ty VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNX2 Y_N Y tn VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNT1 ty fn foot VSS sg13_lv_nmos m=1 w=0.75u l=0.13u ng=1
MNT2 tn f foot VSS sg13_lv_nmos m=1 w=0.75u l=0.13u ng=1
MNF foot PRE VSS VSS sg13_lv_nmos m=1 w=1.5u l=0.13u ng=1
MTN1 f A_N B VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MTP1 f ani B VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MTN2 f A B_N VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MTP2 f ai B_N VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MTN3 fn A_N B_N VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MTP3 fn ani B_N VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MTN4 fn A B VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MTP4 fn ai B VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MIN1 ai A VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MIP1 ai A VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MIN2 ani A_N VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MIP2 ani A_N VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MSP1 ys Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MSN1 ys Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MWP1 Y ys VDD VDD sg13_lv_pmos m=1 w=0.15u l=1.0u ng=1
MWN1 Y ys VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
MSP2 yns Y_N VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MSN2 yns Y_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MWP2 Y_N yns VDD VDD sg13_lv_pmos m=1 w=0.15u l=1.0u ng=1
MWN2 Y_N yns VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
.ENDS
