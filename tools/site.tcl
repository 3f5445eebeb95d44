# Writes the row site of the bitcell library from the bitcell's row frame: half the bitcell wide
lassign $argv frame_file output
if {$frame_file eq "" || $output eq ""} {
    puts stderr "usage: tclsh cells/bitcell_dvt/site.tcl FRAME OUTPUT"
    exit 2
}
source $frame_file
foreach key {width height} {
    if {![info exists frame($key)] || ![string is double -strict $frame($key)]} {
        puts stderr "site.tcl: $frame_file has no number for $key"
        exit 1
    }
}
set width [format %.3f [expr {$frame(width) / 2.0}]]
file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "VERSION 5.7 ;"
puts $handle "SITE bitcell_site"
puts $handle "  CLASS CORE ;"
puts $handle "  SYMMETRY X Y ;"
puts $handle "  SIZE $width BY $frame(height) ;"
puts $handle "END bitcell_site"
puts $handle "END LIBRARY"
close $handle
