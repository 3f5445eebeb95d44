# bitcell_dvt layout: 6T cell drawn from the device primitives (Magic batch)
#   CELL, PARAMS and BUILD come from the environment; see the Makefile

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives cross_pair.tcl]

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "bitcell_dvt"}]
set params [expr {[info exists env(PARAMS)] ? $env(PARAMS) : [file join $root cells $cell params.tcl]}]

# A dummy row ties its own word line to VSS, a dummy column its own bitlines to VDD, a corner both
set variant [expr {[info exists env(VARIANT)] ? $env(VARIANT) : ""}]
if {$variant ni {"" dummy_row dummy_col dummy_corner}} {
    error "layout: unknown VARIANT '$variant'"
}
set ties_wl [expr {$variant in {dummy_row dummy_corner}}]
set ties_bl [expr {$variant in {dummy_col dummy_corner}}]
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

# Across the cell (x): access device, then the latch's first gate past the access diffusion
set edge [expr {[prim::r diff_space] / 2}]
set access_right [expr {$edge + $access_w}]
set reach [expr {$access_w + [prim::r poly_diff_space]}]
set licon [prim::r licon]

# Along the cell (y)
set access_bottom $edge
set bl_contact_bottom [expr {$access_bottom + [prim::r licon_diff_end]}]
set wl_bottom [expr {$bl_contact_bottom + $licon + [prim::r licon_gate]}]
set wl_top [expr {$wl_bottom + $access_l}]

# lvtn encloses the access gate by 0.18 um and keeps 0.18 um from the pull-down gate
set down_bottom [expr {$wl_top + max([u 0.36], [prim::r poly_space] + [prim::r poly_endcap])}]

# Latch
set pair [cross_pair $param(pd_model) $param(pd_w) $param(pu_model) $param(pu_w) $param(pd_l) \
    -at [list [um $edge] [um $down_bottom]] -reach [um $reach] -well 0]
set width [expr {[u [dict get $pair width]] + 2 * $edge}]
set middle [expr {$width / 2}]
proc mirror {x} {
    global width
    return [expr {$width - $x}]
}
lassign [lmap value [dict get $pair up] {u $value}] up_bottom up_top
lassign [lmap value [dict get $pair down] {u $value}] down_bottom down_top

# Rows are mirrored top to top, so the gate ends keep half the poly spacing from the top edge
set height [expr {max($up_top + [prim::r nwell_pdiff_enc], [u [lindex [dict get $pair gate_ends] 1]] + [prim::r poly_space] / 2)}]

# Access devices, BL below the word line
device $param(ax_model) $param(ax_w) $param(ax_l) -at [list [um $edge] [um $wl_bottom]] -gate h \
    -source [list [um [expr {$wl_bottom - $access_bottom}]] 0] -drain [list [um [expr {$down_bottom - $wl_top}]] 0] \
    -endcap [list [um $edge] [um [expr {$width - $access_right}]]]
device $param(ax_model) $param(ax_w) $param(ax_l) -at [list [um [mirror $access_right]] [um $wl_bottom]] -gate h \
    -source [list [um [expr {$wl_bottom - $access_bottom}]] 0] -drain [list [um [expr {$down_bottom - $wl_top}]] 0] \
    -endcap {0.13 0.13}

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

# Word-line landing below the line, clear of the gate ends
set wl_contact_top [expr {$wl_top - $access_l / 2 + $licon / 2}]
set wl_contact_top [expr {min($wl_contact_top, $down_bottom - [prim::r poly_endcap] - [prim::r poly_space] - [prim::r licon_poly_enc])}]
set wl_landing [prim::poly_contact $middle [expr {$wl_contact_top - $licon / 2}] x]

# Supply rails across the whole width
set rail_half [u 0.145]
set vss_y [u [lindex [dict get $pair vss] 1]]
set vdd_y [u [lindex [dict get $pair vdd] 1]]
prim::paint_box m1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}]
prim::paint_box m1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}]
prim::mcon_stack $middle $vss_y
prim::mcon_stack $middle $vdd_y

# Bitlines on metal2, top to bottom
set bitline_half [u 0.13]
foreach x [list $bl_x [mirror $bl_x]] {
    prim::paint_box m2 [expr {$x - $bitline_half}] 0 [expr {$x + $bitline_half}] $height
}

# Dummy ties
if {$ties_wl} {
    set wl_y [expr {([lindex $wl_landing 1] + [lindex $wl_landing 3]) / 2}]
    prim::mcon_stack $middle $wl_y
    set strap_half [expr {[prim::r mcon] / 2 + [prim::r m1_mcon_enc]}]
    prim::paint_box m1 [expr {$middle - $strap_half}] [expr {$wl_y - $strap_half}] [expr {$middle + $strap_half}] [expr {$vss_y + $rail_half}]
}
if {$ties_bl} {
    foreach x [list $bl_x [mirror $bl_x]] {
        prim::via1_stack $x $vdd_y
    }
}

# Ports
if {!$ties_bl} {
    prim::label_box BL metal2 [expr {$bl_x - $bitline_half}] 0 [expr {$bl_x + $bitline_half}] $height 1 signal
    prim::label_box BLB metal2 [expr {[mirror $bl_x] - $bitline_half}] 0 [expr {[mirror $bl_x] + $bitline_half}] $height 2 signal
}
if {!$ties_wl} {
    prim::label_box WL locali {*}$wl_landing 3 signal
}
prim::label_box VDD metal1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}] 4 power
prim::label_box VSS metal1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}] 5 ground
prim::label_box Q locali {*}[lmap value [dict get $pair q] {u $value}] 6 signal
prim::label_box QB locali {*}[lmap value [dict get $pair qb] {u $value}] 7 signal

# Body ports on the wells, which the row's straps tie to the rails
prim::paint_box pwell 0 0 $width $well_bottom
prim::label_box VPB nwell 0 $well_bottom $width $height 8 power
prim::label_box VNB pwell 0 0 $width $well_bottom 9 ground

# Cell outline for LEF and the row
property FIXED_BBOX "0 0 $width $height"
puts "$cell: [um $width] x [um $height] um, [format %.3f [expr {[um $width] * [um $height]}]] um2"

# Row frame for the strap and the arrays, in um
file mkdir [file join $build mag] [file join $build gds]
if {$variant eq ""} {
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
}
cd [file join $build mag]
save $cell
gds write [file join $build gds $cell.gds]
