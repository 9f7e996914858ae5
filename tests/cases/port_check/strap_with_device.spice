.subckt strap VDD VSS VSSC
xtap VDD VSS sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
