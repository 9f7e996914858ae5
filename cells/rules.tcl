namespace eval aketrack {
    variable rules [dict create]
    dict set rules diff_space 0.27          ;# difftap.3
    dict set rules diff_gate_overhang 0.25  ;# poly.7
    dict set rules poly_space 0.21          ;# poly.2
    dict set rules poly_diff_space 0.075    ;# poly.4
    dict set rules poly_endcap 0.13         ;# poly.8
    dict set rules contact 0.17             ;# licon.1, mcon.1
    dict set rules contact_gate_space 0.055 ;# licon.11
    dict set rules diff_contact_enclosure 0.04 ;# licon.5a
    dict set rules poly_contact_enclosure 0.05 ;# licon.8
    dict set rules poly_contact_end 0.08    ;# licon.8a
    dict set rules poly_contact_diff_space 0.19 ;# licon.14
    dict set rules poly_contact_pdiff_space 0.235 ;# licon.9 with psdm.5a
    dict set rules tap_contact_end 0.12     ;# licon.7
    dict set rules tap_contact_side 0.06    ;# licon.5a with margin
    dict set rules li_space 0.17            ;# li.3
    dict set rules li_contact_end 0.08      ;# li.5
    dict set rules mcon_space 0.19          ;# ct.2
    dict set rules m1_width 0.14            ;# m1.1
    dict set rules m1_space 0.14            ;# m1.2
    dict set rules m1_mcon_enclosure 0.03   ;# m1.4
    dict set rules m1_mcon_end 0.06         ;# m1.5
    dict set rules m2_width 0.14            ;# m2.1
    dict set rules m2_space 0.14            ;# m2.2
    dict set rules via1 0.26                ;# via.1a with via.4a, as Magic draws it
    dict set rules via1_end 0.03            ;# via.5a less via.4a
    dict set rules via2 0.28                ;# via2.1a with via2.4, as Magic draws it
    dict set rules via2_m2_end 0.045        ;# via2.4a less via2.4
    dict set rules m3_via2_enclosure 0.025  ;# met3.4 beyond the drawn via2
    dict set rules m3_space 0.30            ;# met3.2
    dict set rules m3_area 0.24             ;# met3.6
    dict set rules transistor_w 0.42        ;# difftap.2
    dict set rules nwell_pdiff 0.18         ;# difftap.8
    dict set rules nwell_ndiff 0.34         ;# difftap.9
    dict set rules nwell_ntap 0.18          ;# difftap.10
    dict set rules contact_space 0.17       ;# licon.2
    dict set rules tap_contact_butt 0.06    ;# licon.5b
    dict set rules diff_contact_end 0.06    ;# licon.5c

    # device sizes of the 6T cell, also used by the trackcell
    variable sizes [dict create access_w 0.42 pulldown_w 0.84 pullup_w 0.42 length 0.15 clamp_w 0.42]

    # column periphery; the isolation width is per finger, two fingers a side
    dict set sizes precharge_w 8.0
    dict set sizes isolation_w 5.0
    dict set sizes latch_n_w 2.0
    dict set sizes latch_n_l 0.5
    dict set sizes latch_p_w 0.42
    dict set sizes restore_w 2.0
    dict set sizes tail_w 2.0
    dict set sizes out_n_w 0.42
    dict set sizes out_p_w 0.84

    # row periphery gates: widths per finger, finger and stack counts, and
    # the number of inverters in the wordline delay stage
    dict set sizes logic_inv_n_w 0.65
    dict set sizes logic_inv_p_w 1.0
    dict set sizes logic_nand2_n_w 0.65
    dict set sizes logic_nand2_p_w 0.65
    dict set sizes delay_n_w 0.42
    dict set sizes delay_p_w 0.63
    dict set sizes delay_p_fingers 2
    dict set sizes delay_pairs 1
    dict set sizes buffer_n_w 0.65
    dict set sizes buffer_p_w 1.0
    dict set sizes buffer_fingers 4
    dict set sizes predecode_nand_n_w 0.65
    dict set sizes predecode_nand_p_w 0.65
    dict set sizes predecode_nand_stacks 3
    dict set sizes predecode_nand_p_fingers 3
    dict set sizes predecode_out_n_w 0.65
    dict set sizes predecode_out_p_w 1.0
    dict set sizes predecode_out_fingers 6
    dict set sizes row_nand_n_w 0.65
    dict set sizes row_nand_p_w 1.0
    dict set sizes row_nand_stacks 4
    dict set sizes row_nand_p_fingers 4
    dict set sizes row_driver_n_w 0.5
    dict set sizes row_driver_p_w 1.0
    dict set sizes row_driver_fingers 12

    proc rule {name} {
        variable rules
        return [dict get $rules $name]
    }

    proc size {name} {
        variable sizes
        return [dict get $sizes $name]
    }

    # Vertical metal 2 tracks of a strap or clamp column, as x from the cell's
    # left edge. The first is far enough in for its via pad to clear the
    # bitline of the cell to the left, and the pitch leaves room for a via
    # pad beside a line.
    proc tracks {count} {
        set pitch [expr {ceil(([rule via1] / 2.0 + [rule m2_space] + [rule m2_width] / 2.0) * 100) / 100.0}]
        set x {}
        for {set i 0} {$i < $count} {incr i} {
            lappend x [expr {0.35 + $i * $pitch}]
        }
        return $x
    }

    # Span of a column of contacts in a diffusion from bottom to top, as its
    # lower and upper edge. The span holds a whole number of cuts, so that
    # Magic's cut array fills it from end to end, and it is centred, so that
    # the local interconnect ends at the same place on every device.
    proc contact_span {bottom top} {
        set contact [rule contact]
        set pitch [expr {$contact + [rule contact_space]}]
        set room [expr {$top - $bottom - 2 * [rule diff_contact_end]}]
        set count [expr {int(($room + [rule contact_space]) / $pitch + 1e-6)}]
        set length [expr {$count * $pitch - [rule contact_space]}]
        set low [expr {($bottom + $top - $length) / 2.0}]
        return [list $low [expr {$low + $length}]]
    }

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # Magic draws a contact as its cut, so a square of the contact size centred on (x, y)
    proc cut {layer x y {size ""}} {
        if {$size eq ""} {
            set size [rule contact]
        }
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # via from metal 1 to metal 2 with each metal running past the cut on two
    # opposite sides, metal 1 along x and metal 2 along y
    proc via1 {x y} {
        set half [expr {[rule via1] / 2.0}]
        set end [rule via1_end]
        cut via1 $x $y [rule via1]
        rect m1 [expr {$x - $half - $end}] [expr {$y - $half}] [expr {$x + $half + $end}] [expr {$y + $half}]
        rect m2 [expr {$x - $half}] [expr {$y - $half - $end}] [expr {$x + $half}] [expr {$y + $half + $end}]
    }

    proc pin {layer x1 y1 x2 y2 name {direction inout} {use signal}} {
        rect $layer $x1 $y1 $x2 $y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make
        port class $direction
        port use $use
    }

    proc new_cell {name} {
        load $name -silent
    }
}
