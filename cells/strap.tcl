namespace eval aketrack {

    proc strap_tracks {} {
        lassign [tracks 3] vss cluster vdd
        return [dict create vss $vss cluster $cluster vdd $vdd]
    }

    proc strap_width {} {
        set last [dict get [strap_tracks] vdd]
        return [expr {ceil(($last + [rule via1] / 2.0 + [rule via1_end]) * 100) / 100.0}]
    }

    # One row of a strap column. A p-tap to the VSS rail, an n-tap to the VDD
    # rail, and a via from the row ground to the cluster ground track, which
    # the tiler draws so that it can cut it between clusters.
    proc strap {} {
        set g [sixt_geometry]
        dict with g {}
        set tracks [strap_tracks]
        set half [expr {[rule contact] / 2.0}]
        set end [rule li_contact_end]
        set via [expr {[rule via1] / 2.0}]
        set width [strap_width]
        new_cell strap

        # rails that run through the row
        rect m1 0 $ground_low $width $ground_high
        rect m1 0 $supply_low $width $height
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        rect m3 0 [expr {$wordline_y - $m3_half}] $width [expr {$wordline_y + $m3_half}]
        rect nwell 0 $nwell_bottom $width $height

        # vertical supply rails
        set line [expr {[rule m2_width] / 2.0}]
        foreach name {vss vdd} {
            set x [dict get $tracks $name]
            rect m2 [expr {$x - $line}] 0 [expr {$x + $line}] $height
        }

        # p-tap across the strap, up to the VSS rail
        set tap_left [expr {[rule diff_space] / 2.0}]
        set tap_right [expr {$width - $tap_left}]
        set y $contact_y
        set vss_x [dict get $tracks vss]
        set middle_x [dict get $tracks cluster]
        set tap_side [expr {$half + [rule tap_contact_side]}]
        rect psd $tap_left [expr {$y - $tap_side}] $tap_right [expr {$y + $tap_side}]
        foreach x [list $vss_x $middle_x] {
            cut psc $x $y
        }
        rect li [expr {$vss_x - $half}] [expr {$y - $half - $end}] [expr {$middle_x + $half}] [expr {$y + $half + $end}]
        cut mcon $vss_x $y

        # The via sits below the contact, clear of the via that the row
        # ground takes to the cluster ground track beside it.
        set via_y [expr {$y - $via - [rule via1_end]}]
        via1 $vss_x $via_y
        rect m1 [expr {$vss_x - $via - [rule via1_end]}] $via_y [expr {$vss_x + $via + [rule via1_end]}] [expr {$y + $half + [rule m1_mcon_enclosure]}]

        # n-tap across the strap, up to the VDD line and rail; at the edge of
        # the array the n-well ends with the strap, so the tap keeps its enclosure
        set ntap_y [expr {($pdiff_bottom + $pdiff_top) / 2.0}]
        set vdd_x [dict get $tracks vdd]
        set inset [rule nwell_pdiff]
        set tap_end [expr {$half + [rule tap_contact_end]}]
        rect nsd $inset [expr {$ntap_y - $tap_end}] [expr {$width - $inset}] [expr {$ntap_y + $tap_end}]
        foreach x [list $vss_x $middle_x] {
            cut nsc $x $ntap_y
        }
        rect li [expr {$vss_x - $half}] [expr {$ntap_y - $half - $end}] [expr {$middle_x + $half}] [expr {$supply_y + $half}]
        cut mcon [expr {($vss_x + $middle_x) / 2.0}] $supply_y
        via1 $vdd_x $supply_y
        rect m2 [expr {$vdd_x - $via}] $supply_y [expr {$vdd_x + $via}] $height

        # row ground to the cluster ground track
        via1 $middle_x [expr {($ground_low + $ground_high) / 2.0}]

        # ports
        pin m1 0 $supply_low $width $height VDD inout power
        pin m2 [expr {$vss_x - $line}] 0 [expr {$vss_x + $line}] $height VSS inout ground
        pin m1 0 $ground_low $width $ground_high VSSC inout ground
    }
}
