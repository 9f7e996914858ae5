access device current against its gate voltage
* one access device of the bitcell with its drain on a precharged bitline and
* its source on a storage node at ground, at the leakiest corner
* run it as ngspice -b from the kit's libs.tech/combined folder, which holds the library
.lib sky130.lib.spice sf
.temp 125
vbl BL 0 1.98
vwl WL 0 0
xa BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set num_threads=1
dc vwl 0 1.98 0.05
let access = -i(vbl)
print access[3] access[39]
quit
.endc
.end
