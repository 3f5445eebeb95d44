#!/usr/bin/env tclsh
# Data-line budget of the sense amplifier, from hand equations on the device constants of the bitcell
# and of the column mux: how far below VDD the amplifier may hold a data line at each point of
# sense_droop, and what a passive load held to that budget leaves of the 10 uA input difference
#
#   tclsh cells/sense_amp/sizing.tcl ?--mux-params FILE? ?--limits FILE?
#
# This is the first part of the amplifier's sizing. It sizes no device of the amplifier yet: the
# amplifier's topology is not chosen (doc/sense_amp_study.rst).

source [file join [file dirname [file dirname [file normalize [info script]]]] column_mux sizing.tcl]

namespace eval sense_sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # The delay and mismatch rows' input difference, A (sense_delay and sense_mismatch)
    variable signal 10e-6

    # Threshold mismatch constants, V um: sw_mm_vth0_sky130_fd_pr__<model> of the kit's
    # continuous/models_global.spice. A device's sigma is this over sqrt(W L).
    variable pelgrom {nfet_01v8 3.356e-3 nfet_01v8_lvt 5.456e-3}

    # Standard deviations of input offset that the least signal must span for 40 samples without a
    # wrong read
    variable sigmas 4.0

    # Resolution of the budget's bisection, V
    variable resolution 1e-4

    variable read_w
    variable write_w
}

# The bitline's droop below VDD (V) with the data line held at line (V), through one selected mux gate
proc sense_sizing::droop {corner vdd celsius line} {
    variable read_w
    variable write_w
    return [mux_sizing::droop $corner $vdd $celsius $read_w $write_w "" "" $line]
}

# Largest drop of the data line below VDD (V) at which the hand droop plus the mux's margin stays
# within limit (V); fails when not even a data line at VDD does
proc sense_sizing::budget {corner vdd celsius limit} {
    variable resolution
    set margin $mux_sizing::droop_margin
    if {![string is double -strict $limit] || $limit <= $margin} {
        error "the droop limit '$limit' V leaves nothing beside the margin of $margin V"
    }
    if {[droop $corner $vdd $celsius $vdd] + $margin > $limit} {
        error "at $corner, $vdd V, $celsius C the droop with the data line at VDD is over [expr {$limit - $margin}] V"
    }
    set low 0.0
    set high [expr {min($limit, $vdd)}]
    while {$high - $low > $resolution} {
        set drop [expr {0.5 * ($low + $high)}]
        if {[droop $corner $vdd $celsius [expr {$vdd - $drop}]] + $margin <= $limit} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return $low
}

# The row of least value; rows are {label value}, and the first of equal values is kept
proc sense_sizing::least {rows} {
    if {[llength $rows] == 0} {
        error "no figures to pick the least from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {![string is double -strict [lindex $row 1]]} {
            error "figure '[lindex $row 1]' of [lindex $row 0] is not a number"
        }
        if {[lindex $row 1] < [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# Gate area (um^2) of each device of a pair of the model whose difference has the standard deviation
# sigma (V)
proc sense_sizing::pair_area {model sigma} {
    variable pelgrom
    if {![dict exists $pelgrom $model]} {
        error "no mismatch constant for $model"
    }
    if {![string is double -strict $sigma] || $sigma <= 0} {
        error "the offset '$sigma' V is not a positive number"
    }
    return [expr {2.0 * ([dict get $pelgrom $model] / $sigma) ** 2}]
}

proc sense_sizing::main {argv} {
    variable root
    variable read_w
    variable write_w
    variable signal
    variable sigmas
    set mux_params [file join $root cells column_mux params.tcl]
    set limits_file [file join $root signoff periphery.limits.toml]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            --mux-params {set argv [lassign $argv mux_params]}
            --limits {set argv [lassign $argv limits_file]}
            default {error "unknown option $option"}
        }
    }
    array set mux [mux_sizing::load -params $mux_params]
    set read_w $mux(read_w)
    set write_w $mux(write_w)
    set limits [sizing::read_limits $limits_file]
    set limit [expr {[sizing::spec_bound $limits sense_droop max] / 1000.0}]
    set points [lindex [sizing::spec_points $limits sense_droop] 2]

    puts "constants: $mux_sizing::source"
    puts [format "column_mux: read pfet %g um, write nfet %g um; sense_droop at most %g mV, margin %g mV" \
        $read_w $write_w [expr {1000 * $limit}] [expr {1000 * $mux_sizing::droop_margin}]]
    puts ""
    puts [format "%-18s %11s %12s %11s %12s %13s" point "line at VDD" "budget (mV)" "cell (uA)" "load (ohm)" "10 uA (mV)"]
    set rows {}
    foreach point $points {
        lassign $point corner vdd celsius
        set at_vdd [droop $corner $vdd $celsius $vdd]
        set drop [budget $corner $vdd $celsius $limit]
        set line [expr {$vdd - $drop}]
        set bitline [expr {$vdd - [droop $corner $vdd $celsius $line]}]
        set cell [mux_sizing::cell_current $corner $vdd $celsius $bitline]
        set load [expr {$drop / $cell}]
        lappend rows [list $point $drop $cell $load]
        puts [format "%-18s %11.1f %12.1f %11.1f %12.0f %13.2f" [mux_sizing::where $point] [expr {1000 * $at_vdd}] \
            [expr {1000 * $drop}] [expr {1e6 * $cell}] $load [expr {1000 * $load * $signal}]]
    }
    lassign [least [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]] drop_point drop_least
    lassign [least [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]] load_point load_least
    set least_signal [expr {$load_least * $signal}]
    set sigma [expr {$least_signal / $sigmas}]
    puts ""
    puts [format "least budget: %.1f mV below VDD at %s" [expr {1000 * $drop_least}] [mux_sizing::where $drop_point]]
    puts [format "a passive load that meets every budget: at most %.0f ohm (%s), so 10 uA gives %.2f mV there" \
        $load_least [mux_sizing::where $load_point] [expr {1000 * $least_signal}]]
    puts [format "an input pair that resolves it at %g sigma: %.2f mV of pair offset, %.1f um^2 of gate per nfet_01v8 or %.1f per nfet_01v8_lvt" \
        $sigmas [expr {1000 * $sigma}] [pair_area nfet_01v8 $sigma] [pair_area nfet_01v8_lvt $sigma]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sense_sizing::main $argv} message]} {
        puts stderr "sense_amp sizing: $message"
        exit 1
    }
}
