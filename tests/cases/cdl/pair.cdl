* two inverters in a row, for the composed-cell tests
.SUBCKT pair A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A MID VDD VSS inv_hv_1
X2 MID Y VDD VSS inv_hv_1
.ENDS
.SUBCKT pair_one A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A Y VDD VSS inv_hv_1
.ENDS
.SUBCKT pair_swapped A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A MID VSS VDD inv_hv_1
X2 MID Y VDD VSS inv_hv_1
.ENDS
.SUBCKT pair_open A Y B VDD VSS
*.PININFO A:I Y:O B:I VDD:B VSS:B
X1 A MID VDD VSS inv_hv_1
X2 MID Y VDD VSS inv_hv_1
.ENDS
.SUBCKT pair_unknown A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A MID VDD VSS inv_hv_1
X2 MID Y VDD VSS nand_hv_1
.ENDS
