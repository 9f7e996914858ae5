set out $env(AKETRACK_BUILD)
foreach file {cells/rules.tcl cells/sixt.tcl cells/gates.tcl tiler/core.tcl tiler/rows.tcl} {
    source $file
}
drc off
if {[info exists env(AKETRACK_SIZES)]} {
    foreach {name value} $env(AKETRACK_SIZES) {
        dict set aketrack::sizes $name $value
    }
}

set skip [expr {[info exists env(AKETRACK_SKIP)] ? $env(AKETRACK_SKIP) : ""}]
set cells {}
foreach cell {logic_inv delay_inv buffer_inv predecode row_driver} {
    if {$cell ne $skip} {
        aketrack::$cell
        lappend cells $cell
    }
}
if {[catch {aketrack::row_periphery $env(AKETRACK_ROWS)} message]} {
    puts stderr $message
    exit 1
}
file mkdir $out/mag
cd $out/mag
foreach cell [list {*}$cells row_periphery] {
    load $cell
    save $cell
}
quit -noprompt
