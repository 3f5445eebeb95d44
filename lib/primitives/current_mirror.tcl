# Ratioed current mirror in one row of fingers (Magic Tcl, sky130A)

source [file join [file dirname [info script]] device.tcl]

# Order of the finger pairs, reference (A) and output (B), mirrored about the centre
proc prim::mirror_order {reference output} {
    set total [expr {$reference + $output}]
    set half [expr {$total / 2}]
    set spread [expr {$reference / 2}]
    set side [lrepeat $half B]
    for {set k 0} {$k < $spread} {incr k} {
        lset side [expr {(2 * $k + 1) * $half / (2 * $spread)}] A
    }
    set centre {}
    if {$total % 2} {
        set centre [expr {$reference % 2 ? "A" : "B"}]
    }
    return [concat [lreverse $side] $centre $side]
}

# current_mirror MODEL W L REFERENCE OUTPUT ?-at {x y}?
# REFERENCE and OUTPUT count fingers of one W/L unit. Fingers share every diffusion, so they come in
# pairs around a drain, and the pairs are placed common-centroid in one row with a dummy finger at each
# end. Returns a dict of um: box, and for each of ref, out and source the place and box of its metal1
# strap. The reference drain and every active gate meet on the ref strap.
proc current_mirror {model w l reference output args} {
    variable prim::models
    if {![info exists prim::models($model)] || $model eq "nfet_01v8_lvt"} {
        error "current_mirror: model is nfet_01v8 or pfet_01v8, not '$model'"
    }
    lassign $prim::models($model) fet diffusion contact least_width
    set width [prim::units $w "current_mirror W" $least_width]
    set length [prim::units $l "current_mirror L" 0.15]
    set counts {}
    foreach value [list $reference $output] what {reference output} {
        if {![string is integer -strict $value] || $value < 2 || $value % 2} {
            error "current_mirror: $what fingers '$value' is not an even whole number of at least 2"
        }
        lappend counts [expr {$value / 2}]
    }
    lassign $counts reference_pairs output_pairs
    if {($reference_pairs + $output_pairs) % 2 == 0 && $reference_pairs % 2} {
        error "current_mirror: $reference and $output fingers cannot share one centroid in a row (double both)"
    }
    set o [prim::options {-at {0 0}} $args current_mirror]
    if {[llength [dict get $o -at]] != 2} {
        error "current_mirror: -at wants {x y}"
    }
    lassign [dict get $o -at] at_x at_y
    set x0 [prim::units $at_x "current_mirror -at x"]
    set y0 [prim::units $at_y "current_mirror -at y"]

    # Along the row: a contact between each pair of gates, and a longer diffusion with its own
    # contact at each outer end
    set cut [prim::r licon]
    set cut_half [expr {$cut / 2}]
    set inner [expr {2 * [prim::r licon_gate] + $cut}]
    set outer [expr {[prim::r licon_gate] + $cut + [prim::r licon_diff_end]}]
    set pitch [expr {$length + $inner}]
    set order [prim::mirror_order $reference_pairs $output_pairs]
    set fingers [expr {2 * [llength $order] + 2}]
    set left [expr {$x0 + $outer}]
    set right [expr {$left + ($fingers - 1) * $pitch + $length}]

    # Heights: the gate bar and its contacts over the diffusion, the ref and out straps above it,
    # the source bar below. The bar contact keeps its distance to the diffusion and its li1 clears
    # the li1 over the source contacts.
    set inset [prim::r licon_diff_enc]
    set li_end [prim::r li_licon_end]
    set diff_space [prim::r [expr {$fet eq "pmos" ? "pcon_pdiff_space" : "pcon_diff_space"}]]
    set pad_end [expr {$cut_half + [prim::r licon_poly_end]}]
    set metal_half [expr {[prim::r mcon] / 2 + [prim::r m1_mcon_enc]}]
    set top [expr {$y0 + $width}]
    set gate_y [expr {$top + max($diff_space + $cut_half, $li_end - $inset + [prim::r li_space] + $cut_half + $li_end)}]
    set ref_y $gate_y
    set out_y [expr {$ref_y + 2 * $metal_half + [prim::r m1_space]}]
    set dummy_half [expr {$cut_half + [prim::r licon_poly_enc]}]
    set source_y [expr {$y0 - max($diff_space + $cut_half, $li_end - $inset + [prim::r li_space] + $cut_half,
        [prim::r poly_endcap] + [prim::r poly_space] + $dummy_half)}]

    # Fingers, each one device. A dummy's gate runs down to its own contact on the source bar, below
    # the ends of the active gates, so the dummy is held off with gate, source and drain all on source.
    set bar_low [expr {$gate_y - $pad_end}]
    set bar_high [expr {$gate_y + $pad_end}]
    set dummy_low [expr {$source_y - $dummy_half}]
    set endcap [prim::r poly_endcap]
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {$left + $i * $pitch}]
        set dummy [expr {$i == 0 || $i == $fingers - 1}]
        set low [expr {$dummy ? $y0 - $dummy_low : $endcap}]
        set high [expr {$dummy ? $endcap : $bar_high - $top}]
        device $model $w $l -at [list [prim::um $x] [prim::um $y0]] -source [list [prim::um $inner] 0] \
            -drain [list [prim::um $inner] 0] -endcap [list [prim::um $low] [prim::um $high]] -well 0
        if {$dummy} {
            prim::poly_contact [expr {$x + $length / 2}] $source_y x
        }
    }

    # Outer ends of the diffusion
    prim::paint_box $diffusion [expr {$left - $outer}] $y0 $left $top
    prim::paint_box $diffusion $right $y0 [expr {$right + $outer}] $top

    # Gate bar over the active fingers, with a contact above each inner source
    prim::paint_box poly [expr {$left + $pitch}] $bar_low [expr {$right - $pitch}] $bar_high

    # Diffusion strips: sources and the dummies' outer ends go down, drains go up
    set strips [list [expr {$left - [prim::r licon_gate] - $cut_half}] source]
    for {set pair 0} {$pair < [llength $order]} {incr pair} {
        set gate [expr {$left + (2 * $pair + 1) * $pitch}]
        lappend strips [expr {$gate - [prim::r licon_gate] - $cut_half}] source
        lappend strips [expr {$gate + $length + [prim::r licon_gate] + $cut_half}] [expr {[lindex $order $pair] eq "A" ? "ref" : "out"}]
    }
    lappend strips [expr {$right - $length - [prim::r licon_gate] - $cut_half}] source
    lappend strips [expr {$right + [prim::r licon_gate] + $cut_half}] source
    set inner_sources [lrange [lmap {x net} $strips {expr {$net eq "source" ? $x : [continue]}}] 2 end-2]

    foreach {x net} $strips {
        prim::diff_contact $contact [expr {$x - $cut_half}] [expr {$y0 + $inset}] [expr {$x + $cut_half}] [expr {$top - $inset}] y
        switch $net {
            source {
                set low [expr {$source_y - $cut_half}]
                set high [expr {$top - $inset + $li_end}]
                set strap_y $source_y
            }
            ref {
                set low [expr {$y0 + $inset - $li_end}]
                set high [expr {$ref_y + $cut_half}]
                set strap_y $ref_y
            }
            out {
                set low [expr {$y0 + $inset - $li_end}]
                set high [expr {$out_y + $cut_half}]
                set strap_y $out_y
            }
        }
        prim::paint_box li [expr {$x - $cut_half}] $low [expr {$x + $cut_half}] $high
        prim::paint_box mcon [expr {$x - $cut_half}] [expr {$strap_y - $cut_half}] [expr {$x + $cut_half}] [expr {$strap_y + $cut_half}]
    }
    foreach x $inner_sources {
        prim::poly_contact $x $gate_y y
        prim::paint_box mcon [expr {$x - $cut_half}] [expr {$gate_y - $cut_half}] [expr {$x + $cut_half}] [expr {$gate_y + $cut_half}]
    }

    # Source bar in li1 under the row, and the three metal1 straps across it
    set strap_left [expr {$left - $outer}]
    set strap_right [expr {$right + $outer}]
    prim::paint_box li $strap_left [expr {$source_y - $cut_half}] $strap_right [expr {$source_y + $cut_half}]
    set result [dict create model $model w $w l $l reference $reference output $output \
        order [join [lmap pair $order {string repeat $pair 2}] ""]]
    foreach {name y} [list source $source_y ref $ref_y out $out_y] {
        set strap [list $strap_left [expr {$y - $metal_half}] $strap_right [expr {$y + $metal_half}]]
        prim::paint_box m1 {*}$strap
        dict set result $name [dict create place [list [prim::um [expr {($strap_left + $strap_right) / 2}]] [prim::um $y]] \
            box [lmap value $strap {prim::um $value}]]
    }

    # One n-well around a pfet row
    set box [list $strap_left $dummy_low $strap_right [expr {$out_y + $metal_half}]]
    if {$fet eq "pmos"} {
        set grow [prim::r nwell_pdiff_enc]
        set well [list [expr {$strap_left - $grow}] [expr {$y0 - $grow}] [expr {$strap_right + $grow}] [expr {$top + $grow}]]
        prim::paint_box nwell {*}$well
        set box [list [lindex $well 0] [expr {min([lindex $well 1], $dummy_low)}] [lindex $well 2] [lindex $box 3]]
    }
    dict set result box [lmap value $box {prim::um $value}]
    return $result
}
