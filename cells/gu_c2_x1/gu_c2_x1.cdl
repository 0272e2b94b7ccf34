.SUBCKT gu_c2_x1 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
MP1 n1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP2 qn B n1 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN2 qn B n2 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN1 n2 A VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MPO Q qn VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNO Q qn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPK1 qn Q kp1 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPKA kp1 A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPK2 qn Q kp2 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPKB kp2 B VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNK1 qn Q kn1 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNKA kn1 A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNK2 qn Q kn2 VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNKB kn2 B VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
.ENDS
