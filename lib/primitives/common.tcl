# Shared helpers of the layout primitives (Magic Tcl, sky130A)

namespace eval prim {
    # Magic's internal unit in sky130A is 5 nm, the manufacturing grid
    variable grid_um 0.005

    # Largest coordinate of a painted box, in um. Our largest cell, the 16x16 array, is 38.6 by
    # 62.05 um, while a box of that size given in nm lands far beyond.
    variable box_limit_um 200

    # Rules used by more than one primitive, in um
    variable rule
    array set rule {
        diff_width      0.15
        diff_space      0.27
        fet_width_min   0.42
        poly_width      0.15
        poly_space      0.21
        poly_endcap     0.13
        poly_diff_space 0.075
        sd_extension    0.25
        licon           0.17
        licon_space     0.17
        licon_gate      0.055
        licon_diff_enc  0.04
        licon_diff_end  0.06
        licon_poly_enc  0.05
        licon_poly_end  0.08
        pcon_diff_space 0.19
        pcon_pdiff_space 0.235
        li_width        0.17
        li_space        0.17
        li_licon_end    0.08
        mcon            0.17
        m1_width        0.14
        m1_space        0.14
        m1_mcon_enc     0.03
        m1_mcon_end     0.06
        via1            0.15
        m1_via1_enc     0.055
        m1_via1_end     0.085
        m2_via1_enc     0.055
        m2_via1_end     0.085
        m2_width        0.14
        nwell_pdiff_enc 0.18
        nwell_ndiff_space 0.34
        nwell_width     0.84
        tap_enc         0.12
    }
}

# A size or place in um, checked and turned into internal units
proc prim::units {value what {least ""}} {
    variable grid_um
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number in um"
    }
    set steps [expr {$value / $grid_um}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        error "$what: $value um is off the 5 nm grid"
    }
    if {$least ne "" && $value < $least - 1e-9} {
        error "$what: $value um is below the least of $least um"
    }
    return $whole
}

# Back to um, for returned places
proc prim::um {units} {
    variable grid_um
    return [format %.3f [expr {$units * $grid_um}]]
}

# Paints one layer over a box given in internal units. Magic would paint a fraction or a size in
# um at the wrong scale without a word, so a coordinate must be a whole number within the limit.
proc prim::paint_box {layer x0 y0 x1 y1} {
    variable grid_um
    variable box_limit_um
    set limit [expr {round($box_limit_um / $grid_um)}]
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is integer -strict $value]} {
            error "box for $layer: '$value' is not a whole number of internal units (5 nm); a size in um goes through prim::units"
        }
        if {abs($value) > $limit} {
            error "box for $layer: $value internal units lies beyond $box_limit_um um, so the box is not in internal units"
        }
    }
    if {$x1 == $x0 || $y1 == $y0} {
        error "empty box for $layer: $x0 $y0 $x1 $y1"
    }
    snap internal
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# Internal units of a rule
proc prim::r {name} {
    variable rule
    return [units $rule($name) $name]
}

# Option parsing shared by the primitives: defaults is a dict of -name value
proc prim::options {defaults arguments caller} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in pairs: $arguments"
    }
    set found $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$caller: unknown option $key (known: [dict keys $defaults])"
        }
        dict set found $key $value
    }
    return $found
}

# A poly contact pad centred on (x, y), internal units; the pad and its li1 reach the end rules along
# li_along (x or y); returns the li1 box
proc prim::poly_contact {x y {li_along x}} {
    set half [expr {[r licon] / 2}]
    set side [r licon_poly_enc]
    set end [r licon_poly_end]
    set li_end [r li_licon_end]
    if {$li_along eq "x"} {
        paint_box poly [expr {$x - $half - $end}] [expr {$y - $half - $side}] [expr {$x + $half + $end}] [expr {$y + $half + $side}]
        set box [list [expr {$x - $half - $li_end}] [expr {$y - $half}] [expr {$x + $half + $li_end}] [expr {$y + $half}]]
    } else {
        paint_box poly [expr {$x - $half - $side}] [expr {$y - $half - $end}] [expr {$x + $half + $side}] [expr {$y + $half + $end}]
        set box [list [expr {$x - $half}] [expr {$y - $half - $li_end}] [expr {$x + $half}] [expr {$y + $half + $li_end}]]
    }
    paint_box pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box li {*}$box
    return $box
}

# An mcon with its li1 and metal1 pads centred on (x, y), internal units
proc prim::mcon_stack {x y} {
    set half [expr {[r mcon] / 2}]
    paint_box mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [r m1_mcon_enc]
    set end [r m1_mcon_end]
    paint_box m1 [expr {$x - $half - $side}] [expr {$y - $half - $end}] [expr {$x + $half + $side}] [expr {$y + $half + $end}]
}

# A via1 with its metal1 and metal2 pads centred on (x, y), internal units. Magic draws via1 as the
# cut grown by its least enclosure (0.26 um), so only the extra end enclosure is added here.
proc prim::via1_stack {x y} {
    set half [expr {([r via1] + 2 * [r m1_via1_enc]) / 2}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set extra [expr {[r m1_via1_end] - [r m1_via1_enc]}]
    paint_box m1 [expr {$x - $half}] [expr {$y - $half - $extra}] [expr {$x + $half}] [expr {$y + $half + $extra}]
    set extra [expr {[r m2_via1_end] - [r m2_via1_enc]}]
    paint_box m2 [expr {$x - $half}] [expr {$y - $half - $extra}] [expr {$x + $half}] [expr {$y + $half + $extra}]
}

# A diffusion contact (ndc, pdc, nsc or psc) over a box in internal units, with its li1;
# the li1 reaches past the cut by the li1 end rule along x (x) or y (y)
proc prim::diff_contact {type x0 y0 x1 y1 {li_along x}} {
    paint_box $type $x0 $y0 $x1 $y1
    set end [r li_licon_end]
    if {$li_along eq "x"} {
        paint_box li [expr {$x0 - $end}] $y0 [expr {$x1 + $end}] $y1
    } else {
        paint_box li $x0 [expr {$y0 - $end}] $x1 [expr {$y1 + $end}]
    }
}

# A label on a layer over a box in internal units, made a port when index is given
proc prim::label_box {text layer x0 y0 x1 y1 {index ""} {use ""}} {
    snap internal
    box values $x0 $y0 $x1 $y1
    label $text c $layer
    if {$index ne ""} {
        port make $index
        if {$use ne ""} {
            port $index use $use
            port $index class inout
        }
    }
}
