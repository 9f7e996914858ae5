namespace eval aketrack {

    # Both the bitcell and the trackcell are drawn from this one outline, so
    # that their poly and diffusion are the same shapes by construction.
    proc sixt_geometry {} {
        set length [size length]
        set contact [rule contact]
        set gap [rule contact_gate_space]
        set g [dict create]

        # columns of poly, left to right: access, left inverter, right inverter, access
        set diff_left [expr {[rule diff_space] / 2.0}]
        set x1 [expr {$diff_left + [rule diff_contact_enclosure] + $contact + $gap}]
        set x2 [expr {$x1 + $length + [rule poly_diff_space] + [rule diff_gate_overhang]}]
        set x3 [expr {$x2 + $length + 2 * $gap + $contact}]
        set x4 [expr {$x3 + $x2 - $x1}]
        set diff_right [expr {$x4 + $length + $gap + $contact + [rule diff_contact_enclosure]}]
        dict set g width [expr {$diff_right + $diff_left}]
        dict set g diff_left $diff_left
        dict set g diff_right $diff_right
        dict set g x1 $x1
        dict set g x2 $x2
        dict set g x3 $x3
        dict set g x4 $x4

        # rows, bottom to top: wordline contacts, n-diffusion, cross-couple contacts, p-diffusion
        set pad_bottom [expr {[rule poly_space] / 2.0}]
        set ndiff_bottom [expr {$pad_bottom + [rule poly_contact_end] + $contact + [rule poly_contact_diff_space]}]
        set access_top [expr {$ndiff_bottom + [size access_w]}]
        set ndiff_top [expr {$ndiff_bottom + [size pulldown_w]}]
        set cross_low [expr {$ndiff_top + [rule poly_contact_diff_space]}]

        # the two cross-couple contacts sit one above the other, far enough
        # apart for their local interconnect and for the corners of their poly pads
        set pad_gap [expr {$x3 - $x2 - $contact - 2 * [rule poly_contact_enclosure]}]
        set corner [expr {ceil(sqrt(pow([rule poly_space], 2) - pow($pad_gap, 2)) * 200) / 200.0}]
        set by_li [expr {[rule li_contact_end] + [rule li_space]}]
        set by_poly [expr {2 * [rule poly_contact_end] + $corner}]
        set cross_high [expr {$cross_low + $contact + max($by_li, $by_poly)}]
        set pdiff_bottom [expr {$cross_high + $contact + [rule poly_contact_pdiff_space]}]
        set pdiff_top [expr {$pdiff_bottom + [size pullup_w]}]
        set height [expr {$pdiff_top + [rule poly_endcap] + [rule poly_space] / 2.0}]
        dict set g height $height
        dict set g pad_bottom $pad_bottom
        dict set g ndiff_bottom $ndiff_bottom
        dict set g access_top $access_top
        dict set g ndiff_top $ndiff_top
        dict set g cross_low $cross_low
        dict set g cross_high $cross_high
        dict set g pdiff_bottom $pdiff_bottom
        dict set g pdiff_top $pdiff_top
        dict set g nwell_bottom [expr {round(($ndiff_top + [rule nwell_ndiff] + $pdiff_bottom - [rule nwell_pdiff]) * 50) / 100.0}]

        # horizontal wires shared by every cell of a row
        dict set g wordline_y [expr {[rule m3_space] / 2.0 + [rule via2] / 2.0 + [rule m3_via2_enclosure]}]

        # the row ground sits just clear of the bitline via pads below it
        set ground_low 1.05
        dict set g ground_low $ground_low
        dict set g ground_high [expr {$ground_low + $contact + 2 * [rule m1_mcon_enclosure]}]

        # VDD contacts stay half a contact spacing inside the edge, so that the
        # flipped row's contacts across the edge keep their distance
        set supply_y [expr {$height - [rule mcon_space] / 2.0 - $contact / 2.0}]
        dict set g supply_y $supply_y
        dict set g supply_low [expr {$supply_y - [rule via1] / 2.0}]
        dict set g contact_y [expr {$ndiff_bottom + [size access_w] / 2.0}]
        dict set g bitline_x [expr {$diff_left + [rule diff_contact_enclosure] + $contact / 2.0}]
        return $g
    }

    # poly, diffusion, contacts and the local interconnect common to both cells
    proc sixt_devices {g} {
        dict with g {}
        set length [size length]
        set half [expr {[rule contact] / 2.0}]
        set pad [expr {$half + [rule poly_contact_enclosure]}]
        set end [rule li_contact_end]
        set middle [expr {$width / 2.0}]

        # n-diffusion with narrow access ends
        set jog_left [expr {$x1 + $length + [rule poly_diff_space]}]
        set jog_right [expr {$x4 - [rule poly_diff_space]}]
        rect ndiff $diff_left $ndiff_bottom $jog_left $access_top
        rect ndiff $jog_left $ndiff_bottom $jog_right $ndiff_top
        rect ndiff $jog_right $ndiff_bottom $diff_right $access_top

        # p-diffusion and n-well
        set q_x [expr {$x2 + $length / 2.0 - 2 * $half - [rule li_space]}]
        set qb_x [expr {$width - $q_x}]
        set pdiff_left [expr {$q_x - $half - [rule diff_contact_enclosure]}]
        rect pdiff $pdiff_left $pdiff_bottom [expr {$width - $pdiff_left}] $pdiff_top
        rect nwell 0 $nwell_bottom $width $height

        # access gates with their contacts below the diffusion
        set gate_top [expr {$access_top + [rule poly_endcap]}]
        set pc_y [expr {$pad_bottom + [rule poly_contact_end] + $half}]
        foreach x [list $x1 $x4] {
            rect poly $x [expr {$pc_y}] [expr {$x + $length}] $gate_top
            set centre [expr {$x + $length / 2.0}]
            rect poly [expr {$centre - $pad}] $pad_bottom [expr {$centre + $pad}] [expr {$pc_y + $half + [rule poly_contact_end]}]
            cut pc $centre $pc_y
        }

        # inverter gates from below the n-diffusion to above the p-diffusion
        set gate_bottom [expr {$ndiff_bottom - [rule poly_endcap]}]
        set gate_end [expr {$pdiff_top + [rule poly_endcap]}]
        set pc_low [expr {$cross_low + $half}]
        set pc_high [expr {$cross_high + $half}]
        rect poly $x2 $gate_bottom [expr {$x2 + $length}] $gate_end
        rect poly $x3 $gate_bottom [expr {$x3 + $length}] $gate_end
        set left_gate [expr {$x2 + $length / 2.0}]
        set right_gate [expr {$x3 + $length / 2.0}]
        rect poly [expr {$left_gate - $pad}] [expr {$pc_high - $half - [rule poly_contact_end]}] [expr {$left_gate + $pad}] [expr {$pc_high + $half + [rule poly_contact_end]}]
        rect poly [expr {$right_gate - $pad}] [expr {$pc_low - $half - [rule poly_contact_end]}] [expr {$right_gate + $pad}] [expr {$pc_low + $half + [rule poly_contact_end]}]
        cut pc $left_gate $pc_high
        cut pc $right_gate $pc_low

        # diffusion contacts
        set near_x [expr {$x1 + $length + [rule contact_gate_space] + $half}]
        set far_x [expr {$width - $near_x}]
        cut ndc $bitline_x $contact_y
        cut ndc $near_x $contact_y
        cut ndc $middle [expr {($ground_low + $ground_high) / 2.0}]
        cut ndc $far_x $contact_y
        cut ndc [expr {$width - $bitline_x}] $contact_y
        set pdc_y [expr {($pdiff_bottom + $pdiff_top) / 2.0}]
        cut pdc $q_x $pdc_y
        cut pdc $middle $pdc_y
        cut pdc $qb_x $pdc_y

        # storage nodes in local interconnect, each crossing over to the far gate
        set li_low [expr {$contact_y - $half - $end}]
        set li_high [expr {$pdc_y + $half + $end}]
        foreach {x bar contact_x} [list $q_x 1 $near_x $qb_x -1 $far_x] {
            rect li [expr {$x - $half}] $li_low [expr {$x + $half}] $li_high
            rect li [expr {$contact_x - $half}] $li_low [expr {$contact_x + $half}] [expr {$contact_y + $half + $end}]
        }
        rect li [expr {$q_x + $half}] [expr {$pc_low - $half}] [expr {$right_gate + $half}] [expr {$pc_low + $half}]
        rect li [expr {$right_gate - $half}] [expr {$pc_low - $half - $end}] [expr {$right_gate + $half}] [expr {$pc_low + $half + $end}]
        rect li [expr {$left_gate - $half}] [expr {$pc_high - $half}] [expr {$qb_x - $half}] [expr {$pc_high + $half}]
        rect li [expr {$left_gate - $half}] [expr {$pc_high - $half - $end}] [expr {$left_gate + $half}] [expr {$pc_high + $half + $end}]

        # bitline contacts, row ground and supply in local interconnect
        foreach x [list $bitline_x [expr {$width - $bitline_x}]] {
            rect li [expr {$x - $half}] $li_low [expr {$x + $half}] [expr {$contact_y + $half + $end}]
        }
        set ground_y [expr {($ground_low + $ground_high) / 2.0}]
        rect li [expr {$middle - $half}] [expr {$ground_y - $half - $end}] [expr {$middle + $half}] [expr {$ground_y + $half + $end}]
        rect li [expr {$middle - $half}] [expr {$pdc_y - $half - $end}] [expr {$middle + $half}] [expr {$supply_y + $half}]

        # both access gates joined below the cell
        rect li [expr {$x1 + $length / 2.0 - $half - $end}] [expr {$pc_y - $half}] [expr {$x4 + $length / 2.0 + $half + $end}] [expr {$pc_y + $half}]
        return [dict create pc_y $pc_y pdc_y $pdc_y near_x $near_x far_x $far_x q_x $q_x qb_x $qb_x \
                    ground_y $ground_y middle $middle]
    }

    # row ground, supply and wordline wires that run through every cell of a row
    proc sixt_rails {g p} {
        dict with g {}
        dict with p {}
        cut mcon $middle $ground_y
        rect m1 0 $ground_low $width $ground_high
        cut mcon $middle $supply_y
        rect m1 0 $supply_low $width $height
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        rect m3 0 [expr {$wordline_y - $m3_half}] $width [expr {$wordline_y + $m3_half}]
    }

    # bitline contact up to a vertical bitline in metal 2
    proc sixt_bitline {g x} {
        dict with g {}
        cut mcon $x $contact_y
        via1 $x $contact_y
        set line [expr {[rule m2_width] / 2.0}]
        rect m2 [expr {$x - $line}] 0 [expr {$x + $line}] $height
    }

    # gate contact stack from local interconnect to the wordline in metal 3
    proc sixt_wordline {g p} {
        dict with g {}
        dict with p {}
        set half [expr {[rule contact] / 2.0}]
        set y $wordline_y
        rect li [expr {$middle - $half}] [expr {$pc_y - $half}] [expr {$middle + $half}] [expr {$y + $half}]
        cut mcon $middle $y
        via1 $middle $y
        cut via2 $middle $y [rule via2]
        set m2_half [expr {[rule via2] / 2.0}]
        set m2_end [rule via2_m2_end]
        rect m2 [expr {$middle - $m2_half - $m2_end}] [expr {$y - $m2_half}] [expr {$middle + $m2_half + $m2_end}] [expr {$y + $m2_half}]
    }

    # Neither cell has a tap, so the n-well and the substrate carry labels
    # of their own, VDD and VSS, and the straps of the row join them.
    proc sixt_pins {g} {
        dict with g {}
        pin m1 0 $supply_low $width $height VDD inout power
        pin nwell 0 $nwell_bottom $width $height VDD inout power
        pin m1 0 $ground_low $width $ground_high VGND inout ground
        pin pwell 0 0 $width $nwell_bottom VSS inout ground
    }

    proc bitline_pin {g x name} {
        set line [expr {[rule m2_width] / 2.0}]
        pin m2 [expr {$x - $line}] 0 [expr {$x + $line}] [dict get $g height] $name
    }

    proc bitcell {} {
        set g [sixt_geometry]
        new_cell bitcell
        set p [sixt_devices $g]
        sixt_rails $g $p
        set left [dict get $g bitline_x]
        set right [expr {[dict get $g width] - $left}]
        sixt_bitline $g $left
        sixt_bitline $g $right
        sixt_wordline $g $p

        # ports
        bitline_pin $g $left BL
        bitline_pin $g $right BLB
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        set y [dict get $g wordline_y]
        pin m3 0 [expr {$y - $m3_half}] [dict get $g width] [expr {$y + $m3_half}] WL input
        sixt_pins $g
    }

    # The dummy bitline takes the right access device and bitline contact.
    # The far node Q and the left bitline contact are tied to VDD, and the
    # left contact's stack and metal 2 line form the shield between the dummy
    # bitline and the data bitline to the left. The access gates leave in
    # local interconnect at the right edge for the clamp to take up to the
    # cluster's enable line, and the row wordline passes over in metal 3.
    proc trackcell {} {
        set g [sixt_geometry]
        new_cell trackcell
        set p [sixt_devices $g]
        sixt_rails $g $p
        sixt_bitline $g [dict get $g bitline_x]
        dict with g {}
        dict with p {}
        set half [expr {[rule contact] / 2.0}]
        set via [expr {[rule via1] / 2.0}]

        # dummy bitline
        sixt_bitline $g [expr {$width - $bitline_x}]

        # far node and shield to VDD
        rect li [expr {$q_x - $half}] [expr {$pdc_y - $half}] $middle [expr {$pdc_y + $half}]
        rect li $bitline_x [expr {$contact_y - $half}] $q_x [expr {$contact_y + $half}]

        # The shield's via pad on the VDD rail runs on to the edge, where it
        # meets the flipped row's pad, because two pads so close would leave
        # a notch in metal 2.
        via1 $bitline_x $supply_y
        rect m2 [expr {$bitline_x - $via}] $supply_y [expr {$bitline_x + $via}] $height

        # access gates to the clamp
        rect li [expr {$x4 + [size length] / 2.0}] [expr {$pc_y - $half}] $width [expr {$pc_y + $half}]

        # ports
        bitline_pin $g [expr {$width - $bitline_x}] DBL
        pin li [expr {$width - 2 * $half}] [expr {$pc_y - $half}] $width [expr {$pc_y + $half}] EN input
        sixt_pins $g
    }
}
