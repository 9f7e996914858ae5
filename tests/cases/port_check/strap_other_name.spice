.subckt strapx VDD VSS VSSC
.ends
