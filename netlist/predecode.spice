* predecoder output: NAND3 of two stacks and an inverter of four fingers that drives its line
* C is nearest the output, so the enable pulse, which comes last, meets the shortest stack
.subckt predecode A B C Y VDD VSS
xna1 M1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb1 M2 B M1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnc1 X C M2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnc2 X C M4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb2 M4 B M3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xna2 M3 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpa X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpb X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpc X C VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xn1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn3 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn4 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp3 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp4 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
