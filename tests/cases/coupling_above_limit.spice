* DBL to BLB[0] just above 0.1 fF, in two pieces
.subckt core16 BL[0] BLB[0] DBL EN0[0] EN0[1] EN0[2] EN0[3] WL[0] VDD VSS
X0 xr0c0_qb WL[0] BLB[0]__d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 BLB[0] BLB[0]__d 6
C0 DBL BLB[0]__d 0.0601f
C1 BLB[0] DBL 0.04f
C2 DBL VSS 2f
C3 EN0[0] VSS 1f
C4 EN0[1] VSS 1f
C5 EN0[2] VSS 1f
C6 EN0[3] VSS 1f
.ends core16
