* DBL beside BLB[1], with pieces of their coupling on several nodes of each
.subckt core16 BL[0] BL[1] BLB[0] BLB[1] DBL WL[0] VDD VSS
X0 xr0c1_q WL[0]__g BL[1]__d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 xr0c1_qb WL[0]__g BLB[1]__d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 DBL DBL__a1 12
R1 DBL__a1 DBL__a2 40
R2 BLB[1] BLB[1]__b1 6
R3 BLB[1]__b1 BLB[1]__b2 30
R4 BLB[1]__b2 BLB[1]__b3 30
R5 BL[1] BL[1]__c1 6
C0 DBL__a1 BLB[1]__b1 1.25f
C1 BLB[1]__b2 DBL__a2 0.31f
C2 DBL BLB[1] 2.2e-16
C3 BLB[1]__b3 DBL__a1 0.00045p
C4 DBL__a1 BL[1]__c1 0.5f
C5 DBL__a2 VDD__v 0.7f
C6 DBL 0 0.9f
C7 BLB[1]__b1 VSS 0.3f
C8 BLB[1] BL[1] 0.2f
C9 DBL__a1 DBL__a2 0.05f
C10 xr0c1_qb BLB[1]__b2 0.15f
C11 WL[0]__g DBL__a2 0.08f
.ends core16
