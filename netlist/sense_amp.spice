* latch sense amplifier; OUT is the bit read and OUTB its complement, both low while SAE is low
.subckt sense_amp BL BLB SAE PCHB OUT OUTB VDD VSS

* isolation, two fingers each, open while SAE is low
xi1a SL SAE BL VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
xi1b SL SAE BL VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
xi2a SR SAE BLB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
xi2b SR SAE BLB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15

* latch nodes restored to VDD and equalised while PCHB is low, so that the
* bitline precharge does not have to restore them through the isolation
xr1 SL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xr2 SR PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xre SL PCHB SR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

* latch and its tail
xn1 SL SR TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xn2 SR SL TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xp1 SL SR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp2 SR SL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xt TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

* output stage; a low BL pulls SL low, so OUTB rises and OUT stays low
xon OUT SR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xop OUT SR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xobn OUTB SL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xobp OUTB SL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
