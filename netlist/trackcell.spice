* bitcell with its far node QB tied to VDD and both access gates on EN
* the near node Q is held low by xn1, so the current from DBL runs through xa1 and xn1 as in a cell reading 0
.subckt trackcell DBL EN VDD VGND VSS
xa1 DBL EN Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1 Q VDD VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp1 Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xa2 VDD EN VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 VDD Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp2 VDD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
