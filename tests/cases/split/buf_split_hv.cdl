* buf_split_hv: two inverters drawn as two parts with a tap between them, for the parts test
.SUBCKT buf_split_hv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 x A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP1 x A VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MN2 Y x VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP2 Y x VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
.ENDS
