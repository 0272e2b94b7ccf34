* gu_triple, extracted by Magic
.subckt gu_triple A B Y Y_N Z VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
Rw0 Y Y__label3xt0 15.0082
Rw1 Y_N Y_N__label4xt0 17.0144
Rw2 Y_N__label4xt0 Y_N__label4xt1 24.7331
Cw0 Y__label3xt0 Z 3e-16
Cw1 Y__label3xt0 Y_N__label4xt0 4e-16
Cw2 Y Y_N__label4xt1 0.4f
Cw3 Y_N__label4xt0 Z__a_1442_96t0 6e-16
Cw4 A__label1xt0 Z 1e-16
Cw5 B Y_N__label4xt1 0.00005p
Cw6 Y__label3xt0 VSS__label0xt2 2.5e-15
.ends gu_triple
