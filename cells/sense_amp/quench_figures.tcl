#!/usr/bin/env tclsh
# Turning points and quencher saving of a quench run, from its written waveforms, and both against the
# deck's own count and integrals
#   tclsh cells/sense_amp/quench_figures.tcl RUN

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools post_run.tcl]

namespace eval quench {
    # Least swing between two turning points, V (quench_ringing)
    variable hysteresis 0.01

    # Columns of quench.txt: time and value of y, yb, y and yb without quenchers, and both supplies
    variable columns 12

    variable logged {window_start_ns window_end_ns turns_ngspice charge_fc charge_noq_fc}
}

# Rows {time vd i i_noq} of the waveform file, times rising
proc quench::read_waves {path} {
    variable columns
    set rows {}
    set last ""
    set number 0
    foreach line [split [post_run::slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number has [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lassign $fields time y _ yb _ y_noq _ yb_noq _ supply _ supply_noq
        if {$last ne "" && $time <= $last} {
            error "$path line $number: time $time does not rise"
        }
        set last $time
        lappend rows [list $time [expr {$y - $yb}] $supply $supply_noq]
    }
    if {[llength $rows] < 3} {
        error "$path holds [llength $rows] samples, too few for a waveform"
    }
    return $rows
}

# Turning points of at least the hysteresis in the values, in order
proc quench::turns {values} {
    variable hysteresis
    if {[llength $values] == 0} {
        error "no samples in the window"
    }
    set extreme [lindex $values 0]
    set direction 0
    set count 0
    foreach value $values {
        if {$direction == 0} {
            if {$value > $extreme + $hysteresis} {
                set direction 1
                set extreme $value
            } elseif {$value < $extreme - $hysteresis} {
                set direction -1
                set extreme $value
            }
        } elseif {$direction * ($value - $extreme) > 0} {
            set extreme $value
        } elseif {$direction * ($extreme - $value) > $hysteresis} {
            incr count
            set direction [expr {-$direction}]
            set extreme $value
        }
    }
    return $count
}

# Charge drawn from a supply source between start and end (s), C: the source's current is negative
# while it delivers, and the window's ends are interpolated
proc quench::charge {rows index start end} {
    if {$end <= $start} {
        error "the window $start to $end s is empty"
    }
    # The deck prints the window's ends in ns, which may round past the last sample by a few ulp
    set slack [expr {1e-6 * ($end - $start)}]
    if {[lindex $rows 0 0] > $start + $slack || [lindex $rows end 0] < $end - $slack} {
        error "the waveform covers [lindex $rows 0 0] to [lindex $rows end 0] s, not the window $start to $end s"
    }
    set total 0.0
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set current [lindex $row $index]
        if {$previous ne ""} {
            lassign $previous time0 current0
            set low [expr {max($time0, $start)}]
            set high [expr {min($time, $end)}]
            if {$high > $low} {
                set slope [expr {($current - $current0) / ($time - $time0)}]
                set at_low [expr {$current0 + $slope * ($low - $time0)}]
                set at_high [expr {$current0 + $slope * ($high - $time0)}]
                set total [expr {$total + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous [list $time $current]
    }
    return [expr {-$total}]
}

proc quench::figures {log waves} {
    variable logged
    set values [post_run::read_figures $log $logged]
    set start [expr {[dict get $values window_start_ns] * 1e-9}]
    set end [expr {[dict get $values window_end_ns] * 1e-9}]
    set rows [read_waves $waves]
    set window {}
    foreach row $rows {
        if {[lindex $row 0] >= $start && [lindex $row 0] <= $end} {
            lappend window [lindex $row 1]
        }
    }
    set turns [turns $window]
    set charge [charge $rows 2 $start $end]
    set charge_noq [charge $rows 3 $start $end]
    if {$charge_noq <= 0} {
        error "the amplifier without quenchers draws [expr {1e15 * $charge_noq}] fC, not a positive charge"
    }
    # supply current drawn in the window, average, least and greatest, as table 3 gives power
    set drawn {}
    foreach index {2 3} {
        set currents [lmap row $rows {expr {[lindex $row 0] >= $start && [lindex $row 0] <= $end ? -[lindex $row $index] : [continue]}}]
        lappend drawn [list [expr {[charge $rows $index $start $end] / ($end - $start)}] \
            [tcl::mathfunc::min {*}$currents] [tcl::mathfunc::max {*}$currents]]
    }
    set deck_charge [expr {[dict get $values charge_fc] * 1e-15}]
    set deck_charge_noq [expr {[dict get $values charge_noq_fc] * 1e-15}]
    if {$deck_charge <= 0 || $deck_charge_noq <= 0} {
        error "the deck's charges [dict get $values charge_fc] and [dict get $values charge_noq_fc] fC are not both positive"
    }
    return [dict create \
        turns $turns \
        saving_pct [expr {100.0 * ($charge_noq - $charge) / $charge_noq}] \
        charge_fc [expr {1e15 * $charge}] \
        charge_noq_fc_waves [expr {1e15 * $charge_noq}] \
        charge_ratio [expr {$charge / $deck_charge}] \
        charge_noq_ratio [expr {$charge_noq / $deck_charge_noq}] \
        turns_difference [expr {abs($turns - [dict get $values turns_ngspice])}] \
        supply_ua [lmap value [lindex $drawn 0] {expr {1e6 * $value}}] \
        supply_noq_ua [lmap value [lindex $drawn 1] {expr {1e6 * $value}}]]
}

proc quench::main {argv} {
    lassign [post_run::arguments $argv ""] log
    set folder [file dirname $log]
    set figures [figures $log [file join $folder quench.txt]]
    foreach name {turns saving_pct charge_ratio charge_noq_ratio turns_difference} {
        puts "$name = [dict get $figures $name]"
    }
    foreach name {supply_ua supply_noq_ua} {
        foreach part {avg min max} value [dict get $figures $name] {
            puts "[string map [list _ua _${part}_ua] $name] = [format %.4g $value]"
        }
    }
    puts [format "quencher charge %.3f fC, without quenchers %.3f fC" [dict get $figures charge_fc] [dict get $figures charge_noq_fc_waves]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quench::main $argv} message]} {
        puts stderr "quench figures: $message"
        exit 1
    }
}
