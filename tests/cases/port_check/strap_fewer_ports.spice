.subckt strap VDD
+ VSS
.ends
