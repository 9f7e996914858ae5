.subckt strap VDD VSS VSSC
VDD VSS
.ends
