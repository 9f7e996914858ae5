foreach file {cells/rules.tcl cells/sixt.tcl cells/gates.tcl} {
    source $file
}
# tile name, then size names and values
set argv [lassign $argv tile]
foreach {name value} $argv {
    dict set aketrack::sizes $name $value
}
if {[catch {aketrack::gate_plan $tile} plan]} {
    puts stderr $plan
    exit 1
}
puts "width [dict get $plan width]"
dict for {input level} [dict get $plan inputs] {
    puts "input $input [format %.3f $level]"
}
if {[dict get $plan wordline]} {
    puts "output [dict get $plan output] [format %.3f [dict get $plan wordline_y]] m3"
} else {
    puts "output [dict get $plan output] [format %.3f [dict get $plan output_level]] m1"
}
