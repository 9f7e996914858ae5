namespace eval aketrack {

    proc rows_address_line {code mask bit} {
        return [expr {$code & $mask ? "RA\[$bit\]" : "RAB\[$bit\]"}]
    }

    # Tile of each row of the left column and the net on each of its ports,
    # bottom row first: the address inverters, the wordline delay stage, and
    # the two predecoders. Each pair of the delay stage is a detector copy
    # and a buffer. Rows left over at the top stay empty.
    proc rows_slots {pairs} {
        set slots {}
        for {set i 0} {$i < 4} {incr i} {
            lappend slots [list logic_inv [dict create A "RA\[$i\]" Y "RAB\[$i\]"]]
        }
        set chain WLEN
        for {set n 1} {$n < 2 * $pairs} {incr n} {
            lappend chain D$n
        }
        lappend chain WLEND
        for {set n 0} {$n < 2 * $pairs} {incr n} {
            set cell [expr {$n % 2 ? "buffer_inv" : "delay_inv"}]
            lappend slots [list $cell [dict create A [lindex $chain $n] Y [lindex $chain [expr {$n + 1}]]]]
        }
        for {set i 0} {$i < 4} {incr i} {
            lappend slots [list predecode [dict create A [rows_address_line $i 1 0] B [rows_address_line $i 2 1] C WLEND Y "PA\[$i\]"]]
        }
        for {set j 0} {$j < 4} {incr j} {
            lappend slots [list predecode [dict create A [rows_address_line $j 1 2] B [rows_address_line $j 2 3] C VDD Y "PB\[$j\]"]]
        }
        return $slots
    }

    # Puts the vertical lines of a bus on tracks, taking the lines from the
    # lowest start up. A line goes on the first track whose last line ends at
    # least gap below the new line's start. Returns each net's track and the
    # number of tracks.
    proc rows_tracks {spans gap} {
        set order {}
        dict for {net span} $spans {
            lappend order [list $net [lindex $span 0]]
        }
        set ends {}
        set tracks [dict create]
        foreach item [lsort -real -index 1 $order] {
            lassign $item net low
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] + $gap > $low + 1e-9} {
                incr track
            }
            set high [lindex [dict get $spans $net] 1]
            if {$track == [llength $ends]} {
                lappend ends $high
            } else {
                lset ends $track $high
            }
            dict set tracks $net $track
        }
        return [list $tracks [llength $ends]]
    }

    # span of each net from its lowest to its highest point, from the foot
    # for a net with a pin there
    proc rows_spans {points pins} {
        set spans [dict create]
        foreach point $points {
            lassign $point net y
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
            } else {
                dict set spans $net [list $y $y]
            }
        }
        foreach net $pins {
            if {![dict exists $spans $net]} {
                error "row_periphery: the pin $net reaches no tile"
            }
            dict set spans $net [list 0 [lindex [dict get $spans $net] 1]]
        }
        return $spans
    }

    proc rows_check {rows pairs} {
        if {![string is integer -strict $rows] || $rows != 16} {
            error "row_periphery: the decoder takes 4 address bits into 16 rows, not $rows"
        }
        if {![string is integer -strict $pairs] || $pairs < 1} {
            error "row_periphery: the delay pair count must be a positive whole number, got '$pairs'"
        }
        if {2 * $pairs > $rows - 12} {
            error "row_periphery: the column holds [expr {($rows - 12) / 2}] delay pairs beside the 12 other tiles, not $pairs"
        }
        foreach cell {logic_inv delay_inv buffer_inv predecode row_driver} {
            if {[lsearch -exact [cellname list allcells] $cell] < 0} {
                error "row_periphery: the leaf cell $cell is not loaded"
            }
        }
    }

    # Builds the row periphery to stand against the core's left edge, one
    # row of it on each row of the core, with odd rows flipped as there.
    # From the left: the bus of address lines, their complements, the delay
    # stage and the supplies, a column of small tiles, the bus of predecoder
    # outputs, and the row drivers, whose wordlines leave in metal 3 at the
    # right edge where the core's wordline pins are.
    proc row_periphery {{rows 16}} {
        set pairs [size delay_pairs]
        rows_check $rows $pairs
        set f [gate_frame]
        set height [dict get $f height]
        set top [expr {$rows * $height}]
        set via [expr {[rule via1] / 2.0}]
        set pad [expr {$via + [rule via1_end]}]
        set pitch [expr {2 * $pad + [rule m1_space]}]
        set line [expr {[rule m2_width] / 2.0}]
        set wire [expr {[rule m1_width] / 2.0}]
        set slots [rows_slots $pairs]
        set plans [dict create]
        foreach cell {logic_inv delay_inv buffer_inv predecode row_driver} {
            dict set plans $cell [gate_plan $cell]
        }
        set column_w [tcl::mathfunc::max {*}[lmap slot $slots {dict get $plans [lindex $slot 0] width}]]
        set driver [dict get $plans row_driver]

        # The supplies take a via on every rail of their own, and the bottom
        # and top rails' vias stay inside the block's edges. Their lines come
        # first, so that they take the outer tracks.
        set ground_high [dict get $f ground_high]
        set supply_half [expr {$height - [dict get $f supply_low]}]
        set ground_rails {}
        set supply_rails {}
        set left {}
        for {set k 0} {2 * $k <= $rows} {incr k} {
            set y [expr {2 * $k * $height}]
            lappend ground_rails [list [expr {max(0, $y - $ground_high)}] [expr {min($top, $y + $ground_high)}]]
            set y [expr {min(max($y, [dict get $f ground_y]), $top - [dict get $f ground_y])}]
            lappend left [list VSS $y rail]
        }
        for {set k 0} {2 * $k + 1 < $rows} {incr k} {
            set y [expr {(2 * $k + 1) * $height}]
            lappend supply_rails [list [expr {$y - $supply_half}] [expr {$y + $supply_half}]]
            lappend left [list VDD $y rail]
        }

        # Connection points of each bus, as net, y, and the tile edge that the
        # run to the point leaves from, as a column and an offset into it.
        # Predecoder outputs go right to the lines that the drivers take,
        # every other port of the column goes left.
        set right {}
        set inputs [dict get $driver inputs]
        for {set row 0} {$row < $rows} {incr row} {
            lappend right [list "PB\[[expr {$row / 4}]\]" [row_y $row $height [dict get $inputs A]] driver 0]
            lappend right [list "PA\[[expr {$row % 4}]\]" [row_y $row $height [dict get $inputs B]] driver 0]
            if {$row >= [llength $slots]} {
                continue
            }
            lassign [lindex $slots $row] cell nets
            set plan [dict get $plans $cell]
            dict for {port level} [dict get $plan inputs] {
                lappend left [list [dict get $nets $port] [row_y $row $height $level] column 0]
            }
            set y [row_y $row $height [dict get $plan output_level]]
            if {$cell eq "predecode"} {
                lappend right [list [dict get $nets Y] $y column [dict get $plan width]]
            } else {
                lappend left [list [dict get $nets Y] $y column 0]
            }
        }

        set pins {VSS VDD RA[0] RA[1] RA[2] RA[3] WLEN}
        set gap [expr {2 * $pad + [rule m2_space]}]
        set left_spans [rows_spans $left $pins]
        set right_spans [rows_spans $right {}]
        lassign [rows_tracks $left_spans $gap] left_tracks left_count
        lassign [rows_tracks $right_spans $gap] right_tracks right_count

        # columns from the left edge
        set column_x [expr {$left_count * $pitch + [rule m1_space]}]
        set right_x [expr {$column_x + $column_w}]
        set driver_x [expr {$right_x + $right_count * $pitch + [rule m1_space]}]
        set width [expr {$driver_x + [dict get $driver width]}]
        cellname create row_periphery
        new_cell row_periphery

        for {set row 0} {$row < $rows} {incr row} {
            set flipped [expr {$row % 2}]
            set y [expr {($row + $flipped) * $height}]
            if {$row < [llength $slots]} {
                place [lindex $slots $row 0] $column_x $y $flipped
            }
            place row_driver $driver_x $y $flipped
        }

        # rails through the buses; VSS stops short of the core's row ground
        foreach rail $ground_rails {
            rect m1 0 [lindex $rail 0] [expr {$width - [rule m1_space]}] [lindex $rail 1]
        }
        foreach rail $supply_rails {
            rect m1 0 [lindex $rail 0] $width [lindex $rail 1]
        }

        # bus lines, each point's via, and its run to the tile
        set track_x [dict create]
        foreach points [list $left $right] spans [list $left_spans $right_spans] tracks [list $left_tracks $right_tracks] start [list 0 $right_x] {
            dict for {net span} $spans {
                set x [expr {$start + [rule m1_space] / 2.0 + ([dict get $tracks $net] + 0.5) * $pitch}]
                rect m2 [expr {$x - $line}] [lindex $span 0] [expr {$x + $line}] [lindex $span 1]
                dict set track_x $net $x
            }
            foreach point $points {
                lassign $point net y from offset
                set x [dict get $track_x $net]
                via1 $x $y
                if {$from eq "rail"} {
                    continue
                }
                set edge [expr {($from eq "driver" ? $driver_x : $column_x) + $offset}]
                rect m1 [expr {min($x, $edge)}] [expr {$y - $wire}] [expr {max($x, $edge)}] [expr {$y + $wire}]
            }
        }

        # pins: address, enable and supplies at the foot, wordlines at the right edge
        foreach net $pins {
            set x [dict get $track_x $net]
            set use [expr {$net eq "VDD" ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
            set direction [expr {$net in {VDD VSS} ? "inout" : "input"}]
            pin m2 [expr {$x - $line}] 0 [expr {$x + $line}] [rule m2_width] $net $direction $use
        }
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [row_y $row $height [dict get $driver wordline_y]]
            pin m3 [expr {$width - 2 * $m3_half}] [expr {$y - $m3_half}] $width [expr {$y + $m3_half}] "WL\[$row\]" output
        }
        return [dict create width $width height $top left_tracks $left_count right_tracks $right_count \
                    column_x $column_x driver_x $driver_x tracks $track_x]
    }
}
