* DBL beside BLB[1] and EN0[1] beside BL[0], with pieces of their coupling on several nodes of each
.subckt core16 BL[0] BL[1] BLB[0] BLB[1] DBL EN0[0] EN0[1] EN0[2] EN0[3] WL[0] VDD VSS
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
R6 EN0[1] EN0[1]__e1 15
R7 EN0[1]__e1 EN0[1]__e2 15
R8 BL[0] BL[0]__f1 6
C12 EN0[1]__e1 BL[0]__f1 0.012f
C13 BL[0] EN0[1]__e2 0.03f
C14 EN0[1] BL[0] 4e-18
C15 EN0[1]__e2 BLB[0] 0.007f
C16 EN0[1]__e1 DBL__a1 0.16f
C17 EN0[1] EN0[0] 0.09f
C18 EN0[1]__e2 WL[0]__g 0.4f
C19 EN0[1] VDD 1.1f
C20 EN0[0] VSS 1f
C21 EN0[2] EN0[3] 0.05f
C22 EN0[3] BLB[1]__b3 0.002f
.ends core16
