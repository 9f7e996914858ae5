set out $env(AKETRACK_BUILD)
foreach file {cells/rules.tcl cells/sixt.tcl cells/gates.tcl tiler/core.tcl tiler/rows.tcl} {
    source $file
}
drc off

set skip [expr {[info exists env(AKETRACK_SKIP)] ? $env(AKETRACK_SKIP) : ""}]
foreach cell {logic_inv delay_inv predecode row_driver} {
    if {$cell ne $skip} {
        aketrack::$cell
    }
}
if {[catch {aketrack::row_periphery $env(AKETRACK_ROWS)} message]} {
    puts stderr $message
    exit 1
}
file mkdir $out/mag
cd $out/mag
save row_periphery
quit -noprompt
