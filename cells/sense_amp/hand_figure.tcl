#!/usr/bin/env tclsh
# Hand delay of the sense amplifier at the run's point, and the bench's time after the strobe over it
#   tclsh cells/sense_amp/hand_figure.tcl RUN

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools post_run.tcl]
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval sense_hand {
    variable lvt_corners {}
}

proc sense_hand::point {} {
    foreach name {SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![string is double -strict [string trim $::env($name)]]} {
            error "$name is '$::env($name)', not a number"
        }
    }
    # the constants are keyed by whole degrees, and signoff may write 125 as 125.0
    set celsius [string trim $::env(SIGNOFF_TEMP)]
    if {$celsius == round($celsius)} {
        set celsius [expr {int(round($celsius))}]
    }
    return [list [string trim $::env(SIGNOFF_PROCESS)] [string trim $::env(SIGNOFF_VDD)] $celsius]
}

# The ratio of the bench's time after the strobe to the hand's, or an empty string where the
# constants of the low-Vt pfets hold no figures (ff and fs)
proc sense_hand::ratio {sense_ns corner vdd celsius} {
    variable lvt_corners
    if {![string is double -strict $sense_ns]} {
        error "sense_ns '$sense_ns' is not a number"
    }
    set after [expr {1e-9 * $sense_ns - $sense_sizing::strobe_delay}]
    if {$after <= 0} {
        error "sense_ns $sense_ns ns ends before the strobe, [expr {1e9 * $sense_sizing::strobe_delay}] ns after the step"
    }
    if {$corner ni $lvt_corners} {
        return ""
    }
    set parts [sense_sizing::delay $corner $vdd $celsius]
    return [list [expr {$after / [dict get $parts after_strobe]}] [dict get $parts total]]
}

proc sense_hand::main {argv} {
    lassign [post_run::arguments $argv ""] log
    lassign [point] corner vdd celsius
    set figures [post_run::read_figures $log {sense_ns}]
    set root $sense_sizing::root
    mux_sizing::load
    set lvt [file join $root tests cases sense_amp_lvt_constants.tcl]
    sense_sizing::load_constants [list [file join $root tests cases sense_amp_constants.tcl] $lvt]
    variable lvt_corners [dict get [sizing::read_array $lvt constants] corners]
    sense_sizing::load_devices [file join $root cells sense_amp params.tcl]
    set celsius [mux_sizing::check_point $corner $vdd $celsius]
    set result [ratio [dict get $figures sense_ns] $corner $vdd $celsius]
    if {$result eq ""} {
        puts "no hand delay at $corner: the low-Vt pfets' constants hold tt, ss and sf only"
        return
    }
    lassign $result ratio total
    puts "hand_sense_ns = [format %.4f [expr {1e9 * $total}]]"
    puts "sense_hand_ratio = [format %.4f $ratio]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sense_hand::main $argv} message]} {
        puts stderr "sense hand figure: $message"
        exit 1
    }
}
