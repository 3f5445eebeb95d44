# Supply strap with n-tap and p-tap at a given height (Magic Tcl, sky130A)

source [file join [file dirname [info script]] common.tcl]

# tap_strap WIDTH HEIGHT -vss {y0 y1} -vdd {y0 y1} -well {y0 y1} ?-poly {{y0 y1} ...}? ?-at {x y}?
# Metal1 rails run across the whole width at -vss and -vdd, with a p-tap under VSS and an n-tap under
# VDD inside the n-well band -well. Each -poly band passes through as a line (a word line through a strap
# column). Returns a dict of um: box, vss and vdd (rail boxes).
proc tap_strap {width height args} {
    set o [prim::options {-vss "" -vdd "" -well "" -poly {} -at {0 0}} $args tap_strap]
    set wide [prim::units $width "tap_strap width"]
    set tall [prim::units $height "tap_strap height"]
    if {[llength [dict get $o -at]] != 2} {
        error "tap_strap: -at wants {x y}"
    }
    lassign [lmap value [dict get $o -at] {prim::units $value "tap_strap -at"}] x0 y0
    foreach key {-vss -vdd -well} {
        if {[llength [dict get $o $key]] != 2} {
            error "tap_strap: $key wants {y0 y1}, not '[dict get $o $key]'"
        }
        set band($key) [lmap value [dict get $o $key] {prim::units $value "tap_strap $key"}]
        lassign $band($key) low high
        if {$low >= $high || $low < 0 || $high > $tall} {
            error "tap_strap: $key [dict get $o $key] is empty or outside the height $height"
        }
    }

    # The taps need their contact, enclosure and the spacing to a neighbour's diffusion
    set licon [prim::r licon]
    set tap_half [expr {$licon / 2 + [prim::r tap_enc]}]
    set least [expr {2 * $tap_half + [prim::r diff_space]}]
    if {$wide < $least} {
        error "tap_strap: width $width um is below the [prim::um $least] um that a tap and its spacing need"
    }
    set middle [expr {$x0 + $wide / 2}]
    lassign $band(-well) well_low well_high
    lassign $band(-vdd) vdd_low vdd_high
    if {$vdd_low - $well_low < [prim::r nwell_pdiff_enc]} {
        error "tap_strap: the VDD rail does not lie inside the well band with room for the n-tap"
    }

    # Well and pass-through lines
    prim::paint_box nwell $x0 [expr {$y0 + $well_low}] [expr {$x0 + $wide}] [expr {$y0 + $well_high}]
    foreach line [dict get $o -poly] {
        lassign [lmap value $line {prim::units $value "tap_strap -poly"}] low high
        prim::paint_box poly $x0 [expr {$y0 + $low}] [expr {$x0 + $wide}] [expr {$y0 + $high}]
    }

    # Taps under their rails, with rails across the whole width
    set result [dict create box [list [prim::um $x0] [prim::um $y0] [prim::um [expr {$x0 + $wide}]] [prim::um [expr {$y0 + $tall}]]]]
    set side [expr {$licon / 2 + [prim::r licon_diff_enc]}]
    foreach {key tap contact name} {-vss psd psc vss -vdd nsd nsc vdd} {
        lassign $band($key) low high
        set y [expr {$y0 + ($low + $high) / 2}]
        prim::paint_box $tap [expr {$middle - $tap_half}] [expr {$y - $side}] [expr {$middle + $tap_half}] [expr {$y + $side}]
        prim::diff_contact $contact [expr {$middle - $licon / 2}] [expr {$y - $licon / 2}] [expr {$middle + $licon / 2}] [expr {$y + $licon / 2}] x
        prim::mcon_stack $middle $y
        set rail [list $x0 [expr {$y0 + $low}] [expr {$x0 + $wide}] [expr {$y0 + $high}]]
        prim::paint_box m1 {*}$rail
        dict set result $name [lmap value $rail {prim::um $value}]
    }
    return $result
}
