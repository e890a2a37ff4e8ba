* dicesync_hv_plain: rising-edge D flip-flop of two DICE latches with asynchronous active-low reset
* master m0..m3 and slave s0..s3 each hold a loop of four nodes: node k drives the pmos of node k+1
* and the nmos of node k-1, so m0 and m2, m1 and m3, s0 and s2, s1 and s3 store the same value
* every device within one finger of a ring (nmos 0.86 um, pmos 1.1 um); wider ones are parallel fingers
.SUBCKT dicesync_hv_plain CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock phases
MN1 ckb CLK VSS VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MP1 ckb CLK VDD VDD sg13_hv_pmos w=1.1u l=0.40u ng=1 m=1
MN3 ck ckb VSS VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MP3 ck ckb VDD VDD sg13_hv_pmos w=1.1u l=0.40u ng=1 m=1
* master data, forced low while RESET_B is low: dp = D & RESET_B from the unloaded dx, and dn = !dp
* from a gate of its own, so that the pair which a write pulls low is pulled from an unloaded input
MN5 dx D n5 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN6 n5 RESET_B VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MP5 dx D VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MP6 dx RESET_B VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MN7 dp dx VSS VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MP7 dp dx VDD VDD sg13_hv_pmos w=1.1u l=0.40u ng=1 m=1
MN2 dn D n2 VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MN4 n2 RESET_B VSS VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MP2 dn D VDD VDD sg13_hv_pmos w=0.7u l=0.40u ng=1 m=1
MP4 dn RESET_B VDD VDD sg13_hv_pmos w=0.7u l=0.40u ng=1 m=1
* master write, transparent while CLK is low: an nmos passes the low level of each pair, and the
* loop pmos, turned on by the pair that falls, lifts the other pair to VDD
MN10 m0 ckb dp VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN11 m1 ckb dn VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN12 m2 ckb dp VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN13 m3 ckb dn VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
* master loop; a write wins because the pair pulled low turns off the nmos that holds the other pair
MN14 m0 m1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP14 m0 m3 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MN15 m1 m2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP15 m1 m0 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MN16 m2 m3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP16 m2 m1 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MN17 m3 m0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP17 m3 m2 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* master reset through the pair m1 and m3
MP18 m1 RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MP19 m3 RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
* slave write, transparent while CLK is high, in the same way
MN20 s0 ck m0 VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MN21 s1 ck m1 VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MN22 s2 ck m2 VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MN23 s3 ck m3 VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
* slave loop, its nmos cut from VSS while CLK is high, so that the master's pmos writes it unopposed;
* s0 and s1 share one cut, s2 and s3 the other
MN24 sn01 ckb VSS VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MN25 sn23 ckb VSS VSS sg13_hv_nmos w=0.86u l=0.45u ng=1 m=1
MN26 s0 s1 sn01 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP26 s0 s3 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MN27 s1 s2 sn01 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP27 s1 s0 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MN28 s2 s3 sn23 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP28 s2 s1 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
MN29 s3 s0 sn23 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP29 s3 s2 VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* slave reset through the pair s1 and s3
MP30 s1 RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MP31 s3 RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
* output: qn follows !s0 only when s2 agrees, and is held high while RESET_B is low
MP32 x32 s0 VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MP33 qn s2 x32 VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MP34 qn RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MN32 qn s0 y32 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN33 y32 s2 y33 VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN34 y33 RESET_B VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 m=1
MN35 Q qn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MN36 Q qn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MP35 Q qn VDD VDD sg13_hv_pmos w=1.1u l=0.40u ng=1 m=1
MP36 Q qn VDD VDD sg13_hv_pmos w=1.1u l=0.40u ng=1 m=1
.ENDS
