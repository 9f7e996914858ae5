bitline precharge and equalise
* BL[5] of the extracted core16; the sense amplifier below the column
* adds its own load, with SAE low as in a write
.param cbl=14.74f release=100p edge=30p window=250p

xpc BL BLB PCHB VDD precharge
xsa BL BLB 0 PCHB OUT OUTB VDD 0 sense_amp
vdd VDD 0 {vdd}
cbl BL 0 {cbl}
cblb BLB 0 {cbl}
vpchb PCHB 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)

* a write has left BL at ground and BLB at the supply
.ic v(BL)=0 v(BLB)={vdd}

.tran 0.1p 400p 0 1p
.meas tran released when v(PCHB)={vdd/2} fall=1
.meas tran restored when v(BL)={vdd-0.05} rise=1
.meas tran restore_ps param='(restored-released)*1e12'
.meas tran bl_end find v(BL) at={release+edge/2+window}
.meas tran blb_end find v(BLB) at={release+edge/2+window}
.meas tran residual_mv param='abs(blb_end-bl_end)*1000'
.end
