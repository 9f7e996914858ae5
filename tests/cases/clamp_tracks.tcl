foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl} {
    source $file
}
set g [aketrack::sixt_geometry]
puts "tracks [lmap x [aketrack::clamp_tracks] {format %.3f $x}]"
puts "shield [format %.3f [aketrack::clamp_shield_x]]"
puts "width [format %.3f [aketrack::clamp_width]]"
puts "wordline_y [format %.3f [dict get $g wordline_y]]"
puts "via_pad [format %.3f [expr {[aketrack::rule via1] / 2.0 + [aketrack::rule via1_end]}]]"
puts "m2_space [format %.3f [aketrack::rule m2_space]]"
