* buf_hv_1: X = A, two inverters, the second matching inv_hv_1
.SUBCKT buf_hv_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* input stage
MN0 a_n A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP0 a_n A VDD VDD sg13_hv_pmos w=1.25u l=0.40u ng=1 m=1
* output stage
MN1 X a_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 X a_n VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
.ENDS
