.SUBCKT gu_cd2_x1 A A_N B B_N DONE VDD VSS
*.PININFO A:I A_N:I B:I B_N:I DONE:O VDD:B VSS:B
MNA n1 A VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNAN n1 A_N VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNB qn B n1 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MNBN qn B_N n1 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MPA p1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPAN p2 A_N p1 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPB p3 B p2 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPBN qn B_N p3 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MPO DONE qn VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MNO DONE qn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPK qn DONE kp VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNK qn DONE kn VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MPKA x1 A VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPKAN kp A_N x1 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPKB x2 B VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MPKBN kp B_N x2 VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNKA kn A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNKAN kn A_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNKB kn B VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNKBN kn B_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
.ENDS
