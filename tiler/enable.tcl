namespace eval aketrack {

    # dummy load pairs on EN0[0..3] and EN1[0..3]
    variable enable_loads {17 20 20 19 13 16 16 15}

    proc enable_check {loads} {
        if {[llength $loads] != 8} {
            error "enable_drivers: the dummy loads need 8 counts, EN0\[0\] first, got [llength $loads]"
        }
        foreach count $loads {
            if {![string is integer -strict $count] || $count < 1} {
                error "enable_drivers: a dummy load count must be a whole number of pairs of at least 1, got '$count'"
            }
        }
    }

    proc core_rows_check {loads gap} {
        enable_check $loads
        if {![string is double -strict $gap] || $gap < 0} {
            error "core_rows: the gap under the core must be zero or more um, got '$gap'"
        }
        if {abs($gap * 200 - round($gap * 200)) > 1e-6} {
            error "core_rows: a gap of $gap um is off the 0.005 um grid"
        }
    }
}
