* buf_hv_4: X = A; an input stage matching inv_hv_1 drives four parallel fingers of it, a fanout of four
.SUBCKT buf_hv_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* input stage
MN0 a_n A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 a_n A VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
* output stage, four fingers
MN1 X a_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP1 X a_n VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
MN2 X a_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP2 X a_n VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
MN3 X a_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP3 X a_n VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
MN4 X a_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP4 X a_n VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
.ENDS
