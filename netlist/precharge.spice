* bitline precharge and equalise, on while PCHB is low
.subckt precharge BL BLB PCHB VDD
xp1 BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
xe BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
xp2 BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
.ends
