# precharge_strap layout: taps, rails and PREB passing through, on the precharge row's frame (Magic batch)
#   FRAME names the row frame that the precharge layout wrote; BUILD comes from the environment

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives tap_strap.tcl]

set cell precharge_strap
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set frame_file [expr {[info exists env(FRAME)] ? $env(FRAME) : [file join $build mag precharge_frame.tcl]}]
source $frame_file

drc off
load $cell -silent
select top cell
erase *

# Half the column, as the array's strap
set width [format %.3f [expr {$frame(width) / 2.0}]]
set strap [tap_strap $width $frame(height) -vss $frame(vss) -vdd $frame(vdd) -well [list $frame(well_bottom) $frame(height)]]

# PREB passes through on metal1
lassign [lmap value $frame(preb) {prim::units $value $cell}] preb_low preb_high
set right [prim::units $width $cell]
prim::paint_box m1 0 $preb_low $right $preb_high

# Ports
prim::label_box PREB metal1 0 $preb_low $right $preb_high 1 signal
prim::label_box VDD metal1 {*}[lmap value [dict get $strap vdd] {prim::units $value $cell}] 2 power
prim::label_box VSS metal1 {*}[lmap value [dict get $strap vss] {prim::units $value $cell}] 3 ground

property FIXED_BBOX "0 0 $right [prim::units $frame(height) $cell]"
puts "$cell: $width x $frame(height) um"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
set gds [file join $build gds $cell.gds]
file delete $gds
gds write $gds

# Magic only prints a message when it cannot write the file
if {![file exists $gds]} {
    error "$cell: Magic wrote no $gds"
}
