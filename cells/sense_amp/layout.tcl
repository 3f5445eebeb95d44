# sense_amp layout: one amplifier on the pitch of a column-mux group (Magic batch)
#   PARAMS, FRAME and BUILD come from the environment; see the Makefile. VARIANT=noq draws
#   sense_amp_noq, the quench bench's comparison cell, with the quenchers' gates on VSS.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib primitives device.tcl]

set variant [expr {[info exists env(VARIANT)] ? $env(VARIANT) : ""}]
if {$variant ni {"" noq}} {
    error "unknown VARIANT '$variant'"
}
set cell [expr {$variant eq "noq" ? "sense_amp_noq" : "sense_amp"}]
set quench_gate [expr {$variant eq "noq" ? "VSS" : "VDD"}]
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set params [expr {[info exists env(PARAMS)] ? $env(PARAMS) : [file join $root cells sense_amp params.tcl]}]
set frame_file [expr {[info exists env(FRAME)] ? $env(FRAME) : [file join $build mag column_mux_frame.tcl]}]
source $params
source $frame_file

proc u {value} {
    return [prim::units $value $::cell]
}
proc um {units} {
    return [prim::um $units]
}

# Magic's search path holds the SRAM macros' own sense_amp.mag, and gds write would copy OpenRAM's
# cell from it. We create the cell in memory before loading it.
drc off
cellname create $cell
load $cell -silent

# One mux group is four bitcell columns wide
set width [expr {4 * [u $frame(width)]}]

# Magic types of each model, and each device's size from the parameters
array set kinds {
    nfet_01v8     {nfet    ndiff ndc}
    nfet_01v8_lvt {nfetlvt ndiff ndc}
    pfet_01v8     {pfet    pdiff pdc}
    pfet_01v8_lvt {pfetlvt pdiff pdc}
}
foreach entry $sense(devices) {
    lassign $entry name model w l
    set device($name) [list $model $w $l]
}

# Rules in internal units
set licon [u 0.17]
set end_length [u 0.285]
set mid_length [u 0.28]
set licon_gate [u 0.055]
set diff_enc [u 0.04]
set li_end [u 0.08]
set endcap [u 0.13]
set strap_half [u 0.13]
set diff_space [u 0.27]
set edge_diff [expr {$diff_space / 2}]

# Gate bars stand off the diffusion edge: the first clears the other gates' end caps, the second the first
set bar_levels [dict create 1 [list [u 0.34] [u 0.67]] 2 [list [u 0.88] [u 1.21]]]

# Drawn shapes with their nets, for the contacts, vias and the short check at the end
set shapes {}
proc shape {layer net x0 y0 x1 y1} {
    lappend ::shapes [list $layer $net [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]]
}

# Metal1 strap along x and metal2 track along y, 0.26 um wide; the ends reach past the given centres
# far enough to enclose a contact or via there. A strap end needs 0.16 um, not the 0.145 um of an mcon,
# so that a via1 on a track there keeps its 0.03 um of end enclosure.
proc strap {net y x0 x1} {
    set reach [expr {max([u 0.16], ([u 0.33] - abs($x1 - $x0) + 1) / 2)}]
    shape m1 $net [expr {min($x0,$x1) - $reach}] [expr {$y - $::strap_half}] [expr {max($x0,$x1) + $reach}] [expr {$y + $::strap_half}]
}
proc track {net x y0 y1 {reach ""}} {
    if {$reach eq ""} {
        set reach [u 0.16]
    }
    shape m2 $net [expr {$x - $::strap_half}] [expr {min($y0,$y1) - $reach}] [expr {$x + $::strap_half}] [expr {max($y0,$y1) + $reach}]
}

# Via2 with its metal2 and metal3 pads centred on (x, y)
proc via2_stack {net x y} {
    set half [u 0.14]
    prim::paint_box via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    shape m2 $net [expr {$x - $half}] [expr {$y - $half - [u 0.045]}] [expr {$x + $half}] [expr {$y + $half + [u 0.045]}]
    set half [expr {$half + [u 0.025]}]
    prim::paint_box m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A row of fingers on one diffusion. Items alternate contact nets and gates {net L side}, with side u1,
# u2, d1 or d2 for the bar above or below and its level. Returns the x of each contact and gate.
proc segment {name model w left bottom items} {
    global kinds licon end_length mid_length licon_gate diff_enc li_end
    lassign $kinds($model) fet diffusion contact
    set w [u $w]
    set top [expr {$bottom + $w}]
    set x $left
    set count [llength $items]
    set contacts {}
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {$index % 2 == 0} {
            set first [expr {$index == 0}]
            set last [expr {$index == $count - 1}]
            set centre [expr {$first ? $x + $end_length - $licon_gate - $licon / 2 : $x + $licon_gate + $licon / 2}]
            lappend contacts [list $item $centre]
            set x [expr {$x + ($first || $last ? $end_length : $mid_length)}]
        } else {
            lassign $item net length side
            set length [u $length]
            lappend gates [list $net $x [expr {$x + $length}] $side $bottom $top]
            set x [expr {$x + $length}]
        }
    }
    prim::paint_box $diffusion $left $bottom $x $top
    foreach gate $gates {
        lassign $gate net x0 x1
        prim::paint_box $fet $x0 $bottom $x1 $top
    }
    foreach pair $contacts {
        lassign $pair net centre
        prim::paint_box $contact [expr {$centre - $licon / 2}] [expr {$bottom + $diff_enc}] [expr {$centre + $licon / 2}] [expr {$top - $diff_enc}]
        set x0 [expr {$centre - $licon / 2}]
        set x1 [expr {$centre + $licon / 2}]
        prim::paint_box li $x0 [expr {$bottom - $diff_enc}] $x1 [expr {$top + $diff_enc}]
        shape li $net $x0 [expr {$bottom - $diff_enc}] $x1 [expr {$top + $diff_enc}]
    }
    set ::segments($name) [dict create contacts $contacts gates $gates left $left right $x bottom $bottom top $top model $model]
    return $x
}

# Helpers to read a segment back
proc cx {name index} {
    return [lindex [dict get $::segments($name) contacts] $index 1]
}
proc gx {name index} {
    lassign [lindex [dict get $::segments($name) gates] $index] net x0 x1
    return [expr {($x0 + $x1) / 2}]
}
proc edge {name side} {
    return [dict get $::segments($name) $side]
}

# A li1 run from a contact column of a segment to y, where a rail or strap picks it up
proc li_run {name index y} {
    lassign [lindex [dict get $::segments($name) contacts] $index] net x
    set half [expr {$::licon / 2}]
    set bottom [dict get $::segments($name) bottom]
    set top [dict get $::segments($name) top]
    set y0 [expr {min($y, $bottom)}]
    set y1 [expr {max($y, $top)}]
    prim::paint_box li [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    shape li $net [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# The same, ending at the near edge of a rail's or contact row's li1 strip. A column that went on to
# the middle would get an mcon of its own under the metal1, and its cuts would crowd the strip's.
proc li_rail {name index y} {
    set bottom [dict get $::segments($name) bottom]
    li_run $name $index [expr {$y < $bottom ? $y + $::licon / 2 : $y - $::licon / 2}]
}

# Poly contact with li1 pad centred on (x, y); the pad is narrow along x so that it fits between fingers
proc gate_contact {net x y} {
    set half [expr {$::licon / 2}]
    prim::paint_box poly [expr {$x - $half - [u 0.05]}] [expr {$y - $half - [u 0.08]}] [expr {$x + $half + [u 0.05]}] [expr {$y + $half + [u 0.08]}]
    shape poly $net [expr {$x - $half - [u 0.05]}] [expr {$y - $half - [u 0.08]}] [expr {$x + $half + [u 0.05]}] [expr {$y + $half + [u 0.08]}]
    prim::paint_box pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    prim::paint_box li [expr {$x - $half}] [expr {$y - $half - [u 0.09]}] [expr {$x + $half}] [expr {$y + $half + [u 0.09]}]
    shape li $net [expr {$x - $half}] [expr {$y - $half - [u 0.09]}] [expr {$x + $half}] [expr {$y + $half + [u 0.09]}]
}

# Poly of every gate of the segments, and a bar for each run of one net on one side and level with a
# contact on it. at gives the contact's x for a net (default: the bar's middle). Returns the y of the
# contact rows by side and level.
proc bars {names {at {}}} {
    global bar_levels endcap
    set runs {}
    set fingers {}
    foreach name $names {
        foreach gate [dict get $::segments($name) gates] {
            lassign $gate net x0 x1 side bottom top
            lappend fingers $gate
        }
    }
    set rows {}
    foreach side {u1 u2 d1 d2} {
        set mine [lsort -integer -index 1 [lmap gate $fingers {expr {[lindex $gate 3] eq $side ? $gate : [continue]}}]]
        if {![llength $mine]} {
            continue
        }
        set level [string index $side 1]
        lassign [dict get $bar_levels $level] near far
        if {[string index $side 0] eq "u"} {
            set base [tcl::mathfunc::max {*}[lmap gate $mine {lindex $gate 5}]]
            set y0 [expr {$base + $near}]
            set y1 [expr {$base + $far}]
        } else {
            set base [tcl::mathfunc::min {*}[lmap gate $mine {lindex $gate 4}]]
            set y0 [expr {$base - $far}]
            set y1 [expr {$base - $near}]
        }
        dict set rows $side [expr {($y0 + $y1) / 2}]
        set run {}
        foreach gate [concat $mine [list {{} 0 0}]] {
            if {[llength $run] && [lindex $gate 0] ne [lindex $run 0 0]} {
                set net [lindex $run 0 0]
                set left [lindex $run 0 1]
                set right [lindex $run end 2]
                set x [expr {[dict exists $at $net] ? [dict get $at $net] : ($left + $right) / 2}]
                set pad [expr {$::licon / 2 + [u 0.05]}]
                set left [expr {min($left, $x - $pad)}]
                set right [expr {max($right, $x + $pad)}]
                prim::paint_box poly $left $y0 $right $y1
                shape poly $net $left $y0 $right $y1
                gate_contact $net $x [expr {($y0 + $y1) / 2}]
                set run {}
            }
            lappend run $gate
        }
    }
    foreach gate $fingers {
        lassign $gate net x0 x1 side bottom top
        set low [expr {$bottom - $endcap}]
        set high [expr {$top + $endcap}]
        if {[dict exists $rows $side]} {
            set y [dict get $rows $side]
            if {[string index $side 0] eq "u"} {
                set high $y
            } else {
                set low $y
            }
        }
        prim::paint_box poly $x0 $low $x1 $high
        shape poly $net $x0 $low $x1 $high
    }
    return $rows
}

# Supply rail across the whole width over a row of taps, with its li1 strip
proc rail {net y half} {
    global width licon
    set inset [u 0.27]
    if {$net eq "VSS"} {
        lassign {psd psc} tap contact
    } else {
        lassign {nsd nsc} tap contact
    }
    set tap_half [expr {$licon / 2 + [u 0.08]}]

    # The li1 ends 0.1 um inside the edge, so that the mcons of two abutted rails stay 0.19 um apart
    set li_inset [u 0.1]
    prim::paint_box $tap $inset [expr {$y - $tap_half}] [expr {$width - $inset}] [expr {$y + $tap_half}]
    prim::paint_box $contact [expr {$inset + [u 0.12]}] [expr {$y - $licon / 2}] [expr {$width - $inset - [u 0.12]}] [expr {$y + $licon / 2}]
    prim::paint_box li $li_inset [expr {$y - $licon / 2}] [expr {$width - $li_inset}] [expr {$y + $licon / 2}]
    shape li $net $li_inset [expr {$y - $licon / 2}] [expr {$width - $li_inset}] [expr {$y + $licon / 2}]
    shape m1 $net 0 [expr {$y - $half}] $width [expr {$y + $half}]
}

# Contacts and vias wherever two shapes of one net overlap, then a check that no two nets touch
proc overlap {a b} {
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    return [list [expr {max($ax0,$bx0)}] [expr {max($ay0,$by0)}] [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}]]
}
proc shrink {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]]
}
proc along {box narrow long} {
    lassign $box x0 y0 x1 y1
    if {$x1 - $x0 >= $y1 - $y0} {
        return [shrink $box $long $narrow]
    }
    return [shrink $box $narrow $long]
}
proc connect {} {
    set cut [u 0.17]
    set via [u 0.26]
    foreach layer {li m1 m2} {
        set by($layer) [lmap item $::shapes {expr {[lindex $item 0] eq $layer ? $item : [continue]}}]
    }
    foreach metal $by(m1) {
        set inner [list m1 [lindex $metal 1] {*}[along [lrange $metal 2 5] [u 0.045] [u 0.06]]]
        foreach local $by(li) {
            if {[lindex $local 1] ne [lindex $metal 1]} {
                continue
            }
            lassign [overlap $inner $local] x0 y0 x1 y1
            if {$x1 - $x0 >= $cut && $y1 - $y0 >= $cut} {
                prim::paint_box mcon $x0 $y0 $x1 $y1
            }
        }
        set inner [list m1 [lindex $metal 1] {*}[along [lrange $metal 2 5] 0 [u 0.03]]]
        foreach upper $by(m2) {
            if {[lindex $upper 1] ne [lindex $metal 1]} {
                continue
            }
            set outer [list m2 - {*}[along [lrange $upper 2 5] 0 [u 0.03]]]
            lassign [overlap $inner $outer] x0 y0 x1 y1
            if {$x1 - $x0 >= $via && $y1 - $y0 >= $via} {
                prim::paint_box via1 $x0 $y0 $x1 $y1
            }
        }
    }
    foreach item $::shapes {
        lassign $item layer net x0 y0 x1 y1
        if {$layer in {m1 m2 m3}} {
            prim::paint_box $layer $x0 $y0 $x1 $y1
        }
    }
}
proc check_nets {} {
    array set space [list li [u 0.17] m1 [u 0.14] m2 [u 0.14] poly [u 0.21]]
    set problems {}
    set count [llength $::shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other_layer other bx0 by0 bx1 by1
            if {$other_layer ne $layer || $other eq $net} {
                continue
            }
            set dx [expr {max(0, max($ax0,$bx0) - min($ax1,$bx1))}]
            set dy [expr {max(0, max($ay0,$by0) - min($ay1,$by1))}]
            if {$dx * $dx + $dy * $dy < $space($layer) * $space($layer)} {
                lappend problems "$layer $net [lmap v [list $ax0 $ay0 $ax1 $ay1] {um $v}] against $other [lmap v [list $bx0 $by0 $bx1 $by1] {um $v}]"
            }
        }
    }
    if {[llength $problems]} {
        error "nets touch or crowd:\n[join $problems \n]"
    }
}

# ---- floor plan, drawn from the top edge down and moved to the origin at the end

set top_edge [u 150]
set rail_half [u 0.26]
set tap_half [u 0.165]
set left [u 0.135]
set p_left [u 0.18]
set dl_x [u 2.235]
set dlb_x [u 5.325]
proc after {name} {
    return [expr {[edge $name right] + $::diff_space}]
}

# Metal2 tracks on a 0.4 um grid; DL and DLB keep the mux's places and block the grid beside them
proc k {index} {
    return [expr {[u 0.38] + $index * [u 0.4]}]
}
set vss_spine [k 0]
set vdd_spine [k 17]

# u and ub pass the other's storage capacitor on a track outside the plates, nearer the edge than k 0
set edge_x [expr {[k 0] - [u 0.15]}]

# VSS rail along the top edge; its taps keep the diffusion spacing from the mux's taps above
set vss_top [expr {$top_edge - [u 0.36]}]
rail VSS $vss_top $rail_half

# First-stage tail and switch, and the quenchers, sources up to the rail
set y [expr {$top_edge - [u 0.8]}]
segment tail nfet_01v8 4 $left [expr {$y - [u 4]}] {
    t1s {nb 1 d1} VSS {nb 1 d1} t1s {nb 1 d1} VSS {nb 1 d1} t1s {en 0.15 d1} t1
}
segment quench nfet_01v8 0.42 [after tail] [expr {$y - [u 4]}] [list y [list $quench_gate 0.15 u1] yb [list $quench_gate 0.15 u1] y]
foreach index {1 3} {
    li_rail tail $index $vss_top
}
set rows [bars {tail quench} [dict create nb [k 6] $quench_gate [u 7.16]]]
set tail_gate_y [dict get $rows d1]
set quench_gate_y [dict get $rows u1]
strap t1s [expr {$y - [u 1]}] [cx tail 0] [cx tail 4]
strap t1 [expr {$y - [u 2]}] [cx tail 5] [k 14]
strap y [expr {[edge quench bottom] + [u 0.21]}] [cx quench 0] [cx quench 2]
li_run quench 1 [expr {$tail_gate_y - [u 0.13]}]
strap yb $tail_gate_y [cx quench 1] [k 15]
if {$quench_gate eq "VDD"} {
    strap VDD $quench_gate_y [u 7.16] $vdd_spine
} else {
    strap VSS $quench_gate_y $vss_spine [u 7.16]
}
strap nb $tail_gate_y [k 6] [k 6]
strap en $tail_gate_y [gx tail 4] [k 10]

# Input pair, interleaved ABBA in one diffusion: DL gates up, DLB gates down
set y [expr {[edge tail bottom] - [u 1.55]}]
segment input nfet_01v8 8 [u 0.515] [expr {$y - [u 8]}] {
    y {DL 0.5 u1} t1 {DLB 0.5 d1} yb {DLB 0.5 d1} t1 {DL 0.5 u1} y {DL 0.5 u1} t1 {DLB 0.5 d1} yb {DLB 0.5 d1} t1 {DL 0.5 u1} y
}
set rows [bars input [dict create DL $dl_x DLB $dlb_x]]
set dl_gate_y [dict get $rows u1]
set dlb_gate_y [dict get $rows d1]
foreach {net offset} {t1 0.6 y 1.6 yb 2.6 t1 4 y 5.4 yb 6.4 t1 7.4} {
    strap $net [expr {$y - [u $offset]}] [cx input 0] [cx input 8]
}
strap DL $dl_gate_y $dl_x $dl_x
strap DLB $dlb_gate_y $dlb_x $dlb_x
track t1 [k 14] [expr {[edge tail top] - [u 2]}] [expr {$y - [u 7.4]}]

# N-well over the loads and the data-line pull-ups, up to the VDD rail's taps
set well_top [expr {[edge input bottom] - [u 0.5]}]

# Resistive loads of both stages and the bias pull-up, low-Vt with their gates on VSS
set y [expr {[edge input bottom] - [u 1.55]}]
segment bias_load pfet_01v8_lvt 0.7 $p_left [expr {$y - [u 0.7]}] {nb {VSS 0.35 u1} VDD}
segment loads pfet_01v8_lvt 1.75 [after bias_load] [expr {$y - [u 1.75]}] {
    z {VSS 0.35 u1} VDD {VSS 0.35 u1} y {VSS 0.35 u1} VDD {VSS 0.35 u1} yb {VSS 0.35 u1} VDD {VSS 0.35 u1} zb
}
set rows [bars {bias_load loads} [dict create VSS [gx bias_load 0]]]
strap VSS [dict get $rows u1] [k 0] [gx bias_load 0]
strap VDD [expr {$y - [u 0.15]}] [cx bias_load 1] $vdd_spine
strap nb [expr {$y - [u 0.55]}] [cx bias_load 0] [k 6]
strap y [expr {$y - [u 0.95]}] [cx loads 2] [k 16]
strap yb [expr {$y - [u 1.35]}] [cx loads 4] [k 15]
set z_y [expr {[edge loads bottom] - [u 0.105]}]
li_run loads 0 [expr {$z_y - [u 0.13]}]
li_run loads 6 [expr {$z_y - [u 0.13]}]
strap z $z_y [cx loads 0] [k 3]
strap zb $z_y [cx loads 6] [k 14]

# Data-line pull-ups: precharge and equalizer, then the loads that hold the lines while sensing
set y [expr {[edge loads bottom] - [u 1.55]}]
segment precharge pfet_01v8 1 $p_left [expr {$y - [u 1]}] {VDD {PREB 0.15 u2} DL {PREB 0.15 u2} DLB {PREB 0.15 u2} VDD}
segment line_loads pfet_01v8 2.4 [after precharge] [expr {$y - [u 2.4]}] {
    DL {enb 0.15 u1} VDD {enb 0.15 u1} DLB {enb 0.15 u1} VDD {enb 0.15 u1} DL {enb 0.15 u1} VDD
    {enb 0.15 u1} DLB {enb 0.15 u1} VDD {enb 0.15 u1} DL {enb 0.15 u1} VDD {enb 0.15 u1} DLB
}
set rows [bars {precharge line_loads} [dict create enb [k 11]]]
set preb_y [dict get $rows u2]
set enb_gate_y [dict get $rows u1]
shape m1 PREB 0 [expr {$preb_y - $strap_half}] $width [expr {$preb_y + $strap_half}]
strap enb $enb_gate_y [k 11] [k 11]

# The read current of up to 106 uA crosses these lines, so they are drawn as two metal1 combs: DL
# gathers at the top of the row and DLB at the bottom, with a finger over every drain column.
set dl_bar [expr {$y - [u 0.25]}]
set dlb_bar [expr {[edge line_loads bottom] + [u 0.25]}]
set bar_half [u 0.2]
set finger_half [u 0.23]
set dl_end [expr {$dlb_bar + $bar_half + [u 0.14]}]
set dlb_end [expr {$dl_bar - $bar_half - [u 0.14]}]
shape m1 DL [expr {[cx precharge 1] - $strap_half}] [expr {$dl_bar - $bar_half}] [expr {[cx line_loads 8] + $finger_half}] [expr {$dl_bar + $bar_half}]
shape m1 DLB [expr {[cx precharge 2] - $strap_half}] [expr {$dlb_bar - $bar_half}] [expr {[cx line_loads 10] + $finger_half}] [expr {$dlb_bar + $bar_half}]
foreach index {0 4 8} {
    shape m1 DL [expr {[cx line_loads $index] - $finger_half}] $dl_end [expr {[cx line_loads $index] + $finger_half}] $dl_bar
}
foreach index {2 6 10} {
    shape m1 DLB [expr {[cx line_loads $index] - $finger_half}] $dlb_bar [expr {[cx line_loads $index] + $finger_half}] $dlb_end
}
shape m1 DL [expr {[cx precharge 1] - $strap_half}] [edge precharge bottom] [expr {[cx precharge 1] + $strap_half}] $dl_bar
shape m1 DLB [expr {[cx precharge 2] - $strap_half}] $dlb_bar [expr {[cx precharge 2] + $strap_half}] $dlb_end

# Both lines come down from the mux on metal2 and metal3 together, 0.54 um wide, with via2 all along
set line_half [u 0.27]
foreach x [list $dl_x $dlb_x] net {DL DLB} end [list $dl_bar $dlb_bar] {
    set upper [expr {$top_edge - [u 0.8]}]
    shape m2 $net [expr {$x - $line_half}] [expr {$end - $bar_half}] [expr {$x + $line_half}] [expr {$top_edge - [u 0.6]}]
    track $net $x [expr {$top_edge - [u 0.16]}] $upper
    set inset [u 0.045]
    prim::paint_box via2 [expr {$x - $line_half + $inset}] [expr {$end + $bar_half + $inset}] [expr {$x + $line_half - $inset}] [expr {$upper - $inset}]
    prim::paint_box m3 [expr {$x - $line_half}] [expr {$end + $bar_half}] [expr {$x + $line_half}] $upper
}

# VDD rail between the two n-well rows
set vdd_a [expr {[edge line_loads bottom] - [u 0.435]}]
rail VDD $vdd_a $rail_half
foreach index {0 3} {
    li_rail precharge $index $vdd_a
}
foreach index {1 3 5 7 9} {
    li_rail line_loads $index $vdd_a
}

# Capacitor resets, the PREB inverter, the enable NOR and its inverter; the gates of the logic run
# straight down to the NMOS below, with their contacts between the two rows
set y [expr {$vdd_a - [u 0.435]}]
set bottom [expr {$y - [u 4]}]
segment resets pfet_01v8 2 $p_left $bottom {u {PREB 0.15 x} VDD {PREB 0.15 x} ub {PREB 0.15 x} VDD {PREB 0.15 x} u}
segment preb_p pfet_01v8 2 [after resets] $bottom {VDD {PREB 0.15 x} prebb}
segment nor_p pfet_01v8 4 [after preb_p] $bottom {VDD {SAE 0.15 x} nor_m {prebb 0.15 x} enb}
segment enable_p pfet_01v8 2 [after nor_p] $bottom {VDD {enb 0.15 x} en}
bars {resets preb_p nor_p enable_p}
foreach {name index} {resets 1 resets 3 preb_p 0 nor_p 0 enable_p 0} {
    li_rail $name $index $vdd_a
}
set near_y [expr {$bottom - [u 0.385]}]
set far_y [expr {$near_y - [u 0.54]}]
set y [expr {$far_y - [u 0.385]}]
segment preb_n nfet_01v8 1 [edge preb_p left] [expr {$y - [u 1]}] {VSS {PREB 0.15 x} prebb}
segment nor_n nfet_01v8 2 [edge nor_p left] [expr {$y - [u 2]}] {VSS {SAE 0.15 x} enb {prebb 0.15 x} VSS}
segment enable_n nfet_01v8 1 [edge enable_p left] [expr {$y - [u 1]}] {VSS {enb 0.15 x} en}
bars {preb_n nor_n enable_n}
set well_middle [expr {$bottom - [u 0.5]}]

proc poly_run {net x0 y0 x1 y1} {
    prim::paint_box poly $x0 $y0 $x1 $y1
    shape poly $net $x0 $y0 $x1 $y1
}
set half_l [u 0.075]
set pad [u 0.135]
set resets_left [expr {[gx resets 0] - $half_l}]
poly_run PREB $resets_left [expr {$far_y - [u 0.165]}] [expr {[gx preb_p 0] + $half_l}] [expr {$far_y + [u 0.165]}]
foreach index {0 1 2 3} {
    poly_run PREB [expr {[gx resets $index] - $half_l}] $far_y [expr {[gx resets $index] + $half_l}] $bottom
}
foreach {net p n} {PREB preb_p preb_n SAE nor_p nor_n} {
    poly_run $net [expr {[gx $p 0] - $half_l}] $y [expr {[gx $p 0] + $half_l}] $bottom
}
poly_run prebb [expr {[gx nor_p 1] - $half_l}] $y [expr {[gx nor_p 1] + $half_l}] $bottom
poly_run enb [expr {[gx enable_p 0] - $half_l}] $y [expr {[gx enable_p 0] + $half_l}] $bottom
gate_contact PREB [u 1.5] $far_y
gate_contact SAE [gx nor_p 0] $near_y
gate_contact prebb [gx nor_p 1] $far_y
gate_contact enb [gx enable_p 0] $near_y
li_run preb_p 1 $y
strap SAE $near_y [gx nor_p 0] [k 9]
strap enb $near_y [gx enable_p 0] [k 11]
strap PREB $far_y [u 1.5] [k 2]
strap prebb $far_y [cx preb_p 1] [gx nor_p 1]
strap u [expr {$bottom + [u 0.5]}] [cx resets 0] [cx resets 4]
strap ub [expr {$bottom + [u 1]}] [cx resets 2] [k 1]
strap en [expr {$bottom + [u 0.5]}] [k 10] [cx enable_p 1]
strap enb [expr {$bottom + [u 1.5]}] [cx nor_p 2] [k 11]
strap en [expr {$y - [u 0.3]}] [k 10] [cx enable_n 1]
strap enb [expr {$y - [u 0.7]}] [cx nor_n 1] [k 11]
track PREB [k 2] $far_y $preb_y
track SAE [k 9] $near_y [expr {[edge nor_n bottom] - [u 0.3]}]
track enb [k 11] $enb_gate_y [expr {$y - [u 0.7]}]

# SAE line and the second VSS rail
set sae_y [expr {[edge nor_n bottom] - [u 0.3]}]
shape m1 SAE 0 [expr {$sae_y - $strap_half}] $width [expr {$sae_y + $strap_half}]
set vss_b [expr {[edge nor_n bottom] - [u 0.83]}]
rail VSS $vss_b $rail_half
foreach {name index} {preb_n 0 nor_n 0 nor_n 2 enable_n 0} {
    li_rail $name $index $vss_b
}

# Second-stage tail and switch, sources up to the rail
set y [expr {$vss_b - [u 0.435]}]
segment tail2 nfet_01v8 2 $left [expr {$y - [u 2]}] {
    t2s {nb 1 d1} VSS {nb 1 d1} t2s {nb 1 d1} VSS {nb 1 d1} t2s {en 0.15 d1} t2 {en 0.15 d1} t2s
}
foreach index {1 3} {
    li_rail tail2 $index $vss_b
}
set rows [bars tail2 [dict create nb [k 6]]]
set tail2_gate_y [dict get $rows d1]
strap t2s [expr {$y - [u 0.5]}] [cx tail2 0] [cx tail2 6]
strap t2 [expr {$y - [u 1.2]}] [cx tail2 5] [k 13]
strap nb $tail2_gate_y [k 6] [k 6]
strap en $tail2_gate_y [k 10] [expr {([gx tail2 4] + [gx tail2 5]) / 2}]

# Second-stage pair, interleaved like the first
set y [expr {[edge tail2 bottom] - [u 1.55]}]
segment pair2 nfet_01v8 2 [u 0.515] [expr {$y - [u 2]}] {
    zb {y 0.5 u1} t2 {yb 0.5 d1} z {yb 0.5 d1} t2 {y 0.5 u1} zb {y 0.5 u1} t2 {yb 0.5 d1} z {yb 0.5 d1} t2 {y 0.5 u1} zb
}
set rows [bars pair2 [dict create y [k 16] yb [k 15]]]
set y_gate_y [dict get $rows u1]
set yb_gate_y [dict get $rows d1]
strap zb [expr {$y - [u 0.4]}] [cx pair2 0] [cx pair2 8]
strap z [expr {$y - [u 1]}] [k 3] [cx pair2 6]
strap t2 [expr {$y - [u 1.6]}] [cx pair2 1] [cx pair2 7]
strap y $y_gate_y [k 16] [k 16]
strap yb $yb_gate_y [k 15] [k 15]
track t2 [k 13] [expr {[edge tail2 top] - [u 1.2]}] [expr {$y - [u 1.6]}]
track y [k 16] [expr {[edge quench bottom] + [u 0.21]}] $y_gate_y
track yb [k 15] $tail_gate_y $yb_gate_y
track en [k 10] $tail_gate_y $tail2_gate_y

# Third VSS rail, under the second-stage pair's DLB-side bar
set vss_c [expr {[edge pair2 bottom] - [u 1.05]}]
rail VSS $vss_c $rail_half

# Bias capacitor: three 5 um gates across the width, VSS rows between them, gate contacts at the right
set cap_left [u 0.2]
set cap_w [u 6.665]
set cap_l [u 5]
set cap_right [expr {$cap_left + $cap_w}]
set cap_top [expr {$vss_c - [u 0.435]}]
set cap_bottom [expr {$cap_top - 2 * $end_length - 2 * $mid_length - 3 * $cap_l}]
prim::paint_box ndiff $cap_left $cap_bottom $cap_right $cap_top
set y $cap_top
set rows_y {}
for {set finger 0} {$finger <= 3} {incr finger} {
    set length [expr {$finger == 0 || $finger == 3 ? $end_length : $mid_length}]
    set centre [expr {$finger == 0 ? $y - $end_length + $licon_gate + $licon / 2 : $y - $licon_gate - $licon / 2}]
    prim::paint_box ndc [expr {$cap_left + [u 0.06]}] [expr {$centre - $licon / 2}] [expr {$cap_right - [u 0.15]}] [expr {$centre + $licon / 2}]
    prim::paint_box li [expr {$cap_left - [u 0.02]}] [expr {$centre - $licon / 2}] [expr {$cap_right - [u 0.07]}] [expr {$centre + $licon / 2}]
    shape li VSS [expr {$cap_left - [u 0.02]}] [expr {$centre - $licon / 2}] [expr {$cap_right - [u 0.07]}] [expr {$centre + $licon / 2}]
    lappend rows_y $centre
    set y [expr {$y - $length}]
    if {$finger < 3} {
        prim::paint_box nfet $cap_left [expr {$y - $cap_l}] $cap_right $y
        poly_run nb [expr {$cap_left - $endcap}] [expr {$y - $cap_l}] [expr {$cap_right + [u 0.41]}] $y
        gate_contact nb [expr {$cap_right + [u 0.275]}] [expr {$y - $cap_l / 2}]
        set gate_y($finger) [expr {$y - $cap_l / 2}]
        set y [expr {$y - $cap_l}]
    }
}
set nb_x [expr {$cap_right + [u 0.275]}]
prim::paint_box li [expr {$nb_x - $licon / 2}] $gate_y(2) [expr {$nb_x + $licon / 2}] $gate_y(0)
shape li nb [expr {$nb_x - $licon / 2}] $gate_y(2) [expr {$nb_x + $licon / 2}] $gate_y(0)
foreach row $rows_y {
    strap VSS $row [k 0] [expr {$cap_right - [u 0.4]}]
}
strap nb $gate_y(0) [k 6] $nb_x

# The bias diode and the lower gate lie under CC2 only, so nb gets two more straps under CC1 to load z
# as much as zb
foreach offset {1.3 -1.3} {
    strap nb [expr {$gate_y(0) + [u $offset]}] [k 1] [k 12]
}
set last_row [lindex $rows_y end]

# zb's track crosses the whole capacitor and z's does not. A metal1 VSS spine under it, broken only
# for the nb strap, keeps the extra length from coupling to nb.
set nb_gap [expr {$strap_half + [u 0.14]}]
foreach {high low} [list [lindex $rows_y 0] [expr {$gate_y(0) + $nb_gap}] [expr {$gate_y(0) - $nb_gap}] $last_row] {
    shape m1 VSS [expr {[k 14] - $strap_half}] $low [expr {[k 14] + $strap_half}] $high
}

# Bias diode in two fingers. The p-tap beside it, drawn with the latch, keeps the far end of the bias
# capacitor within 15 um of a tap.
set y [expr {$cap_bottom - [u 0.4]}]
segment bias_diode nfet_01v8 1 $cap_left [expr {$y - [u 1]}] {nb {nb 1 d1} VSS {nb 1 d1} nb}
set rows [bars bias_diode [dict create nb [k 6]]]
set diode_gate_y [dict get $rows d1]
li_rail bias_diode 1 $last_row
strap nb [expr {$y - [u 0.5]}] [cx bias_diode 0] [cx bias_diode 2]
strap nb $diode_gate_y [k 6] [k 6]

# Latch, drawn mirror-symmetric about the cell's centre line: side a (qa, xa, ub's input) on the left,
# side b on the right, the strobe devices on the centre line
set centre [expr {$width / 2}]
proc mirror {x} {
    return [expr {$::width - $x}]
}

# NMOS: cross-coupled low-Vt pair at the edges, inputs from the capacitors' top plates, two-finger tail
set bottom [expr {[edge bias_diode bottom] - [u 1.55] - [u 4]}]
set x [u 0.595]
segment cross_a nfet_01v8_lvt 2 $x $bottom {qa {qb 0.15 x} xa}
segment latch_in_a nfet_01v8 4 [after cross_a] $bottom {xa {ub 0.25 u1} f {ub 0.25 u1} xa}
segment latch_tail nfet_01v8 2 [after latch_in_a] $bottom {f {STB 0.15 d1} VSS {STB 0.15 d1} f}
segment latch_in_b nfet_01v8 4 [after latch_tail] $bottom {xb {u 0.25 u1} f {u 0.25 u1} xb}
segment cross_b nfet_01v8_lvt 2 [after latch_in_b] $bottom {xb {qa 0.15 x} qb}
set rows [bars {cross_a latch_in_a latch_tail latch_in_b cross_b} [dict create ub [k 4] u [mirror [k 4]]]]
set latch_down_y [dict get $rows d1]
set latch_ub_y [dict get $rows u1]
strap xa [expr {$bottom + [u 0.5]}] [cx cross_a 1] [cx latch_in_a 2]
strap xb [expr {$bottom + [u 0.5]}] [cx latch_in_b 0] [cx cross_b 0]
strap f [expr {$bottom + [u 1.5]}] [cx latch_in_a 1] [cx latch_in_b 1]

# ub's track stops above the input row so that u can cross to its gate on metal1 along the row
set ub_pad_y [expr {$latch_ub_y + [u 0.4]}]
prim::paint_box li [expr {[k 4] - $licon / 2}] $latch_ub_y [expr {[k 4] + $licon / 2}] [expr {$ub_pad_y + [u 0.13]}]
shape li ub [expr {[k 4] - $licon / 2}] $latch_ub_y [expr {[k 4] + $licon / 2}] [expr {$ub_pad_y + [u 0.13]}]
strap ub $ub_pad_y [expr {[k 1] - [u 0.01]}] [k 4]
strap u $latch_ub_y $edge_x [mirror [k 4]]

# MLT's source reaches the bias capacitor's last VSS row on li1, and on metal1 down to just above u
set tail_x [cx latch_tail 1]
li_rail latch_tail 1 $last_row
shape m1 VSS [expr {$tail_x - $strap_half}] [expr {$ub_pad_y - [u 0.13]}] [expr {$tail_x + $strap_half}] $last_row

# P-tap of the bias diode row, on the li1 run of MLT's source
set tap_x $tail_x
prim::paint_box psd [expr {$tap_x - $tap_half}] [edge bias_diode bottom] [expr {$tap_x + $tap_half}] [edge bias_diode top]
prim::diff_contact psc [expr {$tap_x - $licon / 2}] [expr {[edge bias_diode bottom] + [u 0.12]}] [expr {$tap_x + $licon / 2}] [expr {[edge bias_diode top] - [u 0.12]}] y

# PMOS: cross-coupled low-Vt pair under the NMOS pair, each side's two strobe resets between them.
# The reset of xa sits under the input's outer xa column, so that its drain rises to it on li1.
set y [expr {$bottom - [u 1.55]}]
segment cross_pa pfet_01v8_lvt 2 $x [expr {$y - [u 2]}] {qa {qb 0.35 u1} VDD}
set reset_left [expr {[cx latch_in_a 2] + [u 0.145] - [u 1.15]}]
segment reset_a pfet_01v8 0.42 $reset_left [expr {$y - [u 0.42]}] {qa {STB 0.15 u1} VDD {STB 0.15 u1} xa}
segment reset_b pfet_01v8 0.42 [mirror [expr {$reset_left + [u 1.15]}]] [expr {$y - [u 0.42]}] {xb {STB 0.15 u1} VDD {STB 0.15 u1} qb}
segment cross_pb pfet_01v8_lvt 2 [mirror [expr {$x + [u 0.92]}]] [expr {$y - [u 2]}] {VDD {qa 0.35 u1} qb}
set qb_gate_x [u 1.3]
set qa_gate_x [mirror $qb_gate_x]
set rows [bars {cross_pa reset_a reset_b cross_pb} [dict create qb $qb_gate_x qa $qa_gate_x STB $centre]]
set latch_up_y [dict get $rows u1]
set latch_well [expr {$latch_up_y + [u 0.5]}]

# Each NMOS of the pair takes its gate from the PMOS gate bar below it
foreach name {cross_a cross_b} net {qb qa} {
    poly_run $net [expr {[gx $name 0] - $half_l}] $latch_up_y [expr {[gx $name 0] + $half_l}] $bottom
}

# Strobe: one li1 column on the centre line joins the two gate bars and runs on down between the
# resets, where its track starts clear of the cross-coupling
set stb_pad_y [expr {$y - [u 0.3]}]
prim::paint_box li [expr {$centre - $licon / 2}] [expr {$stb_pad_y - [u 0.13]}] [expr {$centre + $licon / 2}] $latch_down_y
shape li STB [expr {$centre - $licon / 2}] [expr {$stb_pad_y - [u 0.13]}] [expr {$centre + $licon / 2}] $latch_down_y
strap STB $stb_pad_y $centre $centre

# Drains of the pair, and xa and xb up to the inputs
li_run cross_a 0 [edge cross_pa bottom]
li_run cross_b 1 [edge cross_pb bottom]
li_run reset_a 2 $bottom
li_run reset_b 0 $bottom

# The two halves of the cross-coupling swap rows at the centre: qa runs along the lower row on the
# left and the upper one on the right, and qb the other way round. Only qa's short crossing is metal2.
# The lower row's two pieces end equally far from the centre, since they run along the strobe's gate bar.
set low_y [expr {$y + [u 0.8]}]
set high_y [expr {$low_y + [u 0.4]}]
set cross_left [u 3.55]
set cross_turn [mirror $cross_left]
set cross_right [expr {$cross_turn + [u 0.46]}]
li_run reset_a 0 [expr {$low_y + [u 0.13]}]
li_run reset_b 2 [expr {$low_y + [u 0.13]}]
foreach gate_x [list $qb_gate_x $qa_gate_x] net {qb qa} {
    prim::paint_box li [expr {$gate_x - $licon / 2}] $latch_up_y [expr {$gate_x + $licon / 2}] [expr {$high_y + [u 0.13]}]
    shape li $net [expr {$gate_x - $licon / 2}] $latch_up_y [expr {$gate_x + $licon / 2}] [expr {$high_y + [u 0.13]}]
}
strap qa $low_y [cx cross_a 0] $cross_left
track qa $cross_left $low_y $high_y
shape m2 qa [expr {$cross_left - [u 0.16]}] [expr {$high_y - $strap_half}] [expr {$cross_right + [u 0.16]}] [expr {$high_y + $strap_half}]
strap qa $high_y $cross_right $qa_gate_x
strap qb $high_y $qb_gate_x $cross_turn
shape m1 qb [expr {$cross_turn - $strap_half}] $low_y [expr {$cross_turn + $strap_half}] $high_y
strap qb $low_y $cross_turn [cx cross_b 1]

# Supply rail of the latch well and the strobe line
set vdd_b [expr {[edge cross_pa bottom] - [u 0.435]}]
rail VDD $vdd_b $rail_half
foreach name {cross_pa reset_a reset_b} {
    li_rail $name 1 $vdd_b
}
li_rail cross_pb 0 $vdd_b
set stb_y [expr {$vdd_b - [u 0.53]}]
shape m1 STB 0 [expr {$stb_y - $strap_half}] $width [expr {$stb_y + $strap_half}]

# Output stage: the inverters of qa and qb, the drivers of DOUT and doutb (two fingers each) and the
# weak cross-coupled keepers. The rows hang from the same top, and the inverters' gates and the keepers'
# gates run straight through, with their contacts between the rows. The inverters and drivers mirror
# about their own centre, left of the cell's to make room for the keepers.
set out_left [u 1.26]
set p_top [expr {$vdd_b - [u 0.435]}]
segment inv_a pfet_01v8 2 $out_left [expr {$p_top - [u 2]}] {qan {qa 0.15 d1} VDD}
segment out_p pfet_01v8 1 [after inv_a] [expr {$p_top - [u 1]}] {
    VDD {qa 0.15 d1} DOUT {qa 0.15 d1} VDD {qb 0.15 d1} doutb {qb 0.15 d1} VDD
}
segment inv_b pfet_01v8 2 [after out_p] [expr {$p_top - [u 2]}] {VDD {qb 0.15 d1} qbn}
segment keep_p pfet_01v8 0.42 [after inv_b] [expr {$p_top - [u 0.42]}] {DOUT {doutb 0.5 x} VDD {DOUT 0.5 x} doutb}
set p_bottom [edge inv_a bottom]

# The NMOS sit under their PMOS, each inverter's gate inside its PMOS gate
set n_top [expr {$p_bottom - [u 2.1]}]
segment inv_an nfet_01v8 0.5 [edge inv_a left] [expr {$n_top - [u 0.5]}] {qan {qa 0.15 x} VSS}
segment out_n nfet_01v8 1 [edge out_p left] [expr {$n_top - [u 1]}] {
    VSS {qbn 0.15 u1} DOUT {qbn 0.15 u1} VSS {qan 0.15 u2} doutb {qan 0.15 u2} VSS
}
segment inv_bn nfet_01v8 0.5 [edge inv_b left] [expr {$n_top - [u 0.5]}] {VSS {qb 0.15 x} qbn}
segment keep_n nfet_01v8 0.42 [edge keep_p left] [expr {$n_top - [u 0.42]}] {DOUT {doutb 0.5 x} VSS {DOUT 0.5 x} doutb}
set qa_x [expr {([edge inv_a right] + [edge out_p left]) / 2}]
set qb_x [expr {([edge out_p right] + [edge inv_b left]) / 2}]
set rows [bars {inv_a out_p inv_b keep_p} [dict create qa $qa_x qb $qb_x]]
set p_gate_y [dict get $rows d1]
set rows [bars {inv_an out_n inv_bn keep_n}]
set qbn_gate_y [dict get $rows u1]
set qan_gate_y [dict get $rows u2]
foreach name {inv_an inv_bn} net {qa qb} {
    poly_run $net [expr {[gx $name 0] - $half_l}] $n_top [expr {[gx $name 0] + $half_l}] $p_gate_y
}
foreach index {0 1} net {doutb DOUT} {
    poly_run $net [expr {[gx keep_n $index] - [u 0.25]}] $n_top [expr {[gx keep_n $index] + [u 0.25]}] [edge keep_p bottom]
}
gate_contact doutb [gx keep_p 0] $qan_gate_y
gate_contact DOUT [gx keep_p 1] $p_gate_y
foreach {name index} {inv_a 1 out_p 0 out_p 2 out_p 4 inv_b 0 keep_p 1} {
    li_rail $name $index $vdd_b
}
foreach {name index above} {inv_an 0 inv_a inv_bn 1 inv_b keep_n 0 keep_p keep_n 2 keep_p} {
    li_run $name $index [edge $above top]
}
set dout_y [expr {$p_top - [u 0.5]}]
set doutb_y [expr {$p_top - [u 0.9]}]
strap qa $p_gate_y $qa_x $qa_x
strap qb $p_gate_y $qb_x $qb_x
strap qbn $qbn_gate_y [gx out_n 0] [cx inv_bn 1]
strap qan $qan_gate_y [cx out_n 3] [cx inv_an 0]
strap doutb $qan_gate_y [gx keep_p 0] [cx keep_p 2]
strap DOUT $p_gate_y [cx keep_p 0] [gx keep_p 1]
strap DOUT $dout_y [cx out_p 1] [cx keep_p 0]
strap doutb $doutb_y [cx out_p 3] [cx keep_p 2]
set n_middle [expr {[edge out_n bottom] + [u 0.5]}]
strap DOUT $n_middle [cx out_n 1] [cx out_n 1]
strap doutb $n_middle [cx out_n 3] [cx out_n 3]

# qa and qb leave the latch on mirrored tracks and step over by the same distance to the inverters
set jog_y [expr {$y - [u 1]}]
set step [expr {$centre - ([edge inv_a left] + [edge inv_b right]) / 2}]
foreach net {qa qb} x [list [expr {$qa_x + $step}] [expr {$qb_x + $step}]] out [list $qa_x $qb_x] {
    track $net $x $low_y $jog_y
    strap $net $jog_y $out $x
    track $net $out $jog_y $p_gate_y
}

# Bottom VSS rail
set vss_d [expr {[edge out_n bottom] - [u 0.435]}]
rail VSS $vss_d $rail_half
foreach {name index} {inv_an 1 out_n 0 out_n 2 out_n 4 inv_bn 0 keep_n 1} {
    li_rail $name $index $vss_d
}
set bottom_edge [expr {$vss_d - [u 0.36]}]

# Storage capacitors over the bias capacitor and the latch, CC1 above CC2. Each bottom plate lands on
# its track just past the plate's outer end, and the top plate climbs to a metal3 island beyond that.
# Magic wants 1.34 um from a MIM plate to any other metal3 and the kit's deck 1.2 um between bottom
# plates, also across the abutment, which is what holds the plates to 6.04 um.
foreach entry $sense(capacitors) {
    lassign $entry name model w l top bottom
    set mim($name) [list [u $w] [u $l] $top $bottom]
}
proc storage_cap {name x0 y0 outer landing_x island_x} {
    lassign $::mim($name) w l top bottom
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    set sign [expr {$outer eq "up" ? 1 : -1}]
    set end [expr {$outer eq "up" ? $y1 : $y0}]
    set inner [expr {$outer eq "up" ? $y0 : $y1}]

    # The bottom plate reaches past the capacitor only in a tab at the landing, which keeps CC2's plate
    # off the bias diode
    prim::paint_box m3 [expr {$x0 - [u 0.14]}] [expr {$inner - $sign * [u 0.14]}] [expr {$x1 + [u 0.14]}] [expr {$end + $sign * [u 0.14]}]
    prim::paint_box m3 [expr {$landing_x - [u 0.3]}] $end [expr {$landing_x + [u 0.3]}] [expr {$end + $sign * [u 0.5]}]
    prim::paint_box mimcap $x0 $y0 $x1 $y1
    prim::paint_box mimcc [expr {$x0 + [u 0.2]}] [expr {$y0 + [u 0.2]}] [expr {$x1 - [u 0.2]}] [expr {$y1 - [u 0.2]}]
    prim::paint_box m4 [expr {$x0 + [u 0.1]}] [expr {$y0 + [u 0.1]}] [expr {$x1 - [u 0.1]}] [expr {$y1 - [u 0.1]}]
    set landing_y [expr {$end + $sign * [u 0.3]}]
    via2_stack $bottom $landing_x $landing_y
    set island_y [expr {$end + $sign * [u 1.6]}]
    set via3_y [expr {$island_y + $sign * [u 0.5]}]
    via2_stack $top $island_x $island_y
    prim::paint_box via3 [expr {$island_x - [u 0.16]}] [expr {$via3_y - [u 0.16]}] [expr {$island_x + [u 0.16]}] [expr {$via3_y + [u 0.16]}]
    prim::paint_box m3 [expr {$island_x - [u 0.2]}] [expr {$island_y - $sign * [u 0.2]}] [expr {$island_x + [u 0.2]}] [expr {$via3_y + $sign * [u 0.2]}]
    prim::paint_box m4 [expr {$island_x - [u 0.2]}] [expr {$via3_y + $sign * [u 0.2]}] [expr {$island_x + [u 0.5]}] [expr {$end - $sign * [u 0.5]}]
    return [list $landing_y $island_y]
}
set cap_x [expr {($width - [lindex $mim(CC1) 0]) / 2}]
set upper_bottom [expr {$vss_c - [lindex $mim(CC1) 1]}]
set lower_bottom [expr {$upper_bottom - [u 1.5] - [lindex $mim(CC2) 1]}]

# The via2 pads are 0.28 um wide, so the ones with a track on either side sit 10 nm off their own
lassign [storage_cap CC1 $cap_x $upper_bottom up [expr {[k 3] - [u 0.01]}] [expr {[k 4] + [u 0.01]}]] z_landing u_island
lassign [storage_cap CC2 $cap_x $lower_bottom down [k 14] [expr {[k 1] - [u 0.01]}]] zb_landing ub_island

# Data lines up to metal3 at the top edge, where the column mux's exits land on abutment
set stub_bottom [expr {$top_edge - [u 0.8]}]
foreach x [list $dl_x $dlb_x] net {DL DLB} {
    via2_stack $net $x [expr {$top_edge - [u 0.55]}]
    prim::paint_box m3 [expr {$x - [u 0.165]}] $stub_bottom [expr {$x + [u 0.165]}] $top_edge
}

# Vertical tracks of the lower half, and the well of the latch and the output stage
track z [k 3] $z_y $z_landing
track zb [k 14] $z_y $zb_landing
track nb [k 6] $tail_gate_y $diode_gate_y
# u and ub each pass the other's capacitor on the edge track, outside the plates, and trade places
# between the capacitors. Between the resets and the capacitors u runs beside z, and a VSS track keeps
# it from nb.
set ub_edge [expr {$vss_c + [u 0.6]}]
set swap_high [expr {$upper_bottom - [u 0.55]}]
set swap_low [expr {$swap_high - [u 0.5]}]
track u [k 4] [expr {[edge resets bottom] + [u 0.5]}] $swap_low
strap u $swap_low $edge_x [k 4]
track u $edge_x $swap_low $latch_ub_y
track ub [k 1] [expr {[edge resets bottom] + [u 1]}] $ub_edge
strap ub $ub_edge $edge_x [k 1]
track ub $edge_x $ub_edge $swap_high
strap ub $swap_high $edge_x [expr {[k 1] - [u 0.01]}]
track ub [expr {[k 1] - [u 0.01]}] $swap_high [expr {min($ub_pad_y, $ub_island)}]
track VSS [k 5] [expr {[edge resets bottom] + [u 0.5]}] [expr {$u_island + [u 0.5]}] 0
track VSS [k 5] [expr {$u_island - [u 0.5]}] [expr {$latch_ub_y + [u 0.3]}] 0
track STB $centre $stb_pad_y $jog_y
strap STB $jog_y [expr {$centre - $step}] $centre
track STB [expr {$centre - $step}] $jog_y $stb_y
track DOUT [cx out_p 1] [expr {$dout_y + [u 0.16]}] $bottom_edge 0
track doutb [cx out_p 3] $doutb_y $n_middle
prim::paint_box nwell 0 [expr {$p_bottom - [u 0.5]}] $width $latch_well

# ---- wells, wiring and ports

prim::paint_box nwell 0 $well_middle $width $well_top

# Below the second rail the VSS spine moves to k 2, since u and ub take the edge track. There it also
# shields ub from z down to z's landing.
track VSS $vss_spine [expr {$top_edge - [u 0.07]}] [expr {$vss_b - $rail_half}] 0
track VSS [k 2] [expr {$vss_b + $rail_half}] [expr {$z_landing + [u 0.35]}] 0
track VSS [k 2] [expr {$vss_c - [u 0.3]}] [expr {$bottom_edge + [u 0.07]}] 0
track VDD $vdd_spine [expr {$top_edge - [u 0.07]}] [expr {$bottom_edge + [u 0.07]}] 0

# A VDD strap mirrors the VSS spine across the latch
track VDD [mirror [k 2]] [expr {$ub_pad_y + [u 0.4]}] [expr {$vdd_b - $rail_half}] 0
check_nets
connect

# Ports: the control lines and rails run the full width, so that abutted amplifiers share them
set index 0
foreach x [list $dl_x $dlb_x] net {DL DLB} {
    prim::label_box $net metal3 [expr {$x - [u 0.165]}] $stub_bottom [expr {$x + [u 0.165]}] $top_edge [incr index] signal
}
foreach y [list $preb_y $sae_y $stb_y] net {PREB SAE STB} {
    prim::label_box $net metal1 0 [expr {$y - $strap_half}] $width [expr {$y + $strap_half}] [incr index] signal
}
set dout_x [cx out_p 1]
prim::label_box DOUT metal2 [expr {$dout_x - $strap_half}] $bottom_edge [expr {$dout_x + $strap_half}] [expr {$vss_d - $rail_half}] [incr index] signal

# Every rail carries its supply's label under one port index. The cell relies on the bank joining them:
# through a single label the latch tail and the output stage sat hundreds of ohms from their supply.
foreach net {VDD VSS} use {power ground} rails [list [list $vdd_a $vdd_b] [list $vss_top $vss_b $vss_c $vss_d]] {
    incr index
    foreach y $rails {
        prim::label_box $net metal1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}] $index $use
    }
}

# Move the cell so that its lower-left corner is the origin
set height [expr {$top_edge - $bottom_edge}]
snap internal
set margin [u 2]
box values [expr {-$margin}] [expr {$bottom_edge - $margin}] [expr {$width + $margin}] [expr {$top_edge + $margin}]
select area
move to [expr {-$margin}] [expr {-$margin}]
select clear
property FIXED_BBOX "0 0 $width $height"
puts "$cell: [um $width] x [um $height] um, [format %.3f [expr {[um $width] * [um $height]}]] um2"

file mkdir [file join $build mag] [file join $build gds]
cd [file join $build mag]
save $cell
set gds [file join $build gds $cell.gds]
file delete $gds
gds write $gds

# Magic only prints a message when it cannot write the file
if {![file exists $gds]} {
    error "$cell: Magic wrote no $gds"
}
