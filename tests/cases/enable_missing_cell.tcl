set out $env(AKETRACK_BUILD)
foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl cells/strap.tcl cells/gates.tcl cells/enable_load.tcl
              tiler/core.tcl tiler/rows.tcl tiler/enable.tcl tiler/core_rows.tcl} {
    source $file
}
drc off

# every cell but the one named, then the enable drivers and the top cell
set skip $env(AKETRACK_SKIP)
set loads $aketrack::enable_loads
set periphery {}
if {[catch {
    foreach cell {bitcell trackcell clamp strap logic_inv logic_nand2 delay_inv buffer_inv predecode row_driver} {
        if {$cell ne $skip} {
            aketrack::$cell
        }
    }
    aketrack::core core16 16 16 8 8
    foreach count [lsort -integer -unique $loads] {
        aketrack::enable_load $count
    }
    aketrack::enable_drivers enable_drivers $loads
    if {$skip ne "row_periphery"} {
        set periphery [aketrack::row_periphery]
    }
    aketrack::core_rows core16_rows core16 16 16 8 8 $loads 0 $periphery
} message]} {
    puts stderr $message
    exit 1
}
file mkdir $out/mag
cd $out/mag
save core16_rows
quit -noprompt
