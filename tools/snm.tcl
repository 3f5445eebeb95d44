#!/usr/bin/env tclsh
# Static noise margin of a butterfly: Seevinck's rotated axes and a direct largest-square search

namespace eval snm {
    # Differences below this are solver noise, in V
    variable noise 1e-5
    # Points of the direct search over the rail-to-rail range
    variable steps 2000
}

# Curve files

# A curve file is what ngspice's wrdata writes with wr_singlescale and
# wr_vecnames set, for the vectors forced node, read node and supply.
proc snm::read_curve {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "curve file $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set header {}
    set forced {}
    set output {}
    set supplies {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            if {[llength $words] != 4 || [regexp $number [lindex $words 0]]} {
                error "$path: line $line_number is not a header of four vector names"
            }
            set header $words
            continue
        }
        if {[llength $words] != 4} {
            error "$path: line $line_number does not hold four numbers"
        }
        foreach word $words {
            if {![regexp $number $word] || abs($word) > 1e6} {
                error "$path: line $line_number has '$word', which is not a finite number"
            }
        }
        lassign $words sweep forced_value output_value supply
        if {[llength $forced] && $forced_value <= [lindex $forced end]} {
            error "$path: line $line_number does not step the forced node upward"
        }
        lappend forced $forced_value
        lappend output $output_value
        lappend supplies $supply
    }
    if {[llength $forced] < 3} {
        error "$path holds fewer than three points"
    }
    set supply [lindex $supplies 0]
    foreach value $supplies {
        if {abs($value - $supply) > 1e-6} {
            error "$path: the supply moves during the sweep ($supply V and $value V)"
        }
    }
    if {$supply <= 0} {
        error "$path: the supply is $supply V"
    }
    return [dict create forced $forced output $output supply $supply]
}

# Both curves of one butterfly, with their common supply
proc snm::read_pair {forward_path backward_path} {
    set forward [read_curve $forward_path]
    set backward [read_curve $backward_path]
    set vdd [dict get $forward supply]
    if {abs([dict get $backward supply] - $vdd) > 1e-6} {
        error "$forward_path and $backward_path were swept at different supplies"
    }
    return [list [clip $forward $vdd] [clip $backward $vdd] $vdd]
}

# Interpolation and range

# Linear interpolation in a strictly increasing list, held flat beyond its ends
proc snm::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs $last]} {
        return [lindex $ys $last]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The part of a curve whose forced node lies between 0 and VDD, as {forced output}
# pairs, with both ends interpolated onto the rails
proc snm::clip {curve vdd} {
    set forced [dict get $curve forced]
    set output [dict get $curve output]
    if {[lindex $forced 0] > 1e-6 || [lindex $forced end] < $vdd - 1e-6} {
        error "the sweep from [lindex $forced 0] V to [lindex $forced end] V does not span 0 to $vdd V"
    }
    set points [list [list 0.0 [interpolate $forced $output 0.0]]]
    foreach x $forced y $output {
        if {$x > 1e-9 && $x < $vdd - 1e-9} {
            lappend points [list $x $y]
        }
    }
    lappend points [list $vdd [interpolate $forced $output $vdd]]
    return $points
}

# Crossing choice

# Picks the metastable point from {place direction} pairs, place being the distance
# from the diagonal: the unstable crossing nearest the diagonal, else any crossing
# nearest it, else the diagonal itself. Where tiny lobes sit around the centre (a
# read at -40 C) any of their crossings will do, because a lobe is the largest
# square anywhere on its side.
proc snm::central {crossings low high} {
    foreach wanted {unstable any} {
        set best {}
        foreach crossing $crossings {
            lassign $crossing u direction
            if {$wanted eq "unstable" && $direction ne "unstable"} {
                continue
            }
            if {$best eq "" || abs($u) < abs($best)} {
                set best $u
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    if {$low < 0 && $high > 0} {
        return 0.0
    }
    return [expr {($low + $high) / 2.0}]
}

# Signed lobe from the largest square of the right orientation and that of the
# wrong one on the same side: the first where it is open, else minus the second
proc snm::signed {open closed} {
    variable noise
    if {$open > $noise} {
        return $open
    }
    return [expr {-max($closed, 0.0)}]
}

# Rotated axes

# forward holds {V(Q) V(QB)} with Q forced, backward {V(QB) V(Q)} with QB forced,
# both clipped to the rails. In axes turned by 45 degrees, u = (x - y)/sqrt(2)
# and v = (x + y)/sqrt(2) with x = V(Q) and y = V(QB); the side of the largest
# square in a lobe is the largest gap in v between the curves over sqrt(2).
# Returns the lobe on the Q = 0 side, the lobe on the Q = 1 side and the SNM, in V.
proc snm::rotated {forward backward vdd} {
    variable noise
    set root [expr {sqrt(2.0)}]

    # curves in rotated axes
    set first_u {}
    set first_v {}
    foreach point $forward {
        lassign $point x y
        lappend first_u [expr {($x - $y) / $root}]
        lappend first_v [expr {($x + $y) / $root}]
    }
    set second_u {}
    set second_v {}
    foreach point [lreverse $backward] {
        lassign $point y x
        lappend second_u [expr {($x - $y) / $root}]
        lappend second_v [expr {($x + $y) / $root}]
    }
    foreach name {first second} {
        set us [set ${name}_u]
        for {set index 1} {$index < [llength $us]} {incr index} {
            if {[lindex $us $index] <= [lindex $us $index-1]} {
                error "the $name curve rises faster than the diagonal, so it is not single-valued in rotated axes"
            }
        }
    }

    # common range and its grid
    set low [expr {max([lindex $first_u 0], [lindex $second_u 0])}]
    set high [expr {min([lindex $first_u end], [lindex $second_u end])}]
    if {$low >= $high} {
        error "the two curves share no range in rotated axes"
    }
    set grid [list $low $high]
    foreach u [concat $first_u $second_u] {
        if {$u > $low && $u < $high} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]
    set gaps {}
    foreach u $grid {
        lappend gaps [expr {[interpolate $first_u $first_v $u] - [interpolate $second_u $second_v $u]}]
    }

    # crossings, ignoring the noise where the curves touch at the rails
    set crossings {}
    set last_index -1
    set last_sign 0
    for {set index 0} {$index < [llength $grid]} {incr index} {
        set u [lindex $grid $index]
        set gap [lindex $gaps $index]
        set sign [expr {$gap > $noise ? 1 : ($gap < -$noise ? -1 : 0)}]
        if {$sign == 0} {
            continue
        }
        if {$last_sign != 0 && $sign != $last_sign} {
            set u0 [lindex $grid $last_index]
            set gap0 [lindex $gaps $last_index]
            set place [expr {$u0 + ($u - $u0) * $gap0 / ($gap0 - $gap)}]
            lappend crossings [list $place [expr {$sign < 0 ? "unstable" : "stable"}]]
        }
        set last_index $index
        set last_sign $sign
    }
    set centre [central $crossings $low $high]

    # lobes on each side
    set lobes {}
    foreach side {q0 q1} sign {1 -1} {
        set open 0.0
        set closed 0.0
        foreach u $grid gap $gaps {
            if {($side eq "q0" && $u < $centre) || ($side eq "q1" && $u > $centre)} {
                set open [expr {max($open, $sign * $gap)}]
                set closed [expr {max($closed, -$sign * $gap)}]
            }
        }
        dict set lobes $side [expr {[signed $open $closed] / $root}]
    }
    set q0 [dict get $lobes q0]
    set q1 [dict get $lobes q1]
    return [dict create q0 $q0 q1 $q1 snm [expr {min($q0, $q1)}] centre $centre]
}

# Direct search

# Largest square with its lower left corner at (x, y) whose upper right corner stays
# on or below the other curve, given as xs to ys. along is 1 where that curve gives
# V(QB) from V(Q) and 0 where it gives V(Q) from V(QB).
proc snm::fit {xs ys along x y vdd} {
    set reach [expr {$vdd - ($along ? $x : $y)}]
    if {$reach <= 0} {
        return 0.0
    }
    if {[room $xs $ys $along $x $y 0.0] < 0} {
        return 0.0
    }
    if {[room $xs $ys $along $x $y $reach] >= 0} {
        return $reach
    }
    set lower 0.0
    set upper $reach
    for {set step 0} {$step < 26} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        if {[room $xs $ys $along $x $y $middle] >= 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return $lower
}

# How far the upper right corner of a square of side size lies inside the other curve
proc snm::room {xs ys along x y size} {
    if {$along} {
        return [expr {[interpolate $xs $ys [expr {$x + $size}]] - ($y + $size)}]
    }
    return [expr {[interpolate $xs $ys [expr {$y + $size}]] - ($x + $size)}]
}

# Same arguments and result as rotated, found by trying every lower left corner on
# a fine grid of both curves in the original axes, with no rotation
proc snm::square {forward backward vdd} {
    variable noise

    lassign [split_curves $forward $backward] q_forced qb_read qb_forced q_read
    set grid [search_grid $vdd $q_forced $qb_forced]

    # metastable point from G(F(x)) - x, which rises through it
    set crossings {}
    set last_sign 0
    set last_x 0.0
    set last_gap 0.0
    foreach x $grid {
        set y [interpolate $q_forced $qb_read $x]
        set gap [expr {[interpolate $qb_forced $q_read $y] - $x}]
        set sign [expr {$gap > $noise ? 1 : ($gap < -$noise ? -1 : 0)}]
        if {$sign == 0} {
            continue
        }
        if {$last_sign != 0 && $sign != $last_sign} {
            set place [expr {$last_x + ($x - $last_x) * $last_gap / ($last_gap - $gap)}]
            set across [expr {$place - [interpolate $q_forced $qb_read $place]}]
            lappend crossings [list $across [expr {$sign > 0 ? "unstable" : "stable"}]]
        }
        set last_sign $sign
        set last_x $x
        set last_gap $gap
    }
    set centre [central $crossings -$vdd $vdd]

    # squares from a corner on curve 2 fill the Q = 0 lobe and from curve 1 the
    # Q = 1 lobe; the other way round they measure a closed lobe
    set found [dict create]
    foreach start {second first} {
        dict for {side best} [largest_squares $start $centre $grid $q_forced $qb_read $qb_forced $q_read $vdd] {
            dict set found [list $start $side] $best
        }
    }

    set lobes {}
    foreach side {q0 q1} open {second first} closed {first second} {
        set open_size 0.0
        set closed_size 0.0
        if {[dict exists $found [list $open $side]]} {
            set open_size [lindex [dict get $found [list $open $side]] 0]
        }
        if {[dict exists $found [list $closed $side]]} {
            set closed_size [lindex [dict get $found [list $closed $side]] 0]
        }
        dict set lobes $side [signed $open_size $closed_size]
    }
    set q0 [dict get $lobes q0]
    set q1 [dict get $lobes q1]
    return [dict create q0 $q0 q1 $q1 snm [expr {min($q0, $q1)}] centre [expr {$centre / sqrt(2.0)}]]
}

# The two curves as lists: curve 1 gives V(QB) = F(V(Q)), curve 2 gives V(Q) = G(V(QB)).
# Returns {q_forced qb_read qb_forced q_read}.
proc snm::split_curves {forward backward} {
    set q_forced {}
    set qb_read {}
    foreach point $forward {
        lassign $point x y
        lappend q_forced $x
        lappend qb_read $y
    }
    set qb_forced {}
    set q_read {}
    foreach point $backward {
        lassign $point y x
        lappend qb_forced $y
        lappend q_read $x
    }
    return [list $q_forced $qb_read $qb_forced $q_read]
}

# Corner places of the direct search: the rail-to-rail steps and every forced point
proc snm::search_grid {vdd q_forced qb_forced} {
    variable steps
    set grid {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend grid [expr {$vdd * $index / double($steps)}]
    }
    return [lsort -real -unique [concat $grid $q_forced $qb_forced]]
}

# Largest square from a corner on one curve (start second or first, as in corner) on each side
# of the centre (x - y in V). Returns a dict side -> {size value}, side q0 or q1, with value the
# corner's place on the curve; a side that no grid place falls on is left out.
proc snm::largest_squares {start centre grid q_forced qb_read qb_forced q_read vdd} {
    variable steps
    set found [dict create]
    foreach value $grid {
        lassign [corner $start $value $q_forced $qb_read $qb_forced $q_read $vdd] size across
        set side [expr {$across < $centre ? "q0" : "q1"}]
        if {![dict exists $found $side] || $size > [lindex [dict get $found $side] 0]} {
            dict set found $side [list $size $value]
        }
    }

    # the best of each side again on a fine grid two coarse steps either side,
    # because a lobe closed by a clamped curve peaks at a kink between grid points
    set reach [expr {2.0 * $vdd / $steps}]
    dict for {side best} $found {
        lassign $best size middle
        for {set index -200} {$index <= 200} {incr index} {
            set value [expr {$middle + $reach * $index / 200.0}]
            if {$value < 0 || $value > $vdd} {
                continue
            }
            lassign [corner $start $value $q_forced $qb_read $qb_forced $q_read $vdd] trial across
            if {($across < $centre) == ($side eq "q0") && $trial > $size} {
                set size $trial
                set best [list $size $value]
            }
        }
        dict set found $side $best
    }
    return $found
}

# Largest square whose lower left corner sits on curve 2 at V(QB) = value (start
# second) or on curve 1 at V(Q) = value (start first); returns {size x-y of the corner}
proc snm::corner {start value q_forced qb_read qb_forced q_read vdd} {
    if {$start eq "second"} {
        set x [interpolate $qb_forced $q_read $value]
        return [list [fit $q_forced $qb_read 1 $x $value $vdd] [expr {$x - $value}]]
    }
    set y [interpolate $q_forced $qb_read $value]
    return [list [fit $qb_forced $q_read 0 $value $y $vdd] [expr {$value - $y}]]
}

# Butterfly run folder

# The butterfly bench writes hold_fq.txt, hold_fqb.txt, read_fq.txt and
# read_fqb.txt into its run folder (fq: Q forced, fqb: QB forced)
proc snm::butterfly {folder {method rotated}} {
    set figures {}
    foreach mode {hold read} {
        lassign [read_pair [file join $folder ${mode}_fq.txt] [file join $folder ${mode}_fqb.txt]] forward backward vdd
        dict set figures $mode [$method $forward $backward $vdd]
    }
    return $figures
}

# Command line

proc snm::usage {} {
    return "usage: snm.tcl butterfly \[--square\] FOLDER | snm.tcl curves \[--square\] FORWARD BACKWARD"
}

proc snm::main {arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    set method rotated
    if {[lindex $rest 0] eq "--square"} {
        set method square
        set rest [lrange $rest 1 end]
    }
    switch -- $command {
        butterfly {
            if {[llength $rest] != 1} {
                error [usage]
            }
            set figures [butterfly [lindex $rest 0] $method]
            foreach mode {hold read} {
                puts [format "%s_snm_mv = %.3f" $mode [expr {1000 * [dict get $figures $mode snm]}]]
            }
        }
        curves {
            if {[llength $rest] != 2} {
                error [usage]
            }
            lassign [read_pair {*}$rest] forward backward vdd
            set result [$method $forward $backward $vdd]
            foreach name {q0 q1} {
                puts [format "lobe_%s_mv = %.3f" $name [expr {1000 * [dict get $result $name]}]]
            }
            puts [format "snm_mv = %.3f" [expr {1000 * [dict get $result snm]}]]
        }
        default {
            error [usage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {snm::main $argv} message]} {
        puts stderr "snm: $message"
        exit 1
    }
}
