namespace eval aketrack {

    # dummy load pairs on EN0[0..3] and EN1[0..3]
    variable enable_loads {12 27 27 21 15 25 25 18}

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

    proc enable_line {j} {
        return "EN[expr {$j / 4}]\[[expr {$j % 4}]\]"
    }

    # Decode tiles beside each driver row, bottom row first, each as its cell
    # and the net on each port. The NAND of code 3 has its inverter beside
    # it in the same row, because a NAND's output leaves only on its right,
    # while the inputs of the column come from the left.
    proc enable_decode {} {
        return [list \
            [list [list logic_inv [dict create A "TRIM\[0\]" Y TB0]]] \
            [list [list logic_inv [dict create A "TRIM\[1\]" Y TB1]]] \
            [list [list logic_nand2 [dict create A TB0 B TB1 Y T1]]] \
            [list [list logic_inv [dict create A TB1 Y T2]]] \
            [list [list logic_nand2 [dict create A "TRIM\[0\]" B "TRIM\[1\]" Y T3B]] \
                  [list logic_inv [dict create A T3B Y T3]]] \
            [list [list logic_inv [dict create A "RA\[3\]" Y SEL0]]] \
            [list [list logic_inv [dict create A SEL0 Y SEL1]]] \
            {}]
    }

    # Floor of the block, as x of its columns from the left edge and the
    # tracks of its two buses. From the left: the bus of the decode inputs,
    # the decode column, the bus of the predecoder inputs, then in each
    # driver row the predecoder, the link to the driver, the driver and the
    # dummy load, whose enable line a metal 2 track takes up to the core.
    proc enable_floor {loads} {
        enable_check $loads
        set f [gate_frame]
        set via [expr {[rule via1] / 2.0}]
        set pad [expr {$via + [rule via1_end]}]
        set pitch [expr {2 * $pad + [rule m1_space]}]
        set decode [enable_decode]
        set plans [dict create]
        foreach cell {logic_inv logic_nand2 predecode row_driver} {
            dict set plans $cell [gate_plan $cell]
        }
        set joint [grid_up [expr {2 * [rule m1_space]}]]

        # decode tiles of each row, their x in the column and the row's width
        set column_w 0
        set slots {}
        foreach row $decode {
            set x 0
            set placed {}
            foreach tile $row {
                lappend placed [list {*}$tile $x]
                set x [expr {$x + [dict get $plans [lindex $tile 0] width] + $joint}]
            }
            lappend slots $placed
            set column_w [expr {max($column_w, $x - $joint)}]
        }

        # nets that the column takes from the left and that the predecoders take
        set left_nets {RA[3] TRIM[0] TRIM[1]}
        set right_nets {WLEN}
        foreach row $slots {
            if {![llength $row]} {
                continue
            }
            dict for {port net} [lindex $row 0 1] {
                if {$port ne "Y" && $net ni $left_nets} {
                    lappend left_nets $net
                }
            }
        }
        for {set j 0} {$j < 8} {incr j} {
            foreach net [list "SEL[expr {$j / 4}]" [expr {$j % 4 ? "T[expr {$j % 4}]" : "VDD"}]] {
                if {$net ni $right_nets} {
                    lappend right_nets $net
                }
            }
        }

        set left_w [expr {[llength $left_nets] * $pitch + [rule m1_space]}]
        set column_x $left_w
        set right_x [expr {$column_x + $column_w}]
        set predecode_x [grid_up [expr {$right_x + [llength $right_nets] * $pitch + [rule m1_space]}]]
        set predecode_w [dict get $plans predecode width]

        # The link takes the predecoder's output up to the driver's B and the
        # driver's A up to VDD, on two metal 2 jumpers a bus pitch apart.
        set output_x [expr {$predecode_x + $predecode_w + [rule m1_space] + $pad}]
        set supply_x [expr {$output_x + $pitch}]
        set driver_x [grid_up [expr {$supply_x + $pad + [rule m1_space]}]]
        set load_x [expr {$driver_x + [dict get $plans row_driver width]}]

        # The enable tracks stand over the loads at the pitch of the core's
        # clamp strip, the first clear of the loads' metal 2 drops. The supply
        # lines stand where the first data column beside the cluster column
        # has no bitline, so that they may reach the top edge.
        set line [expr {[rule m2_width] / 2.0}]
        set drop [enable_load_geometry 1]
        set drop_right [expr {[dict get $drop stack_x] + [rule via2] / 2.0}]
        set core_tracks [clamp_tracks 8]
        set first [expr {$load_x + $drop_right + [rule m2_space] + $line}]
        set enable_x {}
        for {set j 0} {$j < 8} {incr j} {
            lappend enable_x [expr {$first + [lindex $core_tracks [expr {1 + $j}]] - [lindex $core_tracks 1]}]
        }
        set data_middle [expr {$first - [lindex $core_tracks 1] + [clamp_width] + [dict get [sixt_geometry] width] / 2.0}]
        set ground_x [expr {$data_middle - $pitch / 2.0}]
        set supply_line_x [expr {$data_middle + $pitch / 2.0}]

        # every load reaches the enable track of its row and both supply lines
        set reach [expr {max($supply_line_x + $pad, [lindex $enable_x end] + [rule via2] / 2.0 + [rule m3_via2_enclosure] + $line)}]
        foreach count $loads j {0 1 2 3 4 5 6 7} {
            set width [enable_load_width $count]
            if {$load_x + $width < $reach} {
                error "enable_drivers: a load of $count pairs on [enable_line $j] is $width um wide and does not reach its enable track and the supply lines, [format %.3f [expr {$reach - $load_x}]] um from its left edge"
            }
        }

        set width [tcl::mathfunc::max {*}[lmap count $loads {expr {$load_x + [enable_load_width $count]}}]]
        return [dict create frame $f plans $plans slots $slots left_nets $left_nets right_nets $right_nets \
                    pitch $pitch column_x $column_x right_x $right_x predecode_x $predecode_x \
                    output_x $output_x supply_x $supply_x driver_x $driver_x load_x $load_x \
                    enable_x $enable_x ground_x $ground_x supply_line_x $supply_line_x \
                    width $width height [expr {8 * [dict get $f height]}]]
    }

    # x of the track of a net in a bus that starts at x0
    proc enable_track {nets net x0 pitch} {
        return [expr {$x0 + [rule m1_space] / 2.0 + ([lsearch -exact $nets $net] + 0.5) * $pitch}]
    }

    # via from a metal 2 track down to a metal 1 wire that runs to a tile's edge
    proc enable_tap {track_x y edge_x} {
        set wire [expr {[rule m1_width] / 2.0}]
        via1 $track_x $y
        rect m1 [expr {min($track_x, $edge_x)}] [expr {$y - $wire}] [expr {max($track_x, $edge_x)}] [expr {$y + $wire}]
    }

    # via from a metal 3 wire to a metal 2 track, the metal 2 running along the track
    proc enable_via2 {x y} {
        set half [expr {[rule via2] / 2.0}]
        cut via2 $x $y [rule via2]
        rect m2 [expr {$x - $half}] [expr {$y - $half - [rule via2_m2_end]}] [expr {$x + $half}] [expr {$y + $half + [rule via2_m2_end]}]
    }

    # y in the block of a height y within row j. Even rows are flipped, so
    # that the top row turns its VDD rail and n-well to the core: a tap on
    # that edge would stand too near the gate contacts of the core's first row.
    proc enable_row_y {j height y} {
        if {$j % 2 == 0} {
            return [expr {($j + 1) * $height - $y}]
        }
        return [expr {$j * $height + $y}]
    }

    # Builds the eight enable line drivers and the cluster select and trim
    # decode, to stand under the core's cluster column. Row j holds the
    # driver of enable line j, EN0[0] at the bottom.
    proc enable_drivers {name loads} {
        set floor [enable_floor $loads]
        dict with floor {}
        foreach cell {logic_inv logic_nand2 predecode row_driver} {
            if {[lsearch -exact [cellname list allcells] $cell] < 0} {
                error "enable_drivers: the leaf cell $cell is not loaded"
            }
        }
        set rail_h [expr {[dict get $frame height] - [dict get $frame supply_low]}]
        set row_h [dict get $frame height]
        set low [dict get $frame low]
        set via [expr {[rule via1] / 2.0}]
        set line [expr {[rule m2_width] / 2.0}]
        set run [expr {[rule contact] / 2.0 + [rule m1_mcon_enclosure]}]
        set predecode [dict get $plans predecode]
        set driver [dict get $plans row_driver]
        set inputs [dict get $predecode inputs]
        set driver_inputs [dict get $driver inputs]
        new_cell $name

        # tiles
        for {set j 0} {$j < 8} {incr j} {
            set flipped [expr {($j + 1) % 2}]
            set y [expr {($j + $flipped) * $row_h}]
            foreach tile [lindex $slots $j] {
                lassign $tile cell nets x
                place $cell [expr {$column_x + $x}] $y $flipped
            }
            place predecode $predecode_x $y $flipped
            place row_driver $driver_x $y $flipped
            place [enable_load_name [lindex $loads $j]] $load_x $y $flipped
        }

        # Rails run through the middle bus and the link, and VSS over the gap
        # that the driver leaves at its right edge. Only the two rails of the
        # supply pins cross the first bus, which may stand under the row
        # periphery's foot in the top cell, where its VSS rail runs.
        set pins [enable_pins]
        set pin_rails [list [dict get $pins vss_y] [dict get $pins vdd_y]]
        for {set k 0} {$k <= 8} {incr k} {
            set y [expr {$k * $row_h}]
            set start $column_x
            foreach pin_y $pin_rails {
                if {abs($pin_y - $y) < 1e-6} {
                    set start 0
                }
            }
            rect m1 $start [expr {max(0, $y - $rail_h)}] [expr {$load_x + [rule m1_space]}] [expr {min($height, $y + $rail_h)}]
        }

        # points of each bus as net, y and the edge its wire runs to
        set left {}
        set right {}
        for {set j 0} {$j < 8} {incr j} {
            set row [lindex $slots $j]
            if {[llength $row]} {
                lassign [lindex $row 0] cell nets x
                dict for {port level} [dict get $plans $cell inputs] {
                    lappend left [list [dict get $nets $port] [enable_row_y $j $row_h $level] [expr {$column_x + $x}]]
                }
                lassign [lindex $row end] cell nets x
                set output [dict get $nets Y]
                set y [enable_row_y $j $row_h $low]
                if {$output in $left_nets} {
                    if {$cell ne "logic_inv" || [llength $row] > 1} {
                        error "enable_drivers: $output leaves its tile only on the right, where the column's inputs cannot take it"
                    }
                    lappend left [list $output $y [expr {$column_x + $x}]]
                }
                if {$output in $right_nets} {
                    lappend right [list $output $y [expr {$column_x + $x + [dict get $plans $cell width]}]]
                }
                if {$output ni $left_nets && $output ni $right_nets} {
                    error "enable_drivers: the decode output $output reaches no input"
                }
            }
            set code [expr {$j % 4 ? "T[expr {$j % 4}]" : "VDD"}]
            foreach port {A B C} net [list "SEL[expr {$j / 4}]" $code WLEN] {
                lappend right [list $net [enable_row_y $j $row_h [dict get $inputs $port]] $predecode_x]
            }
        }

        # the second tile of a row takes the first one's output at its level
        for {set j 0} {$j < 8} {incr j} {
            set row [lindex $slots $j]
            if {[llength $row] < 2} {
                continue
            }
            lassign [lindex $row 0] cell - x
            set bar_x [expr {$column_x + $x + [dict get [lindex [dict get $plans $cell stages] end] next_x]}]
            set right_edge [expr {$column_x + $x + [dict get $plans $cell width]}]
            lassign [lindex $row 1] second - x
            set y [enable_row_y $j $row_h [dict get $plans $second inputs A]]
            rect m1 $bar_x [expr {$y - $run}] [expr {$column_x + $x}] [expr {$y + $run}]

            # the two n-wells are too close to stand apart
            set well [enable_row_y $j $row_h [tcl::mathfunc::max [dict get $plans $cell nwell_bottom] [dict get $plans $second nwell_bottom]]]
            set edge [enable_row_y $j $row_h $row_h]
            rect nwell $right_edge [expr {min($well, $edge)}] [expr {$column_x + $x}] [expr {max($well, $edge)}]
        }

        # input pins at the left edge
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        foreach net {WLEN RA[3] TRIM[0] TRIM[1]} {
            set y [dict get $pins $net]
            if {$net in $left_nets} {
                lappend left [list $net $y pin]
            } else {
                lappend right [list $net $y pin]
            }
        }

        # bus tracks, each point's via and its wire
        foreach points [list $left $right] nets [list $left_nets $right_nets] x0 [list 0 $right_x] {
            set spans [dict create]
            foreach point $points {
                lassign $point net y
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] a b
                    dict set spans $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
                } else {
                    dict set spans $net [list $y $y]
                }
            }
            foreach net $nets {
                if {![dict exists $spans $net]} {
                    error "enable_drivers: the net $net reaches no tile"
                }
                set x [enable_track $nets $net $x0 $pitch]
                lassign [dict get $spans $net] a b

                # The supply's track takes a via on each VDD rail it passes.
                if {$net eq "VDD"} {
                    for {set k 0} {$k <= 8} {incr k 2} {
                        set y [expr {$k * $row_h}]
                        if {$y > $a && $y < $b} {
                            via1 $x $y
                        }
                    }
                }
                rect m2 [expr {$x - $line}] [expr {$a - $via}] [expr {$x + $line}] [expr {$b + $via}]
            }
            foreach point $points {
                lassign $point net y edge
                set x [enable_track $nets $net $x0 $pitch]
                if {$edge eq "pin"} {
                    enable_via2 $x $y
                    set end [expr {max($x + [rule via2] / 2.0 + [rule m3_via2_enclosure], [grid_up [expr {[rule m3_area] / (2 * $m3_half)}]])}]
                    pin m3 0 [expr {$y - $m3_half}] $end [expr {$y + $m3_half}] $net input
                } else {
                    enable_tap $x $y $edge
                }
            }
        }

        # link: the predecoder's output to the driver's B, the driver's A to VDD
        set well_low [tcl::mathfunc::max [dict get $predecode nwell_bottom] [dict get $driver nwell_bottom]]
        for {set j 0} {$j < 8} {incr j} {
            set y_out [enable_row_y $j $row_h $low]
            set y_b [enable_row_y $j $row_h [dict get $driver_inputs B]]
            set y_a [enable_row_y $j $row_h [dict get $driver_inputs A]]
            set y_supply [enable_row_y $j $row_h $row_h]
            enable_tap $output_x $y_out [expr {$predecode_x + [dict get $predecode width]}]
            enable_tap $output_x $y_b $driver_x
            rect m2 [expr {$output_x - $via}] [expr {min($y_out, $y_b) - $via}] [expr {$output_x + $via}] [expr {max($y_out, $y_b) + $via}]

            # The via to VDD sits below the rail's centre, so that its pad
            # keeps a metal 2 spacing from the row's edge, where the core's
            # bitlines end above the top row.
            enable_tap $supply_x $y_a $driver_x
            set y_via [enable_row_y $j $row_h [expr {$row_h - [rule m2_space] - $via - [rule via1_end]}]]
            via1 $supply_x $y_via
            rect m2 [expr {$supply_x - $via}] [expr {min($y_a, $y_via)}] [expr {$supply_x + $via}] [expr {max($y_a, $y_via)}]
            set well [enable_row_y $j $row_h $well_low]
            rect nwell [expr {$predecode_x + [dict get $predecode width]}] [expr {min($well, $y_supply)}] $driver_x [expr {max($well, $y_supply)}]
        }

        # supply lines over the loads, VSS on the odd rails and VDD on the even ones
        set edge_y [dict get $frame ground_y]
        rect m2 [expr {$ground_x - $line}] $row_h [expr {$ground_x + $line}] [expr {7 * $row_h}]
        rect m2 [expr {$supply_line_x - $line}] $edge_y [expr {$supply_line_x + $line}] [expr {$height - $edge_y}]
        for {set k 0} {$k <= 8} {incr k} {
            set y [expr {min(max($k * $row_h, $edge_y), $height - $edge_y)}]
            via1 [expr {$k % 2 ? $ground_x : $supply_line_x}] $y
        }

        # enable tracks from the top edge down to the metal 3 line of their row
        set m3_y [dict get $frame wordline_y]
        set half [expr {[rule via2] / 2.0}]
        for {set j 0} {$j < 8} {incr j} {
            set x [lindex $enable_x $j]
            set y [enable_row_y $j $row_h $m3_y]
            rect m2 [expr {$x - $line}] $y [expr {$x + $line}] $height

            # The via stands out from the bundle on the side whose track has
            # already ended, so that its pad clears the next track on.
            set via_x [expr {$x + $half - $line}]
            cut via2 $via_x $y [rule via2]
            rect m2 [expr {$via_x - $half}] [expr {$y - $half - [rule via2_m2_end]}] [expr {$via_x + $half}] [expr {$y + $half + [rule via2_m2_end]}]
            pin m2 [expr {$x - $line}] [expr {$height - [rule m2_width]}] [expr {$x + $line}] $height [enable_line $j] output
        }

        # supply pins on the rails at the left edge
        foreach net {VSS VDD} key {vss_y vdd_y} use {ground power} {
            set y [dict get $pins $key]
            pin m1 0 [expr {$y - $rail_h}] $pitch [expr {$y + $rail_h}] $net inout $use
        }
        return [dict create width $width height $height enable_x $enable_x]
    }

    # Heights of the pins at the left edge: the inputs in metal 3 in the top
    # row, which holds no decode tile, and the supplies on the rails below it.
    proc enable_pins {} {
        set row_h [dict get [gate_frame] height]
        set m3_pitch [expr {[rule via2] + 2 * [rule m3_via2_enclosure] + [rule m3_space]}]
        set pins [dict create vss_y [expr {7 * $row_h}] vdd_y [expr {6 * $row_h}]]
        set i 0
        foreach net {WLEN RA[3] TRIM[0] TRIM[1]} {
            dict set pins $net [expr {8 * $row_h - [rule m3_space] - $m3_pitch * ($i + 0.5)}]
            incr i
        }
        return $pins
    }
}
