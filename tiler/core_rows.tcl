namespace eval aketrack {

    # Builds the core with the row periphery against its left edge and the
    # enable drivers under its cluster column, gap um below its foot, where
    # the column periphery will go. The row periphery comes with the floor
    # that its builder returned. The core keeps its own origin. WLEN,
    # RA[3] and the supplies run from the row periphery's foot down its left
    # side and across to the enable drivers' left edge.
    proc core_rows {name core rows columns pitch cluster loads gap periphery} {
        core_rows_check $loads $gap
        foreach cell [list $core row_periphery enable_drivers] {
            if {[lsearch -exact [cellname list allcells] $cell] < 0} {
                error "core_rows: the cell $cell is not built"
            }
        }
        set g [sixt_geometry]
        set row_h [dict get $g height]
        set cell_w [dict get $g width]
        set clusters [expr {$rows / $cluster}]
        set line [expr {[rule m2_width] / 2.0}]
        set via [expr {[rule via1] / 2.0}]
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        set rail [expr {$row_h - [dict get $g supply_low]}]

        # places, from the blocks' own floors
        set periphery_x [expr {-[dict get $periphery width]}]
        set drivers [enable_floor $loads]
        set core_enable [core_enable_x $columns $pitch $clusters]
        set drivers_x [expr {[lindex $core_enable 0] - [lindex [dict get $drivers enable_x] 0]}]
        set drivers_y [expr {-$gap - [dict get $drivers height]}]
        set tracks [dict get $periphery tracks]
        set route_x [tcl::mathfunc::max {*}[lmap net {WLEN RA[3] VDD VSS} {dict get $tracks $net}]]
        set clear [expr {$periphery_x + $route_x + $m3_half + [rule m3_space]}]
        if {$drivers_x < $clear - 1e-6} {
            error "core_rows: the enable drivers' left edge at [format %.3f $drivers_x] um would come within a metal 3 spacing of the routes from the row periphery's foot, which need it at [format %.3f $clear] um or more"
        }
        new_cell $name

        place $core 0 0 0
        place row_periphery $periphery_x 0 0
        place enable_drivers $drivers_x $drivers_y 0

        # enable lines through the gap
        if {$gap > 0} {
            foreach x $core_enable {
                rect m2 [expr {$x - $line}] -$gap [expr {$x + $line}] 0
            }
        }

        # WLEN and RA[3] on metal 3 to the enable drivers' pins
        set floor [enable_pins]
        foreach net {WLEN RA[3]} {
            set x [expr {$periphery_x + [dict get $tracks $net]}]
            set y [expr {$drivers_y + [dict get $floor $net]}]
            rect m2 [expr {$x - $line}] [expr {$y - $via}] [expr {$x + $line}] 0
            enable_via2 $x $y
            rect m3 [expr {$x - $m3_half}] [expr {$y - $m3_half}] $drivers_x [expr {$y + $m3_half}]
        }

        # supplies on metal 1 to the enable drivers' rails
        foreach net {VDD VSS} key {vdd_y vss_y} {
            set x [expr {$periphery_x + [dict get $tracks $net]}]
            set y [expr {$drivers_y + [dict get $floor $key]}]
            rect m2 [expr {$x - $line}] $y [expr {$x + $line}] 0
            via1 $x $y
            rect m1 [expr {$x - $via - [rule via1_end]}] [expr {$y - $rail}] $drivers_x [expr {$y + $rail}]
        }

        # ports: the core's bitlines, dummy bitline and cluster grounds at its
        # foot, the row periphery's inputs and supplies at its foot, and the
        # trim code at the enable drivers' left edge
        set pin_h [rule m2_width]
        foreach entry [core_items $columns $pitch] {
            lassign $entry x item
            if {[lindex $item 0] eq "bitcell"} {
                set c [lindex $item 1]
                foreach side {BL BLB} line_x [list [expr {$x + [dict get $g bitline_x]}] [expr {$x + $cell_w - [dict get $g bitline_x]}]] {
                    pin m2 [expr {$line_x - $line}] 0 [expr {$line_x + $line}] $pin_h "$side\[$c\]"
                }
            } elseif {[lindex $item 0] eq "cluster"} {
                set dbl [expr {$x + $cell_w - [dict get $g bitline_x]}]
                set ground [expr {$x + $cell_w + [lindex [clamp_tracks] 0]}]
            }
        }
        pin m2 [expr {$dbl - $line}] 0 [expr {$dbl + $line}] $pin_h DBL
        set top [expr {$rows * $row_h}]
        for {set k 0} {$k < $clusters} {incr k} {
            if {$k == 0} {
                set y 0
            } elseif {$k == $clusters - 1} {
                set y [expr {$top - $pin_h}]
            } else {
                continue
            }
            pin m2 [expr {$ground - $line}] $y [expr {$ground + $line}] [expr {$y + $pin_h}] "VSSC$k" inout ground
        }
        foreach net {RA[0] RA[1] RA[2] RA[3] WLEN VDD VSS} {
            set x [expr {$periphery_x + [dict get $tracks $net]}]
            set use [expr {$net eq "VDD" ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
            pin m2 [expr {$x - $line}] 0 [expr {$x + $line}] $pin_h $net [expr {$net in {VDD VSS} ? "inout" : "input"}] $use
        }
        foreach net {TRIM[0] TRIM[1]} {
            set y [expr {$drivers_y + [dict get $floor $net]}]
            pin m3 $drivers_x [expr {$y - $m3_half}] [expr {$drivers_x + 2 * $m3_half}] [expr {$y + $m3_half}] $net input
        }

        # Wordlines and enable lines are labelled where they meet the core,
        # and are not ports, so that extraction keeps their names.
        set wordline_y [dict get $g wordline_y]
        for {set row 0} {$row < $rows} {incr row} {
            set y [row_y $row $row_h $wordline_y]
            enable_label m3 0 [expr {$y - $m3_half}] [expr {2 * $m3_half}] [expr {$y + $m3_half}] "WL\[$row\]"
        }
        set j 0
        foreach x $core_enable {
            enable_label m2 [expr {$x - $line}] 0 [expr {$x + $line}] $pin_h [enable_line $j]
            incr j
        }
        return [dict create drivers_x $drivers_x drivers_y $drivers_y periphery_x $periphery_x]
    }

    proc enable_label {layer x1 y1 x2 y2 name} {
        rect $layer $x1 $y1 $x2 $y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
    }
}
