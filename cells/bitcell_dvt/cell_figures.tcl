#!/usr/bin/env tclsh
# Figures of the write_trip, ncurve and read_current benches from the tables they write

namespace eval figures {
    # Currents below this are solver noise, in A
    variable current_noise 1e-10
    # Least split of Q and QB at the first point, as a fraction of VDD
    variable least_split 0.8
    # Write trip given for a state that is not held, in V (prints as -1 mV)
    variable unheld -1e-3
}

# Tables

# A table is what ngspice's wrdata writes with wr_singlescale and wr_vecnames: a
# header of the scale and the vector names, then one row of numbers per point.
# names are the vectors expected after the scale, whose own name is not checked.
# Returns a dict of columns by vector name.
proc figures::read_table {path names {least_rows 1}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "table $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set width [expr {[llength $names] + 1}]
    set header {}
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {$header eq ""} {
            if {[llength $words] != $width || [regexp $number [lindex $words 0]]} {
                error "$path: line $line_number is not a header of the scale and [join $names {, }]"
            }
            foreach word [lrange $words 1 end] name $names {
                if {[string tolower $word] ne [string tolower $name]} {
                    error "$path: line $line_number names $word where $name was expected"
                }
            }
            set header $words
            continue
        }
        if {[llength $words] != $width} {
            error "$path: line $line_number does not hold $width numbers"
        }
        foreach word $words {
            if {![regexp $number $word] || abs($word) > 1e6} {
                error "$path: line $line_number has '$word', which is not a finite number"
            }
        }
        foreach word [lrange $words 1 end] name $names {
            dict lappend columns $name $word
        }
        incr rows
    }
    if {$rows < $least_rows} {
        error "$path holds $rows points, fewer than $least_rows"
    }
    return $columns
}

# The one supply of a table, which must not move and must be above 0
proc figures::supply {path column} {
    set vdd [lindex $column 0]
    foreach value $column {
        if {abs($value - $vdd) > 1e-6} {
            error "$path: the supply moves during the run ($vdd V and $value V)"
        }
    }
    if {$vdd <= 0} {
        error "$path: the supply is $vdd V"
    }
    return $vdd
}

# Write trip

# One stored state written by sweeping one bitline down. side is a for Q high
# (BL swept) or b for QB high (BLB swept). Returns the bitline level of the flip
# in V, 0 when the sweep never flips the cell, or unheld when the first point
# does not hold the asked state with Q and QB more than least_split VDD apart.
proc figures::write_side {path side} {
    variable least_split
    variable unheld
    set line [dict get {a v(bl) b v(blb)} $side]
    set table [read_table $path [list $line v(q) v(qb) v(vdd)] 3]
    set vdd [supply $path [dict get $table v(vdd)]]
    set levels [dict get $table $line]

    # sweep from VDD down to 0
    if {abs([lindex $levels 0] - $vdd) > 1e-3 || [lindex $levels end] > 1e-3} {
        error "$path: the sweep from [lindex $levels 0] V to [lindex $levels end] V does not run from $vdd V down to 0"
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {[lindex $levels $index] >= [lindex $levels $index-1]} {
            error "$path: point [expr {$index + 1}] does not step the bitline downward"
        }
    }

    # split of the stored high node over the low one
    set splits {}
    foreach q [dict get $table v(q)] qb [dict get $table v(qb)] {
        lappend splits [expr {$side eq "a" ? $q - $qb : $qb - $q}]
    }
    if {[lindex $splits 0] <= $least_split * $vdd} {
        return $unheld
    }

    for {set index 1} {$index < [llength $splits]} {incr index} {
        set split [lindex $splits $index]
        if {$split <= 0} {
            set before [lindex $splits $index-1]
            set level0 [lindex $levels $index-1]
            set level1 [lindex $levels $index]
            return [expr {$level0 + ($level1 - $level0) * $before / ($before - $split)}]
        }
    }
    return 0.0
}

# Both states of a write_trip run folder, in V; trip is the lower
proc figures::write_trip {folder} {
    set a [write_side [file join $folder write_a.txt] a]
    set b [write_side [file join $folder write_b.txt] b]
    return [dict create a $a b $b trip [expr {min($a, $b)}]]
}

# N-curve

# Zero crossings of the current, as {voltage direction} with direction up where
# the current rises through 0 (a stable point) and down where it falls (metastable).
# Where points within the noise lie between the two signs, the crossing is their
# middle, because interpolating across them is skewed by unequal slopes.
proc figures::crossings {voltages currents} {
    variable current_noise
    set found {}
    set last_index -1
    set last_sign 0
    set quiet {}
    for {set index 0} {$index < [llength $currents]} {incr index} {
        set current [lindex $currents $index]
        set sign [expr {$current > $current_noise ? 1 : ($current < -$current_noise ? -1 : 0)}]
        if {$sign == 0} {
            lappend quiet [lindex $voltages $index]
            continue
        }
        if {$last_sign != 0 && $sign != $last_sign} {
            if {[llength $quiet]} {
                set place [expr {([lindex $quiet 0] + [lindex $quiet end]) / 2.0}]
            } else {
                set v0 [lindex $voltages $last_index]
                set v1 [lindex $voltages $index]
                set i0 [lindex $currents $last_index]
                set place [expr {$v0 + ($v1 - $v0) * $i0 / ($i0 - $current)}]
            }
            lappend found [list $place [expr {$sign > 0 ? "up" : "down"}]]
        }
        set last_index $index
        set last_sign $sign
        set quiet {}
    }
    return $found
}

# Extreme current between two voltages: the greatest for max, the least for min
proc figures::extreme {voltages currents low high which} {
    set best {}
    set place {}
    foreach v $voltages i $currents {
        if {$v < $low || $v > $high} {
            continue
        }
        if {$best eq "" || ($which eq "max" ? $i > $best : $i < $best)} {
            set best $i
            set place $v
        }
    }
    if {$best eq ""} {
        return [list 0.0 $low]
    }
    return [list $best $place]
}

# Figures of one N-curve table in V and A. Where the cell has one stable state
# only, every figure is 0.
proc figures::ncurve_table {path} {
    set table [read_table $path {v(q) iq v(vdd)} 3]
    set vdd [supply $path [dict get $table v(vdd)]]
    set voltages [dict get $table v(q)]
    set currents [dict get $table iq]

    if {[lindex $voltages 0] > 1e-6 || [lindex $voltages end] < $vdd - 1e-6} {
        error "$path: the sweep from [lindex $voltages 0] V to [lindex $voltages end] V does not span 0 to $vdd V"
    }
    for {set index 1} {$index < [llength $voltages]} {incr index} {
        if {[lindex $voltages $index] <= [lindex $voltages $index-1]} {
            error "$path: point [expr {$index + 1}] does not step Q upward"
        }
    }

    set found [crossings $voltages $currents]
    set ups [lsearch -all -index 1 $found up]
    if {![llength $ups]} {
        error "$path: the current never rises through 0, so the cell has no stable point in the sweep"
    }
    set first [lindex $ups 0]
    set last [lindex $ups end]
    set downs {}
    foreach index [lsearch -all -index 1 $found down] {
        if {$index > $first && $index < $last} {
            lappend downs $index
        }
    }
    set result [dict create svnm 0.0 sinm 0.0 wtv 0.0 wtc 0.0 wtc_at 0.0 a 0.0 b_low 0.0 b_high 0.0 c 0.0]
    if {![llength $downs]} {
        return $result
    }

    set a [lindex $found $first 0]
    set b_low [lindex $found [lindex $downs 0] 0]
    set b_high [lindex $found [lindex $downs end] 0]
    set c [lindex $found $last 0]
    lassign [extreme $voltages $currents $a $b_low max] sinm
    lassign [extreme $voltages $currents $b_high $c min] least wtc_at
    dict set result svnm [expr {$b_low - $a}]
    dict set result sinm $sinm
    dict set result wtv [expr {$c - $b_high}]
    dict set result wtc [expr {-$least}]
    dict set result wtc_at $wtc_at
    foreach name {a b_low b_high c} {
        dict set result $name [set $name]
    }
    return $result
}

proc figures::ncurve {folder} {
    return [ncurve_table [file join $folder ncurve.txt]]
}

# Read current

# Currents of both cells in A and the gain in %. A cell whose first point does
# not hold Q low with QB more than least_split VDD above it gets 0 A, and the
# gain is then -100 %.
proc figures::read_current {folder} {
    variable least_split
    set path [file join $folder read.txt]
    set table [read_table $path {v(q) v(qb) iread v(q_twin) v(qb_twin) iread_twin v(vdd)}]
    set vdd [supply $path [dict get $table v(vdd)]]

    set result [dict create]
    foreach cell {dvt twin} suffix {"" _twin} {
        set q [lindex [dict get $table v(q$suffix)] 0]
        set qb [lindex [dict get $table v(qb$suffix)] 0]
        set current [lindex [dict get $table iread$suffix] 0]
        dict set result ${cell}_held [expr {$qb - $q > $least_split * $vdd}]
        dict set result $cell [expr {[dict get $result ${cell}_held] ? $current : 0.0}]
    }
    set twin [dict get $result twin]
    if {[dict get $result dvt_held] && [dict get $result twin_held] && $twin > 0} {
        dict set result gain [expr {100.0 * ([dict get $result dvt] / $twin - 1.0)}]
    } else {
        dict set result gain -100.0
    }
    return $result
}

# Command line

proc figures::usage {} {
    return "usage: cell_figures.tcl write_trip|ncurve|read_current FOLDER"
}

proc figures::main {arguments} {
    if {[llength $arguments] != 2} {
        error [usage]
    }
    lassign $arguments command folder
    switch -- $command {
        write_trip {
            set result [write_trip $folder]
            foreach {name key} {trip_a_mv a trip_b_mv b trip_mv trip} {
                puts [format "%s = %.3f" $name [expr {1000 * [dict get $result $key]}]]
            }
        }
        ncurve {
            set result [ncurve $folder]
            foreach {name key scale} {svnm_mv svnm 1e3 sinm_ua sinm 1e6 wtv_mv wtv 1e3 wtc_ua wtc 1e6} {
                puts [format "%s = %.3f" $name [expr {$scale * [dict get $result $key]}]]
            }
        }
        read_current {
            set result [read_current $folder]
            puts [format "iread_ua = %.4f" [expr {1e6 * [dict get $result dvt]}]]
            puts [format "iread_svt_ua = %.4f" [expr {1e6 * [dict get $result twin]}]]
            puts [format "gain_pct = %.3f" [dict get $result gain]]
        }
        default {
            error [usage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "cell_figures: $message"
        exit 1
    }
}
