* inverter of the wordline delay stage, drawn as the dummy bitline detector will be
* the strong pfet puts the trip point high, so that a falling input trips it early
.subckt delay_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
xp2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
