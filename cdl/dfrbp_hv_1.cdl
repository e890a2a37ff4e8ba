* dfrbp_hv_1: rising-edge D flip-flop with asynchronous active-low reset
* master: clocked inverter from D, forward inverter, clocked NAND keeper with RESET_B
* slave: transmission gate from the master, forward NAND with RESET_B, clocked inverter keeper
.SUBCKT dfrbp_hv_1 CLK D RESET_B Q Q_N VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* clock phases
MN1 ckb CLK VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MP1 ckb CLK VDD VDD sg13_hv_pmos w=1.5u l=0.40u ng=1 m=1
MN2 ck ckb VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MP2 ck ckb VDD VDD sg13_hv_pmos w=1.5u l=0.40u ng=1 m=1
* master input, transparent while CLK is low
MN3 n4 D VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN4 ma ckb n4 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MP3 p3 D VDD VDD sg13_hv_pmos w=1.4u l=0.40u ng=1 m=1
MP4 ma ck p3 VDD sg13_hv_pmos w=1.4u l=0.40u ng=1 m=1
* master forward
MN5 mb ma VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP5 mb ma VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
* master keeper, active while CLK is high, set by RESET_B low
MN8 ma ck n8 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN6 n8 mb n6 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN7 n6 RESET_B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP6 p6 mb VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MP7 p6 RESET_B VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MP8 ma ckb p6 VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* slave input, transparent while CLK is high
MN9 sa ck mb VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MP9 sa ckb mb VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
* slave forward, held high by RESET_B low
MN10 sb sa n10 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MN11 n10 RESET_B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP10 sb sa VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MP11 sb RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
* slave keeper, active while CLK is low
MN13 sa ckb n13 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN12 n13 sb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP12 p12 sb VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MP13 sa ck p12 VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* outputs: Q = !sb, and Q_N = !qi from an inverter qi = !sb of its own, so that a load on Q does not
* reach Q_N; sb is held high while RESET_B is low, so neither output moves then
MN14 Q sb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP14 Q sb VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
MN16 qi sb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP16 qi sb VDD VDD sg13_hv_pmos w=1.25u l=0.40u ng=1 m=1
MN15 Q_N qi VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MP15 Q_N qi VDD VDD sg13_hv_pmos w=2.5u l=0.40u ng=1 m=1
.ENDS
