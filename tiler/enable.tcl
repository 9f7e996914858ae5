namespace eval aketrack {

    # dummy load pairs on EN0[0..3] and EN1[0..3]
    variable enable_loads {2 12 12 12 6 14 14 10}

    proc enable_check {loads} {
        if {[llength $loads] != 8} {
            error "enable_drivers: the dummy loads need 8 counts, EN0\[0\] first, got [llength $loads]"
        }
        foreach count $loads {
            if {![string is integer -strict $count] || $count < 0} {
                error "enable_drivers: a dummy load count must be a whole number of pairs, zero or more, got '$count'"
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

    # Net on each input of the driver of enable line j. The first group of
    # a cluster is always on, and the others take their thermometer bit.
    proc enable_driver_nets {j} {
        set group [expr {$j % 4}]
        return [dict create A [expr {$group ? "T$group" : "VDD"}] B "G[expr {$j / 4}]"]
    }

    # Tiles of the column, bottom row first, each as its cell and the net on
    # each port. Each cluster's predecoder stands among the rows of its own
    # four drivers, so that G0 and G1 can share a track. A second tile in a
    # row takes the first one's output.
    proc enable_column {} {
        return [list \
            [list [list logic_inv [dict create A "TRIM\[0\]" Y TB0]]] \
            [list [list predecode [dict create A SEL0 B VDD C WLEN Y G0]]] \
            [list [list logic_nand2 [dict create A TB0 B TB1 Y T1]]] \
            [list [list logic_inv [dict create A "TRIM\[1\]" Y TB1]] \
                  [list logic_inv [dict create A TB1 Y T2]]] \
            [list [list logic_nand2 [dict create A "TRIM\[0\]" B "TRIM\[1\]" Y T3B]] \
                  [list logic_inv [dict create A T3B Y T3]]] \
            [list [list logic_inv [dict create A "RA\[3\]" Y SEL0]]] \
            [list [list predecode [dict create A SEL1 B VDD C WLEN Y G1]]] \
            [list [list logic_inv [dict create A SEL0 Y SEL1]]]]
    }

    # Only a single inverter's output bar runs to both edges of its tile.
    proc enable_output_left {plan} {
        set stages [dict get $plan stages]
        return [expr {[llength $stages] == 1 && [dict get [lindex $stages 0] kind] eq "inv"}]
    }

    # Floor of the block. From the left: the bus of the column's inputs, the
    # column of decode tiles and predecoders, the bus of the drivers' inputs,
    # the drivers, and the dummy loads, over which the enable lines turn up
    # to the core on metal 2 tracks. Each bus point is a net, its y, and
    # what the run from its track reaches: a tile's edge at an offset from
    # the column's left edge, the drivers' left edge, a pin, or nothing
    # beyond the via on a rail.
    proc enable_floor {loads} {
        enable_check $loads
        set f [gate_frame]
        set row_h [dict get $f height]
        set low [dict get $f low]
        set via [expr {[rule via1] / 2.0}]
        set pad [expr {$via + [rule via1_end]}]
        set pitch [expr {2 * $pad + [rule m1_space]}]
        set plans [dict create]
        foreach cell {logic_inv logic_nand2 predecode row_driver} {
            dict set plans $cell [gate_plan $cell]
        }
        set joint [grid_up [expr {2 * [rule m1_space]}]]
        set pins [enable_pins]

        # Tiles of each row, their x in the column and the column's width.
        # Second tiles stand at one x in every row, so that where two rows
        # share a VDD rail, a tile's n-tap faces the other's n-tap and not
        # its p-diffusion, which would leave implant slivers between them.
        set column_w 0
        set second_x 0
        foreach row [enable_column] {
            if {[llength $row] > 1} {
                set second_x [expr {max($second_x, [dict get $plans [lindex $row 0 0] width] + $joint)}]
            }
        }
        set slots {}
        foreach row [enable_column] {
            set placed {}
            foreach tile $row x [list 0 $second_x] {
                if {$tile eq ""} {
                    break
                }
                lappend placed [list {*}$tile $x]
                set column_w [expr {max($column_w, $x + [dict get $plans [lindex $tile 0] width])}]
            }
            lappend slots $placed
        }

        # inputs: the pins and the column's first tiles on the left, the drivers on the right
        set left {}
        set right {}
        foreach net {WLEN RA[3] TRIM[0] TRIM[1]} {
            lappend left [list $net [dict get $pins $net] pin 0]
        }
        set driver_inputs [dict get $plans row_driver inputs]
        for {set j 0} {$j < 8} {incr j} {
            dict for {port net} [enable_driver_nets $j] {
                lappend right [list $net [enable_row_y $j $row_h [dict get $driver_inputs $port]] driver 0]
            }
            set row [lindex $slots $j]
            for {set i 0} {$i < [llength $row]} {incr i} {
                lassign [lindex $row $i] cell nets x
                dict for {port level} [dict get $plans $cell inputs] {
                    set net [dict get $nets $port]
                    if {$i == 0} {
                        lappend left [list $net [enable_row_y $j $row_h $level] column $x]
                    } elseif {$net ne [dict get [lindex $row [expr {$i - 1}] 1] Y]} {
                        error "enable_drivers: $cell takes $net, which the tile beside it does not drive"
                    }
                }
            }
        }
        set left_nets [lsort -unique [lmap point $left {lindex $point 0}]]
        set right_nets [lsort -unique [lmap point $right {lindex $point 0}]]

        # every input has a source
        set driven {VDD WLEN RA[3] TRIM[0] TRIM[1]}
        foreach row $slots {
            foreach tile $row {
                lappend driven [dict get [lindex $tile 1] Y]
            }
        }
        foreach net [concat $left_nets $right_nets] {
            if {$net ni $driven} {
                error "enable_drivers: nothing drives $net"
            }
        }

        # outputs, each to the inputs that take it
        for {set j 0} {$j < 8} {incr j} {
            set row [lindex $slots $j]
            set last [expr {[llength $row] - 1}]
            for {set i 0} {$i <= $last} {incr i} {
                lassign [lindex $row $i] cell nets x
                set plan [dict get $plans $cell]
                set output [dict get $nets Y]
                set y [enable_row_y $j $row_h $low]
                set taken [expr {$i < $last}]
                if {$output in $left_nets} {
                    if {$i > 0 || ![enable_output_left $plan]} {
                        error "enable_drivers: $output leaves its tile only on the right, where the column's inputs cannot take it"
                    }
                    lappend left [list $output $y column $x]
                    set taken 1
                }
                if {$output in $right_nets} {
                    if {$i < $last} {
                        error "enable_drivers: $output is wanted by the drivers, and a tile beside it stands in the way"
                    }
                    lappend right [list $output $y column [expr {$x + [dict get $plan width]}]]
                    set taken 1
                }
                if {!$taken} {
                    error "enable_drivers: the decode output $output reaches no input"
                }
            }
        }

        # The predecoders' VDD input takes the supply from the rail of the
        # VDD pin, the one VDD rail that crosses the first bus.
        if {"VDD" in $left_nets} {
            lappend left [list VDD [dict get $pins vdd_y] rail 0]
        }

        # Lines whose spans keep a via pad and a spacing apart share a track.
        set gap [expr {2 * max($pad, [rule via2] / 2.0 + [rule via2_m2_end]) + [rule m2_space]}]
        lassign [rows_tracks [rows_spans $left {}] $gap] left_tracks left_count
        lassign [rows_tracks [rows_spans $right {}] $gap] right_tracks right_count
        set column_x [expr {$left_count * $pitch + [rule m1_space]}]
        set right_x [expr {$column_x + $column_w}]
        set driver_x [grid_up [expr {$right_x + $right_count * $pitch + [rule m1_space]}]]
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

        # The rails run on to the supply lines whatever the loads, which
        # join each row's rails to the others.
        set rail_end [grid_up [expr {$supply_line_x + $pad}]]
        set width [tcl::mathfunc::max $rail_end {*}[lmap count $loads {expr {$load_x + [enable_load_width $count]}}]]
        return [dict create frame $f plans $plans slots $slots left $left right $right \
                    left_tracks $left_tracks right_tracks $right_tracks pitch $pitch \
                    column_x $column_x right_x $right_x driver_x $driver_x load_x $load_x \
                    enable_x $enable_x ground_x $ground_x supply_line_x $supply_line_x \
                    rail_end $rail_end width $width height [expr {8 * $row_h}]]
    }

    # x of a track of a bus that starts at x0
    proc enable_track {x0 track pitch} {
        return [expr {$x0 + [rule m1_space] / 2.0 + ($track + 0.5) * $pitch}]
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

    # Builds the eight enable line drivers with the cluster select, the trim
    # decode and each cluster's gated predecoder, to stand under the core's
    # cluster column. Row j holds the driver of enable line j, EN0[0] at the
    # bottom, and its dummy load unless the load has no pairs.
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
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        new_cell $name

        # tiles
        for {set j 0} {$j < 8} {incr j} {
            set flipped [expr {($j + 1) % 2}]
            set y [expr {($j + $flipped) * $row_h}]
            foreach tile [lindex $slots $j] {
                lassign $tile cell nets x
                place $cell [expr {$column_x + $x}] $y $flipped
            }
            place row_driver $driver_x $y $flipped
            if {[lindex $loads $j] > 0} {
                place [enable_load_name [lindex $loads $j]] $load_x $y $flipped
            }
        }

        # Rails run from the column to the supply lines over the loads. Only
        # the two rails of the supply pins cross the first bus, which may
        # stand under the row periphery's foot in the top cell, where its VSS
        # rail runs.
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
            rect m1 $start [expr {max(0, $y - $rail_h)}] $rail_end [expr {min($height, $y + $rail_h)}]
        }

        # A second tile in a row takes the first one's output by a jog at the
        # first one's right edge, up or down to its own input's level.
        for {set j 0} {$j < 8} {incr j} {
            set row [lindex $slots $j]
            if {[llength $row] < 2} {
                continue
            }
            lassign [lindex $row 0] cell - x
            set right_edge [expr {$column_x + $x + [dict get $plans $cell width]}]
            lassign [lindex $row 1] second - next_x
            set y_out [enable_row_y $j $row_h $low]
            set y_in [enable_row_y $j $row_h [dict get $plans $second inputs A]]
            set jog_x [expr {$right_edge - 2 * $run}]
            rect m1 $jog_x [expr {min($y_out, $y_in) - $run}] $right_edge [expr {max($y_out, $y_in) + $run}]
            rect m1 $jog_x [expr {$y_in - $run}] [expr {$column_x + $next_x}] [expr {$y_in + $run}]

            # the two n-wells are too close to stand apart
            set well [enable_row_y $j $row_h [tcl::mathfunc::max [dict get $plans $cell nwell_bottom] [dict get $plans $second nwell_bottom]]]
            set edge [enable_row_y $j $row_h $row_h]
            rect nwell $right_edge [expr {min($well, $edge)}] [expr {$column_x + $next_x}] [expr {max($well, $edge)}]
        }

        # bus tracks, with a via on each VDD rail that crosses the bus where
        # the VDD track passes, then each point's via and its run
        set supply_rails(left) [list [dict get $pins vdd_y]]
        set supply_rails(right) {}
        for {set k 0} {$k <= 8} {incr k 2} {
            lappend supply_rails(right) [expr {$k * $row_h}]
        }
        foreach side {left right} x0 [list 0 $right_x] {
            set points [set $side]
            set tracks [set ${side}_tracks]
            dict for {net span} [rows_spans $points {}] {
                set x [enable_track $x0 [dict get $tracks $net] $pitch]
                lassign $span a b
                if {$net eq "VDD"} {
                    foreach y $supply_rails($side) {
                        if {$y > $a - 1e-6 && $y < $b + 1e-6} {
                            via1 $x $y
                        }
                    }
                }
                rect m2 [expr {$x - $line}] [expr {$a - $via}] [expr {$x + $line}] [expr {$b + $via}]
            }
            foreach point $points {
                lassign $point net y reach offset
                set x [enable_track $x0 [dict get $tracks $net] $pitch]
                switch -- $reach {
                    pin {
                        enable_via2 $x $y
                        set end [expr {max($x + [rule via2] / 2.0 + [rule m3_via2_enclosure], [grid_up [expr {[rule m3_area] / (2 * $m3_half)}]])}]
                        pin m3 0 [expr {$y - $m3_half}] $end [expr {$y + $m3_half}] $net input
                    }
                    column {
                        enable_tap $x $y [expr {$column_x + $offset}]
                    }
                    driver {
                        enable_tap $x $y $driver_x
                    }
                }
            }
        }

        # supply lines over the loads, VSS on the odd rails and VDD on the even ones
        set edge_y [dict get $frame ground_y]
        rect m2 [expr {$ground_x - $line}] $row_h [expr {$ground_x + $line}] [expr {7 * $row_h}]
        rect m2 [expr {$supply_line_x - $line}] $edge_y [expr {$supply_line_x + $line}] [expr {$height - $edge_y}]
        for {set k 0} {$k <= 8} {incr k} {
            set y [expr {min(max($k * $row_h, $edge_y), $height - $edge_y)}]
            via1 [expr {$k % 2 ? $ground_x : $supply_line_x}] $y
        }

        # Each enable line runs on metal 3 from its driver over its load, and
        # on to its track where the load stops short of it. The track rises
        # from there to the top edge.
        set m3_y [dict get $frame wordline_y]
        set half [expr {[rule via2] / 2.0}]
        for {set j 0} {$j < 8} {incr j} {
            set x [lindex $enable_x $j]
            set y [enable_row_y $j $row_h $m3_y]
            set via_x [expr {$x + $half - $line}]
            set end [expr {$via_x + $half + [rule m3_via2_enclosure]}]
            if {$load_x + [enable_load_width [lindex $loads $j]] < $end} {
                rect m3 $load_x [expr {$y - $m3_half}] $end [expr {$y + $m3_half}]
            }
            rect m2 [expr {$x - $line}] $y [expr {$x + $line}] $height

            # The via stands out from the bundle on the side whose track has
            # already ended, so that its pad clears the next track on.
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
    # row, where they cross only the first bus, and the supplies on the
    # rails below them.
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
