* taps only; the row ground is the cluster ground VSSC, so the strap holds no device
.subckt strap VDD VSS VSSC
.ends
