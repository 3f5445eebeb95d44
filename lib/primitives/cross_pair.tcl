# Two inverters with their gates cross-coupled on li1 (Magic Tcl, sky130A)

source [file join [file dirname [info script]] device.tcl]

# cross_pair DOWN_MODEL DOWN_W UP_MODEL UP_W L ?-at {x y}? ?-reach R? ?-well 0|1?
# The pull-downs share one diffusion strip whose lower-left corner is -at, the pull-ups share one above it,
# and both gate lines run up through the two strips. Q sits on the left, QB on the right. -reach is the
# distance from the strip's left end to the first gate line; by default the least that the Q contact needs.
# Returns a dict of um: width, height, gates, q and qb (li1 strips), vss and vdd (contact centres),
# down and up (strip y ranges), gate_ends (lowest and highest poly).
proc cross_pair {down_model down_w up_model up_w l args} {
    foreach {model kind} [list $down_model nfet $up_model pfet] {
        if {![string match "${kind}_*" $model]} {
            error "cross_pair: $model is no $kind"
        }
    }
    set o [prim::options {-at {0 0} -reach "" -well 1} $args cross_pair]
    if {[llength [dict get $o -at]] != 2} {
        error "cross_pair: -at wants {x y}"
    }
    lassign [dict get $o -at] at_x at_y
    set left [prim::units $at_x "cross_pair -at x"]
    set bottom [prim::units $at_y "cross_pair -at y"]
    set down [prim::units $down_w "cross_pair pull-down W" $prim::rule(fet_width_min)]
    set up [prim::units $up_w "cross_pair pull-up W" $prim::rule(fet_width_min)]
    set gate_l [prim::units $l "cross_pair L" 0.15]
    set licon [prim::r licon]
    set inset [prim::r licon_diff_enc]
    set li_end [prim::r li_licon_end]
    set pad_half [expr {$licon / 2 + [prim::r licon_poly_enc]}]

    # Across: the Q strip's li1 keeps its spacing from the li1 of gate 1's contact
    set least_reach [expr {[prim::r licon_diff_end] + $licon + [prim::r li_space] + $licon / 2 - $gate_l / 2}]
    set reach [expr {[dict get $o -reach] eq "" ? $least_reach : [prim::units [dict get $o -reach] "cross_pair -reach"]}]
    if {$reach < $least_reach} {
        error "cross_pair: -reach [prim::um $reach] um leaves no room for the Q contact ([prim::um $least_reach] um needed)"
    }
    set gate1 [expr {$left + $reach}]
    set centre1 [expr {$gate1 + $gate_l / 2}]
    set q_right [expr {$centre1 - $licon / 2 - [prim::r li_space]}]
    set q_left [expr {$q_right - $licon}]

    # The two gate pads sit at different heights but still clear each other sideways
    set centre2 [expr {max($centre1 + 2 * $pad_half + [prim::r poly_space], $centre1 + $gate_l + 2 * [prim::r licon_gate] + $licon)}]
    set gate2 [expr {$centre2 - $gate_l / 2}]
    set middle [expr {($centre1 + $centre2) / 2}]
    set right [expr {2 * $middle - $left}]
    set mirror [list apply {{middle x} {expr {2 * $middle - $x}}} $middle]

    # Along: pull-down strip, two pad rows, pull-up strip
    set down_top [expr {$bottom + $down}]
    set pad1 [expr {$down_top + [prim::r pcon_diff_space] + [prim::units 0.02 cross_pair]}]
    set pad2 [expr {$pad1 + $licon + 2 * $li_end + [prim::r li_space]}]
    set up_bottom [expr {max($pad2 + $licon + $li_end + [prim::r li_space] - $inset, $pad2 + $licon + [prim::r pcon_pdiff_space])}]
    set up_top [expr {$up_bottom + $up}]

    # Pull-downs around the shared VSS diffusion, pull-ups around the shared VDD diffusion
    set middle_length [expr {$gate2 - $gate1 - $gate_l}]
    set up_reach [expr {$gate1 - ($q_left - [prim::r licon_diff_end])}]
    set upward [prim::um [expr {$up_bottom - $down_top}]]
    device $down_model $down_w $l -at [list [prim::um $gate1] [prim::um $bottom]] \
        -source [list [prim::um $reach] 0] -drain [list [prim::um $middle_length] 0] -endcap [list 0.13 $upward]
    device $down_model $down_w $l -at [list [prim::um $gate2] [prim::um $bottom]] \
        -source [list [prim::um $middle_length] 0] -drain [list [prim::um $reach] 0] -endcap [list 0.13 $upward]
    device $up_model $up_w $l -at [list [prim::um $gate1] [prim::um $up_bottom]] -well 0 \
        -source [list [prim::um $up_reach] 0] -drain [list [prim::um $middle_length] 0] -endcap {0.13 0.13}
    device $up_model $up_w $l -at [list [prim::um $gate2] [prim::um $up_bottom]] -well 0 \
        -source [list [prim::um $middle_length] 0] -drain [list [prim::um $up_reach] 0] -endcap {0.13 0.13}

    # Storage node contacts and their li1 strips
    set down_low [expr {$bottom + $inset}]
    set down_high [expr {$down_top - $inset}]
    set up_low [expr {$up_bottom + $inset}]
    set up_high [expr {$up_top - $inset}]
    set strips {}
    foreach {strip_left strip_right} [list $q_left $q_right [{*}$mirror $q_right] [{*}$mirror $q_left]] {
        prim::diff_contact ndc $strip_left $down_low $strip_right $down_high y
        prim::diff_contact pdc $strip_left $up_low $strip_right $up_high y
        set strip [list $strip_left [expr {$down_low - $li_end}] $strip_right [expr {$up_high + $li_end}]]
        prim::paint_box li {*}$strip
        lappend strips $strip
    }

    # Supply contacts in the middle column
    prim::diff_contact ndc [expr {$middle - $licon / 2}] $down_low [expr {$middle + $licon / 2}] $down_high x
    prim::diff_contact pdc [expr {$middle - $licon / 2}] $up_low [expr {$middle + $licon / 2}] $up_high x

    # Gate contacts and the cross-coupling tracks
    prim::poly_contact $centre1 [expr {$pad1 + $licon / 2}] y
    prim::poly_contact $centre2 [expr {$pad2 + $licon / 2}] y
    prim::paint_box li [expr {$centre1 - $licon / 2}] $pad1 [{*}$mirror $q_right] [expr {$pad1 + $licon}]
    prim::paint_box li $q_left $pad2 [expr {$centre2 + $licon / 2}] [expr {$pad2 + $licon}]

    # N-well around the pull-ups, at least its least width
    if {[dict get $o -well]} {
        set enclosure [prim::r nwell_pdiff_enc]
        set grow [expr {max($enclosure, ([prim::r nwell_width] - $up + 1) / 2)}]
        prim::paint_box nwell [expr {$q_left - [prim::r licon_diff_end] - $enclosure}] [expr {$up_bottom - $grow}] \
            [expr {[{*}$mirror $q_left] + [prim::r licon_diff_end] + $enclosure}] [expr {$up_top + $grow}]
    }

    set result [dict create width [prim::um [expr {$right - $left}]] height [prim::um [expr {$up_top - $bottom}]]]
    dict set result gates [list [prim::um $gate1] [prim::um $gate2]]
    foreach name {q qb} strip $strips {
        dict set result $name [lmap value $strip {prim::um $value}]
    }
    dict set result vss [list [prim::um $middle] [prim::um [expr {($bottom + $down_top) / 2}]]]
    dict set result vdd [list [prim::um $middle] [prim::um [expr {($up_bottom + $up_top) / 2}]]]
    dict set result down [list [prim::um $bottom] [prim::um $down_top]]
    dict set result up [list [prim::um $up_bottom] [prim::um $up_top]]
    dict set result gate_ends [list [prim::um [expr {$bottom - [prim::r poly_endcap]}]] [prim::um [expr {$up_top + [prim::r poly_endcap]}]]]
    return $result
}
