namespace eval aketrack {

    proc enable_load_name {pairs} {
        return "enable_load_$pairs"
    }

    # Places of the load tile, in um from its left and bottom edges. The
    # gates stand at the pitch of a shared contact, one poly line for each
    # pair, crossing the VSS strip below and the VDD strip above.
    proc enable_load_geometry {pairs} {
        if {![string is integer -strict $pairs] || $pairs < 1} {
            error "enable_load: the count of load pairs must be a positive whole number, got '$pairs'"
        }
        set g [sixt_geometry]
        set height [dict get $g height]
        set contact [rule contact]
        set half [expr {$contact / 2.0}]
        set length [size length]
        set gate_w [size access_w]
        set via [expr {[rule via1] / 2.0}]
        set p [dict create height $height pairs $pairs]

        # rails, VDD as in the core's rows and VSS its mirror image
        set rail [expr {$height - [dict get $g supply_low]}]
        dict set p rail $rail
        dict set p supply_y [dict get $g supply_y]
        dict set p ground_y [expr {$height - [dict get $g supply_y]}]
        dict set p enable_y [dict get $g wordline_y]

        # The tap runs under the VSS rail to the row's edge, where the flipped
        # row's tap meets it.
        set tap_top [expr {[dict get $p ground_y] + $half + [rule tap_contact_side]}]
        dict set p tap_top $tap_top

        # rows, bottom to top: VSS strip, gate bar, VDD strip
        set low_bottom [expr {$tap_top + [rule diff_space]}]
        set low_top [expr {$low_bottom + $gate_w}]
        set bar_y [expr {$low_top + [rule poly_contact_diff_space] + $half}]
        set high_bottom [expr {$bar_y + $half + [rule poly_contact_diff_space]}]
        set high_top [expr {$high_bottom + $gate_w}]
        if {$high_top + [rule poly_endcap] > $height - [rule poly_space] / 2.0} {
            error "enable_load: the two strips do not fit in a row of $height um"
        }
        dict set p low_bottom $low_bottom
        dict set p low_top $low_top
        dict set p bar_y $bar_y
        dict set p high_bottom $high_bottom
        dict set p high_top $high_top

        # The enable drops from metal 3 to metal 2 at the left edge and rises
        # over the VSS rail to the bar, clear of the driver beside the tile.
        set stack_x [expr {[rule m2_space] / 2.0 + [rule via2] / 2.0 + [rule via2_m2_end]}]
        dict set p stack_x $stack_x

        # Contact columns. The diffusion keeps the n-well spacing from the left
        # edge, where the driver's n-well may end.
        set pitch [expr {$contact + 2 * [rule contact_gate_space] + $length}]
        set first [expr {max([rule nwell_ndiff], $stack_x + $via + [rule via1_end]) + [rule diff_contact_enclosure] + $half}]
        set columns {}
        for {set i 0} {$i <= $pairs} {incr i} {
            lappend columns [expr {$first + $i * $pitch}]
        }
        dict set p columns $columns
        dict set p pitch $pitch
        set diff_right [expr {[lindex $columns end] + $half + [rule diff_contact_enclosure]}]
        dict set p width [expr {ceil(($diff_right + [rule diff_space] / 2.0) * 100) / 100.0}]
        return $p
    }

    # A load of no pairs has no tile.
    proc enable_load_width {pairs} {
        if {[string is integer -strict $pairs] && $pairs == 0} {
            return 0
        }
        return [dict get [enable_load_geometry $pairs] width]
    }

    # Dummy gate load of one enable line, as many load pairs as asked for.
    # EN arrives on metal 3 at the left edge, at the height of the driver's
    # output, and runs the tile's width as a wordline runs over its row.
    proc enable_load {pairs} {
        set p [enable_load_geometry $pairs]
        dict with p {}
        set length [size length]
        set contact [rule contact]
        set half [expr {$contact / 2.0}]
        set end [rule li_contact_end]
        set via [expr {[rule via1] / 2.0}]
        set gap [rule contact_gate_space]
        set enclosure [rule diff_contact_enclosure]
        new_cell [enable_load_name $pairs]

        # rails and the enable line
        pin m1 0 0 $width $rail VSS inout ground
        pin m1 0 [expr {$height - $rail}] $width $height VDD inout power
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        pin m3 0 [expr {$enable_y - $m3_half}] $width [expr {$enable_y + $m3_half}] EN input

        # strips
        set diff_left [expr {[lindex $columns 0] - $half - $enclosure}]
        set diff_right [expr {[lindex $columns end] + $half + $enclosure}]
        rect ndiff $diff_left $low_bottom $diff_right $low_top
        rect ndiff $diff_left $high_bottom $diff_right $high_top
        set low_y [expr {($low_bottom + $low_top) / 2.0}]
        set high_y [expr {($high_bottom + $high_top) / 2.0}]
        foreach x $columns {
            cut ndc $x $low_y
            cut ndc $x $high_y
        }

        # gates from below the VSS strip to above the VDD strip, joined by the bar
        set centres {}
        foreach x [lrange $columns 0 end-1] {
            set gate_left [expr {$x + $half + $gap}]
            rect poly $gate_left [expr {$low_bottom - [rule poly_endcap]}] [expr {$gate_left + $length}] [expr {$high_top + [rule poly_endcap]}]
            lappend centres [expr {$gate_left + $length / 2.0}]
        }
        set pad [expr {$half + [rule poly_contact_enclosure]}]
        rect poly [expr {[lindex $centres 0] - $half - [rule poly_contact_end]}] [expr {$bar_y - $pad}] \
            [expr {[lindex $centres end] + $half + [rule poly_contact_end]}] [expr {$bar_y + $pad}]
        foreach x $centres {
            cut pc $x $bar_y
        }
        rect li [expr {$stack_x - $half}] [expr {$bar_y - $half}] [expr {[lindex $centres end] + $half + $end}] [expr {$bar_y + $half}]

        # enable from metal 3 down to the bar
        set m2_half [expr {[rule via2] / 2.0}]
        cut via2 $stack_x $enable_y [rule via2]
        rect m2 [expr {$stack_x - $m2_half}] [expr {$enable_y - $m2_half - [rule via2_m2_end]}] \
            [expr {$stack_x + $m2_half}] [expr {$bar_y + $via + [rule via1_end]}]
        via1 $stack_x $bar_y
        cut mcon $stack_x $bar_y

        # VSS strip's contacts down to the rail and VDD strip's up to theirs
        foreach x $columns {
            rect li [expr {$x - $half}] [expr {$ground_y - $half}] [expr {$x + $half}] [expr {$low_y + $half + $end}]
            rect li [expr {$x - $half}] [expr {$high_y - $half - $end}] [expr {$x + $half}] [expr {$supply_y + $half}]
            cut mcon $x $ground_y
            cut mcon $x $supply_y
        }

        # p-tap under the VSS rail, contacted between the columns
        set tap_left [expr {[lindex $columns 0] - $half - [rule tap_contact_end]}]
        set tap_right [expr {[lindex $columns end] + $half + [rule tap_contact_end]}]
        rect psd $tap_left 0 $tap_right $tap_top
        foreach x $columns {
            cut psc $x $ground_y
        }
        rect li [expr {[lindex $columns 0] - $half - $end}] [expr {$ground_y - $half}] [expr {[lindex $columns end] + $half + $end}] [expr {$ground_y + $half}]
        return [list $width $height]
    }
}
