#!/usr/bin/env tclsh
# Cell ratio and pull-up ratio of bitcell_dvt from hand equations on the measured device constants
#
#   tclsh cells/bitcell_dvt/sizing.tcl ?--write? ?--constants FILE? ?--params FILE? ?--limits FILE?

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable grid 0.005
    variable floor_width 0.42
    variable floor_length 0.15

    # Margins over the limits, in V. Against ngspice butterflies of the schematic half cell
    # (all corners, supplies and temperatures, pull-down 0.42 to 0.84 um) the hand read SNM
    # came out 37 mV low to 18 mV high, and the write trip 0 to 12 mV high at L = 0.15 um and
    # within 3 mV at 0.5 to 0.7 um, so the margins hold the model error with room for wiring.
    # Only one point of those runs is kept: tests/test_sizing_spice.tcl holds the hand read SNM
    # to the spread below against the butterfly bench at sf, 1.4 V, 125 C, where it measured
    # 182 mV from the hand equations against 197 mV in ngspice (15 mV low) at a 0.65 um pull-down.
    variable read_error_low -0.037
    variable read_error_high 0.018
    variable read_margin 0.040
    variable stretch_margin 0.020
    variable write_margin 0.050
    variable fault_margin 0.050

    # Every DC bench refuses a state whose Q and QB are less than least_split VDD apart (design
    # review R3). With the word line high the stored 0 sits at the read-disturb level, so the
    # pull-down keeps that split with split_margin VDD to spare at every read point. The hand
    # split came out 0.005 to 0.01 VDD below ngspice at 0.5 to 0.7 um.
    variable least_split 0.80
    variable split_margin 0.02

    # Area: the rule stack of the cell, and the drawn budget of the design review of the plan (R11),
    # 2.4 um across by 3.0 um along at a 0.84 um pull-down, every 0.1 um of pull-down adding 0.24 um2
    variable rule_across 1.84
    variable rule_along 1.96
    variable drawn_across 2.40
    variable drawn_along 2.16

    variable constants
    variable points 100

    # Drain bias of the threshold measurement, V
    variable linear_bias 0.05
}

# ---- inputs

proc sizing::slurp {file} {
    if {![file readable $file]} {
        error "cannot read $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Reads a Tcl file of plain set commands in a safe interpreter and returns one of its arrays
proc sizing::read_array {file name} {
    set text [slurp $file]
    set probe [interp create -safe]
    set code [catch {
        $probe eval $text
        $probe eval [list array get $name]
    } result]
    interp delete $probe
    if {$code} {
        error "$file: $result"
    }
    if {[llength $result] == 0} {
        error "$file sets no $name array"
    }
    return $result
}

proc sizing::load_constants {file} {
    variable constants
    array unset constants
    array set constants [read_array $file constants]
    foreach key {corners temps devices} {
        if {![info exists constants($key)]} {
            error "$file: no constants($key)"
        }
    }
    foreach device $constants(devices) {
        lassign $device model width length
        foreach corner $constants(corners) {
            foreach celsius $constants(temps) {
                set key $model,$width,$length,$corner,$celsius
                if {![info exists constants($key)]} {
                    error "$file: no constants($key)"
                }
                set row $constants($key)
                if {[llength $row] % 2} {
                    error "$file: constants($key) is not a list of names and values"
                }
                foreach name {vt body dibl pc ec pv m} {
                    if {![dict exists $row $name] || ![string is double -strict [dict get $row $name]]} {
                        error "$file: constants($key) has no number for $name"
                    }
                }
                if {[dict get $row pc] <= 0 || [dict get $row ec] <= 0 || [dict get $row pv] <= 0 || [dict get $row m] <= 0} {
                    error "$file: constants($key) holds a value that is not positive"
                }
            }
        }
    }
    foreach model [lsort -unique [lmap device $constants(devices) {lindex $device 0}]] {
        if {![info exists constants($model,sigma_vt)]} {
            error "$file: no constants($model,sigma_vt)"
        }
        if {[catch {sigma_vt $model 0.42 0.15} sigma] || $sigma <= 0} {
            error "$file: constants($model,sigma_vt) does not evaluate: $sigma"
        }
    }
}

# Threshold sigma of the kit's mismatch term, stored as an expression in $w and $l
proc sizing::sigma_vt {model w l} {
    variable constants
    set expression $constants($model,sigma_vt)
    if {![regexp {^[-0-9.eE+*/() $wlsqrt]+$} $expression]} {
        error "sigma_vt of $model is not a plain expression: $expression"
    }
    return [expr $expression]
}

# Minimal reader for the limits files: [[table]] arrays, key = number, string, array or inline table
proc sizing::read_limits {file} {
    set text [slurp $file]
    set result [dict create]
    set table {}
    set section ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$section ne ""} {
                dict lappend result $section $table
            }
            set section $name
            set table [dict create]
        } elseif {[regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            set parsed [toml_value $value position]
            if {[string trim [string range $value $position end]] ne ""} {
                error "$file:$number: cannot read '$line'"
            }
            if {$section eq ""} {
                dict set result $key $parsed
            } else {
                dict set table $key $parsed
            }
        } else {
            error "$file:$number: cannot read '$line'"
        }
    }
    if {$section ne ""} {
        dict lappend result $section $table
    }
    if {![dict exists $result corner] || ![dict exists $result spec]} {
        error "$file has no corner or no spec table"
    }
    return $result
}

proc sizing::strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 $i-1]
        }
    }
    return $line
}

# Parses one value from the start of text; sets the caller's variable to the index after it
proc sizing::toml_value {text positionVar {start 0}} {
    upvar 1 $positionVar position
    set i $start
    while {[string is space [string index $text $i]] && $i < [string length $text]} {
        incr i
    }
    set char [string index $text $i]
    if {$char eq "\""} {
        set end [string first "\"" $text $i+1]
        if {$end < 0} {
            error "unterminated string in '$text'"
        }
        set position [expr {$end + 1}]
        return [string range $text $i+1 $end-1]
    }
    if {$char eq "\[" || $char eq "\{"} {
        set close [expr {$char eq "\[" ? "\]" : "\}"}]
        set items {}
        incr i
        while 1 {
            while {[string is space [string index $text $i]] && $i < [string length $text]} {
                incr i
            }
            if {[string index $text $i] eq $close} {
                set position [expr {$i + 1}]
                return $items
            }
            if {$char eq "\{"} {
                if {![regexp {^\s*(\w+)\s*=} [string range $text $i end] match key]} {
                    error "cannot read the inline table in '$text'"
                }
                incr i [string length $match]
                lappend items $key
            }
            lappend items [toml_value $text i $i]
            while {[string is space [string index $text $i]] && $i < [string length $text]} {
                incr i
            }
            if {[string index $text $i] eq ","} {
                incr i
            } elseif {[string index $text $i] ne $close} {
                error "cannot read '$text'"
            }
        }
    }
    if {[regexp {^(?:[-+]?[0-9][0-9_.eE+-]*|true|false)} [string range $text $i end] word]} {
        set position [expr {$i + [string length $word]}]
        set word [string map {_ ""} $word]
        if {$word ni {true false} && ![string is double -strict $word]} {
            error "'$word' is not a number"
        }
        return $word
    }
    error "cannot read a value in '$text'"
}

# One row of the limits: its bound, and the points (corner supply temperature) where it holds
proc sizing::spec_points {limits row_name} {
    foreach row [dict get $limits spec] {
        if {[dict exists $row name] && [dict get $row name] eq $row_name} {
            set spec $row
        }
    }
    if {![info exists spec]} {
        error "the limits have no row $row_name"
    }
    set points {}
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of the limits has no $key"
            }
        }
        if {[dict exists $spec corners] && [dict get $corner name] ni [dict get $spec corners]} {
            continue
        }
        set process [dict get $corner process]
        set supplies [list [dict get $corner vdd]]
        set temps [list [dict get $corner temp]]
        if {[dict exists $spec at vdd]} {
            set supplies [dict get $spec at vdd]
        }
        if {[dict exists $spec at temp]} {
            set temps [dict get $spec at temp]
        }
        foreach supply $supplies {
            foreach celsius $temps {
                lappend points [list $process $supply $celsius]
            }
        }
    }
    foreach bound {min max} {
        if {[dict exists $spec $bound]} {
            return [list $bound [dict get $spec $bound] $points]
        }
    }
    return [list "" "" $points]
}

# The bound of a row, which must be of the kind given
proc sizing::spec_bound {limits row_name bound} {
    lassign [spec_points $limits $row_name] kind value
    if {$kind ne $bound || ![string is double -strict $value]} {
        error "row $row_name of the limits has no $bound"
    }
    return $value
}

# ---- sizes and area

proc sizing::check_size {value floor what} {
    variable grid
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    if {$value < $floor - 1e-9} {
        error "$what $value um is below $floor um, which the models do not cover"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$what $value um is off the $grid um grid"
    }
    return [format %.3f $value]
}

proc sizing::check_width {value} {
    variable floor_width
    return [check_size $value $floor_width width]
}

proc sizing::check_length {value} {
    variable floor_length
    return [check_size $value $floor_length length]
}

proc sizing::area_rules {pd_w} {
    variable rule_across
    variable rule_along
    return [expr {$rule_across * ($rule_along + [check_width $pd_w])}]
}

proc sizing::area {pd_w} {
    variable drawn_across
    variable drawn_along
    return [expr {$drawn_across * ($drawn_along + [check_width $pd_w])}]
}

# Widest pull-down on the grid whose area stays inside the limit
proc sizing::widest {limit} {
    variable floor_width
    set widest ""
    foreach w [grid_range $floor_width 3.0] {
        if {[area $w] <= $limit} {
            set widest $w
        }
    }
    if {$widest eq ""} {
        error "no pull-down fits $limit um2"
    }
    return $widest
}

proc sizing::check_area {pd_w limit} {
    set area [area $pd_w]
    if {$area > $limit} {
        error [format "a %s um pull-down gives %.3f um2, over the %s um2 limit" $pd_w $area $limit]
    }
    return $area
}

# ---- device model

# Constants of a model at one size, interpolated along whichever of W and L the table steps
proc sizing::device {model w l corner celsius} {
    variable constants
    set rows {}
    foreach device $constants(devices) {
        lassign $device name width length
        if {$name eq $model} {
            lappend rows [list $width $length]
        }
    }
    if {[llength $rows] == 0} {
        error "no constants for $model"
    }
    foreach {axis value other_axis other} [list 0 $w 1 $l 1 $l 0 $w] {
        set line {}
        foreach row $rows {
            if {abs([lindex $row $other_axis] - $other) < 1e-9} {
                lappend line $row
            }
        }
        set line [lsort -real -index $axis $line]
        for {set i 0} {$i < [llength $line]} {incr i} {
            set low [lindex $line $i]
            set high [lindex $line [expr {min($i + 1, [llength $line] - 1)}]]
            set a [lindex $low $axis]
            set b [lindex $high $axis]
            if {abs($value - $a) < 1e-9} {
                return [constants_at $model {*}$low $corner $celsius]
            }
            if {$value > $a && $value < $b} {
                set share [expr {($value - $a) / ($b - $a)}]
                set first [constants_at $model {*}$low $corner $celsius]
                set second [constants_at $model {*}$high $corner $celsius]
                set mixed {}
                foreach {name x} $first {
                    lappend mixed $name [expr {$x + $share * ([dict get $second $name] - $x)}]
                }
                return $mixed
            }
        }
    }
    error "$model at W $w, L $l um is outside the measured sizes"
}

proc sizing::constants_at {model w l corner celsius} {
    variable constants
    set key $model,$w,$l,$corner,$celsius
    if {![info exists constants($key)]} {
        error "no constants for $key"
    }
    set row {}
    foreach name {vt body dibl pc ec pv m} {
        lappend row $name [dict get $constants($key) $name]
    }
    return $row
}

# A device as the current function wants it: {vt body dibl pc*W/L ec pv m}, the threshold
# taken back to zero drain bias
proc sizing::sized {model w l corner celsius {shift 0.0}} {
    variable linear_bias
    set row [device $model $w $l $corner $celsius]
    dict with row {
        return [list [expr {$vt + $shift - $dibl * $linear_bias}] $body $dibl [expr {$pc * $w / $l}] $ec $pv $m]
    }
}

# Drain current (A) for vds >= 0: velocity-saturated square law on a drive that turns
# exponential below threshold, with the Sakurai-Newton linear region, the threshold raised
# by the body bias and lowered by the drain bias
proc sizing::current {device vgs vds vsb} {
    lassign $device vt body dibl pc ec pv m
    set drive [expr {$vgs - $vt - $body * $vsb + $dibl * $vds}]
    if {$drive > 30.0 * $m} {
        set effective $drive
    } else {
        set effective [expr {$m * log(1.0 + exp($drive / $m))}]
    }
    set saturated [expr {$pc * $effective * $effective / (1.0 + $effective / $ec)}]
    set vdsat [expr {$pv * $effective * $ec / ($effective + $ec)}]
    if {$vds >= $vdsat} {
        return $saturated
    }
    set x [expr {$vds / $vdsat}]
    return [expr {$saturated * (2.0 - $x) * $x}]
}

# ---- half cell

# Current into a storage node at vout from the pull-up and the access, less the pull-down
proc sizing::node_current {half vin vout vwl vbl vdd} {
    lassign $half pd pu ax
    set into [current $pu [expr {$vdd - $vin}] [expr {$vdd - $vout}] 0.0]
    if {$vbl >= $vout} {
        set into [expr {$into + [current $ax [expr {$vwl - $vout}] [expr {$vbl - $vout}] $vout]}]
    } else {
        set into [expr {$into - [current $ax [expr {$vwl - $vbl}] [expr {$vout - $vbl}] $vbl]}]
    }
    return [expr {$into - [current $pd $vin $vout 0.0]}]
}

# Output of the half cell for an input, by bisection (the node current falls as vout rises)
proc sizing::output {half vin vwl vbl vdd} {
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 22} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[node_current $half $vin $middle $vwl $vbl $vdd] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc sizing::transfer {half vwl vbl vdd} {
    variable points
    set curve {}
    for {set i 0} {$i <= $points} {incr i} {
        set vin [expr {$vdd * $i / double($points)}]
        lappend curve $vin [output $half $vin $vwl $vbl $vdd]
    }
    return $curve
}

# ---- noise margin

# Lobes of the butterfly, signed, in V: curve A is Q = f(QB) read as (QB, Q), curve B is
# QB = g(Q) read as (g, Q). In axes turned by 45 degrees both are single valued, and the
# diagonal between them, over root 2, is the side of the largest square.
proc sizing::lobes {curve_a curve_b} {
    set root2 [expr {sqrt(2.0)}]
    set a {}
    foreach {x y} $curve_a {
        lappend a [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    set b {}
    foreach {y x} $curve_b {
        lappend b [list [expr {($x - $y) / $root2}] [expr {($x + $y) / $root2}]]
    }
    set a [lsort -real -index 0 $a]
    set b [lsort -real -index 0 $b]
    set from [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set to [expr {min([lindex $a end 0], [lindex $b end 0])}]
    set us {}
    foreach point [concat $a $b] {
        set u [lindex $point 0]
        if {$u >= $from && $u <= $to} {
            lappend us $u
        }
    }
    set us [lsort -real -unique $us]
    set difference {}
    foreach u $us {
        lappend difference [list $u [expr {[interpolate $a $u] - [interpolate $b $u]}]]
    }

    # Central crossing: the middle sign change between points more than 0.1 mV apart, because
    # the curves lie on each other near the stable points and cross there many times. With
    # no sign change a lobe has closed, and the closest approach stands for the crossing.
    set crossings {}
    set previous {}
    foreach point $difference {
        lassign $point u d
        if {abs($d) < 1e-4} {
            continue
        }
        if {$previous ne "" && ([lindex $previous 1] < 0) != ($d < 0)} {
            lassign $previous u0 d0
            lappend crossings [expr {$u0 + ($u - $u0) * $d0 / ($d0 - $d)}]
        }
        set previous $point
    }
    if {[llength $crossings]} {
        set centre [lindex $crossings [expr {[llength $crossings] / 2}]]
    } else {
        set centre [lindex [lsort -real -index 1 [lmap point $difference {list [lindex $point 0] [expr {abs([lindex $point 1])}]}]] 0 0]
    }
    set left {}
    set right {}
    foreach point $difference {
        lassign $point u d
        if {$u < $centre} {
            lappend left $d
        } elseif {$u > $centre} {
            lappend right [expr {-$d}]
        }
    }
    set left [expr {[llength $left] ? [tcl::mathfunc::max {*}$left] : 0.0}]
    set right [expr {[llength $right] ? [tcl::mathfunc::max {*}$right] : 0.0}]
    return [list [expr {$left / $root2}] [expr {$right / $root2}]]
}

proc sizing::interpolate {curve u} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    if {$u1 == $u0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# ---- the cell

# Devices of both halves at one corner; shifts is a dict of threshold shifts by device name
# (pd1 pu1 ax1 pd2 pu2 ax2)
proc sizing::cell {sizes corner celsius {shifts {}}} {
    dict with sizes {}
    set halves {}
    foreach side {1 2} {
        set half {}
        foreach {name model w l} [list pd $pd_model $pd_w $pd_l pu $pu_model $pu_w $pu_l ax $ax_model $ax_w $ax_l] {
            set shift [expr {[dict exists $shifts $name$side] ? [dict get $shifts $name$side] : 0.0}]
            lappend half [sized $model $w $l $corner $celsius $shift]
        }
        lappend halves $half
    }
    return $halves
}

# Q level of a read: QB high, word line and bitline at VDD, pull-down holding 0
proc sizing::read_disturb {sizes corner vdd celsius} {
    set half [lindex [cell $sizes $corner $celsius] 0]
    return [output $half $vdd $vdd $vdd $vdd]
}

proc sizing::read_current {sizes corner vdd celsius} {
    set half [lindex [cell $sizes $corner $celsius] 0]
    set q [output $half $vdd $vdd $vdd $vdd]
    return [current [lindex $half 2] [expr {$vdd - $q}] [expr {$vdd - $q}] $q]
}

proc sizing::read_lobes {sizes corner vdd celsius {shifts {}}} {
    lassign [cell $sizes $corner $celsius $shifts] half1 half2
    set curve_a [transfer $half1 $vdd $vdd $vdd]
    if {$half1 eq $half2} {
        set curve_b $curve_a
    } else {
        set curve_b [transfer $half2 $vdd $vdd $vdd]
    }
    return [lobes $curve_a $curve_b]
}

proc sizing::read_snm {sizes corner vdd celsius} {
    return [tcl::mathfunc::min {*}[read_lobes $sizes $corner $vdd $celsius]]
}

# Lobe spread from the threshold mismatch of all six devices, each moved by its own Pelgrom
# sigma. Returns {nominal sigma}: the nominal read SNM and the sigma of one lobe.
proc sizing::read_spread {sizes corner vdd celsius} {
    set nominal [read_lobes $sizes $corner $vdd $celsius]
    set sums {0.0 0.0}
    foreach side {1 2} {
        foreach {name model w l} [list pd [dict get $sizes pd_model] [dict get $sizes pd_w] [dict get $sizes pd_l] \
                pu [dict get $sizes pu_model] [dict get $sizes pu_w] [dict get $sizes pu_l] \
                ax [dict get $sizes ax_model] [dict get $sizes ax_w] [dict get $sizes ax_l]] {
            set sigma [sigma_vt $model $w $l]
            set moved [read_lobes $sizes $corner $vdd $celsius [list $name$side $sigma]]
            set sums [lmap sum $sums before $nominal after $moved {expr {$sum + ($after - $before) ** 2}}]
        }
    }
    set sigma [tcl::mathfunc::max {*}[lmap sum $sums {expr {sqrt($sum)}}]]
    return [list [tcl::mathfunc::min {*}$nominal] $sigma]
}

# Write trip: the highest BL level at which no state with Q above QB is left. For each Q the
# BL level that holds it against the pull-up is found, with QB from the other half (BLB at
# VDD); the trip is the least of these over Q from the crossing Q = QB up to VDD.
proc sizing::write_trip {sizes corner vdd celsius} {
    variable points
    lassign [cell $sizes $corner $celsius] half1 half2
    lassign $half1 pd pu ax
    set trip $vdd
    for {set i 0} {$i <= 2 * $points} {incr i} {
        set q [expr {$vdd * $i / (2.0 * $points)}]
        set qb [output $half2 $q $vdd $vdd $vdd]
        if {$qb > $q} {
            continue
        }
        set latch [expr {[current $pu [expr {$vdd - $qb}] [expr {$vdd - $q}] 0.0] - [current $pd $qb $q 0.0]}]
        if {$latch <= 0} {
            # only a bitline above Q could hold this level, so it sets no trip
            continue
        }
        if {$latch - [current $ax $vdd $q 0.0] >= 0} {
            set trip 0.0
            break
        }
        set low 0.0
        set high $q
        for {set step 0} {$step < 22} {incr step} {
            set bl [expr {0.5 * ($low + $high)}]
            if {$latch - [current $ax [expr {$vdd - $bl}] [expr {$q - $bl}] $bl] >= 0} {
                set high $bl
            } else {
                set low $bl
            }
        }
        set trip [expr {min($trip, 0.5 * ($low + $high))}]
    }
    return $trip
}

# ---- choices

# The point of least value; rows are {label value}
proc sizing::worst {rows} {
    if {[llength $rows] == 0} {
        error "no figures to pick the worst from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {![string is double -strict [lindex $row 1]]} {
            error "figure [lindex $row 1] of [lindex $row 0] is not a number"
        }
        if {[lindex $row 1] < [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# Least candidate for which the command, given the candidate, returns true. The command is
# taken to turn true once and stay true as the candidate grows, so the search halves.
proc sizing::least {candidates command} {
    set candidates [lsort -real -unique $candidates]
    if {[llength $candidates] == 0} {
        error "no candidates"
    }
    set low 0
    set high [expr {[llength $candidates] - 1}]
    if {![{*}$command [lindex $candidates $high]]} {
        return ""
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command [lindex $candidates $middle]]} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return [lindex $candidates $low]
}

proc sizing::grid_range {from to} {
    variable grid
    set values {}
    for {set i [expr {round($from / $grid)}]} {$i * $grid <= $to + 1e-9} {incr i} {
        lappend values [format %.3f [expr {$i * $grid}]]
    }
    return $values
}

proc sizing::read_worst {sizes points} {
    set rows {}
    foreach point $points {
        lassign $point corner vdd celsius
        lappend rows [list $point [read_snm $sizes $corner $vdd $celsius]]
    }
    return [worst $rows]
}

proc sizing::write_worst {sizes points} {
    set rows {}
    foreach point $points {
        lassign $point corner vdd celsius
        lappend rows [list $point [write_trip $sizes $corner $vdd $celsius]]
    }
    return [worst $rows]
}

proc sizing::meets_read {sizes read_points read_limit stretch_point pd_w} {
    variable read_margin
    variable stretch_margin
    dict set sizes pd_w $pd_w
    if {[lindex [read_worst $sizes $read_points] 1] < $read_limit + $read_margin} {
        return 0
    }
    lassign $stretch_point corner vdd celsius
    lassign [read_spread $sizes $corner $vdd $celsius] nominal sigma
    return [expr {$nominal - 4.0 * $sigma >= $stretch_margin}]
}

# Least split of Q and QB over the read points with the word line and bitlines high, as a fraction of VDD
proc sizing::split_worst {sizes points} {
    set rows {}
    foreach point $points {
        lassign $point corner vdd celsius
        lappend rows [list $point [expr {1.0 - [read_disturb $sizes $corner $vdd $celsius] / $vdd}]]
    }
    return [worst $rows]
}

proc sizing::meets_split {sizes points pd_w} {
    variable least_split
    variable split_margin
    dict set sizes pd_w $pd_w
    return [expr {[lindex [split_worst $sizes $points] 1] >= $least_split + $split_margin}]
}

proc sizing::meets_all {sizes read_points read_limit stretch_point pd_w} {
    return [expr {[meets_read $sizes $read_points $read_limit $stretch_point $pd_w] && [meets_split $sizes $read_points $pd_w]}]
}

proc sizing::fails_write {sizes point limit ax_l} {
    variable fault_margin
    dict set sizes ax_l $ax_l
    return [expr {[write_trip $sizes {*}$point] <= $limit - $fault_margin}]
}

# Replaces the six size lines of a parameter file and keeps every other line
proc sizing::write_params {file sizes} {
    set lines [split [slurp $file] \n]
    foreach name {pd_w pd_l pu_w pu_l ax_w ax_l} {
        set found 0
        set value [dict get $sizes $name]
        if {[string match *_w $name]} {
            check_width $value
        } else {
            check_length $value
        }
        set lines [lmap line $lines {
            if {[regexp "^set param\\($name\\)\\s" $line]} {
                incr found
                set line "set param($name) [format %g $value]"
            }
            set line
        }]
        if {$found != 1} {
            error "$file has $found lines setting param($name), expected one"
        }
    }
    set handle [open $file w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# ---- report

proc sizing::mv {value} {
    return [format %.0f [expr {1000.0 * $value}]]
}

proc sizing::where {point} {
    lassign $point corner vdd celsius
    return "$corner, $vdd V, $celsius C"
}

proc sizing::main {argv} {
    variable root
    variable read_margin
    variable stretch_margin
    variable write_margin
    variable fault_margin
    variable least_split
    variable split_margin
    variable floor_width
    variable floor_length
    variable constants

    set write 0
    set constants_file [file join $root tests cases device_constants.tcl]
    set params_file [file join $root cells bitcell_dvt params.tcl]
    set limits_file [file join $root signoff bitcell.limits.toml]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            --write {set write 1}
            --constants {set argv [lassign $argv constants_file]}
            --params {set argv [lassign $argv params_file]}
            --limits {set argv [lassign $argv limits_file]}
            default {error "unknown option $option"}
        }
    }

    load_constants $constants_file
    array set param [read_array $params_file param]
    set limits [read_limits $limits_file]
    set read_limit [expr {[spec_bound $limits read_snm min] / 1000.0}]
    set write_limit [expr {[spec_bound $limits write_trip min] / 1000.0}]
    set area_limit [spec_bound $limits area max]
    set read_points [lindex [spec_points $limits read_snm] 2]
    set write_points [lindex [spec_points $limits write_trip] 2]
    set stretch_points [lindex [spec_points $limits read_snm_mc_mean] 2]
    set stretch_point [lindex $stretch_points 0]

    # Access and pull-up sit at the floor of the models, so the ratios are set by the pull-down
    set sizes [dict create pd_model $param(pd_model) pu_model $param(pu_model) ax_model $param(ax_model) \
        pd_l $floor_length pu_w $floor_width pu_l $floor_length ax_w $floor_width ax_l $floor_length pd_w $floor_width]
    set largest [widest $area_limit]
    set pd_w [least [grid_range $floor_width $largest] [list sizing::meets_all $sizes $read_points $read_limit $stretch_point]]
    if {$pd_w eq ""} {
        error "no pull-down up to $largest um meets the read SNM and the state split with their margins inside the area"
    }
    dict set sizes pd_w $pd_w
    set cr [expr {($pd_w / $floor_length) / ($floor_width / $floor_length)}]
    set pr [expr {([dict get $sizes pu_w] / [dict get $sizes pu_l]) / ([dict get $sizes ax_w] / [dict get $sizes ax_l])}]

    lassign [read_worst $sizes $read_points] read_at read_value
    set disturb [read_disturb $sizes {*}$read_at]
    lassign [split_worst $sizes $read_points] split_at split_value
    set read_only [least [grid_range $floor_width $largest] [list sizing::meets_read $sizes $read_points $read_limit $stretch_point]]
    lassign [read_spread $sizes {*}$stretch_point] nominal sigma
    lassign [write_worst $sizes $write_points] write_at write_value
    if {$write_value < $write_limit + $write_margin} {
        error "the write trip is [mv $write_value] mV at [where $write_at], below [mv $write_limit] mV plus the margin, at the narrowest pull-up"
    }
    set pull_ups {}
    foreach w {0.55 0.64 0.84} {
        set wider $sizes
        dict set wider pu_w $w
        if {[lindex [write_worst $wider $write_points] 1] >= $write_limit + $write_margin} {
            lappend pull_ups $w
        }
    }

    # Depth of the planted faults
    set cut $sizes
    dict set cut pd_w $floor_width
    lassign [read_worst $cut $read_points] cut_at cut_value
    set fault_point [lindex [worst [lmap point $write_points {list $point [write_trip $sizes {*}$point]}]] 0]
    set lengths [grid_range $floor_length 1.0]
    set raised [least $lengths [list sizing::fails_write $sizes $fault_point $write_limit]]
    if {$raised ne ""} {
        set raised_sizes $sizes
        dict set raised_sizes ax_l $raised
        set raised_trip [write_trip $raised_sizes {*}$fault_point]
    }
    lassign [lindex [spec_points $limits read_current] 2 0] current_corner current_vdd current_temp
    set iread [read_current $sizes $current_corner $current_vdd $current_temp]

    set needed_read [mv [expr {$read_limit + $read_margin}]]
    set needed_write [mv [expr {$write_limit + $write_margin}]]
    puts "constants: [file tail $constants_file] ($constants(source))"
    puts ""
    puts [format "%-10s %-14s %7s %7s" device model W L]
    foreach name {pd pu ax} role {pull-down pull-up access} {
        puts [format "%-10s %-14s %7.3f %7.3f" $role $param(${name}_model) [dict get $sizes ${name}_w] [dict get $sizes ${name}_l]]
    }
    puts ""
    puts [format "cell ratio %.2f, pull-up ratio %.2f" $cr $pr]
    puts "margins: read SNM [mv $read_margin] mV, read SNM mean - 4 sigma [mv $stretch_margin] mV, write trip [mv $write_margin] mV, state split [format %.2f $split_margin] VDD"
    puts "least pull-down for the read SNM alone: $read_only um; the state split of the benches sets $pd_w um"
    puts ""
    puts [format "%-32s %9s %7s  %s" figure predicted needed at]
    puts [format "%-32s %9s %7s  %s" "read SNM (mV), worst" [mv $read_value] $needed_read [where $read_at]]
    puts [format "%-32s %9s %7s  %s" "read-disturb voltage (mV)" [mv $disturb] "" [where $read_at]]
    puts [format "%-32s %9.3f %7.2f  %s" "state split with WL high (VDD)" $split_value [expr {$least_split + $split_margin}] [where $split_at]]
    puts [format "%-32s %9s %7s  %s" "read SNM (mV), nominal" [mv $nominal] "" [where $stretch_point]]
    puts [format "%-32s %9s %7s  %s" "read SNM lobe sigma (mV)" [mv $sigma] "" [where $stretch_point]]
    puts [format "%-32s %9s %7s  %s" "read SNM mean - 4 sigma (mV)" [mv [expr {$nominal - 4 * $sigma}]] [mv $stretch_margin] [where $stretch_point]]
    puts [format "%-32s %9s %7s  %s" "write trip (mV), worst" [mv $write_value] $needed_write [where $write_at]]
    puts [format "%-32s %9.1f %7s  %s" "read current (uA)" [expr {$iread * 1e6}] "" [where [list $current_corner $current_vdd $current_temp]]]
    puts [format "%-32s %9.2f %7s" "area, rule stack (um2)" [area_rules $pd_w] ""]
    puts [format "%-32s %9.2f %7s" "area, drawn estimate (um2)" [area $pd_w] $area_limit]
    puts ""
    puts "widest pull-down inside the area: $largest um"
    puts "wider pull-ups that keep the write trip over $needed_write mV: [expr {[llength $pull_ups] ? $pull_ups : "none"}]"
    puts ""
    puts "fault depth"
    puts "  pull-down cut to $floor_width um: read SNM worst [mv $cut_value] mV at [where $cut_at] (limit [mv $read_limit] mV)"
    if {$raised eq ""} {
        puts "  access length: no length up to 1.0 um brings the write trip [mv $fault_margin] mV below [mv $write_limit] mV at [where $fault_point]"
    } else {
        puts "  access length raised to $raised um: write trip [mv $raised_trip] mV at [where $fault_point] (limit [mv $write_limit] mV, margin [mv $fault_margin] mV)"
    }

    if {$write} {
        write_params $params_file $sizes
        puts ""
        puts "wrote the six sizes into $params_file"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
