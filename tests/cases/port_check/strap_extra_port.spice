.subckt strap VDD VSS VSSC VNB
.ends
