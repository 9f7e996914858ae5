# Magic takes no script arguments, so the output folder and the cores to
# build come in the environment. Nothing is written unless every cell builds.
set out $env(AKETRACK_BUILD)
set cores {{core16 16 16 8 8}}
if {[info exists env(AKETRACK_CORES)]} {
    set cores $env(AKETRACK_CORES)
}
foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl cells/strap.tcl cells/precharge.tcl cells/sense_amp.tcl cells/gates.tcl tiler/core.tcl tiler/rows.tcl} {
    source $file
}
drc off

if {[catch {
    set cells {bitcell trackcell clamp strap precharge sense_amp logic_inv logic_nand2 delay_inv predecode row_driver}
    foreach cell $cells {
        aketrack::$cell
    }
    foreach core $cores {
        aketrack::core {*}$core
        lappend cells [lindex $core 0]
    }
    aketrack::row_periphery
    lappend cells row_periphery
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
