* small inverter of the address, cluster select and trim decode
.subckt logic_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
