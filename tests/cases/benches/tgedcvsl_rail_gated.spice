* gu_tgedcvsl_xor2 without its local inverters: each TG PMOS is gated by the opposite input rail, so A at
* spacer turns on all four PMOS and joins B to B_N through the TG block
.SUBCKT gu_tgedcvsl_xor2 PRE A A_N B B_N Y Y_N VDD VSS
XMPP1 Y PRE VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
XMPP2 Y_N PRE VDD VDD sg13_lv_pmos m=1 w=0.7u l=0.13u ng=1
XMPK1 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
XMPK2 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.2u l=0.13u ng=1
XMNX1 Y Y_N ty VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
XMNX2 Y_N Y tn VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
XMNT1 ty fn foot VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMNT2 tn f foot VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMNF foot PRE VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
XMTN1 f A_N B VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
XMTP1 f A B VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
XMTN2 f A B_N VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
XMTP2 f A_N B_N VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
XMTN3 fn A_N B_N VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
XMTP3 fn A B_N VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
XMTN4 fn A B VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
XMTP4 fn A_N B VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
XMSP1 ys Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
XMSN1 ys Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
XMWP1 Y ys VDD VDD sg13_lv_pmos m=1 w=0.15u l=1.0u ng=1
XMWN1 Y ys VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
XMSP2 yns Y_N VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
XMSN2 yns Y_N VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
XMWP2 Y_N yns VDD VDD sg13_lv_pmos m=1 w=0.15u l=1.0u ng=1
XMWN2 Y_N yns VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1
.ENDS
