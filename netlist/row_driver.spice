* NAND2 final stage and the driver of one wordline or enable line
* four stacks of two nfets, and four pfets on each input so that the wordline falls promptly
* when the enable pulse ends; twelve driver fingers
.subckt row_driver A B WL VDD VSS
xna1 M1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb1 X B M1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna2 M2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb2 X B M2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna3 M3 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb3 X B M3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna4 M4 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb4 X B M4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpa1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpb1 X B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpa2 X A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpb2 X B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpa3 X A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpb3 X B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpa4 X A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpb4 X B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn1d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp1d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn3d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp3d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn4d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp4d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn5d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp5d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn6d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp6d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn7d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp7d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn8d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp8d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn9d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp9d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn10d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp10d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn11d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp11d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn12d WL X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp12d WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
