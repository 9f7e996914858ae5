saturation current of the row driver's pullup and of an access gate's charge
* one pfet finger of the driver with gate and drain at ground, at tt
* run it as ngspice -b from the kit's libs.tech/combined folder, which holds the library
.lib sky130.lib.spice tt
.temp 27
vdd VDD 0 1.8
xp 0 0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15

* one access device with its source at ground and its drain at VDD, and one
* with both ends at VDD, their gates raised from 0 V to VDD in 1 ns
vg G 0 pwl(0 0 1n 1.8)
vbl BL 0 1.8
xon BL G 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xoff BL G BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set num_threads=1
op
print -i(vdd)
tran 1p 1n 0 1p
meas tran charge integ i(vg) from=0 to=1n
quit
.endc
.end
