* predecoder output: NAND3 of three stacks and an inverter of six fingers that drives its line
* C is nearest the output, so the enable pulse, which comes last, meets the shortest stack
.subckt predecode A B C Y VDD VSS
xna1 MA1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb1 MB1 B MA1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnc1 X C MB1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna2 MA2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb2 MB2 B MA2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnc2 X C MB2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna3 MA3 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb3 MB3 B MA3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnc3 X C MB3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpa1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpb1 X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpc1 X C VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpa2 X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpb2 X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpc2 X C VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpa3 X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpb3 X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpc3 X C VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xn1i Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1i Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2i Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp2i Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn3i Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp3i Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn4i Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp4i Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn5i Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp5i Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn6i Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp6i Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
