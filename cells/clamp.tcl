namespace eval aketrack {

    # The first track of a clamp column carries the cluster ground, the
    # others the enable lines of every cluster.
    proc clamp_tracks {{enables 8}} {
        return [tracks [expr {$enables + 1}]]
    }

    # The last track, one past the last enable line, is a VDD shield between
    # the enable lines and the bitline of the data cell to the right.
    proc clamp_shield_x {} {
        return [lindex [tracks [expr {[llength [clamp_tracks]] + 1}]] end]
    }

    proc clamp_width {} {
        set last [clamp_shield_x]
        return [expr {ceil(($last + [rule via1] / 2.0 + [rule via1_end] + [rule m1_space] / 2.0) * 100) / 100.0}]
    }

    # Diode-connected low-threshold nfet from a local p-tap to the cluster
    # ground, with an n-tap in the row's n-well beside it.
    proc clamp {} {
        set g [sixt_geometry]
        dict with g {}
        set width [clamp_width]
        set length [size length]
        set half [expr {[rule contact] / 2.0}]
        set end [rule li_contact_end]
        set via [expr {[rule via1] / 2.0}]
        new_cell clamp

        # rails that run through the row
        rect m1 0 $ground_low $width $ground_high
        rect m1 0 $supply_low $width $height
        set m3_half [expr {[rule via2] / 2.0 + [rule m3_via2_enclosure]}]
        rect m3 0 [expr {$wordline_y - $m3_half}] $width [expr {$wordline_y + $m3_half}]
        rect nwell 0 $nwell_bottom $width $height

        # The enable stub ends at the last enable track's via pad, short of
        # the shield, so that no metal 1 of an enable line reaches the edge
        # beside the next cell's bitline.
        set stub_end [expr {[lindex [clamp_tracks] end] + $via + [rule via1_end]}]
        rect m1 0 [expr {$wordline_y - $via}] $stub_end [expr {$wordline_y + $via}]

        # The shield runs the full height on metal 2 and joins the VDD rail.
        # Its via pad runs on to the edge, where it meets the flipped row's
        # pad, because two pads so close would leave a notch in metal 2.
        set shield_x [clamp_shield_x]
        set line [expr {[rule m2_width] / 2.0}]
        rect m2 [expr {$shield_x - $line}] 0 [expr {$shield_x + $line}] $height
        via1 $shield_x $supply_y
        rect m2 [expr {$shield_x - $via}] $supply_y [expr {$shield_x + $via}] $height

        # the clamp device, source on the cluster ground track
        set source_x [lindex [clamp_tracks] 0]
        set gate_x [expr {$source_x + $half + [rule contact_gate_space]}]
        set drain_x [expr {$gate_x + $length + [rule contact_gate_space] + $half}]
        set diff_top [expr {$ndiff_bottom + [size clamp_w]}]
        set y [expr {($ndiff_bottom + $diff_top) / 2.0}]
        rect ndiff [expr {$source_x - $half - [rule diff_contact_enclosure]}] $ndiff_bottom [expr {$drain_x + $half + [rule diff_contact_enclosure]}] $diff_top
        set pc_y [expr {$pad_bottom + [rule poly_contact_end] + $half}]
        rect poly $gate_x $pc_y [expr {$gate_x + $length}] [expr {$diff_top + [rule poly_endcap]}]
        rect nfetlvt $gate_x $ndiff_bottom [expr {$gate_x + $length}] $diff_top
        set gate_centre [expr {$gate_x + $length / 2.0}]
        set pad [expr {$half + [rule poly_contact_enclosure]}]
        rect poly [expr {$gate_centre - $pad}] $pad_bottom [expr {$gate_centre + $pad}] [expr {$pc_y + $half + [rule poly_contact_end]}]
        cut pc $gate_centre $pc_y
        cut ndc $source_x $y
        cut ndc $drain_x $y

        # source to the cluster ground track
        rect li [expr {$source_x - $half}] [expr {$y - $half - $end}] [expr {$source_x + $half}] [expr {$y + $half + $end}]
        cut mcon $source_x $y
        via1 $source_x $y

        # the row ground joins the same track, with one metal 2 pad over both vias
        set ground_y [expr {($ground_low + $ground_high) / 2.0}]
        via1 $source_x $ground_y
        rect m2 [expr {$source_x - $via}] $y [expr {$source_x + $via}] $ground_y

        # gate and drain to the p-tap
        set tap_x [expr {$drain_x + $half + [rule diff_contact_enclosure] + [rule diff_space] + [rule tap_contact_end] + $half}]
        set tap_end [expr {$half + [rule tap_contact_end]}]
        set tap_side [expr {$half + [rule tap_contact_side]}]
        rect psd [expr {$tap_x - $tap_end}] [expr {$y - $tap_side}] [expr {$tap_x + $tap_end}] [expr {$y + $tap_side}]
        cut psc $tap_x $y
        rect li [expr {$gate_centre - $half - $end}] [expr {$pc_y - $half}] [expr {$drain_x + $half}] [expr {$pc_y + $half}]
        rect li [expr {$drain_x - $half}] [expr {$pc_y - $half}] [expr {$drain_x + $half}] [expr {$y + $half + $end}]
        rect li $drain_x [expr {$y - $half}] [expr {$tap_x + $half + $end}] [expr {$y + $half}]

        # n-tap to VDD
        set ntap_y [expr {($pdiff_bottom + $pdiff_top) / 2.0}]
        rect nsd [expr {$tap_x - $tap_end}] [expr {$ntap_y - $tap_side}] [expr {$tap_x + $tap_end}] [expr {$ntap_y + $tap_side}]
        cut nsc $tap_x $ntap_y
        rect li [expr {$tap_x - $half}] [expr {$ntap_y - $half - $end}] [expr {$tap_x + $half}] [expr {$supply_y + $half}]
        cut mcon $tap_x $supply_y

        # The trackcell's access gates arrive in local interconnect at the
        # left edge and go up to the enable stub here, so that no metal 1 of
        # the enable passes under the dummy bitline.
        set enable_x [expr {$half + [rule m1_mcon_end]}]
        rect li 0 [expr {$pc_y - $half}] [expr {$enable_x + $half}] [expr {$wordline_y + $half}]
        cut mcon $enable_x $wordline_y

        # ports
        pin m1 0 $supply_low $width $height VDD inout power
        pin m1 0 $ground_low $width $ground_high VSSC inout ground
        pin li [expr {$tap_x - $half}] [expr {$y - $half}] [expr {$tap_x + $half}] [expr {$y + $half}] VSS inout ground
    }
}
