namespace eval aketrack {

    # Items of one row from left to right. The cluster column is mid-row, the
    # nearest straps are half a pitch from it on each side, so that the centre
    # segment holds a whole pitch of data columns, and further straps follow
    # every pitch outward with one at each edge.
    proc core_plan {columns pitch} {
        set half [expr {$columns / 2}]
        set outward {}
        set placed 0
        set segment [expr {$pitch / 2}]
        while {$placed < $half} {
            set count [expr {min($segment, $half - $placed)}]
            lappend outward [list columns $count]
            incr placed $count
            lappend outward strap
            set segment $pitch
        }

        set plan {}
        set column 0
        foreach side [list [lreverse $outward] $outward] centre {1 0} {
            foreach item $side {
                if {$item eq "strap"} {
                    lappend plan strap
                    continue
                }
                for {set i 0} {$i < [lindex $item 1]} {incr i} {
                    lappend plan [list bitcell $column]
                    incr column
                }
            }
            if {$centre} {
                lappend plan cluster
            }
        }
        return $plan
    }

    proc core_check {rows columns pitch cluster groups} {
        foreach {name value} [list rows $rows columns $columns "strap pitch" $pitch "cluster size" $cluster] {
            if {![string is integer -strict $value] || $value < 1} {
                error "core: $name must be a positive whole number, got '$value'"
            }
        }
        if {$columns % 2} {
            error "core: $columns columns cannot put the cluster column mid-row, the count must be even"
        }
        if {$pitch % 2} {
            error "core: a strap pitch of $pitch cannot centre the cluster column between straps, the pitch must be even"
        }
        if {$columns < $pitch} {
            error "core: $columns columns do not fit a strap pitch of $pitch, the row must hold at least one pitch"
        }
        if {$rows % $cluster} {
            error "core: $rows rows are not a whole number of clusters of $cluster rows"
        }
        set enables [expr {[llength [clamp_tracks]] - 1}]
        if {4 * $rows / $cluster > $enables} {
            error "core: [expr {$rows / $cluster}] clusters need [expr {4 * $rows / $cluster}] enable lines, and the clamp strip carries $enables"
        }
        if {[llength $groups] != $cluster} {
            error "core: the enable groups name [llength $groups] rows for a cluster of $cluster rows"
        }
        foreach line {0 1 2 3} {
            if {$line ni $groups} {
                error "core: no tracking cell of a cluster is on enable line $line"
            }
        }
        foreach group $groups {
            if {$group ni {0 1 2 3}} {
                error "core: enable group '$group' is not one of the four enable lines 0 to 3"
            }
        }
        foreach cell {bitcell trackcell clamp strap} {
            if {[lsearch -exact [cellname list allcells] $cell] < 0} {
                error "core: the leaf cell $cell is not loaded"
            }
        }
    }

    proc core_width_of {item} {
        set g [sixt_geometry]
        switch -- [lindex $item 0] {
            strap { return [strap_width] }
            cluster { return [expr {[dict get $g width] + [clamp_width]}] }
            default { return [dict get $g width] }
        }
    }

    # items of the row with the x of their left edges
    proc core_items {columns pitch} {
        set x 0.0
        set items {}
        foreach item [core_plan $columns $pitch] {
            lappend items [list $x $item]
            set x [expr {$x + [core_width_of $item]}]
        }
        return $items
    }

    proc core_width {columns pitch} {
        set width 0.0
        foreach item [core_plan $columns $pitch] {
            set width [expr {$width + [core_width_of $item]}]
        }
        return $width
    }

    # x of the enable lines at the core's foot, EN0[0] first
    proc core_enable_x {columns pitch clusters} {
        set cluster_x [lindex [lsearch -inline -index 1 [core_items $columns $pitch] cluster] 0]
        set clamp_x [expr {$cluster_x + [dict get [sixt_geometry] width]}]
        set tracks [clamp_tracks [expr {4 * $clusters}]]
        set x {}
        for {set j 0} {$j < 4 * $clusters} {incr j} {
            lappend x [expr {$clamp_x + [lindex $tracks [expr {1 + $j}]]}]
        }
        return $x
    }

    # y in the core of a height y within a row, on flipped rows too
    proc row_y {row height y} {
        if {$row % 2} {
            return [expr {($row + 1) * $height - $y}]
        }
        return [expr {$row * $height + $y}]
    }

    proc place {cell x y flipped} {
        if {$flipped} {
            getcell $cell child 0 0 parent [um $x] [um $y] v
        } else {
            getcell $cell child 0 0 parent [um $x] [um $y]
        }
    }

    # Builds the array core. Every row has its own ground line, which joins
    # its cluster ground in each strap and in the cluster column. Odd rows are
    # flipped so that row pairs share the n-well and the VDD line.
    proc core {name rows columns pitch cluster {groups {0 1 0 2 0 3 0 3}}} {
        core_check $rows $columns $pitch $cluster $groups
        set g [sixt_geometry]
        set height [dict get $g height]
        set cell_w [dict get $g width]
        set clusters [expr {$rows / $cluster}]
        set top [expr {$rows * $height}]
        set items [core_items $columns $pitch]
        set width [core_width $columns $pitch]
        new_cell $name

        # cells
        for {set row 0} {$row < $rows} {incr row} {
            set flipped [expr {$row % 2}]
            set y [expr {($row + $flipped) * $height}]
            foreach entry $items {
                lassign $entry x item
                switch -- [lindex $item 0] {
                    strap { place strap $x $y $flipped }
                    bitcell { place bitcell $x $y $flipped }
                    cluster {
                        place trackcell $x $y $flipped
                        place clamp [expr {$x + $cell_w}] $y $flipped
                    }
                }
            }
        }

        # cluster ground segments, cut at each cluster boundary
        set line [expr {[rule m2_width] / 2.0}]
        set cut [expr {[rule m2_space] / 2.0}]
        set ground_tracks {}
        foreach entry $items {
            lassign $entry x item
            switch -- [lindex $item 0] {
                strap { lappend ground_tracks [expr {$x + [dict get [strap_tracks] cluster]}] }
                cluster { lappend ground_tracks [expr {$x + $cell_w + [lindex [clamp_tracks] 0]}] }
            }
        }
        for {set k 0} {$k < $clusters} {incr k} {
            set bottom [expr {$k * $cluster * $height + ($k > 0 ? $cut : 0)}]
            set upper [expr {($k + 1) * $cluster * $height - ($k < $clusters - 1 ? $cut : 0)}]
            foreach x $ground_tracks {
                rect m2 [expr {$x - $line}] $bottom [expr {$x + $line}] $upper
            }
        }

        # enable lines from the foot of the cluster column to the top of their cluster
        set cluster_x [lindex [lsearch -inline -index 1 $items cluster] 0]
        set clamp_x [expr {$cluster_x + $cell_w}]
        set tracks [clamp_tracks [expr {4 * $clusters}]]
        set enable_x [core_enable_x $columns $pitch $clusters]
        for {set k 0} {$k < $clusters} {incr k} {
            for {set e 0} {$e < 4} {incr e} {
                set x [lindex $enable_x [expr {4 * $k + $e}]]
                rect m2 [expr {$x - $line}] 0 [expr {$x + $line}] [expr {($k + 1) * $cluster * $height}]
                pin m2 [expr {$x - $line}] 0 [expr {$x + $line}] [rule m2_width] "EN${k}\[$e\]" input
            }
        }

        # each tracking cell's gate stub to its enable line
        set stub_y [dict get $g wordline_y]
        for {set row 0} {$row < $rows} {incr row} {
            set k [expr {$row / $cluster}]
            set e [lindex $groups [expr {$row % $cluster}]]
            set x [expr {$clamp_x + [lindex $tracks [expr {1 + 4 * $k + $e}]]}]
            via1 $x [row_y $row $height $stub_y]
        }

        # pins at the foot: bitlines, dummy bitline, supplies, cluster grounds
        set bitline_x [dict get $g bitline_x]
        set pin_h [rule m2_width]
        foreach entry $items {
            lassign $entry x item
            if {[lindex $item 0] eq "bitcell"} {
                set c [lindex $item 1]
                set left [expr {$x + $bitline_x}]
                set right [expr {$x + $cell_w - $bitline_x}]
                pin m2 [expr {$left - $line}] 0 [expr {$left + $line}] $pin_h "BL\[$c\]"
                pin m2 [expr {$right - $line}] 0 [expr {$right + $line}] $pin_h "BLB\[$c\]"
            }
        }
        set dbl [expr {$cluster_x + $cell_w - $bitline_x}]
        pin m2 [expr {$dbl - $line}] 0 [expr {$dbl + $line}] $pin_h DBL
        set strap_x [lindex [lsearch -inline -index 1 $items strap] 0]
        foreach {net track} {VSS vss VDD vdd} {
            set x [expr {$strap_x + [dict get [strap_tracks] $track]}]
            pin m2 [expr {$x - $line}] 0 [expr {$x + $line}] $pin_h $net inout [expr {$net eq "VDD" ? "power" : "ground"}]
        }

        # the first and last cluster grounds reach the foot and the top edge
        set ground_x [expr {$clamp_x + [lindex $tracks 0]}]
        for {set k 0} {$k < $clusters} {incr k} {
            if {$k == 0} {
                set y 0
            } elseif {$k == $clusters - 1} {
                set y [expr {$top - $pin_h}]
            } else {
                set y [expr {$k * $cluster * $height + $cut}]
            }
            pin m2 [expr {$ground_x - $line}] $y [expr {$ground_x + $line}] [expr {$y + $pin_h}] "VSSC$k" inout ground
        }

        # wordline pins at the left edge
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        set wordline_y [dict get $g wordline_y]
        for {set row 0} {$row < $rows} {incr row} {
            set y [row_y $row $height $wordline_y]
            pin m3 0 [expr {$y - $m3_half}] [expr {2 * $m3_half}] [expr {$y + $m3_half}] "WL\[$row\]" input
        }
        return [list $width $top]
    }
}
