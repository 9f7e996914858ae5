* small NAND2 of the trim decode
.subckt logic_nand2 A B Y VDD VSS
xna M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb Y B M VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
