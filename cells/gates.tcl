namespace eval aketrack {

    proc gate_stage {kind inputs n_w p_w {n_fingers 1} {p_fingers 1}} {
        return [dict create kind $kind inputs $inputs n_w $n_w p_w $p_w n_fingers $n_fingers p_fingers $p_fingers]
    }

    # stages of each tile and the name of its output
    proc gate_design {name} {
        set output Y
        set wordline 0
        switch -- $name {
            logic_inv {
                set stages [list [gate_stage inv A [size logic_inv_n_w] [size logic_inv_p_w]]]
            }
            logic_nand2 {
                set stages [list [gate_stage nand {A B} [size logic_nand2_n_w] [size logic_nand2_p_w]]]
            }
            delay_inv {
                set stages [list [gate_stage inv A [size delay_n_w] [size delay_p_w] 1 [size delay_p_fingers]]]
            }
            buffer_inv {
                set fingers [size buffer_fingers]
                set stages [list [gate_stage inv A [size buffer_n_w] [size buffer_p_w] $fingers $fingers]]
            }
            predecode {
                set fingers [size predecode_out_fingers]
                set stages [list [gate_stage nand {A B C} [size predecode_nand_n_w] [size predecode_nand_p_w] [size predecode_nand_stacks] [size predecode_nand_p_fingers]] \
                                [gate_stage inv X [size predecode_out_n_w] [size predecode_out_p_w] $fingers $fingers]]
            }
            row_driver {
                set fingers [size row_driver_fingers]
                set stages [list [gate_stage nand {A B} [size row_nand_n_w] [size row_nand_p_w] [size row_nand_stacks] [size row_nand_p_fingers]] \
                                [gate_stage inv X [size row_driver_n_w] [size row_driver_p_w] $fingers $fingers]]
                set output WL
                set wordline 1
            }
            default {
                error "gate: no gate tile is named '$name'"
            }
        }
        return [dict create stages $stages output $output wordline $wordline]
    }

    proc snap {value} {
        return [expr {round($value * 200) / 200.0}]
    }

    proc grid_up {value} {
        return [expr {ceil($value * 200 - 1e-6) / 200.0}]
    }

    proc grid_down {value} {
        return [expr {floor($value * 200 + 1e-6) / 200.0}]
    }

    # Heights shared by every gate tile, as y in an unflipped row.
    proc gate_frame {} {
        set g [sixt_geometry]
        set height [dict get $g height]
        set supply_low [dict get $g supply_low]
        set via [expr {[rule via1] / 2.0}]
        set run [expr {[rule contact] / 2.0 + [rule m1_mcon_enclosure]}]
        set f [dict create height $height supply_low $supply_low supply_y [dict get $g supply_y]]
        dict set f ground_high [expr {$height - $supply_low}]
        dict set f ground_y [expr {$height - [dict get $g supply_y]}]
        dict set f wordline_y [dict get $g wordline_y]

        # Diffusion stays in from the edge by half a gate end spacing beyond
        # the gate end, so that the flipped row's gates keep their distance.
        dict set f edge [expr {max([rule diff_space] / 2.0, [rule poly_endcap] + [rule poly_space] / 2.0)}]

        # The outer levels leave room beside the rails for a bus via's pad.
        dict set f low [expr {$height - $supply_low + [rule m1_space] + $via}]
        dict set f high [expr {$supply_low - [rule m1_space] - $via}]
        dict set f level_pitch [expr {2 * $run + [rule m1_space]}]
        return $f
    }

    proc gate_pitch {} {
        return [expr {[rule contact] + 2 * [rule contact_gate_space] + [size length]}]
    }

    proc gate_check {name stage} {
        dict with stage {}
        if {$kind ni {inv nand}} {
            error "gate: $name has a stage of kind '$kind', not inv or nand"
        }
        set wanted [expr {$kind eq "inv" ? {1} : {2 3}}]
        if {[llength $inputs] ni $wanted} {
            error "gate: a $kind stage of $name has [llength $inputs] inputs, and it takes [join $wanted { or }]"
        }
        set least [expr {max([rule transistor_w], [rule contact] + 2 * [rule diff_contact_end])}]
        foreach {side value} [list n $n_w p $p_w] {
            if {![string is double -strict $value] || $value < $least - 1e-9} {
                error "gate: the $side width '$value' of $name is not a transistor width of [format %.2f $least] um or more"
            }
        }
        foreach {side value} [list n $n_fingers p $p_fingers] {
            if {![string is integer -strict $value] || $value < 1} {
                error "gate: the $side finger count of $name must be a positive whole number, got '$value'"
            }
        }
    }

    # Input of each gate and the net of each column, left to right. A NAND's
    # stacks alternate in direction, so that neighbouring stacks share their
    # ground or output column.
    proc gate_columns {stage} {
        dict with stage {}
        set k [expr {$kind eq "inv" ? 1 : [llength $inputs]}]
        set gates {}
        for {set s 0} {$s < max($n_fingers, $p_fingers)} {incr s} {
            if {$s % 2} {
                lappend gates {*}[lreverse $inputs]
            } else {
                lappend gates {*}$inputs
            }
        }
        set n_gates [expr {$k * $n_fingers}]
        set p_gates [expr {$k * $p_fingers}]
        set n_nets {}
        set p_nets {}
        for {set i 0} {$i <= [llength $gates]} {incr i} {
            if {$i > $n_gates} {
                lappend n_nets ""
            } elseif {$i % $k} {
                lappend n_nets -
            } else {
                lappend n_nets [expr {($i / $k) % 2 ? "out" : "ground"}]
            }
            lappend p_nets [expr {$i > $p_gates ? "" : ($i % 2 ? "out" : "supply")}]
        }
        return [list $gates $n_gates $p_gates $n_nets $p_nets]
    }

    # Places one stage with its first column at x0 and chooses its levels.
    proc gate_stage_plan {name stage x0 f} {
        gate_check $name $stage
        set half [expr {[rule contact] / 2.0}]
        set li_end [rule li_contact_end]
        set pitch [gate_pitch]
        set level_pitch [dict get $f level_pitch]
        lassign [gate_columns $stage] gates n_gates p_gates n_nets p_nets
        set kind [dict get $stage kind]
        set s [dict merge $stage [dict create x0 $x0 gates $gates n_gates $n_gates p_gates $p_gates n_nets $n_nets p_nets $p_nets]]

        set columns {}
        foreach net $n_nets {
            lappend columns [snap [expr {$x0 + [llength $columns] * $pitch}]]
        }
        dict set s columns $columns
        set gate_x {}
        foreach x [lrange $columns 0 end-1] {
            lappend gate_x [snap [expr {$x + $pitch / 2.0}]]
        }
        dict set s gate_x $gate_x

        set n_bottom [dict get $f edge]
        set n_top [expr {$n_bottom + [dict get $stage n_w]}]
        set p_top [expr {[dict get $f height] - [dict get $f edge]}]
        set p_bottom [expr {$p_top - [dict get $stage p_w]}]
        dict set s n_bottom $n_bottom
        dict set s n_top $n_top
        dict set s p_bottom $p_bottom
        dict set s p_top $p_top
        lassign [contact_span $n_bottom $n_top] n_low n_high
        lassign [contact_span $p_bottom $p_top] p_low p_high
        dict set s n_span [list $n_low $n_high]
        dict set s p_span [list $p_low $p_high]

        # levels between the diffusions, clear of the contacts' local
        # interconnect beside each gate and of the output bars
        set n_li_top [expr {$n_high + $li_end}]
        set p_li_bottom [expr {$p_low - $li_end}]
        if {$kind eq "nand"} {
            set n_li_top [expr {max($n_li_top, [dict get $f low] + $half)}]
            set p_li_bottom [expr {min($p_li_bottom, [dict get $f high] - $half)}]
        }
        set lo [grid_up [expr {max($n_li_top + [rule li_space] + $half, \
                                   $n_top + [rule poly_contact_diff_space] + $half, \
                                   [dict get $f low] + $level_pitch)}]]
        set hi [grid_down [expr {min($p_li_bottom - [rule li_space] - $half, [dict get $f high] - $level_pitch)}]]
        set poly_hi [grid_down [expr {min($hi, $p_bottom - [rule poly_contact_pdiff_space] - $half)}]]
        set widths "n and p widths of [dict get $stage n_w] um and [dict get $stage p_w] um"

        if {$kind eq "inv"} {
            if {$lo > $poly_hi + 1e-9} {
                error "gate: $name does not fit the row pitch: its $widths leave no room for the gate contact"
            }
            dict set s in_level $lo
        } else {
            set levels {}
            foreach input [dict get $stage inputs] {
                dict set levels $input [snap [expr {$lo + [dict size $levels] * $level_pitch}]]
            }
            if {[lindex $levels end] > $hi + 1e-9} {
                set room [expr {$hi < $lo ? 0 : int(($hi - $lo) / $level_pitch + 1e-6) + 1}]
                error "gate: $name does not fit the row pitch: its $widths leave room for $room of its [dict size $levels] input levels"
            }
            dict set s levels $levels

            # A pair of gates on one input shares a poly bar with its contact
            # over the column between them. Single gates have a pad each, and
            # two pads side by side are set apart in height.
            set stagger [expr {2 * ($half + [rule poly_contact_end]) + [rule poly_space]}]
            set contacts {}
            set previous ""
            for {set j 0} {$j < [llength $gates]} {incr j} {
                set input [lindex $gates $j]
                if {$j + 1 < [llength $gates] && [lindex $gates [expr {$j + 1}]] eq $input} {
                    lappend contacts [list [lindex $columns [expr {$j + 1}]] $lo $input $j [expr {$j + 1}]]
                    set previous ""
                    incr j
                    continue
                }
                set level $lo
                if {$previous eq [expr {$j - 1}] && [lindex $contacts end 1] == $lo} {
                    set level [expr {$lo + $stagger}]
                }
                if {$level > $poly_hi + 1e-9} {
                    error "gate: $name does not fit the row pitch: its $widths leave no room to set its gate contacts apart"
                }
                lappend contacts [list [lindex $gate_x $j] $level $input $j $j]
                set previous $j
            }
            dict set s contacts $contacts
        }
        dict set s next_x [snap [expr {[lindex $columns end] + 2 * ($half + [rule diff_contact_enclosure]) + [rule diff_space]}]]
        return $s
    }

    # Places every stage of a tile, each as upright gates over an
    # n-diffusion along the VSS rail and a p-diffusion along the VDD rail,
    # after the tile's taps at its left end. Returns the tile's width, the
    # metal 1 level of each input at its left edge and of its output, as y in
    # an unflipped row, for the tile itself and for the tiler.
    proc gate_plan {name} {
        set design [gate_design $name]
        set f [gate_frame]
        set half [expr {[rule contact] / 2.0}]
        set run [expr {$half + [rule m1_mcon_enclosure]}]
        set tap_x [rule nwell_ntap]
        set tap_w [expr {[rule contact] + 2 * [rule tap_contact_end]}]
        set x [snap [expr {$tap_x + $tap_w + [rule diff_space] + $half + [rule diff_contact_enclosure]}]]
        set stages {}
        foreach stage [dict get $design stages] {
            if {[llength $stages] && [dict get $stage kind] ne "inv"} {
                error "gate: only an inverter can follow the first stage of $name"
            }
            set s [gate_stage_plan $name $stage $x $f]
            lappend stages $s
            set x [dict get $s next_x]
        }

        # The n-well edge lies midway between the diffusions' limits.
        set n_top [tcl::mathfunc::max {*}[lmap s $stages {dict get $s n_top}]]
        set p_bottom [tcl::mathfunc::min {*}[lmap s $stages {dict get $s p_bottom}]]
        set low_well [expr {$n_top + [rule nwell_ndiff]}]
        set high_well [expr {$p_bottom - [rule nwell_pdiff]}]
        if {$low_well > $high_well + 1e-9} {
            error "gate: $name does not fit the row pitch: its diffusions leave no room for the n-well edge"
        }

        # The n-well ends at the tile's right edge. A tile that faces the core
        # keeps its diffusion a whole spacing in from that edge, since the
        # core's taps lie near its own edge.
        set last [lindex $stages end]
        set margin [expr {max([rule nwell_pdiff], [rule diff_space] / ([dict get $design wordline] ? 1.0 : 2.0))}]
        set width [expr {[lindex [dict get $last columns] end] + $half + [rule diff_contact_enclosure] + $margin}]
        if {[dict get $last kind] eq "nand"} {
            set width [expr {max($width, [dict get $last next_x] + $run + [rule m1_space] / 2.0)}]
        }

        set first [lindex $stages 0]
        if {[dict get $first kind] eq "inv"} {
            set inputs [dict create [lindex [dict get $first inputs] 0] [dict get $first in_level]]
        } else {
            set inputs [dict get $first levels]
        }
        return [dict create name $name stages $stages width [grid_up $width] inputs $inputs \
                    output [dict get $design output] output_level [snap [dict get $f low]] \
                    wordline [dict get $design wordline] wordline_y [dict get $f wordline_y] \
                    tap_x $tap_x tap_w $tap_w nwell_bottom [snap [expr {($low_well + $high_well) / 2.0}]]]
    }

    # contact column in a diffusion, with local interconnect from low to high
    proc gate_contacts {layer x span low high} {
        set half [expr {[rule contact] / 2.0}]
        rect $layer [expr {$x - $half}] [lindex $span 0] [expr {$x + $half}] [lindex $span 1]
        rect li [expr {$x - $half}] $low [expr {$x + $half}] $high
    }

    # poly contact with its local interconnect running past the cut along x
    proc gate_poly_contact {x y} {
        set half [expr {[rule contact] / 2.0}]
        set end [expr {$half + [rule li_contact_end]}]
        cut pc $x $y
        rect li [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]
    }

    # horizontal metal 1 run over contacts, from x1 to x2 at level y
    proc gate_run {x1 x2 y} {
        set run [expr {[rule contact] / 2.0 + [rule m1_mcon_enclosure]}]
        rect m1 $x1 [expr {$y - $run}] $x2 [expr {$y + $run}]
    }

    proc gate_draw_stage {s f tile_width first last wordline {join 0}} {
        dict with s {}
        set half [expr {[rule contact] / 2.0}]
        set li_end [rule li_contact_end]
        set length [size length]
        set endcap [rule poly_endcap]
        set enclosure [expr {$half + [rule diff_contact_enclosure]}]
        set run_end [expr {$half + [rule m1_mcon_end]}]
        set low [dict get $f low]
        set high [dict get $f high]
        set ground_y [dict get $f ground_y]
        set supply_y [dict get $f supply_y]

        # diffusions
        rect ndiff [expr {[lindex $columns 0] - $enclosure}] $n_bottom [expr {[lindex $columns $n_gates] + $enclosure}] $n_top
        rect pdiff [expr {[lindex $columns 0] - $enclosure}] $p_bottom [expr {[lindex $columns $p_gates] + $enclosure}] $p_top

        # Gates run over both diffusions where both have them, and otherwise
        # from their own diffusion to their contact.
        set pad_side [expr {$half + [rule poly_contact_enclosure]}]
        set pad_end [expr {$half + [rule poly_contact_end]}]
        if {$kind eq "inv"} {
            set reach [dict create]
            for {set j 0} {$j < [llength $gates]} {incr j} {
                dict set reach $j [list [expr {$in_level - $pad_side}] [expr {$in_level + $pad_side}]]
            }
            set bar_right [expr {[lindex $gate_x end] + $length / 2.0}]
            rect poly [expr {[lindex $columns 0] - $half - [rule poly_contact_end]}] [expr {$in_level - $pad_side}] $bar_right [expr {$in_level + $pad_side}]
        } else {
            set reach [dict create]
            foreach contact $contacts {
                lassign $contact x level input j1 j2
                if {$j1 == $j2} {
                    rect poly [expr {$x - $pad_side}] [expr {$level - $pad_end}] [expr {$x + $pad_side}] [expr {$level + $pad_end}]
                    dict set reach $j1 [list [expr {$level - $pad_end}] [expr {$level + $pad_end}]]
                } else {
                    set left [expr {[lindex $gate_x $j1] - $length / 2.0}]
                    set right [expr {[lindex $gate_x $j2] + $length / 2.0}]
                    rect poly $left [expr {$level - $pad_side}] $right [expr {$level + $pad_side}]
                    foreach j [list $j1 $j2] {
                        dict set reach $j [list [expr {$level - $pad_side}] [expr {$level + $pad_side}]]
                    }
                }
            }
        }
        for {set j 0} {$j < [llength $gates]} {incr j} {
            lassign [dict get $reach $j] reach_low reach_high
            set bottom [expr {$j < $n_gates ? $n_bottom - $endcap : $reach_low}]
            set top [expr {$j < $p_gates ? $p_top + $endcap : $reach_high}]
            set x [lindex $gate_x $j]
            rect poly [expr {$x - $length / 2.0}] $bottom [expr {$x + $length / 2.0}] $top
        }

        # diffusion contacts, sources to the rails and outputs to their bars
        lassign $n_span n_low n_high
        lassign $p_span p_low p_high
        set low_out {}
        set high_out {}
        foreach x $columns n $n_nets p $p_nets {
            if {$kind eq "inv" && $n eq "out" && $p eq "out"} {
                rect ndc [expr {$x - $half}] $n_low [expr {$x + $half}] $n_high
                gate_contacts pdc $x $p_span [expr {$n_low - $li_end}] [expr {$p_high + $li_end}]
                cut mcon $x $low
                lappend low_out $x
                continue
            }
            switch -- $n {
                ground {
                    gate_contacts ndc $x $n_span [expr {$ground_y - $half}] [expr {$n_high + $li_end}]
                    cut mcon $x $ground_y
                }
                out {
                    gate_contacts ndc $x $n_span [expr {$n_low - $li_end}] [expr {max($n_high + $li_end, $low + $half)}]
                    cut mcon $x $low
                    lappend low_out $x
                }
            }
            switch -- $p {
                supply {
                    gate_contacts pdc $x $p_span [expr {$p_low - $li_end}] [expr {$supply_y + $half}]
                    cut mcon $x $supply_y
                }
                out {
                    if {$kind eq "inv"} {
                        gate_contacts pdc $x $p_span [expr {min($p_low - $li_end, $low - $half)}] [expr {$p_high + $li_end}]
                        cut mcon $x $low
                        lappend low_out $x
                    } else {
                        gate_contacts pdc $x $p_span [expr {min($p_low - $li_end, $high - $half)}] [expr {$p_high + $li_end}]
                        cut mcon $x $high
                        lappend high_out $x
                    }
                }
            }
        }

        # gate contacts and the inputs' runs from the tile's left edge
        if {$kind eq "inv"} {
            set x [lindex $columns 0]
            gate_poly_contact $x $in_level
            cut mcon $x $in_level
            if {$first} {
                gate_run 0 [expr {$x + $run_end}] $in_level
            }
        } else {
            set far [dict create]
            foreach contact $contacts {
                lassign $contact x level input
                set y [dict get $levels $input]
                gate_poly_contact $x $level
                rect li [expr {$x - $half}] [expr {min($level, $y) - $half}] [expr {$x + $half}] [expr {max($level, $y) + $half}]
                cut mcon $x $y
                dict set far $input $x
            }
            dict for {input x} $far {
                gate_run 0 [expr {$x + $run_end}] [dict get $levels $input]
            }
        }

        # Outputs leave at the lowest level. A NAND joins its output columns
        # in metal 1 over both diffusions, so that only gate contacts stand
        # between the diffusions, and the two bars meet at the next stage's
        # first column, where a following stage takes its input. An
        # inverter's bar runs on to that column too.
        set low_out [lsort -real $low_out]
        set run [expr {$half + [rule m1_mcon_enclosure]}]
        if {$last} {
            set right [expr {$wordline ? [lindex $low_out end] + $run_end : $tile_width}]
        } else {
            set right [expr {$next_x + $run}]
        }
        if {$kind eq "nand"} {
            gate_run [expr {[lindex $low_out 0] - $run_end}] $right $low
            gate_run [expr {[lindex [lsort -real $high_out] 0] - $run_end}] [expr {$next_x + $run}] $high
            rect m1 [expr {$next_x - $run}] [expr {$low - $run}] [expr {$next_x + $run}] [expr {$high + $run}]
        } else {
            gate_run [expr {$first ? 0 : [lindex $low_out 0] - $run_end}] $right $low
            if {!$last} {
                rect m1 [expr {$next_x - $run}] [expr {$low - $run}] [expr {$next_x + $run}] [expr {$join + $run}]
            }
        }
        return [lindex $low_out end]
    }

    proc gate_tile {name} {
        set plan [gate_plan $name]
        set f [gate_frame]
        set width [dict get $plan width]
        set height [dict get $f height]
        set half [expr {[rule contact] / 2.0}]
        set run [expr {$half + [rule m1_mcon_enclosure]}]
        set wordline [dict get $plan wordline]

        # The kit's libraries may hold cells of these common names on
        # Magic's search path; create the cell empty first, so that loading
        # it reads nothing.
        cellname create $name
        new_cell $name

        # rails; a tile that faces the core keeps VSS clear of the core's row ground
        set ground_right [expr {$wordline ? $width - [rule m1_space] : $width}]
        rect m1 0 0 $ground_right [dict get $f ground_high]
        rect m1 0 [dict get $f supply_low] $width $height
        rect nwell 0 [dict get $plan nwell_bottom] $width $height

        # taps under the rails at the left end; the n-tap keeps its n-well
        # enclosure below the tile's top edge
        set tap_x [dict get $plan tap_x]
        set tap_w [dict get $plan tap_w]
        set x [expr {$tap_x + $tap_w / 2.0}]
        set tap_side [expr {$half + [rule tap_contact_side]}]
        set ground_y [dict get $f ground_y]
        set supply_y [dict get $f supply_y]
        rect psd $tap_x 0 [expr {$tap_x + $tap_w}] [expr {$ground_y + $tap_side}]
        cut psc $x $ground_y
        rect li [expr {$x - $half - [rule li_contact_end]}] [expr {$ground_y - $half}] [expr {$x + $half + [rule li_contact_end]}] [expr {$ground_y + $half}]
        cut mcon $x $ground_y
        set ntap_top [expr {$height - [rule nwell_ntap]}]
        set ntap_y [expr {$ntap_top - $tap_side}]
        rect nsd $tap_x [expr {$ntap_y - $tap_side}] [expr {$tap_x + $tap_w}] $ntap_top
        cut nsc $x $ntap_y
        rect li [expr {$x - $half}] [expr {$ntap_y - $half - [rule li_contact_end]}] [expr {$x + $half}] [expr {$supply_y + $half}]
        cut mcon $x $supply_y

        set stages [dict get $plan stages]
        set count [llength $stages]
        for {set i 0} {$i < $count} {incr i} {
            set join [expr {$i + 1 < $count ? [dict get [lindex $stages [expr {$i + 1}]] in_level] : 0}]
            set x [gate_draw_stage [lindex $stages $i] $f $width [expr {$i == 0}] [expr {$i == $count - 1}] $wordline $join]
        }

        # The driver's output goes up to metal 3 by its last output column,
        # and the wordline runs to the tile's right edge.
        set low [dict get $f low]
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        set wordline_y [dict get $f wordline_y]
        if {$wordline} {
            via1 $x $low
            set via [expr {[rule via1] / 2.0}]
            rect m2 [expr {$x - $via}] $wordline_y [expr {$x + $via}] $low
            cut via2 $x $wordline_y [rule via2]
            set m2_half [expr {[rule via2] / 2.0}]
            set m2_end [rule via2_m2_end]
            rect m2 [expr {$x - $m2_half - $m2_end}] [expr {$wordline_y - $m2_half}] [expr {$x + $m2_half + $m2_end}] [expr {$wordline_y + $m2_half}]
            set m3_left [expr {min($x - $m3_half, $width - [rule m3_area] / (2 * $m3_half))}]
            rect m3 [grid_down $m3_left] [expr {$wordline_y - $m3_half}] $width [expr {$wordline_y + $m3_half}]
        }

        # ports
        dict for {input y} [dict get $plan inputs] {
            pin m1 0 [expr {$y - $run}] [expr {2 * $run}] [expr {$y + $run}] $input input
        }
        if {$wordline} {
            pin m3 [expr {$width - 2 * $m3_half}] [expr {$wordline_y - $m3_half}] $width [expr {$wordline_y + $m3_half}] [dict get $plan output] output
        } else {
            pin m1 [expr {$width - 2 * $run}] [expr {$low - $run}] $width [expr {$low + $run}] [dict get $plan output] output
        }
        pin m1 0 [dict get $f supply_low] $width $height VDD inout power
        pin m1 0 0 $ground_right [dict get $f ground_high] VSS inout ground
    }

    proc logic_inv {} {
        gate_tile logic_inv
    }

    proc logic_nand2 {} {
        gate_tile logic_nand2
    }

    proc delay_inv {} {
        gate_tile delay_inv
    }

    proc buffer_inv {} {
        gate_tile buffer_inv
    }

    proc predecode {} {
        gate_tile predecode
    }

    proc row_driver {} {
        gate_tile row_driver
    }
}
