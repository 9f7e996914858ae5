source cells/rules.tcl
source tiler/core.tcl
foreach {columns pitch} $argv {
    set names {}
    foreach item [aketrack::core_plan $columns $pitch] {
        lappend names [lindex $item 0]
    }
    puts [join $names " "]
}
