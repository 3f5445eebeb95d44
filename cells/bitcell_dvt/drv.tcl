#!/usr/bin/env tclsh
# Data retention voltage from the hold butterflies that the drv bench writes at each supply

source [file join [file dirname [file normalize [info script]]] .. .. tools snm.tcl]

namespace eval drv {
    # Supply step of the bench, in mV
    variable step 10
}

# Supplies in mV of the curve pairs in a run folder, highest first. Every
# drv_MV_fq.txt needs its drv_MV_fqb.txt, and the supplies must run down in
# steps of exactly 10 mV, so that a lost file cannot hide a closed step.
proc drv::supplies {folder} {
    variable step
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    set found {}
    foreach path [glob -nocomplain -directory $folder drv_*_fq.txt drv_*_fqb.txt] {
        if {![regexp {^drv_([0-9]+)_fqb?\.txt$} [file tail $path] -> millivolts]} {
            error "[file tail $path] is not named drv_MV_fq.txt or drv_MV_fqb.txt"
        }
        lappend found [scan $millivolts %d]
    }
    if {![llength $found]} {
        error "$folder holds no drv_MV_fq.txt curves"
    }
    set supplies [lsort -integer -decreasing -unique $found]
    foreach millivolts $supplies {
        foreach side {fq fqb} {
            if {![file isfile [file join $folder drv_${millivolts}_$side.txt]]} {
                error "drv_${millivolts}_$side.txt is missing"
            }
        }
    }
    for {set index 1} {$index < [llength $supplies]} {incr index} {
        set above [lindex $supplies $index-1]
        set below [lindex $supplies $index]
        if {$above - $below != $step} {
            error "the curves jump from $above mV to $below mV"
        }
    }
    return $supplies
}

# Hold butterfly at one step, as snm::rotated gives it, with the supply that the
# curves themselves carry held to the one in their names
proc drv::butterfly {folder millivolts} {
    lassign [snm::read_pair [file join $folder drv_${millivolts}_fq.txt] \
        [file join $folder drv_${millivolts}_fqb.txt]] forward backward vdd
    if {abs(1000.0 * $vdd - $millivolts) > 0.01} {
        error "drv_${millivolts}_fq.txt was swept at [expr {1000.0 * $vdd}] mV"
    }
    return [snm::rotated $forward $backward $vdd]
}

# Supply in mV at which the hold SNM falls through zero, from {millivolts snm_mv}
# pairs in any order, interpolated between the last open step and the first closed
# one. We compare benches on this and not on drv_mv, because the hold SNM at the
# last open step can be a fraction of a millivolt, and another sweep grid then
# moves drv_mv by a whole step.
proc drv::crossing {steps} {
    variable step
    foreach pair $steps {
        if {[llength $pair] != 2} {
            error "'$pair' is not a supply and a hold SNM"
        }
        foreach value $pair {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
                error "'$value' in '$pair' is not a finite number"
            }
        }
    }
    set steps [lsort -real -decreasing -index 0 $steps]
    set above {}
    foreach pair $steps {
        lassign $pair millivolts snm
        if {$above ne ""} {
            lassign $above above_mv above_snm
            if {abs($above_mv - $millivolts - $step) > 1e-6} {
                error "the steps jump from $above_mv mV to $millivolts mV"
            }
        }
        if {$snm <= 0} {
            if {$above eq ""} {
                error "the hold SNM is already closed at the top step ($millivolts mV)"
            }
            return [expr {$above_mv - ($above_mv - $millivolts) * $above_snm / ($above_snm - $snm)}]
        }
        set above $pair
    }
    error "the hold SNM is still open at the lowest step ([lindex $above 0] mV)"
}

# Walks down from the top supply and stops at the first step where a lobe is at
# or below zero. Returns {status drv_mv snm_mv zero_mv}: status is retained (drv
# is the step above the first closed one, zero_mv the interpolated crossing),
# open (no step closed, drv is the lowest step) or closed (the top step is
# already closed). zero_mv is empty unless the status is retained.
proc drv::walk {folder} {
    set supplies [supplies $folder]
    set last {}
    foreach millivolts $supplies {
        set snm [expr {1000.0 * [dict get [butterfly $folder $millivolts] snm]}]
        if {$snm <= 0} {
            if {$last eq ""} {
                return [list closed $millivolts $snm {}]
            }
            return [list retained {*}$last [crossing [list $last [list $millivolts $snm]]]]
        }
        set last [list $millivolts $snm]
    }
    return [list open {*}$last {}]
}

proc drv::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: drv.tcl FOLDER"
    }
    lassign [walk [lindex $arguments 0]] status millivolts snm zero
    switch -- $status {
        retained {
            puts [format "drv_mv = %d" $millivolts]
            puts [format "drv_snm_mv = %.3f" $snm]
            puts [format "drv_zero_mv = %.2f" $zero]
        }
        open {
            puts "drv: the hold butterfly is still open at the lowest step, so drv_mv is that step"
            puts [format "drv_mv = %d" $millivolts]
            puts [format "drv_snm_mv = %.3f" $snm]
        }
        closed {
            # A failing figure for the max row
            puts "drv: the hold butterfly is already closed at the top step ($millivolts mV), so drv_mv is 1e9"
            puts "drv_mv = 1e9"
            puts [format "drv_snm_mv = %.3f" $snm]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drv::main $argv} message]} {
        puts stderr "drv: $message"
        exit 1
    }
}
