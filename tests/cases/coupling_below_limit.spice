* DBL to BLB[0] just below 0.1 fF, in two pieces
.subckt core16 BL[0] BLB[0] DBL WL[0] VDD VSS
X0 xr0c0_qb WL[0] BLB[0]__d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 BLB[0] BLB[0]__d 6
C0 DBL BLB[0]__d 0.0599f
C1 BLB[0] DBL 0.04f
C2 DBL VSS 2f
.ends core16
