* diode from the substrate to the cluster ground; it conducts only when VSSC falls below VSS
.subckt clamp VSSC VDD VSS
xc VSS VSS VSSC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
