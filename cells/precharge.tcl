namespace eval aketrack {

    # One p-diffusion strip with upright gates, VDD | gate | BL | gate | BLB |
    # gate | VDD, under one column of the core. The n-tap butts the strip's
    # left end, because a tap spaced apart from the strip does not fit in the
    # column with the n-well enclosure on both sides.
    proc precharge {} {
        set g [sixt_geometry]
        set width [dict get $g width]
        set bitline_x [dict get $g bitline_x]
        set length [size length]
        set gate_w [size precharge_w]
        set contact [rule contact]
        set half [expr {$contact / 2.0}]
        set end [rule li_contact_end]
        set via [expr {[rule via1] / 2.0}]
        set m1_side [rule m1_mcon_enclosure]
        set m1_end [rule m1_mcon_end]
        set line [expr {[rule m2_width] / 2.0}]
        new_cell precharge

        # diffusion columns, centred in the cell
        set pitch [expr {$contact + 2 * [rule contact_gate_space] + $length}]
        set tap_offset [expr {[rule tap_contact_side] + $half}]
        set supply_offset [expr {$contact + [rule contact_space]}]
        set span [expr {$tap_offset + $supply_offset + 3 * $pitch + $half + [rule diff_contact_enclosure]}]
        set tap_left [expr {round(($width - $span) * 100) / 200.0}]
        if {$tap_left < [rule nwell_ntap] || $width - $tap_left - $span < [rule nwell_pdiff]} {
            error "precharge: the diffusion strip does not fit in a column of $width um"
        }
        set tap_x [expr {$tap_left + $tap_offset}]
        set supply_left [expr {$tap_x + $supply_offset}]
        set bl_x [expr {$supply_left + $pitch}]
        set blb_x [expr {$supply_left + 2 * $pitch}]
        set supply_right [expr {$supply_left + 3 * $pitch}]
        set butt [expr {$tap_x + $half + [rule tap_contact_butt]}]
        set diff_right [expr {$tap_left + $span}]

        # rows, bottom to top: gate ends, diffusion, gate contacts
        set diff_bottom [expr {max([rule poly_space] / 2.0 + [rule poly_endcap], [rule nwell_pdiff])}]
        set diff_top [expr {$diff_bottom + $gate_w}]
        set gate_y [expr {$diff_top + [rule poly_contact_pdiff_space] + $half}]
        set height [expr {$gate_y + $half + [rule poly_contact_enclosure] + [rule poly_space] / 2.0}]
        set row_pitch [expr {$contact + [rule mcon_space]}]
        # the n-tap contacts share the rows, so they keep the tap's end overlap
        set count [expr {int(($gate_w - 2 * [rule tap_contact_end] + [rule mcon_space]) / $row_pitch + 1e-6)}]
        set first [expr {$diff_bottom + ($gate_w - ($count - 1) * $row_pitch) / 2.0}]
        set rows {}
        for {set i 0} {$i < $count} {incr i} {
            lappend rows [expr {$first + $i * $row_pitch}]
        }
        set li_low [expr {[lindex $rows 0] - $half - $end}]
        set li_high [expr {[lindex $rows end] + $half + $end}]

        # rails across the cell; VDD leaves room for a contact half a spacing inside the edge
        set supply_high [expr {[rule mcon_space] / 2.0 + $half + $via}]
        set gate_low [expr {$gate_y - $half - $m1_side}]
        set gate_high [expr {$gate_y + $half + $m1_side}]
        pin m1 0 0 $width $supply_high VDD inout power
        pin m1 0 $gate_low $width $gate_high PCHB input
        rect nwell 0 0 $width $height

        # diffusion and butted n-tap
        rect pdiff $butt $diff_bottom $diff_right $diff_top
        rect nsd $tap_left $diff_bottom $butt $diff_top
        foreach y $rows {
            cut nsc $tap_x $y
            foreach x [list $supply_left $bl_x $blb_x $supply_right] {
                cut pdc $x $y
            }
        }
        rect li [expr {$tap_x - $half}] $li_low [expr {$supply_left + $half}] $li_high
        foreach x [list $bl_x $blb_x $supply_right] {
            rect li [expr {$x - $half}] $li_low [expr {$x + $half}] $li_high
        }

        # gates joined above the strip by one poly bar, contacted over each gate
        set centres {}
        foreach x [list $supply_left $bl_x $blb_x] {
            set gate_left [expr {$x + $half + [rule contact_gate_space]}]
            rect poly $gate_left [expr {$diff_bottom - [rule poly_endcap]}] [expr {$gate_left + $length}] $gate_y
            lappend centres [expr {$gate_left + $length / 2.0}]
        }
        set bar_left [expr {[lindex $centres 0] - $half - [rule poly_contact_end]}]
        set bar_right [expr {[lindex $centres end] + $half + [rule poly_contact_end]}]
        set pad [expr {$half + [rule poly_contact_enclosure]}]
        rect poly $bar_left [expr {$gate_y - $pad}] $bar_right [expr {$gate_y + $pad}]
        foreach x $centres {
            cut pc $x $gate_y
            cut mcon $x $gate_y
        }
        rect li [expr {[lindex $centres 0] - $half - $end}] [expr {$gate_y - $half}] [expr {[lindex $centres end] + $half + $end}] [expr {$gate_y + $half}]

        # Each bitline column reaches its metal 2 line by a metal 1 jumper
        # just under PCHB, so the VDD straps stop below the jumpers.
        set jumper_y [expr {$gate_low - [rule m1_space] - $via}]
        set supply_top [expr {$jumper_y - $via - [rule m1_space]}]
        foreach x [list $supply_left $supply_right] {
            set top 0
            foreach y $rows {
                if {$y + $half + $m1_end <= $supply_top} {
                    cut mcon $x $y
                    set top [expr {$y + $half + $m1_end}]
                }
            }
            rect m1 [expr {$x - $half - $m1_side}] 0 [expr {$x + $half + $m1_side}] $top
        }
        set strap_low [expr {$supply_high + [rule m1_space]}]
        foreach {x line_x} [list $bl_x $bitline_x $blb_x [expr {$width - $bitline_x}]] {
            set bottom ""
            foreach y $rows {
                if {$y - $half - $m1_end >= $strap_low} {
                    cut mcon $x $y
                    if {$bottom eq ""} {
                        set bottom [expr {$y - $half - $m1_end}]
                    }
                }
            }
            rect m1 [expr {$x - $half - $m1_side}] $bottom [expr {$x + $half + $m1_side}] [expr {$jumper_y + $via}]
            rect m1 [expr {min($x, $line_x)}] [expr {$jumper_y - $via}] [expr {max($x, $line_x)}] [expr {$jumper_y + $via}]
            via1 $line_x $jumper_y
        }

        # bitlines through the cell
        pin m2 [expr {$bitline_x - $line}] 0 [expr {$bitline_x + $line}] $height BL
        pin m2 [expr {$width - $bitline_x - $line}] 0 [expr {$width - $bitline_x + $line}] $height BLB
    }
}
