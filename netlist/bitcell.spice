* 6T cell; VGND is the row ground, VSS the substrate
.subckt bitcell BL BLB WL VDD VGND VSS
xa1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1 Q QB VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xa2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 QB Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
