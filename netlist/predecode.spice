* predecoder output: NAND3 and an inverter that drives its line
* C is nearest the output, so the enable pulse, which comes last, meets the shortest stack
.subckt predecode A B C Y VDD VSS
xna M1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb M2 B M1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnc X C M2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpa X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpb X B VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpc X C VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xn1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
