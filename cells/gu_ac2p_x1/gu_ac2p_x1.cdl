.SUBCKT gu_ac2p_x1 A P Q VDD VSS
*.PININFO A:I P:I Q:O VDD:B VSS:B
MP1 qn A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN2 qn P n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 n1 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPO Q qn VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNO Q qn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPK qn Q VDD VDD sg13_lv_pmos m=1 w=0.15u l=1.0u ng=1
MNK qn Q VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
.ENDS
