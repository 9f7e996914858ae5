* EN0[2] to BL[0] just above 0.1 fF, in two pieces
.subckt core16 BL[0] BLB[0] DBL EN0[0] EN0[1] EN0[2] EN0[3] WL[0] VDD VSS
X0 xr0c0_q WL[0] BL[0]__d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 BL[0] BL[0]__d 6
R1 EN0[2] EN0[2]__e 20
C0 EN0[2]__e BL[0]__d 0.0601f
C1 BL[0] EN0[2] 0.04f
C2 EN0[2] BLB[0] 0.03f
C3 EN0[0] BLB[0] 0.02f
C4 EN0[1] VSS 1f
C5 EN0[3] VSS 1f
C6 DBL VSS 2f
.ends core16
