# column_mux layout: one group of four columns to a data-line pair, on the array's column pitch (Magic batch)
#   PARAMS, FRAME and BUILD come from the environment; see the Makefile

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives device.tcl]

set cell column_mux
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set params [expr {[info exists env(PARAMS)] ? $env(PARAMS) : [file join $root cells column_mux params.tcl]}]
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

# Column pitch and bitline tracks of the bitcell
set columns 4
set pitch [u $frame(width)]
set width [expr {$columns * $pitch}]
lassign [lmap value $frame(bitlines) {u $value}] bl_x0 bl_x1 blb_x0 blb_x1
set track_half [expr {($bl_x1 - $bl_x0) / 2}]
set left_track [expr {($bl_x0 + $bl_x1) / 2}]
set right_track [expr {($blb_x0 + $blb_x1) / 2}]

set read_finger [u [expr {$mux(read_w) / 2.0}]]
set write_finger [u [expr {$mux(write_w) / 2.0}]]
set read_l [u $mux(read_l)]
set write_l [u $mux(write_l)]
set gate_l [expr {max($read_l, $write_l)}]

set licon [prim::r licon]
set gap [prim::r licon_gate]
set contact_length [expr {$gap + $licon + [prim::r licon_diff_end]}]
set shared_length [u 0.29]
set rail_half [u 0.145]
set bus_half [u 0.16]
set line_half [u 0.115]
set line_pitch [expr {2 * $line_half + [prim::r m1_space]}]
set m1_space [prim::r m1_space]
set m2_space [prim::r m2_width]

# Fingers across a column (x): data-line contact, gate, shared bitline contact, gate, data-line contact,
# centred on the column
set device_length [expr {2 * $contact_length + 2 * $gate_l + $shared_length}]
set device_left [expr {($pitch - $device_length) / 2}]
set finger_x [list [expr {$device_left + $contact_length}] [expr {$device_left + $contact_length + $gate_l + $shared_length}]]
set outer_x [list [expr {$device_left + $contact_length - $gap - $licon / 2}] \
    [expr {$device_left + $device_length - $contact_length + $gap + $licon / 2}]]
set middle_x [expr {[lindex $finger_x 0] + $gate_l + $gap + $licon / 2}]

# Along the cell (y), from the sense amplifier's edge up to the array's: VSS rail and p-taps, DL bus,
# write device of BL, SEL lines, write device of BLB, DLB bus, read device of BLB, SELB lines, read
# device of BL, the upper DL bus, VDD rail and n-taps
set bus_gap [u 0.2]
set line_clear [u 0.45]
set vss_y [expr {$m1_space / 2 + $rail_half}]
set dl_low_y [expr {$vss_y + $rail_half + $m1_space + $bus_half}]
set write_bl_bottom [expr {$dl_low_y + $bus_half + $bus_gap}]
set write_bl_top [expr {$write_bl_bottom + $write_finger}]
set sel_first [expr {$write_bl_top + $line_clear}]
set sel_last [expr {$sel_first + 3 * $line_pitch}]
set write_blb_bottom [expr {$sel_last + $line_clear}]
set write_blb_top [expr {$write_blb_bottom + $write_finger}]
set dlb_y [expr {$write_blb_top + $bus_gap + $bus_half}]
set well_bottom [expr {$write_blb_top + [prim::r nwell_ndiff_space]}]
set read_blb_bottom [expr {max($dlb_y + $bus_half + $bus_gap, $well_bottom + [prim::r nwell_pdiff_enc])}]
set read_blb_top [expr {$read_blb_bottom + $read_finger}]
set selb_first [expr {$read_blb_top + $line_clear}]
set selb_last [expr {$selb_first + 3 * $line_pitch}]
set read_bl_bottom [expr {$selb_last + $line_clear}]
set read_bl_top [expr {$read_bl_bottom + $read_finger}]
set dl_high_y [expr {$read_bl_top + $bus_gap + $bus_half}]
set vdd_y [expr {$dl_high_y + $bus_half + $m1_space + $rail_half}]

# The n-well encloses the n-taps under VDD and keeps the n-well to n-diffusion spacing from the
# array's access devices, which sit half the diffusion spacing above this cell's top edge
set tap_side [expr {$licon / 2 + [prim::r licon_diff_enc]}]
set well_top [expr {$vdd_y + $tap_side + [prim::r nwell_pdiff_enc]}]
set height [expr {max($well_top + [prim::r nwell_ndiff_space] - [prim::r diff_space] / 2, $vdd_y + $rail_half + $m1_space / 2)}]

# One two-finger device. Returns the y span of its contacts.
proc fingers {model finger length x0 bottom gate_end bar} {
    global contact_length shared_length gate_l
    set endcap [um [prim::r poly_endcap]]
    set far [um $bar]
    set caps [expr {$gate_end eq "high" ? [list $endcap $far] : [list $far $endcap]}]
    set first [expr {$x0 + $contact_length}]
    set second [expr {$first + $gate_l + $shared_length}]
    device $model [um $finger] [um $length] -at [list [um $first] [um $bottom]] -well 0 \
        -source [list [um $contact_length] 1] -drain [list [um $shared_length] 1] -endcap $caps
    device $model [um $finger] [um $length] -at [list [um $second] [um $bottom]] -well 0 \
        -source {0 0} -drain [list [um $contact_length] 1] -endcap $caps
}

# A strip of mcons under metal1 along a contact, wide enough for via1s where asked; returns its y span
proc strip {x y0 y1 {wide 0}} {
    set mcon_half [expr {[prim::r mcon] / 2}]
    set low [expr {$y0 + [prim::r licon_diff_enc] + [prim::r m1_mcon_end] - [prim::r m1_mcon_enc]}]
    set high [expr {$y1 - [prim::r licon_diff_enc] - [prim::r m1_mcon_end] + [prim::r m1_mcon_enc]}]
    prim::paint_box mcon [expr {$x - $mcon_half}] $low [expr {$x + $mcon_half}] $high
    set m1_half [expr {$wide ? ([prim::r via1] + 2 * [prim::r m1_via1_enc]) / 2 : $mcon_half + [prim::r m1_mcon_enc]}]
    set span [list [expr {$low - [prim::r m1_mcon_end]}] [expr {$high + [prim::r m1_mcon_end]}]]
    prim::paint_box m1 [expr {$x - $m1_half}] [lindex $span 0] [expr {$x + $m1_half}] [lindex $span 1]
    return $span
}

# A column of via1s between metal1 and metal2 that both cover y0 to y1
proc via_run {x y0 y1} {
    set half [expr {([prim::r via1] + 2 * [prim::r m1_via1_enc]) / 2}]
    set extra [expr {[prim::r m1_via1_end] - [prim::r m1_via1_enc]}]
    prim::paint_box via1 [expr {$x - $half}] [expr {$y0 + $extra}] [expr {$x + $half}] [expr {$y1 - $extra}]
}

# A via1 and via2 stack from metal1 up to metal3 centred on (x, y); returns the metal3 box
proc stack {x y} {
    prim::via1_stack $x $y
    set half [u 0.14]
    set m2_extra [u 0.045]
    set m3_extra [u 0.025]
    prim::paint_box via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    prim::paint_box m2 [expr {$x - $half}] [expr {$y - $half - $m2_extra}] [expr {$x + $half}] [expr {$y + $half + $m2_extra}]
    set box [list [expr {$x - $half - $m3_extra}] [expr {$y - $half - $m3_extra}] [expr {$x + $half + $m3_extra}] [expr {$y + $half + $m3_extra}]]
    prim::paint_box m3 {*}$box
    return $box
}

# Metal2 wires of the bitline's width: along y between two ends, along x through a centre line and past
# both ends by half the width, which fills the corner of a jog
proc wire_y {x y0 y1} {
    global track_half
    prim::paint_box m2 [expr {$x - $track_half}] [expr {min($y0, $y1)}] [expr {$x + $track_half}] [expr {max($y0, $y1)}]
}
proc wire_x {y x0 x1} {
    global track_half
    prim::paint_box m2 [expr {min($x0, $x1) - $track_half}] [expr {$y - $track_half}] [expr {max($x0, $x1) + $track_half}] [expr {$y + $track_half}]
}

# Gate bars sit one end cap past the diffusion, and a poly spine joins the two devices of a channel
set bar_width [u 0.2]
set spine_half [u 0.1]
set endcap [prim::r poly_endcap]

# Devices of each column
set bands [list \
    [list nfet_01v8 $write_finger $write_l $write_bl_bottom high dl_low] \
    [list nfet_01v8 $write_finger $write_l $write_blb_bottom low dlb] \
    [list pfet_01v8 $read_finger $read_l $read_blb_bottom high dlb] \
    [list pfet_01v8 $read_finger $read_l $read_bl_bottom low dl_high]]
set bus_y [dict create dl_low $dl_low_y dlb $dlb_y dl_high $dl_high_y]
set tops {}
for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$column * $pitch}]
    set strips {}
    foreach band $bands {
        lassign $band model finger length bottom gate_end bus
        set top [expr {$bottom + $finger}]
        fingers $model $finger $length [expr {$x0 + $device_left}] $bottom $gate_end [expr {$endcap + $bar_width}]
        set bar_low [expr {$gate_end eq "high" ? $top + $endcap : $bottom - $endcap - $bar_width}]
        set first [expr {$x0 + [lindex $finger_x 0]}]
        prim::paint_box poly $first $bar_low [expr {$first + $gate_l + $shared_length + $gate_l}] [expr {$bar_low + $bar_width}]
        lappend bars $bar_low

        # Data-line strips run into their bus, the bitline strip stops short of it
        set y [dict get $bus_y $bus]
        foreach x $outer_x {
            strip [expr {$x0 + $x}] $bottom $top
            set reach [expr {$y < $bottom ? $y - $bus_half : $y + $bus_half}]
            set half [expr {[prim::r mcon] / 2 + [prim::r m1_mcon_enc]}]
            prim::paint_box m1 [expr {$x0 + $x - $half}] [expr {($bottom + $top) / 2}] [expr {$x0 + $x + $half}] $reach
        }
        lappend strips [strip [expr {$x0 + $middle_x}] $bottom $top 1]
    }
    lassign $bars write_bl_bar write_blb_bar read_blb_bar read_bl_bar
    set bars {}

    # Poly spines through the SEL and SELB channels, each with its contact on its own line
    set spine_x [expr {$x0 + $middle_x}]
    foreach {low high first} [list [expr {$write_bl_bar}] [expr {$write_blb_bar + $bar_width}] $sel_first \
            [expr {$read_blb_bar}] [expr {$read_bl_bar + $bar_width}] $selb_first] {
        prim::paint_box poly [expr {$spine_x - $spine_half}] $low [expr {$spine_x + $spine_half}] $high
        set line_y [expr {$first + $column * $line_pitch}]
        prim::poly_contact $spine_x $line_y x
        set half [expr {[prim::r mcon] / 2}]
        prim::paint_box mcon [expr {$spine_x - $half}] [expr {$line_y - $half}] [expr {$spine_x + $half}] [expr {$line_y + $half}]
    }

    # Bitlines: BL drops to the middle for the upper read device, back to its track through the BLB
    # devices and to the middle again for the lower write device; BLB drops to the middle below the
    # BL read device. The jogs sit in the channels and inside the upper read device.
    lassign $strips write_bl_strip write_blb_strip read_blb_strip read_bl_strip
    set left [expr {$x0 + $left_track}]
    set right [expr {$x0 + $right_track}]
    set middle [expr {$x0 + $middle_x}]
    set jog_space [expr {2 * $track_half + $m2_space}]
    set upper_jog [expr {[lindex $read_bl_strip 1] - $track_half - [u 0.3]}]
    set bl_out [expr {$selb_last + $line_half}]
    set blb_in [expr {$bl_out - $jog_space}]
    set bl_in [expr {$sel_first - $line_half}]
    wire_y $left $height $upper_jog
    wire_x $upper_jog $left $middle
    wire_y $middle $upper_jog $bl_out
    wire_x $bl_out $middle $left
    wire_y $left $bl_out $bl_in
    wire_x $bl_in $left $middle
    wire_y $middle $bl_in [lindex $write_bl_strip 0]
    wire_y $right $height $blb_in
    wire_x $blb_in $right $middle
    wire_y $middle $blb_in [lindex $write_blb_strip 0]

    # Via1s wherever a bitline strip lies under its bitline
    via_run $middle {*}$write_bl_strip
    via_run $middle {*}$write_blb_strip
    via_run $middle {*}$read_blb_strip
    via_run $middle [lindex $read_bl_strip 0] [expr {$upper_jog - $track_half}]
    lappend tops [list $column $left $right $upper_jog $blb_in]

    # Taps under the rails, one a column
    set tap_half [expr {$licon / 2 + [prim::r tap_enc]}]
    set centre [expr {$x0 + $pitch / 2}]
    foreach {tap contact y} [list psd psc $vss_y nsd nsc $vdd_y] {
        prim::paint_box $tap [expr {$centre - $tap_half}] [expr {$y - $tap_side}] [expr {$centre + $tap_half}] [expr {$y + $tap_side}]
        prim::diff_contact $contact [expr {$centre - $licon / 2}] [expr {$y - $licon / 2}] [expr {$centre + $licon / 2}] [expr {$y + $licon / 2}] x
        prim::mcon_stack $centre $y
    }
}

# N-well over the read devices and the n-taps, across the whole width
prim::paint_box nwell 0 $well_bottom $width $well_top

# Rails and select lines across the whole width; the buses stop half a spacing short of the edges
foreach y [list $vss_y $vdd_y] {
    prim::paint_box m1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
}
for {set line 0} {$line < 4} {incr line} {
    foreach first [list $sel_first $selb_first] {
        set y [expr {$first + $line * $line_pitch}]
        prim::paint_box m1 0 [expr {$y - $line_half}] $width [expr {$y + $line_half}]
    }
}
foreach y [list $dl_low_y $dlb_y $dl_high_y] {
    prim::paint_box m1 [expr {$m1_space / 2}] [expr {$y - $bus_half}] [expr {$width - $m1_space / 2}] [expr {$y + $bus_half}]
}

# Data lines on metal3: DL joins its two buses in the middle of column 1 and leaves on column 1's BL
# track, DLB leaves its bus on column 2's BLB track, so that the two exits mirror about the group's middle
set link_x [expr {$pitch + $middle_x}]
set upper [stack $link_x $dl_high_y]
set lower [stack $link_x $dl_low_y]
set dl_exit [expr {$pitch + $left_track}]
set dlb_exit [expr {2 * $pitch + $right_track}]
set exit_half [expr {([lindex $upper 2] - [lindex $upper 0]) / 2}]
prim::paint_box m3 [lindex $lower 0] [lindex $lower 1] [lindex $upper 2] [lindex $upper 3]
prim::paint_box m3 [expr {$dl_exit - $exit_half}] 0 [lindex $lower 2] [lindex $lower 3]
set dlb_box [stack $dlb_exit $dlb_y]
prim::paint_box m3 [expr {$dlb_exit - $exit_half}] 0 [expr {$dlb_exit + $exit_half}] [lindex $dlb_box 3]

# Ports
set index 0
foreach top $tops {
    lassign $top column left right upper_jog blb_in
    prim::label_box BL$column metal2 [expr {$left - $track_half}] [expr {$upper_jog + $track_half}] [expr {$left + $track_half}] $height [incr index] signal
    prim::label_box BLB$column metal2 [expr {$right - $track_half}] [expr {$blb_in + $track_half}] [expr {$right + $track_half}] $height [incr index] signal
}
for {set line 0} {$line < 4} {incr line} {
    set y [expr {$sel_first + $line * $line_pitch}]
    prim::label_box SEL$line metal1 0 [expr {$y - $line_half}] $width [expr {$y + $line_half}] [incr index] signal
}
for {set line 0} {$line < 4} {incr line} {
    set y [expr {$selb_first + $line * $line_pitch}]
    prim::label_box SELB$line metal1 0 [expr {$y - $line_half}] $width [expr {$y + $line_half}] [incr index] signal
}
set exit_top [expr {$vss_y + $rail_half}]
prim::label_box DL metal3 [expr {$dl_exit - $exit_half}] 0 [expr {$dl_exit + $exit_half}] $exit_top [incr index] signal
prim::label_box DLB metal3 [expr {$dlb_exit - $exit_half}] 0 [expr {$dlb_exit + $exit_half}] $exit_top [incr index] signal
prim::label_box VDD metal1 0 [expr {$vdd_y - $rail_half}] $width [expr {$vdd_y + $rail_half}] [incr index] power
prim::label_box VSS metal1 0 [expr {$vss_y - $rail_half}] $width [expr {$vss_y + $rail_half}] [incr index] ground

property FIXED_BBOX "0 0 $width $height"
puts "$cell: [um $width] x [um $height] um, [format %.3f [expr {[um $width] * [um $height]}]] um2"

# Row frame for the strap, in um
file mkdir [file join $build mag] [file join $build gds]
set handle [open [file join $build mag ${cell}_frame.tcl] w]
puts $handle "# Generated by cells/column_mux/layout.tcl: row frame of $cell in um"
set sel {}
set selb {}
for {set line 0} {$line < 4} {incr line} {
    foreach first [list $sel_first $selb_first] name {sel selb} {
        set y [expr {$first + $line * $line_pitch}]
        lappend $name [list [um [expr {$y - $line_half}]] [um [expr {$y + $line_half}]]]
    }
}
foreach {key value} [list width [um $pitch] height [um $height] well [list [um $well_bottom] [um $well_top]] \
        vss [list [um [expr {$vss_y - $rail_half}]] [um [expr {$vss_y + $rail_half}]]] \
        vdd [list [um [expr {$vdd_y - $rail_half}]] [um [expr {$vdd_y + $rail_half}]]] sel $sel selb $selb] {
    puts $handle [list set frame($key) $value]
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
