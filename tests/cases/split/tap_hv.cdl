* tap_hv: ntap1 to VDD, ptap1 to VSS, drawn as wires
.SUBCKT tap_hv VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
