.subckt strap VDD VSS VSSC
