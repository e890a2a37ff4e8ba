* fill_hv_2: wells and rails only
.SUBCKT fill_hv_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
