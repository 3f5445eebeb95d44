# demo_mirror layout: a 1:4 nfet mirror inside a p-tap ring (Magic batch)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives current_mirror.tcl]
source [file join $root lib primitives guard_ring.tcl]

set cell demo_mirror
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]

proc u {value} {
    return [prim::units $value $::cell]
}

drc off
load $cell -silent
select top cell
erase *

# Mirror and ring
set mirror [current_mirror nfet_01v8 1.0 0.5 2 8]
set ring [guard_ring p [dict get $mirror box] 0.3]

# Source strap out to both sides of the ring, which also ties the substrate
lassign [dict get $ring metal] outer
lassign [dict get $mirror source box] - low - high
prim::paint_box m1 [u [lindex $outer 0]] [u $low] [u [lindex $outer 2]] [u $high]

# Ports
set index 0
foreach {name where use} {REF ref signal OUT out signal} {
    prim::label_box $name metal1 {*}[lmap value [dict get $mirror $where box] {u $value}] [incr index] $use
}
prim::label_box VSS metal1 {*}[lmap value [dict get $ring label] {u $value}] [incr index] ground

puts "$cell: [dict get $mirror order], box [dict get $ring box] um"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
