.SUBCKT gu_single A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B
.ENDS
