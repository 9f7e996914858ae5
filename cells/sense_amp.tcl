namespace eval aketrack {

    # the same rectangle on the left and, mirrored about the cell's centre, on the right
    proc sense_amp_twin {layer x1 y1 x2 y2} {
        set width [dict get [sixt_geometry] width]
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
    }

    # contact column at x on a device from bottom to top, with its local interconnect
    proc sense_amp_contacts {layer x bottom top} {
        set half [expr {[rule contact] / 2.0}]
        set end [rule li_contact_end]
        lassign [contact_span $bottom $top] low high
        rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
        rect li [expr {$x - $half}] [expr {$low - $end}] [expr {$x + $half}] [expr {$high + $end}]
    }

    # rectangle from the least to the greatest of the x given, between two y in either order
    proc sense_amp_across {layer xs y1 y2} {
        rect $layer [tcl::mathfunc::min {*}$xs] [expr {min($y1, $y2)}] [tcl::mathfunc::max {*}$xs] [expr {max($y1, $y2)}]
    }

    # poly contact with its pad and its local interconnect, both running past the cut along y
    proc sense_amp_gate_contact {x y} {
        set half [expr {[rule contact] / 2.0}]
        set pad_side [expr {$half + [rule poly_contact_enclosure]}]
        set pad_end [expr {$half + [rule poly_contact_end]}]
        set li_end [expr {$half + [rule li_contact_end]}]
        rect poly [expr {$x - $pad_side}] [expr {$y - $pad_end}] [expr {$x + $pad_side}] [expr {$y + $pad_end}]
        cut pc $x $y
        rect li [expr {$x - $half}] [expr {$y - $li_end}] [expr {$x + $half}] [expr {$y + $li_end}]
    }

    # Via from a rail or pad in metal 1 to a metal 2 line along y. At the
    # cell's edge the metal 1 is the rail itself, which runs past the cut on
    # both sides along x.
    proc sense_amp_rail_via {x y} {
        set half [expr {[rule via1] / 2.0}]
        set end [rule via1_end]
        cut via1 $x $y [rule via1]
        rect m2 [expr {$x - $half}] [expr {$y - $half - $end}] [expr {$x + $half}] [expr {$y + $half + $end}]
    }

    proc sense_amp {} {
        set g [sixt_geometry]
        set width [dict get $g width]
        set bitline_x [dict get $g bitline_x]
        set length [size length]
        set contact [rule contact]
        set half [expr {$contact / 2.0}]
        set gap [rule contact_gate_space]
        set enclosure [rule diff_contact_enclosure]
        set endcap [rule poly_endcap]
        set li_end [rule li_contact_end]
        set li_space [rule li_space]
        set pad_end [expr {$half + [rule poly_contact_end]}]
        set pad_li [expr {$half + $li_end}]
        set tap_side [expr {$half + [rule tap_contact_side]}]
        set tap_end [expr {$half + [rule tap_contact_end]}]
        set rail [expr {[rule via1] / 2.0 + [rule via1_end]}]
        set line [expr {[rule m2_width] / 2.0}]
        set via [expr {[rule via1] / 2.0}]
        set m1_side [rule m1_mcon_enclosure]
        set m1_end [rule m1_mcon_end]
        set middle [expr {$width / 2.0}]
        set isolation_w [size isolation_w]
        set restore_w [size restore_w]
        set tail_finger [expr {[size tail_w] / 2.0}]

        # The kit's SRAM macros hold a cell of this name on Magic's search
        # path; create the cell empty first, so that loading it reads nothing.
        cellname create sense_amp
        new_cell sense_amp

        # columns, left half; the right half mirrors it
        # The source columns sit in from the bitlines, far enough for the
        # p-diffusion to keep its n-well enclosure at the cell's edge.
        set bl_x [expr {[rule nwell_pdiff] + $enclosure + $half}]
        set isolation_gate [expr {$bl_x + $half + $gap}]
        set isolation_drain [expr {$isolation_gate + $length + $gap + $half}]
        set gate_x [expr {$middle - $half - $gap - $length}]
        set gate_centre [expr {$gate_x + $length / 2.0}]
        set wide_x [expr {$gate_x + $length - [size latch_n_l]}]
        set latch_p_x [expr {$gate_centre - 2 * $half - $li_space}]
        set latch_n_x [expr {$wide_x - $gap - $half}]
        set outer_x [expr {$gate_x - $gap - $half}]
        set output_pad_x [expr {$middle - $half - $li_space - $half}]
        set outer_left [expr {$outer_x - $half - $enclosure}]
        set outer_right [expr {$width - $outer_left}]

        # rows, bottom to top: output supply, output inverters, ground, tail,
        # latch, supply, restore row, isolation rows and the enable line
        set out_tap_y [expr {[rule nwell_ntap] + $tap_side}]
        set out_p_bottom [expr {$out_tap_y + $tap_side + [rule diff_space]}]
        set out_p_top [expr {$out_p_bottom + [size out_p_w]}]
        set out_n_bottom [expr {$out_p_top + [rule nwell_pdiff] + [rule nwell_ndiff]}]
        set out_n_top [expr {$out_n_bottom + [size out_n_w]}]
        set out_li_top [expr {[lindex [contact_span $out_n_bottom $out_n_top] 1] + $li_end}]
        set out_gate_y [expr {max($out_n_top + [rule poly_contact_diff_space] + $half, $out_li_top + $li_space + $pad_li)}]
        set ground_y [expr {$out_gate_y + 2 * $pad_li + $li_space}]
        set tail_gate_y [expr {$ground_y + 2 * $pad_li + $li_space}]
        set tail_inset [lindex [contact_span 0 $tail_finger] 0]
        set tail_bottom [expr {max($tail_gate_y + $half + [rule poly_contact_diff_space], $tail_gate_y + $pad_li + $li_space + $li_end - $tail_inset)}]
        set tail_top [expr {$tail_bottom + $tail_finger}]
        set latch_n_bottom [expr {$tail_top + 2 * $endcap + [rule poly_space]}]
        set latch_n_top [expr {$latch_n_bottom + [size latch_n_w]}]
        set latch_li_top [expr {[lindex [contact_span $latch_n_bottom $latch_n_top] 1] + $li_end}]
        set cross_y [expr {max($latch_n_top + [rule poly_contact_diff_space] + $half, $latch_li_top + $li_space + $pad_li)}]
        set run_near [expr {$half + $m1_end + [rule m1_space]}]
        set run_far [expr {$run_near + [rule m1_width]}]
        # The p-diffusion clears the gate contacts, the supply's local
        # interconnect above them and, by its drain pads, SL's metal 1 hook.
        set latch_p_inset [lindex [contact_span 0 [size latch_p_w]] 0]
        set latch_p_bottom [expr {max($cross_y + $half + [rule poly_contact_pdiff_space], \
            $cross_y + $pad_li + $li_space + $li_end - $latch_p_inset, \
            $cross_y + $run_far + [rule m1_space] + $half + $m1_end - [size latch_p_w] / 2.0)}]
        set latch_p_top [expr {$latch_p_bottom + [size latch_p_w]}]
        set nwell_bottom [expr {round(($latch_n_top + [rule nwell_ndiff] + $latch_p_bottom - [rule nwell_pdiff]) * 50) / 100.0}]
        set supply_y [expr {$latch_p_top + [rule diff_space] + $tap_side}]
        set restore_bottom [expr {$supply_y + $tap_side + [rule diff_space]}]
        set restore_top [expr {$restore_bottom + $restore_w}]
        set restore_li_top [expr {[lindex [contact_span $restore_bottom $restore_top] 1] + $li_end}]
        set restore_gate_y [expr {max($restore_top + [rule poly_contact_pdiff_space] + $half, $restore_li_top + $li_space + $pad_li)}]
        # The lower isolation row clears the restore row's gate contacts and,
        # by its gate ends, the poly bar that joins the restore gates.
        set row_b [expr {max($restore_gate_y + $half + [rule poly_contact_pdiff_space], $restore_gate_y + $pad_end + [rule poly_space] + $endcap)}]
        set row_a [expr {$row_b + $isolation_w + [rule diff_space]}]
        set row_a_top [expr {$row_a + $isolation_w}]
        set enable_y [expr {$row_a_top + [rule poly_contact_pdiff_space] + $half}]
        set height [expr {$enable_y + max($pad_end + [rule poly_space] / 2.0, $rail + [rule m1_space])}]

        # wells
        rect nwell 0 $nwell_bottom $width $height
        rect nwell 0 0 $width [expr {$out_p_top + [rule nwell_pdiff]}]

        # isolation rows, one finger of each side in each row
        set isolation_left [expr {$bl_x - $half - $enclosure}]
        set isolation_right [expr {$isolation_drain + $half + $enclosure}]
        foreach bottom [list $row_b $row_a] {
            set top [expr {$bottom + $isolation_w}]
            sense_amp_twin pdiff $isolation_left $bottom $isolation_right $top
            foreach x [list $bl_x $isolation_drain [expr {$width - $isolation_drain}] [expr {$width - $bl_x}]] {
                sense_amp_contacts pdc $x $bottom $top
            }
        }
        sense_amp_twin poly $isolation_gate [expr {$row_b - $endcap}] [expr {$isolation_gate + $length}] $enable_y
        foreach x [list $isolation_gate [expr {$width - $isolation_gate - $length}]] {
            sense_amp_gate_contact [expr {$x + $length / 2.0}] $enable_y
        }

        # Restore row, VDD | gate | SL | gate | SR | gate | VDD, with the gates
        # joined above the strip by one poly bar on the PCHB rail.
        set restore_pitch [expr {$contact + 2 * $gap + $length}]
        set restore_x [expr {$middle - $restore_pitch / 2.0}]
        set restore_supply_x [expr {$restore_x - $restore_pitch}]
        rect pdiff [expr {$restore_supply_x - $half - $enclosure}] $restore_bottom [expr {$width - $restore_supply_x + $half + $enclosure}] $restore_top
        foreach x [list $restore_supply_x $restore_x [expr {$width - $restore_x}] [expr {$width - $restore_supply_x}]] {
            sense_amp_contacts pdc $x $restore_bottom $restore_top
        }
        set restore_gates {}
        foreach x [list $restore_supply_x $restore_x [expr {$width - $restore_x}]] {
            set gate_left [expr {$x + $half + $gap}]
            rect poly $gate_left [expr {$restore_bottom - $endcap}] [expr {$gate_left + $length}] $restore_gate_y
            lappend restore_gates [expr {$gate_left + $length / 2.0}]
        }
        set pad_side [expr {$half + [rule poly_contact_enclosure]}]
        sense_amp_across poly [list [expr {[lindex $restore_gates 0] - $pad_side}] [expr {[lindex $restore_gates end] + $pad_side}]] \
            [expr {$restore_gate_y - $pad_end}] [expr {$restore_gate_y + $pad_end}]
        foreach x $restore_gates {
            sense_amp_gate_contact $x $restore_gate_y
            cut mcon $x $restore_gate_y
        }

        # the restore row's sources on the supply rail below
        lassign [contact_span $restore_bottom $restore_top] restore_low
        foreach x [list $restore_supply_x [expr {$width - $restore_supply_x}]] {
            rect li [expr {$x - $half}] [expr {$supply_y - $pad_li}] [expr {$x + $half}] [expr {$restore_low - $li_end}]
            cut mcon $x $supply_y
        }

        # The contact columns of both rows are joined by one column of local
        # interconnect, metal 1 and contacts each, so that the far row's
        # current does not run along local interconnect.
        lassign [contact_span $row_b [expr {$row_b + $isolation_w}]] column_low
        lassign [contact_span $row_a $row_a_top] - column_high
        set m1_low [expr {$column_low - $m1_end}]
        set m1_high [expr {$column_high + $m1_end}]
        foreach x [list $bl_x $isolation_drain] {
            sense_amp_twin li [expr {$x - $half}] [expr {$column_low - $li_end}] [expr {$x + $half}] [expr {$column_high + $li_end}]
            sense_amp_twin mcon [expr {$x - $half}] $column_low [expr {$x + $half}] $column_high
        }
        sense_amp_twin m1 [expr {$isolation_drain - $half - $m1_side}] $m1_low [expr {$isolation_drain + $half + $m1_side}] $m1_high

        # bitlines, with vias along the whole source column
        sense_amp_twin m1 [expr {$bl_x - $via}] $m1_low [expr {$bl_x + $via}] $m1_high
        sense_amp_twin via1 [expr {$bl_x - $via}] [expr {$m1_low + [rule via1_end]}] [expr {$bl_x + $via}] [expr {$m1_high - [rule via1_end]}]
        sense_amp_twin m2 [expr {$bl_x - $via}] $m1_low [expr {$bl_x + $via}] $m1_high
        sense_amp_twin m2 [expr {$bitline_x - $line}] $m1_high [expr {$bitline_x + $line}] $height

        # latch, its gates running from the n-diffusion up through the p-diffusion
        rect ndiff [expr {$latch_n_x - $half - $enclosure}] $latch_n_bottom [expr {$width - $latch_n_x + $half + $enclosure}] $latch_n_top
        rect pdiff [expr {$latch_p_x - $half - $enclosure}] $latch_p_bottom [expr {$width - $latch_p_x + $half + $enclosure}] $latch_p_top
        # The wide part reaches up to the gate pads, so that a pad leaves no
        # notch in the poly.
        set wide_top [expr {$cross_y - $pad_end}]
        sense_amp_twin poly $wide_x [expr {$latch_n_bottom - $endcap}] [expr {$gate_x + $length}] $wide_top
        sense_amp_twin poly $gate_x $latch_n_top [expr {$gate_x + $length}] [expr {$latch_p_top + $endcap}]
        foreach x [list $latch_n_x $middle [expr {$width - $latch_n_x}]] {
            sense_amp_contacts ndc $x $latch_n_bottom $latch_n_top
        }
        foreach x [list $latch_p_x $middle [expr {$width - $latch_p_x}]] {
            sense_amp_contacts pdc $x $latch_p_bottom $latch_p_top
        }

        # Both nodes reach their far gates through contacts at one height,
        # each set out from the middle as far as the poly spacing allows, so
        # that the two gates hang from the same poly. In metal 1 SL hooks over
        # the crossing and SR under it. The hooks are alike turned half round,
        # since mirror images would cross.
        set cross_x [expr {$middle - [rule poly_space] / 2.0 - [rule poly_contact_enclosure] - $half}]
        set strap_side [expr {$half + $m1_side}]
        set strap_end [expr {$half + $m1_end}]
        lassign [contact_span $latch_n_bottom $latch_n_top] latch_n_low latch_n_high
        set latch_p_y [expr {($latch_p_bottom + $latch_p_top) / 2.0}]
        set lower_via_y [expr {$supply_y - $rail - [rule m1_space] - $via}]
        set upper_via_y [expr {$m1_low + $via}]
        set restore_y [expr {($restore_bottom + $restore_top) / 2.0}]
        set output_y [expr {$ground_y + $rail + [rule m1_space] + $strap_end}]
        foreach side {left right} over {1 -1} {
            if {$side eq "left"} {
                set n_x $latch_n_x
                set p_x $latch_p_x
                set drain_x $isolation_drain
                set node_x $restore_x
                set out_x $output_pad_x
                set far_x [expr {$width - $cross_x}]
            } else {
                set n_x [expr {$width - $latch_n_x}]
                set p_x [expr {$width - $latch_p_x}]
                set drain_x [expr {$width - $isolation_drain}]
                set node_x [expr {$width - $restore_x}]
                set out_x [expr {$width - $output_pad_x}]
                set far_x $cross_x
            }

            # drains, in metal 1 from above the ground rail to below the supply rail
            rect mcon [expr {$n_x - $half}] $latch_n_low [expr {$n_x + $half}] $latch_n_high
            cut mcon $p_x $latch_p_y
            rect m1 [expr {$n_x - $strap_side}] [expr {$output_y - $strap_end}] [expr {$n_x + $strap_side}] [expr {$latch_p_y + $strap_end}]
            set head [list [expr {$n_x - $strap_side}] [expr {$n_x + $strap_side}] [expr {$drain_x - $via - [rule via1_end]}] [expr {$drain_x + $via + [rule via1_end]}]]
            sense_amp_across m1 $head [expr {$latch_p_y - $strap_end}] [expr {$lower_via_y + $via}]

            # over the supply rail and the restore row to the isolation drains in metal 2
            via1 $drain_x $lower_via_y
            via1 $drain_x $upper_via_y
            rect m2 [expr {$drain_x - $via}] [expr {$lower_via_y - $via - [rule via1_end]}] [expr {$drain_x + $via}] [expr {$upper_via_y + $via + [rule via1_end]}]

            # the restore row's drain, onto the bridge halfway up
            via1 $drain_x $restore_y
            cut mcon $node_x $restore_y
            rect m1 [expr {$node_x - $strap_side}] [expr {$restore_y - $strap_end}] [expr {$node_x + $strap_side}] [expr {$restore_y + $strap_end}]
            sense_amp_across m1 [list $drain_x $node_x] [expr {$restore_y - $via}] [expr {$restore_y + $via}]

            # far gate, over or under the crossing
            sense_amp_gate_contact $far_x $cross_y
            cut mcon $far_x $cross_y
            set far [expr {$cross_y + $over * $run_far}]
            set pad [list [expr {$far_x - $strap_side}] [expr {$far_x + $strap_side}]]
            sense_amp_across m1 [list [expr {$n_x - $strap_side}] [expr {$n_x + $strap_side}] {*}$pad] [expr {$cross_y + $over * $run_near}] $far
            sense_amp_across m1 $pad [expr {$cross_y - $over * $strap_end}] $far

            # on to the output inverter's gate below the ground rail
            cut mcon $n_x $output_y
            rect li [expr {$n_x - $half}] [expr {$out_gate_y - $half}] [expr {$n_x + $half}] [expr {$output_y + $half}]
            sense_amp_gate_contact $out_x $out_gate_y
            rect li [expr {min($n_x, $out_x) - $half}] [expr {$out_gate_y - $half}] [expr {max($n_x, $out_x) + $half}] [expr {$out_gate_y + $half}]
        }

        # tail, two fingers either side of the shared node, joined below by a poly bar
        rect ndiff $outer_left $tail_bottom $outer_right $tail_top
        sense_amp_twin poly $gate_x [expr {$tail_gate_y - $pad_end}] [expr {$gate_x + $length}] [expr {$tail_top + $endcap}]
        rect poly $gate_x [expr {$tail_gate_y - $pad_end}] [expr {$width - $gate_x}] [expr {$tail_gate_y + $pad_end}]
        sense_amp_gate_contact $middle $tail_gate_y
        foreach x [list $outer_x $middle [expr {$width - $outer_x}]] {
            sense_amp_contacts ndc $x $tail_bottom $tail_top
        }
        lassign [contact_span $tail_bottom $tail_top] tail_low tail_high
        lassign [contact_span $latch_n_bottom $latch_n_top] - latch_high
        rect li [expr {$middle - $half}] [expr {$tail_low - $li_end}] [expr {$middle + $half}] [expr {$latch_high + $li_end}]
        sense_amp_twin li [expr {$outer_x - $half}] $ground_y [expr {$outer_x + $half}] $tail_high

        # output inverters, OUTB from SL on the left and OUT from SR on the right
        rect ndiff $outer_left $out_n_bottom $outer_right $out_n_top
        rect pdiff $outer_left $out_p_bottom $outer_right $out_p_top
        sense_amp_twin poly $gate_x [expr {$out_p_bottom - $endcap}] [expr {$gate_x + $length}] $out_gate_y
        foreach x [list $outer_x $middle [expr {$width - $outer_x}]] {
            sense_amp_contacts ndc $x $out_n_bottom $out_n_top
            sense_amp_contacts pdc $x $out_p_bottom $out_p_top
        }
        lassign [contact_span $out_n_bottom $out_n_top] out_n_low
        lassign [contact_span $out_p_bottom $out_p_top] out_p_low out_p_high
        sense_amp_twin li [expr {$outer_x - $half}] [expr {$out_p_low - $li_end}] [expr {$outer_x + $half}] $out_n_low
        set out_y [expr {($out_p_bottom + $out_p_top) / 2.0}]
        foreach x [list $outer_x [expr {$width - $outer_x}]] {
            cut mcon $x $out_y
            via1 $x $out_y
        }

        # ground: p-tap, the tail's and the inverters' sources, and the rail
        rect psd [expr {$outer_x - $tap_end}] [expr {$ground_y - $tap_side}] [expr {$width - $outer_x + $tap_end}] [expr {$ground_y + $tap_side}]
        foreach x [list $outer_x $middle [expr {$width - $outer_x}]] {
            cut psc $x $ground_y
            cut mcon $x $ground_y
        }
        rect li [expr {$outer_x - $half}] [expr {$ground_y - $pad_li}] [expr {$width - $outer_x + $half}] [expr {$ground_y + $pad_li}]
        rect li [expr {$middle - $half}] [expr {$out_n_low - $li_end}] [expr {$middle + $half}] $ground_y

        # supplies: an n-tap and rail above the latch and another below the
        # output inverters, joined by metal 2 lines along both edges of the cell
        foreach tap_y [list $out_tap_y $supply_y] {
            rect nsd [expr {$middle - $tap_end}] [expr {$tap_y - $tap_side}] [expr {$middle + $tap_end}] [expr {$tap_y + $tap_side}]
            cut nsc $middle $tap_y
            cut mcon $middle $tap_y
            rect li [expr {$middle - $half}] [expr {$tap_y - $pad_li}] [expr {$middle + $half}] [expr {$tap_y + $pad_li}]
            foreach x [list $via [expr {$width - $via}]] {
                sense_amp_rail_via $x $tap_y
            }
        }
        lassign [contact_span $latch_p_bottom $latch_p_top] latch_p_low
        rect li [expr {$middle - $half}] [expr {$latch_p_low - $li_end}] [expr {$middle + $half}] $supply_y
        rect li [expr {$middle - $half}] $out_tap_y [expr {$middle + $half}] [expr {$out_p_high + $li_end}]
        sense_amp_twin m2 0 $out_tap_y [rule m2_width] $supply_y

        # enable: the isolation gates on the rail, and the tail's gate by a metal 2 line down the middle
        foreach x [list $isolation_gate [expr {$width - $isolation_gate - $length}]] {
            cut mcon [expr {$x + $length / 2.0}] $enable_y
        }
        via1 $middle $enable_y
        cut mcon $middle $tail_gate_y
        via1 $middle $tail_gate_y
        rect m2 [expr {$middle - $line}] $tail_gate_y [expr {$middle + $line}] $enable_y

        # ports
        foreach x [list $bitline_x [expr {$width - $bitline_x}]] name {BL BLB} {
            pin m2 [expr {$x - $line}] $m1_high [expr {$x + $line}] $height $name
        }
        pin m1 0 [expr {$enable_y - $rail}] $width [expr {$enable_y + $rail}] SAE input
        pin m1 0 [expr {$restore_gate_y - $half - $m1_side}] $width [expr {$restore_gate_y + $half + $m1_side}] PCHB input
        foreach x [list [expr {$width - $outer_x}] $outer_x] name {OUT OUTB} {
            pin m2 [expr {$x - $line}] 0 [expr {$x + $line}] $out_y $name output
        }
        pin m1 0 [expr {$supply_y - $rail}] $width [expr {$supply_y + $rail}] VDD inout power
        pin m1 0 0 $width [expr {$out_tap_y + $rail}] VDD inout power
        pin m1 0 [expr {$ground_y - $rail}] $width [expr {$ground_y + $rail}] VSS inout ground
    }
}
