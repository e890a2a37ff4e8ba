* rstsync_hv: reset synchroniser, RST_B low while RESET_B is low, high on the second rising CLK edge after
* RESET_B rises; two dfrbp_hv_1, the first sampling VDD, both cleared by RESET_B
.SUBCKT rstsync_hv CLK RESET_B RST_B VDD VSS
*.PININFO CLK:I RESET_B:I RST_B:O VDD:B VSS:B
X1 CLK VDD RESET_B S1 S1_N VDD VSS dfrbp_hv_1
X2 CLK S1 RESET_B RST_B S2_N VDD VSS dfrbp_hv_1
.ENDS
