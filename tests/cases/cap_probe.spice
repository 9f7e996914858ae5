* a bitline of 12 fF in two pieces with 3 fF of coupling, for the capacitance script
.subckt probe BL[0] BLB[0] VDD VSS
R1 BL[0] BL[0]__far 50
C1 BL[0] VSS 4f
C2 BL[0]__far VSS 5f
C3 BL[0]__far BLB[0] 3f
C4 BLB[0] VSS 7f
.ends probe
