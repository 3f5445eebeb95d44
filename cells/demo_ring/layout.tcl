# demo_ring layout: one nfet with its contacts inside a p-tap ring (Magic batch)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives device.tcl]
source [file join $root lib primitives guard_ring.tcl]

set cell demo_ring
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]

proc u {value} {
    return [prim::units $value $::cell]
}

drc off
load $cell -silent
select top cell
erase *

set fet [device nfet_01v8 0.84 0.15 -gatecontact high]

# Metal1 pads on the three terminals, each large enough for the least metal1 area
set pads {}
foreach {name half_x half_y} {S 0.115 0.25 D 0.115 0.25 G 0.2 0.145} {
    lassign [lmap value [dict get $fet [dict get {S source D drain G gate} $name]] {u $value}] x y
    prim::mcon_stack $x $y
    set pad [list [expr {$x - [u $half_x]}] [expr {$y - [u $half_y]}] [expr {$x + [u $half_x]}] [expr {$y + [u $half_y]}]]
    prim::paint_box m1 {*}$pad
    dict set pads $name $pad
}

# Ring around the device, its gate pad and its poly end
lassign [dict get $fet box] x0 - x1 -
set top [prim::um [lindex [dict get $pads G] 3]]
set ring [guard_ring p [list $x0 -0.13 $x1 $top] 0.3]

# Ports
set index 0
foreach {name use} {D signal G signal S signal} {
    prim::label_box $name metal1 {*}[dict get $pads $name] [incr index] $use
}
prim::label_box VSS metal1 {*}[lmap value [dict get $ring label] {u $value}] [incr index] ground

puts "$cell: box [dict get $ring box] um"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
