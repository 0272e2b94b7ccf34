* gu_single, extracted by Magic
.subckt gu_single A B Q VDD VSS
X0 Q qn VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.17525p ps=1.41u w=1u l=0.13u pre_layout=0
Cw0 A B 1.4e-16
Cw1 A Q 2e-17
Cw2 B Q 3.8e-17
Cw3 Q VDD 5e-16
Cw4 Q qn 3.9e-16
.ends gu_single
