foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl cells/gates.tcl cells/enable_load.tcl tiler/core.tcl
              tiler/rows.tcl tiler/enable.tcl} {
    source $file
}
# pairs of a row index and the tiles that replace that row of the column
set column [aketrack::enable_column]
foreach {index row} $argv {
    lset column $index $row
}
proc aketrack::enable_column {} [list return $column]
if {[catch {aketrack::enable_floor $aketrack::enable_loads} floor]} {
    puts stderr $floor
    exit 1
}
foreach side {left right} {
    dict for {net track} [dict get $floor ${side}_tracks] {
        puts "$side $net $track"
    }
}
