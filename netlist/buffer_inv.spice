* buffer inverter of four fingers; the wordline delay stage drives the predecoders through it
.subckt buffer_inv A Y VDD VSS
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn2 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn3 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn4 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp4 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
