# demo_pair layout: a cross-coupled pair between two tap straps (Magic batch)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives cross_pair.tcl]
source [file join $root lib primitives tap_strap.tcl]

set cell demo_pair
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]

proc u {value} {
    return [prim::units $value demo_pair]
}

drc off
load $cell -silent
select top cell
erase *

# Pair between straps of 0.945 um, the same as the bitcell's
set strap_width [u 0.945]
set edge [expr {[prim::r diff_space] / 2}]
set pair [cross_pair nfet_01v8 0.84 pfet_01v8 0.42 0.15 -at [list [prim::um [expr {$strap_width + $edge}]] 0.5] -well 0]
set pair_width [expr {[u [dict get $pair width]] + 2 * $edge}]
lassign [lmap value [dict get $pair up] {u $value}] up_bottom up_top
set height [expr {$up_top + [prim::r poly_endcap] + [prim::r poly_space]}]
set width [expr {2 * $strap_width + $pair_width}]

# Rails over the supply contacts, well band over the pull-ups
set rail_half [u 0.145]
set vss_y [u [lindex [dict get $pair vss] 1]]
set vdd_y [u [lindex [dict get $pair vdd] 1]]
set well_bottom [expr {min($up_bottom - [prim::r nwell_pdiff_enc], $height - [prim::r nwell_width])}]
set bands [list -vss [list [prim::um [expr {$vss_y - $rail_half}]] [prim::um [expr {$vss_y + $rail_half}]]] \
    -vdd [list [prim::um [expr {$vdd_y - $rail_half}]] [prim::um [expr {$vdd_y + $rail_half}]]] \
    -well [list [prim::um $well_bottom] [prim::um $height]]]
tap_strap [prim::um $strap_width] [prim::um $height] {*}$bands
tap_strap [prim::um $strap_width] [prim::um $height] {*}$bands -at [list [prim::um [expr {$strap_width + $pair_width}]] 0]
prim::paint_box nwell $strap_width $well_bottom [expr {$strap_width + $pair_width}] $height
foreach y [list $vss_y $vdd_y] {
    prim::paint_box m1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
    prim::mcon_stack [expr {$strap_width + $pair_width / 2}] $y
}

# Ports
prim::label_box Q locali {*}[lmap value [dict get $pair q] {u $value}] 1 signal
prim::label_box QB locali {*}[lmap value [dict get $pair qb] {u $value}] 2 signal
prim::label_box VDD metal1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}] 3 power
prim::label_box VSS metal1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}] 4 ground

property FIXED_BBOX "0 0 $width $height"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
