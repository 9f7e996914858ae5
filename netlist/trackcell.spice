* bitcell with its far node Q and far bitline contact tied to VDD and both access gates on EN
* the near node QB is held low by xn2, so the current from DBL runs through xa2 and xn2 as in a bitcell discharging BLB
.subckt trackcell DBL EN VDD VGND VSS
xa1 VDD EN VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1 VDD QB VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp1 VDD QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xa2 DBL EN QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 QB VDD VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp2 QB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
