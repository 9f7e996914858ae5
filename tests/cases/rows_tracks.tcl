source tiler/rows.tcl
# gap, pin nets, then net and y of each point
set argv [lassign $argv gap pins]
set points {}
foreach {net y} $argv {
    lappend points [list $net $y]
}
if {[catch {
    set spans [aketrack::rows_spans $points $pins]
    lassign [aketrack::rows_tracks $spans $gap] tracks count
} message]} {
    puts stderr $message
    exit 1
}
dict for {net span} $spans {
    puts "$net [join $span { }] [dict get $tracks $net]"
}
puts "tracks $count"
