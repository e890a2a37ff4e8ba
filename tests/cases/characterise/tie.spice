* tie, as extracted, for the characteriser's tests with canned results
.subckt tie HI VDD VSS
X0 VSS g g VSS sg13_hv_nmos w=0.5u l=0.45u
X1 VDD g HI VDD sg13_hv_pmos w=2.5u l=0.4u
.ends tie
