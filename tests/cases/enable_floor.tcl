foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl cells/gates.tcl cells/enable_load.tcl tiler/core.tcl
              tiler/rows.tcl tiler/enable.tcl} {
    source $file
}
# the eight load counts, EN0[0] first
if {[catch {aketrack::enable_floor $argv} floor]} {
    puts stderr $floor
    exit 1
}
foreach key {load_x rail_end width ground_x supply_line_x} {
    puts "$key [format %.3f [dict get $floor $key]]"
}
puts "enable_x [lmap x [dict get $floor enable_x] {format %.3f $x}]"
set frame [aketrack::gate_frame]
puts "enable_y [lmap j {0 1 2 3 4 5 6 7} {format %.3f [aketrack::enable_row_y $j [dict get $frame height] [dict get $frame wordline_y]]}]"
foreach count [lsort -integer -unique $argv] {
    puts "load $count [format %.3f [aketrack::enable_load_width $count]]"
}
