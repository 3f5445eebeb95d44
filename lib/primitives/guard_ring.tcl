# Tap rings around a box (Magic Tcl, sky130A)

source [file join [file dirname [info script]] common.tcl]

# guard_ring p|n {x0 y0 x1 y1} CLEARANCE
# A p-tap ring (psd, psc) or an n-tap ring (nsd, nsc, in n-well) whose inner edge stands CLEARANCE um
# off the box, with li1 and metal1 over its contacts, closed on every layer. Returns a dict of um:
# box (all that was drawn, n-well included), tap (outer edge of the tap), metal (outer and inner edge
# of the metal1 ring) and label (a box on the metal1 ring, for the terminal's label).
proc guard_ring {type area clearance} {
    array set kinds {
        p {psd psc}
        n {nsd nsc}
    }
    if {![info exists kinds($type)]} {
        error "guard_ring: type is p or n, not '$type'"
    }
    lassign $kinds($type) tap contact
    if {[llength $area] != 4} {
        error "guard_ring: the box wants {x0 y0 x1 y1}, not '$area'"
    }
    set corners {}
    foreach value $area what {x0 y0 x1 y1} {
        lappend corners [prim::units $value "guard_ring box $what"]
    }
    lassign $corners x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "guard_ring: the box {$area} is empty or inverted"
    }
    set gap [prim::units $clearance "guard_ring clearance" $prim::rule(diff_space)]

    # Half widths about the ring's centre line
    set cut [prim::r licon]
    set cut_half [expr {$cut / 2}]
    set tap_half [expr {$cut_half + [prim::r licon_diff_enc]}]
    set metal_half [expr {[prim::r mcon] / 2 + [prim::r m1_mcon_enc]}]

    set left [expr {$x0 - $gap - $tap_half}]
    set bottom [expr {$y0 - $gap - $tap_half}]
    set right [expr {$x1 + $gap + $tap_half}]
    set top [expr {$y1 + $gap + $tap_half}]

    # Tap, li1 and metal1, side by side
    foreach {layer half} [list $tap $tap_half li $cut_half m1 $metal_half] {
        prim::paint_box $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
        prim::paint_box $layer [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
        prim::paint_box $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
        prim::paint_box $layer [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
    }

    # Cuts along each side. The corner itself gets none, because a cut there would have its tap, li1 and
    # metal1 on two adjacent sides only, and every enclosure rule wants two opposite sides.
    set tap_pitch [expr {$cut + [prim::r licon_space]}]
    set mcon_pitch [expr {[prim::r mcon] + [prim::units 0.19 "mcon space"]}]
    foreach {side_start side_end fixed along} [list $left $right $bottom x $left $right $top x $bottom $top $left y $bottom $top $right y] {
        foreach {layer pitch} [list $contact $tap_pitch mcon $mcon_pitch] {
            set first [expr {$side_start + $pitch}]
            set length [expr {$side_end - $pitch - $first}]
            set count [expr {$length / $pitch}]
            for {set i 0} {$i <= $count} {incr i} {
                set place [expr {$first + ($count ? $i * $length / $count : 0)}]
                if {$along eq "x"} {
                    prim::paint_box $layer [expr {$place - $cut_half}] [expr {$fixed - $cut_half}] [expr {$place + $cut_half}] [expr {$fixed + $cut_half}]
                } else {
                    prim::paint_box $layer [expr {$fixed - $cut_half}] [expr {$place - $cut_half}] [expr {$fixed + $cut_half}] [expr {$place + $cut_half}]
                }
            }
        }
    }

    # N-well under an n-tap ring and all that it holds
    set outer [list [expr {$left - $tap_half}] [expr {$bottom - $tap_half}] [expr {$right + $tap_half}] [expr {$top + $tap_half}]]
    set drawn $outer
    if {$type eq "n"} {
        set grow [prim::units 0.18 "n-well enclosure of n-tap"]
        set drawn [lmap value $outer sign {-1 -1 1 1} {expr {$value + $sign * $grow}}]
        prim::paint_box nwell {*}$drawn
    }

    set middle [expr {($left + $right) / 2}]
    return [dict create \
        box [lmap value $drawn {prim::um $value}] \
        tap [lmap value $outer {prim::um $value}] \
        metal [list \
            [lmap value [list [expr {$left - $metal_half}] [expr {$bottom - $metal_half}] [expr {$right + $metal_half}] [expr {$top + $metal_half}]] {prim::um $value}] \
            [lmap value [list [expr {$left + $metal_half}] [expr {$bottom + $metal_half}] [expr {$right - $metal_half}] [expr {$top - $metal_half}]] {prim::um $value}]] \
        label [lmap value [list [expr {$middle - $metal_half}] [expr {$bottom - $metal_half}] [expr {$middle + $metal_half}] [expr {$bottom + $metal_half}]] {prim::um $value}]]
}
