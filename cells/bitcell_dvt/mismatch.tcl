#!/usr/bin/env tclsh
# Read SNM mismatch statistics from the spec/values.csv of a `signoff sim` run

package require csv

namespace eval mismatch {
    variable usage "usage: tclsh cells/bitcell_dvt/mismatch.tcl ?--samples N? RUN_FOLDER"
    variable header {row where value unit netlist}
    variable rows {read_snm_mc_mean mean read_snm_mc_sigma sigma}
}

# Returns a dict with mean, sigma, samples, where and netlist. Both rows must be
# there exactly once, in mV, from the same condition, netlist and sample count.
proc mismatch::read {path} {
    variable header
    variable rows
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle
    if {[csv::split [string trimright [lindex $lines 0] \r]] ne $header} {
        error "$path does not start with the header [join $header ,]"
    }

    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "$path: line $number does not hold five fields"
        }
        lassign $fields name where value unit netlist
        if {![dict exists $rows $name]} {
            continue
        }
        set statistic [dict get $rows $name]
        if {[dict exists $found $statistic]} {
            error "$path: $name appears more than once"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$path: line $number has '$value' for $name, which is not a finite number"
        }
        if {$unit ne "mV"} {
            error "$path: $name is in '$unit', not mV"
        }
        if {![regexp "^(.+), $statistic of (\[0-9\]+) samples\$" $where -> condition samples]} {
            error "$path: line $number does not say '$statistic of N samples' in '$where'"
        }
        dict set found $statistic [dict create value $value condition $condition samples $samples netlist $netlist]
    }

    foreach {name statistic} $rows {
        if {![dict exists $found $statistic]} {
            error "$path holds no $name row"
        }
    }
    set mean [dict get $found mean]
    set sigma [dict get $found sigma]
    foreach key {condition samples netlist} {
        if {[dict get $mean $key] ne [dict get $sigma $key]} {
            error "$path: the mean and sigma rows differ in $key ('[dict get $mean $key]' and '[dict get $sigma $key]')"
        }
    }
    if {[dict get $sigma value] < 0} {
        error "$path: sigma is negative"
    }
    return [dict create mean [dict get $mean value] sigma [dict get $sigma value] \
        samples [dict get $mean samples] where [dict get $mean condition] netlist [dict get $mean netlist]]
}

proc mismatch::main {arguments} {
    variable usage
    set expected ""
    if {[lindex $arguments 0] eq "--samples"} {
        set expected [lindex $arguments 1]
        if {![string is integer -strict $expected] || $expected < 2} {
            error "--samples takes a whole number of 2 or more"
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 1} {
        error $usage
    }
    set folder [lindex $arguments 0]
    set figures [read [file join $folder spec values.csv]]
    dict with figures {}
    if {$expected ne "" && $samples != $expected} {
        error "the run holds $samples samples, not $expected"
    }
    puts "read SNM over $samples mismatch samples at $where, $netlist netlist, run [file normalize $folder]"
    puts [format "read_snm_mc_mean_mv = %.3f" $mean]
    puts [format "read_snm_mc_sigma_mv = %.3f" $sigma]
    puts [format "read_snm_mc_4sigma_mv = %.3f" [expr {$mean - 4 * $sigma}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
