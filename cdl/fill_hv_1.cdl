* fill_hv_1: wells and rails only
.SUBCKT fill_hv_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
