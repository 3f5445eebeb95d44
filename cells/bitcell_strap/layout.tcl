# bitcell_strap layout: taps, rails and the word line passing through, on the bitcell's row frame (Magic batch)
#   FRAME names the row frame that the bitcell layout wrote; BUILD comes from the environment

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives tap_strap.tcl]

set cell bitcell_strap
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
set frame_file [expr {[info exists env(FRAME)] ? $env(FRAME) : [file join $build mag bitcell_dvt_frame.tcl]}]
source $frame_file

drc off
load $cell -silent
select top cell
erase *

# Half the bitcell's width, so that one site serves both
set width [format %.3f [expr {$frame(width) / 2.0}]]
set strap [tap_strap $width $frame(height) -vss $frame(vss) -vdd $frame(vdd) \
    -well [list $frame(well_bottom) $frame(height)] -poly [list $frame(wl)]]

# Ports
prim::label_box VDD metal1 {*}[lmap value [dict get $strap vdd] {prim::units $value strap}] 1 power
prim::label_box VSS metal1 {*}[lmap value [dict get $strap vss] {prim::units $value strap}] 2 ground

property FIXED_BBOX "0 0 [prim::units $width strap] [prim::units $frame(height) strap]"
puts "$cell: $width x $frame(height) um"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
