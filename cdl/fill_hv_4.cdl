* fill_hv_4: wells and rails only
.SUBCKT fill_hv_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
