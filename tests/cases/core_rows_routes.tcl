set out $env(AKETRACK_BUILD)
foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl cells/strap.tcl cells/gates.tcl cells/enable_load.tcl
              tiler/core.tcl tiler/rows.tcl tiler/enable.tcl tiler/core_rows.tcl} {
    source $file
}
drc off

set loads $aketrack::enable_loads
foreach cell {bitcell trackcell clamp strap logic_inv logic_nand2 predecode row_driver} {
    aketrack::$cell
}
aketrack::core core16 16 16 8 8
foreach count [lsort -integer -unique $loads] {
    aketrack::enable_load $count
}
aketrack::enable_drivers enable_drivers $loads

# A stand-in for the row periphery, whose route tracks stand the given
# distance past the last place that keeps a metal 3 spacing from the enable
# drivers' left edge.
aketrack::new_cell row_periphery
aketrack::rect m1 0 0 0.2 0.2
set floor [aketrack::enable_floor $loads]
set drivers_x [expr {[lindex [aketrack::core_enable_x 16 8 2] 0] - [lindex [dict get $floor enable_x] 0]}]
set width 20.0
set m3_half [expr {[aketrack::rule via2] / 2.0 + [aketrack::rule m3_via2_enclosure]}]
set x [expr {$drivers_x + $width - $m3_half - [aketrack::rule m3_space] + $env(AKETRACK_PAST)}]
set tracks [dict create]
foreach net {WLEN RA[3] RA[2] RA[1] RA[0] VDD VSS} {
    dict set tracks $net [expr {$x - 0.46 * [dict size $tracks]}]
}
if {[catch {aketrack::core_rows core16_rows core16 16 16 8 8 $loads 0 [dict create width $width tracks $tracks]} message]} {
    puts stderr $message
    exit 1
}
file mkdir $out/mag
cd $out/mag
save core16_rows
quit -noprompt
