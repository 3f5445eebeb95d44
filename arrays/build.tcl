# Array layout: live bitcells in a ring of dummies, strap columns, a p-tap guard ring and edge pins (Magic batch)
#   ARRAY names the array of arrays/params.tcl; BUILD and LIBRARY (folders of the built cells) come from the environment

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib primitives dummy_row.tcl]
source [file join $root lib primitives guard_ring.tcl]
source [file join $root arrays params.tcl]

if {![info exists env(ARRAY)] || ![info exists arrays($env(ARRAY))]} {
    error "arrays/build.tcl: ARRAY must name one of [lsort [array names arrays]]"
}
set cell $env(ARRAY)
lassign $arrays($cell) rows columns
foreach count [list $rows $columns $strap_every] {
    if {![string is integer -strict $count] || $count < 1} {
        error "arrays/build.tcl: counts of $cell must be whole numbers of at least 1, got $rows, $columns and $strap_every"
    }
}
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set library [expr {[info exists env(LIBRARY)] ? [file normalize $env(LIBRARY)] : [file join $build mag]}]
source [file join $library bitcell_dvt_frame.tcl]

proc u {value} {
    return [prim::units $value $::cell]
}
proc um {units} {
    return [prim::um $units]
}

drc off
load $cell -silent
select top cell
erase *

# Column plan: strap, dummy column, live columns with a strap after every strap_every, dummy column, strap
set width $frame(width)
set strap [format %.3f [expr {$frame(width) / 2.0}]]
set height $frame(height)
set plan [list strap dummy]
for {set c 0} {$c < $columns} {incr c} {
    if {$c > 0 && $c % $strap_every == 0} {
        lappend plan strap
    }
    lappend plan live$c
}
lappend plan dummy strap

# Grid, bottom row first: the dummy rows carry the same strap slots, so one tile call checks every seam
set edge_column [dummy_row::cells column $rows 1 1]
set grid {}
set flips {}
for {set r 0} {$r < $rows + 2} {incr r} {
    set dummy_row [expr {$r == 0 || $r == $rows + 1}]
    set row {}
    foreach slot $plan {
        switch -glob -- $slot {
            strap {lappend row bitcell_strap}
            dummy {lappend row [lindex $edge_column $r]}
            live* {lappend row [expr {$dummy_row ? "bitcell_dummy_row" : "bitcell_dvt"}]}
        }
    }
    lappend grid $row
    lappend flips [expr {$r % 2 ? "mirror" : "plain"}]
}
set pitches [lmap slot $plan {expr {$slot eq "strap" ? $strap : $width}}]

# The array sits inside the guard ring. The block's outline is the ring's p+ implant, which Magic grows
# 0.125 um past the tap, so that nothing of the block reaches over its outline.
set clearance 0.5
set implant [u 0.125]
set margin [um [expr {[u $clearance] + [prim::r licon] + 2 * [prim::r licon_diff_enc] + $implant}]]
set placed [tile $grid $pitches $height -flips $flips -at [list $margin $margin] -library $library -name cell -scratch [file join $build tile $cell]]
lassign [lmap value [dict get $placed box] {u $value}] array_x0 array_y0 array_x1 array_y1
puts "$cell: [llength [dict get $placed instances]] cells in [dict get $placed box] um"

# Label boxes of the placed cells, in internal units
proc label_of {instance text} {
    foreach label [dict get $::placed labels] {
        if {[lindex $label 0] eq $instance && [lindex $label 1] eq $text} {
            return [lmap value [lrange $label 3 6] {u $value}]
        }
    }
    error "$::cell: $instance has no label $text"
}

# Guard ring
set ring [guard_ring p [dict get $placed box] $clearance]
lassign [lmap value [dict get $ring tap] {u $value}] block_x0 block_y0 block_x1 block_y1
set block_x0 [expr {$block_x0 - $implant}]
set block_y0 [expr {$block_y0 - $implant}]
set block_x1 [expr {$block_x1 + $implant}]
set block_y1 [expr {$block_y1 + $implant}]
lassign [lmap value [lindex [dict get $ring metal] 0] {u $value}] metal_x0 metal_y0 metal_x1 metal_y1
set ring_half [expr {([lindex [lmap value [lindex [dict get $ring metal] 1] {u $value}] 1] - $metal_y0) / 2}]
set ring_bottom [expr {$metal_y0 + $ring_half}]
set ring_top [expr {$metal_y1 - $ring_half}]

# Supply lines on metal2 over every strap column, with a via on each rail of their own kind. VDD runs
# from the block's bottom edge to the array's top, VSS from the bottom edge to the ring's top side.
set line_width [u 0.26]
set strap_columns [lsearch -all -exact $plan strap]
set supply_lines {}
foreach column $strap_columns {
    set left [lindex [label_of cell_1_$column VDD] 0]
    foreach {net offset top} [list VDD 0.12 $array_y1 VSS 0.565 $ring_top] {
        set x [expr {$left + [u $offset]}]
        prim::paint_box m2 $x $block_y0 [expr {$x + $line_width}] $top
        for {set r 0} {$r < $rows + 2} {incr r} {
            lassign [label_of cell_${r}_$column $net] - y0 - y1
            prim::via1_stack [expr {$x + $line_width / 2}] [expr {($y0 + $y1) / 2}]
        }
        if {$net eq "VSS"} {
            prim::via1_stack [expr {$x + $line_width / 2}] $ring_bottom
            prim::via1_stack [expr {$x + $line_width / 2}] $ring_top
        }
        lappend supply_lines $net $x
    }
}

# Word-line pins: a via stack from the dummy column's word-line landing up to metal3, and metal3 to the
# left edge. The landing is a poly contact under li1, so the stack starts with an mcon.
set via2_half [u 0.14]
set via2_m2_end [u 0.045]
set m3_enclosure [u 0.025]
set index 0
set pins {}
for {set r 0} {$r < $rows} {incr r} {
    lassign [label_of cell_[expr {$r + 1}]_1 WL] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {($y0 + $y1) / 2}]
    prim::mcon_stack $x $y
    prim::via1_stack $x $y
    prim::paint_box via2 [expr {$x - $via2_half}] [expr {$y - $via2_half}] [expr {$x + $via2_half}] [expr {$y + $via2_half}]
    prim::paint_box m2 [expr {$x - $via2_half}] [expr {$y - $via2_half - $via2_m2_end}] [expr {$x + $via2_half}] [expr {$y + $via2_half + $via2_m2_end}]
    set line [list $block_x0 [expr {$y - $via2_half - $m3_enclosure}] [expr {$x + $via2_half + $m3_enclosure}] [expr {$y + $via2_half + $m3_enclosure}]]
    prim::paint_box m3 {*}$line
    lappend pins WL$r metal3 $line
}

# Bitline pins: each live bitline carried on metal2 from the bottom dummy row down to the block's edge
foreach column [lsearch -all -glob $plan live*] {
    set c [string range [lindex $plan $column] 4 end]
    foreach text {BL BLB} {
        lassign [label_of cell_1_$column $text] x0 - x1 -
        set line [list $x0 $block_y0 $x1 $array_y0]
        prim::paint_box m2 {*}$line
        lappend pins $text$c metal2 $line
    }
}

# Ports, in the schematic's order: word lines, bitlines, supplies
foreach {text layer box} $pins {
    prim::label_box $text $layer {*}$box [incr index] signal
}
foreach {net x} [lrange $supply_lines 0 3] use {power ground} {
    prim::label_box $net metal2 $x $block_y0 [expr {$x + $line_width}] $array_y0 [incr index] $use
}

property FIXED_BBOX "$block_x0 $block_y0 $block_x1 $block_y1"
puts "$cell: block [um $block_x0] [um $block_y0] [um $block_x1] [um $block_y1] um,\
    [um [expr {$block_x1 - $block_x0}]] x [um [expr {$block_y1 - $block_y0}]] um"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
