* inv, as extracted, for the characteriser's tests with canned results
.subckt inv A Y VDD VSS
X0 VSS A Y VSS sg13_hv_nmos w=1u l=0.45u
X1 VDD A Y VDD sg13_hv_pmos w=2.5u l=0.4u
.ends inv
