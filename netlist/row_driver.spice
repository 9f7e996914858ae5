* NAND2 final stage and the driver of one wordline or enable line
* the NAND2 pulldown is three stacks of two, so that its fall into the eight-finger driver's gate is quick
.subckt row_driver A B WL VDD VSS
xna1 M1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb1 X B M1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb2 X B M2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna2 M2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna3 M3 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb3 X B M3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpa X A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpb X B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn1 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn2 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn3 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn4 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn5 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn6 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn7 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xn8 WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp1 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp3 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp4 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp5 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp6 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp7 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp8 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
