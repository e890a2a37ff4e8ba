* tie: HI = 1, for the characteriser's tests with canned results
.SUBCKT tie HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 g g VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP0 HI g VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
.ENDS
