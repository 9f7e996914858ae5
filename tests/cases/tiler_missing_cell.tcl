set out $env(AKETRACK_BUILD)
foreach file {cells/rules.tcl cells/sixt.tcl cells/clamp.tcl cells/strap.tcl tiler/core.tcl} {
    source $file
}
drc off

# every leaf cell but the strap
aketrack::bitcell
aketrack::trackcell
aketrack::clamp
if {[catch {aketrack::core core16 16 16 8 8} message]} {
    puts stderr $message
    exit 1
}
file mkdir $out/mag
cd $out/mag
save core16
quit -noprompt
