# Sized transistors painted layer by layer (Magic Tcl, sky130A)

source [file join [file dirname [info script]] common.tcl]

namespace eval prim {
    # Magic's device type, diffusion, contact and least width (um) for each model
    variable models
    array set models {
        nfet_01v8     {nmos    ndiff ndc 0.42}
        nfet_01v8_lvt {nmoslvt ndiff ndc 0.42}
        pfet_01v8     {pmos    pdiff pdc 0.42}
    }
}

# device MODEL W L ?-at {x y}? ?-gate v|h? ?-source {length contact}? ?-drain {length contact}?
#        ?-endcap {low high}? ?-gatecontact none|low|high? ?-well 0|1?
# The channel's lower-left corner lies at -at. With -gate v the poly runs along y and W lies along y,
# the source is on the left and the drain on the right; with -gate h they turn by 90 degrees
# (source below, drain above). Returns a dict of um: box, channel, gate, source and drain places.
proc device {model w l args} {
    variable prim::models
    if {![info exists prim::models($model)]} {
        error "device: no model '$model' (known: [lsort [array names prim::models]])"
    }
    lassign $prim::models($model) fet diffusion contact least_width
    set width [prim::units $w "device $model W" $least_width]
    set length [prim::units $l "device $model L" 0.15]
    set o [prim::options {-at {0 0} -gate v -source {0.285 1} -drain {0.285 1} -endcap {0.13 0.13} -gatecontact none -well 1} $args device]
    if {[llength [dict get $o -at]] != 2} {
        error "device: -at wants {x y}"
    }
    lassign [dict get $o -at] at_x at_y
    set x0 [prim::units $at_x "device -at x"]
    set y0 [prim::units $at_y "device -at y"]
    set turn [dict get $o -gate]
    if {$turn ni {v h}} {
        error "device: -gate is v or h, not '$turn'"
    }
    set gate_contact [dict get $o -gatecontact]
    if {$gate_contact ni {none low high}} {
        error "device: -gatecontact is none, low or high, not '$gate_contact'"
    }

    # Sides: along is the current direction, across is the width direction
    set sides {}
    foreach side {-source -drain} {
        set spec [dict get $o $side]
        if {[llength $spec] != 2 || ![string is boolean -strict [lindex $spec 1]]} {
            error "device: $side wants {length contact}, not '$spec'"
        }
        set extension [prim::units [lindex $spec 0] "device $side length"]
        set with_contact [lindex $spec 1]
        set need [expr {$with_contact ? [prim::r licon_gate] + [prim::r licon] + [prim::r licon_diff_end] : [prim::r sd_extension]}]
        if {$extension != 0 && $extension < $need} {
            error "device: $side length [prim::um $extension] um is below the [prim::um $need] um that the rules need"
        }
        if {$extension == 0 && $with_contact} {
            error "device: $side has a contact but no diffusion"
        }
        lappend sides $extension $with_contact
    }
    lassign $sides source_length source_contact drain_length drain_contact
    set endcaps {}
    foreach value [dict get $o -endcap] {
        lappend endcaps [prim::units $value "device -endcap" $prim::rule(poly_endcap)]
    }
    if {[llength $endcaps] != 2} {
        error "device: -endcap wants {low high}"
    }
    lassign $endcaps endcap_low endcap_high

    # Painting happens in a local frame (a along the current, c across it) that is mapped to x and y
    set paint [list apply {{turn x0 y0 layer a0 c0 a1 c1} {
        if {$turn eq "v"} {
            prim::paint_box $layer [expr {$x0 + $a0}] [expr {$y0 + $c0}] [expr {$x0 + $a1}] [expr {$y0 + $c1}]
        } else {
            prim::paint_box $layer [expr {$x0 + $c0}] [expr {$y0 + $a0}] [expr {$x0 + $c1}] [expr {$y0 + $a1}]
        }
    }} $turn $x0 $y0]
    set place [list apply {{turn x0 y0 a c} {
        if {$turn eq "v"} {
            return [list [prim::um [expr {$x0 + $a}]] [prim::um [expr {$y0 + $c}]]]
        }
        return [list [prim::um [expr {$x0 + $c}]] [prim::um [expr {$y0 + $a}]]]
    }} $turn $x0 $y0]

    # Diffusion and channel
    if {$source_length} {
        {*}$paint $diffusion [expr {-$source_length}] 0 0 $width
    }
    if {$drain_length} {
        {*}$paint $diffusion $length 0 [expr {$length + $drain_length}] $width
    }
    {*}$paint poly 0 [expr {-$endcap_low}] $length [expr {$width + $endcap_high}]
    {*}$paint $fet 0 0 $length $width

    # Source and drain contacts
    set licon [prim::r licon]
    set gap [prim::r licon_gate]
    set inset [prim::r licon_diff_enc]
    set li_end [prim::r li_licon_end]
    set result [dict create model $model w $w l $l]
    foreach {name extension with_contact sign} [list source $source_length $source_contact -1 drain $drain_length $drain_contact 1] {
        if {!$extension} {
            dict set result $name {}
            continue
        }
        if {$sign < 0} {
            set near [expr {-$gap}]
            set far [expr {-$gap - $licon}]
        } else {
            set near [expr {$length + $gap}]
            set far [expr {$length + $gap + $licon}]
        }
        set middle [expr {($near + $far) / 2}]
        if {$with_contact} {
            {*}$paint $contact $near $inset $far [expr {$width - $inset}]
            {*}$paint li $near [expr {$inset - $li_end}] $far [expr {$width - $inset + $li_end}]
        }
        dict set result $name [{*}$place $middle [expr {$width / 2}]]
    }

    # Gate contact at one end of the poly, clear of the diffusion
    set gate_place [{*}$place [expr {$length / 2}] [expr {$width / 2}]]
    if {$gate_contact ne "none"} {
        set pad_half [expr {$licon / 2 + [prim::r licon_poly_end]}]
        # The pad's li1 must also clear the li1 over a source or drain contact
        set diff_space [prim::r [expr {$fet eq "pmos" ? "pcon_pdiff_space" : "pcon_diff_space"}]]
        set clear [expr {max($diff_space, [prim::r li_licon_end] - $inset + [prim::r li_space]) + $licon / 2}]
        if {$gate_contact eq "low"} {
            set centre [expr {-$clear}]
            set reach [expr {$centre - $pad_half}]
            if {$endcap_low < -$reach} {
                {*}$paint poly 0 $reach $length 0
            }
        } else {
            set centre [expr {$width + $clear}]
            set reach [expr {$centre + $pad_half}]
            if {$endcap_high < $reach - $width} {
                {*}$paint poly 0 $width $length $reach
            }
        }
        lassign [{*}$place [expr {$length / 2}] $centre] gate_x gate_y
        prim::poly_contact [prim::units $gate_x gate] [prim::units $gate_y gate] [expr {$turn eq "v" ? "x" : "y"}]
        set gate_place [list $gate_x $gate_y]
    }
    dict set result gate $gate_place

    # N-well around a pfet
    set low_a [expr {$source_length ? -$source_length : 0}]
    set high_a [expr {$length + $drain_length}]
    if {$fet eq "pmos" && [dict get $o -well]} {
        set enclosure [prim::r nwell_pdiff_enc]
        set least [prim::r nwell_width]
        set grow_a [expr {max($enclosure, ($least - ($high_a - $low_a) + 1) / 2)}]
        set grow_c [expr {max($enclosure, ($least - $width + 1) / 2)}]
        {*}$paint nwell [expr {$low_a - $grow_a}] [expr {-$grow_c}] [expr {$high_a + $grow_a}] [expr {$width + $grow_c}]
    }

    set low [{*}$place $low_a 0]
    set high [{*}$place $high_a $width]
    dict set result channel [concat [{*}$place 0 0] [{*}$place $length $width]]
    dict set result box [concat $low $high]
    return $result
}
