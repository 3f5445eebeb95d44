#!/usr/bin/env tclsh
# Second figures of the word-line delay bench: each simulated figure over its hand figure
#   tclsh arrays/wl_delay_check.tcl RUN ?-report FILE?
# RUN is the bench's ngspice log, or the signoff run folder that holds it as run.log. As the bench's
# post script it prints only 'name = number' lines, which signoff judges against the rows of
# signoff/array.toml; the working is written to FILE (by default wl_delay_check.txt in a run folder).
# It exits 1 when the log is missing, empty or garbled, lacks a figure, or has a word line that has
# not settled: a check that can't run is no pass.

source [file join [file dirname [file normalize [info script]]] array_rc.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools post_run.tcl]

namespace eval wl_delay_check {
    # Hand figures of WL0 and BL0 of array_16x16, as arrays/array_rc.tcl works them out from the drawn
    # layout, the tech file and the models (doc/array_rc.rst); tests/test_wl_delay.tcl holds these
    # numbers to that tool's output on the built array
    variable wl_ohms 9605.0
    variable wl_wiring 6.24e-15
    variable channel 0.385e-15
    variable overlap 0.176e-15
    variable gates 36
    # BL0: extracted wiring and the hand junctions of its drains
    variable bl_wiring 12.00e-15
    variable bl_junctions 4.40e-15

    # Far-end 50 % delay of a distributed RC line over its RC product
    variable elmore 0.38

    # A saturated channel holds two thirds of its full gate charge (the Meyer model)
    variable saturated [expr {2.0 / 3.0}]

    # The driver's charge must agree within this fraction between two-thirds of the hold window and
    # its end, or the gate figure is read from a word line still charging
    variable settled 0.01

    variable wanted {wl_source_half_ps wl_near_ps wl_far_ps wl_charge_fc wl_charge_early_fc wl_supply_v
        wl_wiring_ff wl_gates iread_near_ua split_near_mv split_near_rate_mv_per_ps sense_ps bl_coupling_ff}
}

# The bench's figures, from 'name = number' lines. Every wanted name must be there, once or with the
# same value each time.
proc wl_delay_check::read_figures {path} {
    variable wanted
    return [post_run::read_figures $path $wanted]
}

# Hand figures of the run's condition, and each simulated figure beside them. Returns a list of
# {name simulated hand unit terms}.
proc wl_delay_check::compare {figures} {
    variable wl_ohms
    variable wl_wiring
    variable channel
    variable overlap
    variable gates
    variable bl_wiring
    variable bl_junctions
    variable elmore
    variable saturated
    variable settled
    dict with figures {}
    if {$wl_gates != $gates} {
        error "the run has $wl_gates gates on WL0, the hand figures $gates"
    }
    if {$wl_gates % 2} {
        error "an odd number of gates ($wl_gates) on WL0: the cells hang two each"
    }
    if {$wl_charge_fc <= 0 || abs($wl_charge_fc - $wl_charge_early_fc) > $settled * $wl_charge_fc} {
        error "the word-line charge has not settled: $wl_charge_early_fc fC, then $wl_charge_fc fC"
    }
    foreach name {wl_far_ps wl_supply_v wl_wiring_ff iread_near_ua split_near_mv split_near_rate_mv_per_ps sense_ps} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not positive"
        }
    }

    # Gates, with every channel formed (the hand figure of doc/array_rc.rst) and as held: bitlines at
    # VDD, so in each cell the device on the stored 0 saturates and the one on the stored 1 forms no
    # channel and keeps its overlaps only
    set every [expr {$gates * ($channel + $overlap)}]
    set half [expr {$gates / 2}]
    set held [expr {$half * ($saturated * $channel + $overlap) + $half * $overlap}]
    set measured [expr {$wl_charge_fc * 1e-15 / $wl_supply_v - $wl_wiring_ff * 1e-15}]

    set delay [expr {$wl_far_ps * 1e-12}]
    set bitline [expr {$bl_wiring + $bl_junctions}]
    # The split's effective capacitance: the floating high side follows the falling one by the
    # coupling between them over its own capacitance, which slows the split by that fraction
    if {$bl_coupling_ff < 0 || $bl_coupling_ff * 1e-15 >= $bitline} {
        error "a BL-BLB coupling of $bl_coupling_ff fF is not between 0 and the bitline's [expr {$bitline * 1e15}] fF"
    }
    set effective [expr {$bitline / (1 - $bl_coupling_ff * 1e-15 / $bitline)}]
    set current [expr {$iread_near_ua * 1e-6}]
    set arrival [expr {($wl_source_half_ps + $wl_near_ps) * 1e-12}]
    set window [expr {$sense_ps * 1e-12 - $arrival}]
    if {$window <= 0} {
        error "the word line reaches column 0 at [expr {$arrival * 1e12}] ps, after the sense time"
    }

    set rows {}
    lappend rows [list wl_far_delay $delay [expr {$elmore * $wl_ohms * ($wl_wiring + $every)}] ps 1e12 \
        [format "0.38 x %.0f ohm x (%.2f fF wiring + %.2f fF of %d gates, every channel formed)" $wl_ohms [expr {$wl_wiring * 1e15}] [expr {$every * 1e15}] $gates]]
    lappend rows [list wl_far_delay_held $delay [expr {$elmore * $wl_ohms * ($wl_wiring + $held)}] ps 1e12 \
        [format "0.38 x %.0f ohm x (%.2f fF wiring + %.2f fF of gates as held)" $wl_ohms [expr {$wl_wiring * 1e15}] [expr {$held * 1e15}]]]
    lappend rows [list wl_gate $measured $every fF 1e15 \
        [format "%d x (%.3f + %.3f) fF; driver %.2f fC at %.3f V less %.2f fF of extracted wiring" $gates [expr {$channel * 1e15}] [expr {$overlap * 1e15}] $wl_charge_fc $wl_supply_v $wl_wiring_ff]]
    lappend rows [list wl_gate_held $measured $held fF 1e15 \
        [format "%d x (2/3 x %.3f + %.3f) fF saturated + %d x %.3f fF overlaps" $half [expr {$channel * 1e15}] [expr {$overlap * 1e15}] $half [expr {$overlap * 1e15}]]]
    set terms [format "%.2f fF effective, that is %.2f fF / (1 - %.2f fF of BL-BLB coupling / %.2f fF)" [expr {$effective * 1e15}] [expr {$bitline * 1e15}] $bl_coupling_ff [expr {$bitline * 1e15}]]
    lappend rows [list split_sense [expr {$split_near_mv * 1e-3}] [expr {$current * $window / $effective}] mV 1e3 \
        [format "%.2f uA x %.1f ps over %s, column 0 at the sense time" $iread_near_ua [expr {$window * 1e12}] $terms]]
    lappend rows [list split_rate [expr {$split_near_rate_mv_per_ps}] [expr {$current / $effective * 1e-9}] mV/ps 1 \
        [format "%.2f uA over %s, column 0 while its access device is saturated" $iread_near_ua $terms]]
    return $rows
}

proc wl_delay_check::main {argv} {
    lassign [post_run::arguments $argv wl_delay_check.txt] path report
    set rows [compare [read_figures $path]]
    set lines [list "Second figures of $path, simulated over hand"]
    foreach row $rows {
        lassign $row name simulated hand unit scale terms
        lappend lines [format "%s: simulated %.4g %s, hand %.4g %s, ratio %.3f; hand: %s" $name \
            [expr {$simulated * $scale}] $unit [expr {$hand * $scale}] $unit [expr {$simulated / $hand}] $terms]
    }
    if {$report ne ""} {
        set handle [open $report w]
        puts $handle [join $lines \n]
        close $handle
    }
    foreach row $rows {
        lassign $row name simulated hand
        puts [format "%s_ratio = %.4f" $name [expr {$simulated / $hand}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wl_delay_check::main $argv} message]} {
        puts stderr "wl_delay_check: $message"
        exit 1
    }
    exit 0
}
