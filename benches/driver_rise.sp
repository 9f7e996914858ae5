wordline driver into a lumped wordline
* the twelve driver fingers of row_driver, their gate falling as the NAND2
* output does in the wordline bench at tt (123 ps from 90% to 10%), into the
* extracted wire capacitance of WL[0] in core16_rows and the gates of its 16
* bitcells as 16 access pairs of the bitcell
* run it as ngspice -b from the kit's libs.tech/combined folder, which holds the library
.lib sky130.lib.spice tt
.temp 27
vdd VDD 0 1.8
vx X 0 pwl(0 1.8 100p 1.8 254p 0)
vbl BL 0 1.8
xn1 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp1 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp2 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn3 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp3 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn4 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp4 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn5 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp5 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn6 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp6 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn7 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp7 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn8 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp8 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn9 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp9 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn10 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp10 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn11 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp11 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn12 WL X 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp12 WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
cwire WL 0 18.29f
xa0 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb0 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa1 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb1 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa2 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb2 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa3 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb3 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa4 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb4 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa5 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb5 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa6 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb6 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa7 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb7 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa8 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb8 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa9 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb9 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa10 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb10 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa11 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb11 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa12 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb12 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa13 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb13 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa14 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb14 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa15 BL WL 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb15 BL WL BL 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set num_threads=1
tran 1p 600p 0 1p
meas tran rise trig v(WL) val=0.18 rise=1 targ v(WL) val=1.62 rise=1
quit
.endc
.end
