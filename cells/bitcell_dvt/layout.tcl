# bitcell_dvt layout: 6T cell drawn from the device primitives (Magic batch)
#   CELL, PARAMS and BUILD come from the environment; see the Makefile

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives device.tcl]

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "bitcell_dvt"}]
set params [expr {[info exists env(PARAMS)] ? $env(PARAMS) : [file join $root cells $cell params.tcl]}]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]
source $params

proc u {value} {
    return [prim::units $value layout]
}
proc um {units} {
    return [prim::um $units]
}

if {$param(pd_l) != $param(pu_l)} {
    error "layout: the pull-down and pull-up share one gate line, so pd_l ($param(pd_l)) must equal pu_l ($param(pu_l))"
}

drc off
load $cell -silent
select top cell
erase *

# Sizes in internal units
set access_w [u $param(ax_w)]
set access_l [u $param(ax_l)]
set down_w [u $param(pd_w)]
set up_w [u $param(pu_w)]
set gate_l [u $param(pd_l)]

# Across the cell (x)
set edge [expr {[prim::r diff_space] / 2}]
set access_right [expr {$edge + $access_w}]
set gate1 [expr {$access_right + [prim::r poly_diff_space]}]
set gate1_centre [expr {$gate1 + $gate_l / 2}]
set licon [prim::r licon]
set pad_half [expr {$licon / 2 + [prim::r licon_poly_enc]}]

# The Q strip's li1 keeps its spacing from the li1 of G1's contact
set q_right [expr {$gate1_centre - $licon / 2 - [prim::r li_space]}]
set q_left [expr {$q_right - $licon}]
if {$q_left - $edge < [prim::r licon_diff_enc]} {
    error "layout: the Q contact does not fit beside the access device"
}

# The two gate pads sit at different heights but must still clear each other sideways
set gate2_centre [expr {$gate1_centre + 2 * $pad_half + [prim::r poly_space]}]
set gate2_centre [expr {max($gate2_centre, $gate1_centre + $gate_l + 2 * [prim::r licon_gate] + $licon)}]
set width [expr {$gate1_centre + $gate2_centre}]
set middle [expr {$width / 2}]
set gate2 [expr {$gate2_centre - $gate_l / 2}]
proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

# Along the cell (y)
set access_bottom $edge
set bl_contact_bottom [expr {$access_bottom + [prim::r licon_diff_end]}]
set wl_bottom [expr {$bl_contact_bottom + $licon + [prim::r licon_gate]}]
set wl_top [expr {$wl_bottom + $access_l}]

# lvtn encloses the access gate by 0.18 um and keeps 0.18 um from the pull-down gate
set down_bottom [expr {$wl_top + max([u 0.36], [prim::r poly_space] + [prim::r poly_endcap])}]
set down_top [expr {$down_bottom + $down_w}]
set pad1 [expr {$down_top + [prim::r pcon_diff_space] + [u 0.02]}]
set pad2 [expr {$pad1 + $licon + [prim::r li_licon_end] + [prim::r li_space] + [prim::r li_licon_end]}]
set up_bottom [expr {$pad2 + $licon + [prim::r li_licon_end] + [prim::r li_space] - [prim::r licon_diff_enc]}]
set up_bottom [expr {max($up_bottom, $pad2 + $licon + [prim::r pcon_pdiff_space])}]
set up_top [expr {$up_bottom + $up_w}]
set height [expr {$up_top + [prim::r nwell_pdiff_enc]}]

# Access devices, BL below the word line
set access [device $param(ax_model) $param(ax_w) $param(ax_l) -at [list [um $edge] [um $wl_bottom]] -gate h \
    -source [list [um [expr {$wl_bottom - $access_bottom}]] 0] -drain [list [um [expr {$down_bottom - $wl_top}]] 0] \
    -endcap [list [um $edge] [um [expr {$width - $access_right}]]]]
device $param(ax_model) $param(ax_w) $param(ax_l) -at [list [um [mirror $access_right]] [um $wl_bottom]] -gate h \
    -source [list [um [expr {$wl_bottom - $access_bottom}]] 0] -drain [list [um [expr {$down_bottom - $wl_top}]] 0] \
    -endcap {0.13 0.13}

# Pull-downs with the shared VSS diffusion
set down_left [expr {$gate1 - $edge}]
set down_middle [expr {$gate2 - $gate1 - $gate_l}]
device $param(pd_model) $param(pd_w) $param(pd_l) -at [list [um $gate1] [um $down_bottom]] \
    -source [list [um $down_left] 0] -drain [list [um $down_middle] 0] -endcap [list 0.13 [um [expr {$up_bottom - $down_top}]]]
device $param(pd_model) $param(pd_w) $param(pd_l) -at [list [um $gate2] [um $down_bottom]] \
    -source [list [um $down_middle] 0] -drain [list [um $down_left] 0] -endcap [list 0.13 [um [expr {$up_bottom - $down_top}]]]

# Pull-ups with the shared VDD diffusion
set up_left [expr {$gate1 - ($q_left - [prim::r licon_diff_end])}]
device $param(pu_model) $param(pu_w) $param(pu_l) -at [list [um $gate1] [um $up_bottom]] -well 0 \
    -source [list [um $up_left] 0] -drain [list [um $down_middle] 0] -endcap [list 0.13 0.13]
device $param(pu_model) $param(pu_w) $param(pu_l) -at [list [um $gate2] [um $up_bottom]] -well 0 \
    -source [list [um $down_middle] 0] -drain [list [um $up_left] 0] -endcap [list 0.13 0.13]

# N-well across the whole width, at least its least width tall
set well_bottom [expr {min($up_bottom - [prim::r nwell_pdiff_enc], $height - [prim::r nwell_width])}]
prim::paint_box nwell 0 $well_bottom $width $height

# Bitline contacts with the via stack to metal2
set inset [prim::r licon_diff_enc]
set bl_x [expr {($edge + $access_right) / 2}]
set bl_y [expr {$bl_contact_bottom + $licon / 2}]
foreach x [list $bl_x [mirror $bl_x]] {
    prim::diff_contact ndc [expr {$x - $access_w / 2 + $inset}] $bl_contact_bottom [expr {$x + $access_w / 2 - $inset}] [expr {$bl_contact_bottom + $licon}]
    prim::mcon_stack $x $bl_y
    prim::via1_stack $x $bl_y
}

# Storage node contacts and their li1 strips
set inner [list [expr {$down_bottom + $inset}] [expr {$down_top - $inset}] [expr {$up_bottom + $inset}] [expr {$up_top - $inset}]]
lassign $inner down_low down_high up_low up_high
set li_end [prim::r li_licon_end]
foreach {left right} [list $q_left $q_right [mirror $q_right] [mirror $q_left]] {
    prim::diff_contact ndc $left $down_low $right $down_high y
    prim::diff_contact pdc $left $up_low $right $up_high y
    prim::paint_box li $left [expr {$down_low - $li_end}] $right [expr {$up_high + $li_end}]
}

# Supply contacts in the middle column
prim::diff_contact ndc [expr {$middle - $licon / 2}] $down_low [expr {$middle + $licon / 2}] $down_high x
prim::diff_contact pdc [expr {$middle - $licon / 2}] $up_low [expr {$middle + $licon / 2}] $up_high x

# Gate contacts and the cross-coupling tracks
prim::poly_contact $gate1_centre [expr {$pad1 + $licon / 2}] y
prim::poly_contact $gate2_centre [expr {$pad2 + $licon / 2}] y
prim::paint_box li [expr {$gate1_centre - $licon / 2}] $pad1 [mirror $q_right] [expr {$pad1 + $licon}]
prim::paint_box li $q_left $pad2 [expr {$gate2_centre + $licon / 2}] [expr {$pad2 + $licon}]

# Word-line landing below the line, clear of the gate ends
set wl_contact_top [expr {$wl_top - $access_l / 2 + $licon / 2}]
set wl_contact_top [expr {min($wl_contact_top, $down_bottom - [prim::r poly_endcap] - [prim::r poly_space] - [prim::r licon_poly_enc])}]
set wl_landing [prim::poly_contact $middle [expr {$wl_contact_top - $licon / 2}] x]

# Supply rails across the whole width
set rail_half [u 0.145]
set vss_y [expr {($down_bottom + $down_top) / 2}]
set vdd_y [expr {($up_bottom + $up_top) / 2}]
prim::paint_box m1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}]
prim::paint_box m1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}]
prim::mcon_stack $middle $vss_y
prim::mcon_stack $middle $vdd_y

# Bitlines on metal2, top to bottom
set bitline_half [u 0.13]
foreach x [list $bl_x [mirror $bl_x]] {
    prim::paint_box m2 [expr {$x - $bitline_half}] 0 [expr {$x + $bitline_half}] $height
}

# Ports
prim::label_box BL metal2 [expr {$bl_x - $bitline_half}] 0 [expr {$bl_x + $bitline_half}] $height 1 signal
prim::label_box BLB metal2 [expr {[mirror $bl_x] - $bitline_half}] 0 [expr {[mirror $bl_x] + $bitline_half}] $height 2 signal
prim::label_box WL locali {*}$wl_landing 3 signal
prim::label_box VDD metal1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}] 4 power
prim::label_box VSS metal1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}] 5 ground
prim::label_box Q locali $q_left [expr {$down_low - $li_end}] $q_right [expr {$up_high + $li_end}] 6 signal
prim::label_box QB locali [mirror $q_right] [expr {$down_low - $li_end}] [mirror $q_left] [expr {$up_high + $li_end}] 7 signal

# Body ports on the wells, which the row's straps tie to the rails
prim::paint_box pwell 0 0 $width $well_bottom
prim::label_box VPB nwell 0 $well_bottom $width $height 8 power
prim::label_box VNB pwell 0 0 $width $well_bottom 9 ground

# Cell outline for LEF and the row
property FIXED_BBOX "0 0 $width $height"
puts "$cell: [um $width] x [um $height] um, [format %.3f [expr {[um $width] * [um $height]}]] um2"

# Row frame for the strap and the arrays, in um
file mkdir [file join $build mag] [file join $build gds]
set handle [open [file join $build mag ${cell}_frame.tcl] w]
puts $handle "# Generated by cells/bitcell_dvt/layout.tcl: row frame of $cell in um"
foreach {key value} [list width $width height $height well_bottom $well_bottom \
        vss [list [expr {$vss_y - $rail_half}] [expr {$vss_y + $rail_half}]] \
        vdd [list [expr {$vdd_y - $rail_half}] [expr {$vdd_y + $rail_half}]] \
        wl [list $wl_bottom $wl_top] \
        bitlines [list [expr {$bl_x - $bitline_half}] [expr {$bl_x + $bitline_half}] [expr {[mirror $bl_x] - $bitline_half}] [expr {[mirror $bl_x] + $bitline_half}]]] {
    set converted {}
    foreach number $value {
        lappend converted [um $number]
    }
    puts $handle [list set frame($key) $converted]
}
close $handle
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
