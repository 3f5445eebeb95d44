#!/usr/bin/env tclsh
# Hand figure of the column mux's resistance or droop at the run's point, and the bench's over it
#   tclsh cells/column_mux/hand_figure.tcl ron|droop RUN ?-report FILE?

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools post_run.tcl]
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval mux_hand {
    variable sizes {hand_read_w_um hand_write_w_um hand_read_l_um hand_write_l_um}
    variable figures {ron {ron_low_kohm ron_high_kohm line_low_v line_high_v} droop {droop_mv}}
    variable stack {hand_access_w_um hand_pulldown_w_um}
}

# Corner, supply and temperature of the run, from signoff's environment
proc mux_hand::point {} {
    foreach name {SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set"
        }
    }
    set corner [string trim $::env(SIGNOFF_PROCESS)]
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![string is double -strict [string trim $::env($name)]]} {
            error "$name is '$::env($name)', not a number"
        }
    }
    return [list $corner [string trim $::env(SIGNOFF_VDD)] [string trim $::env(SIGNOFF_TEMP)]]
}

proc mux_hand::read_figures {mode path} {
    variable sizes
    variable figures
    if {![dict exists $figures $mode]} {
        error "unknown mode '$mode' (use ron or droop)"
    }
    set values [post_run::read_figures $path [concat $sizes [dict get $figures $mode]]]
    foreach name $sizes {
        if {[dict get $values $name] <= 0} {
            error "$name is [dict get $values $name], not positive"
        }
    }
    return $values
}

# Read stack widths of a droop bench: both or neither. Returns them as a list, empty when absent.
proc mux_hand::read_stack {path} {
    variable stack
    set found {}
    foreach name $stack {
        if {[catch {post_run::read_figures $path [list $name]} values]} {
            if {![string match "* has no $name" $values]} {
                error $values
            }
        } else {
            lappend found [dict get $values $name]
        }
    }
    if {[llength $found] == 1} {
        error "$path gives one of $stack without the other"
    }
    return $found
}

# Returns {hand bench level}: hand and bench figures in kohm or mV, and the line level in V for ron
proc mux_hand::hand {mode figures point} {
    lassign $point corner vdd celsius
    dict with figures {}
    set sizes [list $hand_read_w_um $hand_write_w_um $hand_read_l_um $hand_write_l_um]
    if {$mode eq "droop"} {
        if {$droop_mv <= 0} {
            error "droop_mv is $droop_mv, not positive"
        }
        set hand [expr {1000.0 * [mux_sizing::droop $corner $vdd $celsius {*}$sizes]}]
        return [list $hand $droop_mv ""]
    }

    # The worse end is the one of larger bench resistance, and the hand figure is taken there
    foreach name {ron_low_kohm ron_high_kohm} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not positive"
        }
    }
    if {$line_low_v >= $line_high_v} {
        error "line_low_v $line_low_v V is not below line_high_v $line_high_v V"
    }
    if {$ron_high_kohm > $ron_low_kohm} {
        set bench $ron_high_kohm
        set level $line_high_v
    } else {
        set bench $ron_low_kohm
        set level $line_low_v
    }
    set hand [expr {[mux_sizing::ron $corner $vdd $celsius $level {*}$sizes] / 1e3}]
    return [list $hand $bench $level]
}

proc mux_hand::main {argv} {
    set argv [lassign $argv mode]
    if {$mode ni {ron droop}} {
        error "the first argument must be ron or droop, not '$mode'"
    }
    lassign [post_run::arguments $argv hand_figure_$mode.txt] path report
    set point [point]
    set figures [read_figures $mode $path]
    mux_sizing::load
    if {$mode eq "droop" && [llength [set stack [read_stack $path]]]} {
        mux_sizing::read_stack {*}$stack
    }
    lassign [hand $mode $figures $point] hand bench level
    if {$hand <= 0} {
        error "the hand $mode is $hand, not positive"
    }
    set ratio [expr {$bench / $hand}]
    set unit [expr {$mode eq "ron" ? "kohm" : "mv"}]

    if {$report ne ""} {
        set lines [list "Hand figure of $path at [mux_sizing::where $point]"]
        lappend lines [format "read %s/%s um, write %s/%s um, two fingers each" \
            [dict get $figures hand_read_w_um] [dict get $figures hand_read_l_um] [dict get $figures hand_write_w_um] [dict get $figures hand_write_l_um]]
        if {$mode eq "ron"} {
            lappend lines [format "bench %.4g kohm at %.3f V and %.4g kohm at %.3f V; the worse end is at %.3f V" \
                [dict get $figures ron_low_kohm] [dict get $figures line_low_v] [dict get $figures ron_high_kohm] [dict get $figures line_high_v] $level]
        }
        lappend lines [format "hand %.4g %s, bench %.4g %s, ratio %.3f" $hand $unit $bench $unit $ratio]
        set handle [open $report w]
        puts $handle [join $lines \n]
        close $handle
    }
    puts [format "%s_hand_%s = %.4f" $mode $unit $hand]
    puts [format "%s_hand_ratio = %.4f" $mode $ratio]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mux_hand::main $argv} message]} {
        puts stderr "hand_figure: $message"
        exit 1
    }
    exit 0
}
