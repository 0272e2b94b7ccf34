.SUBCKT gu_triple A B Y Y_N Z VDD VSS
*.PININFO A:I B:I Y:O Y_N:O Z:O VDD:B VSS:B
.ENDS
