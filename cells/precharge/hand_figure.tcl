#!/usr/bin/env tclsh
# Hand figure of the precharge time, and the bench's time over it
#   tclsh cells/precharge/hand_figure.tcl RUN ?-report FILE?
# RUN is the precharge bench's ngspice log, or the signoff run folder that holds it as run.log. The
# working goes to FILE (by default hand_figure.txt in a run folder). A log that is missing, empty or
# garbled, or lacks a figure, exits 1.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools post_run.tcl]

namespace eval precharge_hand {
    variable wanted {precharge_ns hand_current_ua hand_ron_kohm hand_supply_v hand_load_ff hand_band_mv
        hand_pair_w_um hand_equalizer_w_um}
}

# The bench's figures, from 'name = number' lines. Every wanted name must be there, once or with the
# same value each time.
proc precharge_hand::read_figures {path} {
    variable wanted
    return [post_run::read_figures $path $wanted]
}

# The low bitline charges from 0 through its pair device and the equalizer, whose other end the far
# pair device holds near VDD, so both carry their saturated current until the line is within the knee
# of VDD. From there the two lines settle together, each through its own pair device alone, because
# the equalizer carries no current once they are level. Returns a dict of the terms, in s and V.
proc precharge_hand::hand {figures} {
    dict with figures {}
    foreach name {precharge_ns hand_current_ua hand_ron_kohm hand_supply_v hand_load_ff hand_band_mv hand_pair_w_um} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not positive"
        }
    }
    if {$hand_equalizer_w_um < 0} {
        error "hand_equalizer_w_um is $hand_equalizer_w_um, below 0"
    }
    set supply $hand_supply_v
    set band [expr {$hand_band_mv * 1e-3}]
    if {$band >= $supply} {
        error "a band of $hand_band_mv mV is not below the supply of $supply V"
    }
    set load [expr {$hand_load_ff * 1e-15}]
    set current [expr {$hand_current_ua * 1e-6}]
    set resistance [expr {$hand_ron_kohm * 1e3}]
    set share [expr {1.0 + $hand_equalizer_w_um / $hand_pair_w_um}]

    # The knee is where the saturated current meets the on-resistance's line, held between the band
    # and the supply
    set knee [expr {min(max($current * $resistance, $band), $supply)}]
    set saturated [expr {$load * ($supply - $knee) / ($current * $share)}]
    set tail [expr {$resistance * $load * log($knee / $band)}]
    return [dict create time [expr {$saturated + $tail}] saturated $saturated tail $tail knee $knee \
        share $share load $load current $current resistance $resistance supply $supply band $band]
}

proc precharge_hand::main {argv} {
    lassign [post_run::arguments $argv hand_figure.txt] path report
    set figures [read_figures $path]
    set terms [hand $figures]
    set simulated [expr {[dict get $figures precharge_ns] * 1e-9}]
    set ratio [expr {$simulated / [dict get $terms time]}]

    if {$report ne ""} {
        dict with terms {}
        set lines [list "Hand figure of $path"]
        lappend lines [format "saturated: C (VDD - knee) / (I (1 + We/Wp)) = %.2f fF x (%.3f - %.3f) V / (%.2f uA x %.3f) = %.1f ps" \
            [expr {$load * 1e15}] $supply $knee [expr {$current * 1e6}] $share [expr {$saturated * 1e12}]]
        lappend lines [format "knee: I Ron = %.2f uA x %.3f kohm = %.3f V, held between the band and VDD" \
            [expr {$current * 1e6}] [expr {$resistance * 1e-3}] $knee]
        lappend lines [format "tail: Ron C ln(knee / band) = %.3f kohm x %.2f fF x ln(%.3f / %.3f) = %.1f ps" \
            [expr {$resistance * 1e-3}] [expr {$load * 1e15}] $knee $band [expr {$tail * 1e12}]]
        lappend lines [format "hand %.1f ps, simulated %.1f ps, ratio %.3f" [expr {$time * 1e12}] [expr {$simulated * 1e12}] $ratio]
        set handle [open $report w]
        puts $handle [join $lines \n]
        close $handle
    }
    puts [format "precharge_hand_ns = %.4f" [expr {[dict get $terms time] * 1e9}]]
    puts [format "precharge_hand_ratio = %.4f" $ratio]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {precharge_hand::main $argv} message]} {
        puts stderr "hand_figure: $message"
        exit 1
    }
    exit 0
}
