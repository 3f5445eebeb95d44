# column_mux_strap layout: taps, rails and the select lines passing through, on the mux row's frame (Magic batch)
#   FRAME names the row frame that the column_mux layout wrote; BUILD comes from the environment

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives tap_strap.tcl]

set cell column_mux_strap
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set frame_file [expr {[info exists env(FRAME)] ? $env(FRAME) : [file join $build mag column_mux_frame.tcl]}]
source $frame_file

drc off
load $cell -silent
select top cell
erase *

# Half a column, as the array's strap
set width [format %.3f [expr {$frame(width) / 2.0}]]
set strap [tap_strap $width $frame(height) -vss $frame(vss) -vdd $frame(vdd) -well $frame(well)]
set right [prim::units $width $cell]

# Select lines pass through on metal1
set index 0
foreach name {SEL SELB} key {sel selb} {
    set line 0
    foreach band $frame($key) {
        lassign [lmap value $band {prim::units $value $cell}] low high
        prim::paint_box m1 0 $low $right $high
        prim::label_box $name$line metal1 0 $low $right $high [incr index] signal
        incr line
    }
}

prim::label_box VDD metal1 {*}[lmap value [dict get $strap vdd] {prim::units $value $cell}] [incr index] power
prim::label_box VSS metal1 {*}[lmap value [dict get $strap vss] {prim::units $value $cell}] [incr index] ground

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
