# precharge layout: bitline pair pull-ups and equalizer on the array's column pitch (Magic batch)
#   PARAMS, FRAME and BUILD come from the environment; see the Makefile

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives device.tcl]

set cell precharge
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set params [expr {[info exists env(PARAMS)] ? $env(PARAMS) : [file join $root cells precharge params.tcl]}]
set frame_file [expr {[info exists env(FRAME)] ? $env(FRAME) : [file join $build mag bitcell_dvt_frame.tcl]}]
source $params
source $frame_file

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

# Column pitch and bitlines of the bitcell
set width [u $frame(width)]
lassign [lmap value $frame(bitlines) {u $value}] bl_x0 bl_x1 blb_x0 blb_x1
set bl_x [expr {($bl_x0 + $bl_x1) / 2}]
set blb_x [expr {($blb_x0 + $blb_x1) / 2}]

set pair_w [u $precharge(pair_w)]
set pair_l [u $precharge(pair_l)]
set equalizer_w [u $precharge(equalizer_w)]
set equalizer_l [u $precharge(equalizer_l)]
set licon [prim::r licon]
set gap [prim::r licon_gate]
set rail_half [u 0.145]

# VSS rail along the bottom edge, over the strap's p-tap. The row holds no NMOS, but a row cell needs
# a ground rail, and the p-tap under it ties the substrate beside the array's top row.
set vss_y [expr {[prim::r m1_space] / 2 + $rail_half}]
set tap_side [expr {$licon / 2 + [prim::r licon_diff_enc]}]
set ptap_nwell_space [u 0.13]

# The n-well clears that p-tap, and the array's access diffusion, which its top row puts half the
# diffusion spacing below this cell's bottom edge
set well_bottom [expr {max($vss_y + $tap_side + $ptap_nwell_space, [prim::r nwell_ndiff_space] - [prim::r diff_space] / 2)}]

# Along the cell (y): equalizer, PREB gate contact, pair
set gate_clear [expr {max([prim::r pcon_pdiff_space], [prim::r li_licon_end] - [prim::r licon_diff_enc] + [prim::r li_space]) + $licon / 2}]
set equalizer_bottom [expr {$well_bottom + [prim::r nwell_pdiff_enc]}]
set equalizer_top [expr {$equalizer_bottom + $equalizer_w}]
set equalizer_y [expr {$equalizer_bottom + $equalizer_w / 2}]
set preb_y [expr {$equalizer_top + $gate_clear}]
set pair_bottom [expr {$preb_y + $gate_clear}]
set pair_top [expr {$pair_bottom + $pair_w}]
set pair_y [expr {$pair_bottom + $pair_w / 2}]

# VDD rail above the bitline via pads of the pair
set via_pad_half [expr {[prim::r via1] / 2 + [prim::r m1_via1_end]}]
set vdd_y [expr {$pair_y + $via_pad_half + [prim::r m1_space] + $rail_half}]

# Every layer keeps half its spacing from the top edge, and the n-well encloses the strap's n-tap
# under the VDD rail
set height [expr {max($pair_top + [prim::r nwell_pdiff_enc], $pair_top + [prim::r poly_endcap] + [prim::r poly_space] / 2,
    $vdd_y + $rail_half + [prim::r m1_space] / 2, $vdd_y + $tap_side + [prim::r nwell_pdiff_enc])}]

# Pair across the cell (x): BL contact under BL, gate, shared VDD diffusion, gate, BLB contact under BLB
set pair_left [expr {$bl_x + $licon / 2 + $gap}]
set pair_right [expr {$blb_x - $licon / 2 - $gap - $pair_l}]
set shared [expr {$pair_right - $pair_left - $pair_l}]
set contact_length [expr {$gap + $licon + [prim::r licon_diff_end]}]
set two_contacts [expr {$shared >= 2 * ($gap + $licon) + [prim::r licon_space]}]

device pfet_01v8 $precharge(pair_w) $precharge(pair_l) -at [list [um $pair_left] [um $pair_bottom]] -well 0 \
    -source [list [um $contact_length] 1] -drain [list [um $shared] 1] -endcap [list [um [expr {$pair_bottom - $preb_y}]] [um [prim::r poly_endcap]]]
device pfet_01v8 $precharge(pair_w) $precharge(pair_l) -at [list [um $pair_right] [um $pair_bottom]] -well 0 \
    -source [list [um [expr {$two_contacts ? $contact_length : 0}]] $two_contacts] -drain [list [um $contact_length] 1] \
    -endcap [list [um [expr {$pair_bottom - $preb_y}]] [um [prim::r poly_endcap]]]

# Equalizer in the middle of the cell, BL on its left and BLB on its right
set equalizer_left [expr {($width - $equalizer_l) / 2}]
device pfet_01v8 $precharge(equalizer_w) $precharge(equalizer_l) -at [list [um $equalizer_left] [um $equalizer_bottom]] -well 0 \
    -source [list [um $contact_length] 1] -drain [list [um $contact_length] 1] \
    -endcap [list [um [prim::r poly_endcap]] [um [expr {$preb_y - $equalizer_top}]]]

# Gate line joining the three gates, with the PREB contact over the equalizer. The line is as tall
# as the contact's poly pad, which would otherwise leave notches under the poly spacing beside the pad.
set poly_half [expr {$licon / 2 + [prim::r licon_poly_enc]}]
prim::paint_box poly $pair_left [expr {$preb_y - $poly_half}] [expr {$pair_right + $pair_l}] [expr {$preb_y + $poly_half}]
prim::poly_contact [expr {$width / 2}] $preb_y x
prim::mcon_stack [expr {$width / 2}] $preb_y

# N-well across the whole width, up to the top edge
prim::paint_box nwell 0 $well_bottom $width $height

# Pair bitline contacts up to the bitlines
foreach x [list $bl_x $blb_x] {
    prim::mcon_stack $x $pair_y
    prim::via1_stack $x $pair_y
}

# Equalizer contacts on metal1 stubs to a via under each bitline
set contact_half [expr {$licon / 2 + $gap}]
set pad_half [expr {$licon / 2 + [prim::r m1_mcon_enc]}]
set source_x [expr {$equalizer_left - $contact_half}]
set drain_x [expr {$equalizer_left + $equalizer_l + $contact_half}]
foreach {contact_x line_x} [list $source_x $bl_x $drain_x $blb_x] {
    prim::mcon_stack $contact_x $equalizer_y
    prim::via1_stack $line_x $equalizer_y
    set reach [expr {$line_x < $contact_x ? $contact_x + $pad_half : $contact_x - $pad_half}]
    prim::paint_box m1 $line_x [expr {$equalizer_y - $rail_half}] $reach [expr {$equalizer_y + $rail_half}]
}

# Shared diffusion contacts up to the VDD rail on li1. Two contacts stand closer than the mcon
# spacing, so an li1 bar joins them under one mcon.
set vdd_contacts [list [expr {$pair_left + $pair_l + $contact_half}]]
if {$two_contacts} {
    lappend vdd_contacts [expr {$pair_right - $contact_half}]
}
foreach x $vdd_contacts {
    prim::paint_box li [expr {$x - $licon / 2}] $pair_y [expr {$x + $licon / 2}] $vdd_y
}
set vdd_x [expr {([lindex $vdd_contacts 0] + [lindex $vdd_contacts end]) / 2}]
prim::paint_box li [expr {[lindex $vdd_contacts 0] - $licon / 2}] [expr {$vdd_y - $licon / 2}] \
    [expr {[lindex $vdd_contacts end] + $licon / 2}] [expr {$vdd_y + $licon / 2}]
prim::mcon_stack $vdd_x $vdd_y

# Rails and lines across the whole width
foreach y [list $vss_y $preb_y $vdd_y] {
    prim::paint_box m1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
}
foreach {x0 x1} [list $bl_x0 $bl_x1 $blb_x0 $blb_x1] {
    prim::paint_box m2 $x0 0 $x1 $height
}

# Ports
prim::label_box BL metal2 $bl_x0 0 $bl_x1 $height 1 signal
prim::label_box BLB metal2 $blb_x0 0 $blb_x1 $height 2 signal
prim::label_box PREB metal1 0 [expr {$preb_y - $rail_half}] $width [expr {$preb_y + $rail_half}] 3 signal
prim::label_box VDD metal1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}] 4 power
prim::label_box VSS metal1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}] 5 ground

# The well is a port of its own, which the row's straps tie to VDD
prim::label_box VPB nwell 0 $well_bottom $width $height 6 power

property FIXED_BBOX "0 0 $width $height"
puts "$cell: [um $width] x [um $height] um, [format %.3f [expr {[um $width] * [um $height]}]] um2"

# Row frame for the strap and the site, in um
file mkdir [file join $build mag] [file join $build gds]
set handle [open [file join $build mag ${cell}_frame.tcl] w]
puts $handle "# Generated by cells/precharge/layout.tcl: row frame of $cell in um"
foreach {key value} [list width $width height $height well_bottom $well_bottom \
        vss [list [expr {$vss_y - $rail_half}] [expr {$vss_y + $rail_half}]] \
        vdd [list [expr {$vdd_y - $rail_half}] [expr {$vdd_y + $rail_half}]] \
        preb [list [expr {$preb_y - $rail_half}] [expr {$preb_y + $rail_half}]] \
        bitlines [list $bl_x0 $bl_x1 $blb_x0 $blb_x1]] {
    puts $handle [list set frame($key) [lmap number $value {um $number}]]
}
close $handle
cd [file join $build mag]
save $cell
set gds [file join $build gds $cell.gds]
file delete $gds
gds write $gds

# Magic only prints a message when it cannot write the file
if {![file exists $gds]} {
    error "$cell: Magic wrote no $gds"
}
