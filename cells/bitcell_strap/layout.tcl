# bitcell_strap layout: n-tap, p-tap, rails and the word line passing through (Magic batch)
#   FRAME names the row frame that the bitcell layout wrote; BUILD comes from the environment

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives common.tcl]

set cell bitcell_strap
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
set frame_file [expr {[info exists env(FRAME)] ? $env(FRAME) : [file join $build mag bitcell_dvt_frame.tcl]}]
source $frame_file

proc u {value} {
    return [prim::units $value strap]
}

drc off
load $cell -silent
select top cell
erase *

# Half the bitcell's width, so one site serves both
set width [u [format %.3f [expr {$frame(width) / 2.0}]]]
set height [u $frame(height)]
set middle [expr {$width / 2}]
lassign [lmap value $frame(vss) {u $value}] vss_low vss_high
lassign [lmap value $frame(vdd) {u $value}] vdd_low vdd_high
lassign [lmap value $frame(wl) {u $value}] wl_low wl_high
set well_bottom [u $frame(well_bottom)]

# Wells and the word line through the strap
prim::paint_box nwell 0 $well_bottom $width $height
prim::paint_box poly 0 $wl_low $width $wl_high

# Taps under their rails, kept clear of the neighbours' diffusion
set tap_half [expr {[prim::r licon] / 2 + [prim::r tap_enc]}]
set contact_half [expr {[prim::r licon] / 2}]
set vss_y [expr {($vss_low + $vss_high) / 2}]
set vdd_y [expr {($vdd_low + $vdd_high) / 2}]
set tap_side [expr {$contact_half + [prim::r licon_diff_enc]}]
prim::paint_box psd [expr {$middle - $tap_half}] [expr {$vss_y - $tap_side}] [expr {$middle + $tap_half}] [expr {$vss_y + $tap_side}]
prim::diff_contact psc [expr {$middle - $contact_half}] [expr {$vss_y - $contact_half}] [expr {$middle + $contact_half}] [expr {$vss_y + $contact_half}] x
prim::mcon_stack $middle $vss_y
prim::paint_box nsd [expr {$middle - $tap_half}] [expr {$vdd_y - $tap_side}] [expr {$middle + $tap_half}] [expr {$vdd_y + $tap_side}]
prim::diff_contact nsc [expr {$middle - $contact_half}] [expr {$vdd_y - $contact_half}] [expr {$middle + $contact_half}] [expr {$vdd_y + $contact_half}] x
prim::mcon_stack $middle $vdd_y

# Rails
prim::paint_box m1 0 $vss_low $width $vss_high
prim::paint_box m1 0 $vdd_low $width $vdd_high

# Ports
prim::label_box VDD metal1 0 $vdd_low $width $vdd_high 1 power
prim::label_box VSS metal1 0 $vss_low $width $vss_high 2 ground

property FIXED_BBOX "0 0 $width $height"
puts "$cell: [prim::um $width] x [prim::um $height] um"
file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
