.subckt strap VDD VSS VSS
.ends
