set folder $env(AKETRACK_BUILD)/mag

# core16 this far right of the abutment, in um
set shift [expr {[info exists env(AKETRACK_SHIFT)] ? $env(AKETRACK_SHIFT) : 0}]
foreach cell {row_periphery core16} {
    if {![file exists $folder/$cell.mag]} {
        puts stderr "rows_abutment: no layout of $cell in $folder"
        exit 1
    }
}
cd $folder
units microns
set size [dict create]
foreach cell {row_periphery core16} {
    load $cell
    select top cell
    dict set size $cell [lrange [box values] 2 3]
}
lassign [dict get $size row_periphery] width height
if {$height <= 0 || $height != [lindex [dict get $size core16] 1]} {
    puts stderr "rows_abutment: row_periphery and core16 are not the same height, [dict get $size row_periphery] against [dict get $size core16]"
    exit 1
}
cellname create rows_core16
load rows_core16 -silent
getcell row_periphery child 0 0 parent 0 0
getcell core16 child 0 0 parent [expr {$width + $shift}]um 0
drc euclidean on
drc style drc(full)
select top cell
expand

# Markers lie beside their shapes, so those of the outermost shapes lie
# outside the cell.
box grow center 10um
drc check
drc catchup
# a nonzero exit for any error
set count [drc listall count total]
puts "rows_abutment: $count DRC errors"
foreach {why boxes} [drc listall why] {
    puts "rows_abutment: [llength $boxes] of $why"
}
exit [expr {$count > 0}]
