# Magic takes no script arguments, so the output folder, the cores to build,
# the dummy loads of the enable lines and the gap under the core come in the
# environment. Nothing is written unless every cell builds.
set out $env(AKETRACK_BUILD)
set cores {{core16 16 16 8 8}}
if {[info exists env(AKETRACK_CORES)]} {
    set cores $env(AKETRACK_CORES)
}
foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl cells/strap.tcl cells/precharge.tcl cells/sense_amp.tcl
              cells/gates.tcl cells/enable_load.tcl tiler/core.tcl tiler/rows.tcl tiler/enable.tcl tiler/core_rows.tcl} {
    source $file
}
set loads $aketrack::enable_loads
if {[info exists env(AKETRACK_LOADS)]} {
    set loads $env(AKETRACK_LOADS)
}
set gap 0
if {[info exists env(AKETRACK_GAP)]} {
    set gap $env(AKETRACK_GAP)
}
drc off

if {[catch {
    aketrack::core_rows_check $loads $gap
    set cells {bitcell trackcell clamp strap precharge sense_amp logic_inv logic_nand2 delay_inv buffer_inv predecode row_driver}
    foreach cell $cells {
        aketrack::$cell
    }
    foreach core $cores {
        aketrack::core {*}$core
        lappend cells [lindex $core 0]
    }
    set periphery [aketrack::row_periphery]
    lappend cells row_periphery
    foreach count [lsort -integer -unique $loads] {
        if {$count > 0} {
            aketrack::enable_load $count
            lappend cells [aketrack::enable_load_name $count]
        }
    }
    aketrack::enable_drivers enable_drivers $loads
    lappend cells enable_drivers
    aketrack::core_rows core16_rows {*}[lindex $cores 0] $loads $gap $periphery
    lappend cells core16_rows
} message]} {
    puts stderr $message
    exit 1
}

file mkdir $out/mag $out/gds
cd $out/mag
foreach cell $cells {
    load $cell
    save $cell
    gds write ../gds/$cell.gds
}
quit -noprompt
