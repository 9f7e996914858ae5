* two access gates of dummy load on an enable line, one over a channel that
* forms and one with both ends high, as the two access devices of a bitcell
.subckt load_pair EN VDD VSS
xl VSS EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xh VDD EN VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
