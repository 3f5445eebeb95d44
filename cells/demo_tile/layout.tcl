# demo_tile layout: live bitcells in a ring of dummies between two strap columns (Magic batch)
#   BUILD and LIBRARY (folders of the built cells) come from the environment

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives dummy_row.tcl]
source [file join $root cells demo_tile params.tcl]

set cell demo_tile
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set library [expr {[info exists env(LIBRARY)] ? [file normalize $env(LIBRARY)] : [file join $build mag]}]
source [file join $library bitcell_dvt_frame.tcl]

drc off
load $cell -silent
select top cell
erase *

# Pitches from the row frame; the strap is half a bitcell wide
set width $frame(width)
set strap [format %.3f [expr {$frame(width) / 2.0}]]
set height $frame(height)

# Grid, bottom row first: a dummy row at each end, a dummy column and a strap at each side
set rows $demo(rows)
set columns $demo(columns)
set edge_column [dummy_row::cells column $rows 1 1]
set grid {}
for {set r 0} {$r < $rows + 2} {incr r} {
    if {$r == 0 || $r == $rows + 1} {
        set middle [dummy_row::cells row $columns]
    } else {
        set middle [lrepeat $columns bitcell_dvt]
    }
    lappend grid [list bitcell_strap [lindex $edge_column $r] {*}$middle [lindex $edge_column $r] bitcell_strap]
}
set pitches [list $strap $width {*}[lrepeat $columns $width] $width $strap]
set flips {}
for {set r 0} {$r < $rows + 2} {incr r} {
    lappend flips [expr {$r % 2 ? "mirror" : "plain"}]
}

set placed [tile $grid $pitches $height -flips $flips -library $library -name cell -scratch [file join $build tile $cell]]
puts "$cell: [llength [dict get $placed instances]] cells in [dict get $placed box] um"

proc u {value} {
    return [prim::units $value demo_tile]
}

# Labels of the placed cells: instance text layer x0 y0 x1 y1 in um
proc label_of {placed instance text} {
    foreach label [dict get $placed labels] {
        if {[lindex $label 0] eq $instance && [lindex $label 1] eq $text} {
            return [lmap value [lrange $label 3 6] {u $value}]
        }
    }
    error "demo_tile: $instance has no label $text"
}

# Supply lines on metal2 over each strap column, with a via on every rail of their own kind
set last [expr {$columns + 3}]
set top_y [u [lindex [dict get $placed box] 3]]
set line_width [u 0.26]
set lines {}
foreach column [list 0 $last] {
    set left [lindex [label_of $placed cell_1_$column VDD] 0]
    set vdd_x [expr {$left + [u 0.12]}]
    set vss_x [expr {$left + [u 0.565]}]
    foreach {net x} [list VDD $vdd_x VSS $vss_x] {
        prim::paint_box m2 $x 0 [expr {$x + $line_width}] $top_y
        for {set r 0} {$r < $rows + 2} {incr r} {
            lassign [label_of $placed cell_${r}_$column $net] - y0 - y1
            prim::via1_stack [expr {$x + $line_width / 2}] [expr {($y0 + $y1) / 2}]
        }
        lappend lines $net $x
    }
}

# Ports: the live bitlines and word lines, painted again in this cell under their labels
set index 0
for {set c 0} {$c < $columns} {incr c} {
    foreach text {BL BLB} {
        set box [label_of $placed cell_1_[expr {$c + 2}] $text]
        prim::paint_box m2 {*}$box
        prim::label_box $text$c metal2 {*}$box [incr index] signal
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set box [label_of $placed cell_[expr {$r + 1}]_2 WL]
    prim::paint_box li {*}$box
    prim::label_box WL$r locali {*}$box [incr index] signal
}
foreach {net x} [lrange $lines 0 3] use {power ground} {
    prim::label_box $net metal2 $x 0 [expr {$x + $line_width}] $top_y [incr index] $use
}

lassign [dict get $placed box] x0 y0 x1 y1
property FIXED_BBOX "[u $x0] [u $y0] [u $x1] [u $y1]"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
