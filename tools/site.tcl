# Writes the row site of a row library from its row frame: half the column wide
lassign $argv frame_file output site
if {$frame_file eq "" || $output eq "" || $site eq "" || $argc != 3} {
    puts stderr "usage: tclsh tools/site.tcl FRAME OUTPUT SITE"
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
puts $handle "SITE $site"
puts $handle "  CLASS CORE ;"
puts $handle "  SYMMETRY X Y ;"
puts $handle "  SIZE $width BY $frame(height) ;"
puts $handle "END $site"
puts $handle "END LIBRARY"
close $handle
