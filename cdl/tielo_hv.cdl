* tielo_hv: LO = 0 from the drain of an nmos whose gate the diode-connected pmos holds near VDD
.SUBCKT tielo_hv LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN0 LO g VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP0 g g VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
.ENDS
