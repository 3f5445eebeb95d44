#!/usr/bin/env tclsh
# Simulation netlist of an extracted array: small couplings between unkept nets grounded at both ends
#   tclsh arrays/ground_coupling.tcl -in NETLIST -out NETLIST ?-below FARADS? ?-keep {PATTERN ...}? ?-ground NET?
#
# Magic's RC extraction gives every array net thousands of coupling capacitors of a few attofarads
# (storage node to storage node, word line to storage node). Each one joins two columns of the matrix,
# and on the 16x16 they drive KLU's fill-in from 156,236 to over 1.5 million non-zeroes. A coupling
# capacitor below the threshold whose nets are both unkept is replaced by a capacitor of the same
# value from each of its nodes to ground, so each node keeps its total capacitance and the DC solution
# is untouched. Couplings that touch a kept net (the bitlines, which the benches sample, and the
# supplies) stay as extracted. Devices and resistors are copied unchanged.

namespace eval couple {
    variable below 1e-16
    variable keep {BL* BLB* VDD VSS}
    variable ground VSS
}

# A SPICE number with an optional scale suffix
proc couple::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "'$text' is not a number"
}

# Net of an extracted node: Magic names the pieces of net N as N__...
proc couple::net_of {node} {
    set cut [string first __ $node]
    return [expr {$cut < 0 ? $node : [string range $node 0 [expr {$cut - 1}]]}]
}

proc couple::kept {net} {
    variable keep
    foreach pattern $keep {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

# Reads one flat subcircuit. Returns a dict: head (comment lines), subckt (its line), ports, devices,
# resistors (lines as read) and capacitors ({name a b farads})
proc couple::read_netlist {path} {
    if {![file readable $path]} {
        error "cannot read the netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set result [dict create head {} subckt "" ports {} devices {} resistors {} capacitors {}]
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            continue
        }
        if {$ended} {
            error "$path:$number: text after .ends"
        }
        set first [string tolower [string index $trimmed 0]]
        set fields [regexp -all -inline {\S+} $trimmed]
        if {$first eq "*"} {
            if {[dict get $result subckt] eq ""} {
                dict lappend result head $trimmed
            }
            continue
        }
        if {[string match -nocase .subckt* $trimmed]} {
            if {[dict get $result subckt] ne ""} {
                error "$path:$number: a second .subckt"
            }
            if {[llength $fields] < 3} {
                error "$path:$number: .subckt without ports"
            }
            dict set result subckt $trimmed
            dict set result ports [lrange $fields 2 end]
            continue
        }
        if {[dict get $result subckt] eq ""} {
            error "$path:$number: '$trimmed' before .subckt"
        }
        if {[string match -nocase .ends* $trimmed]} {
            set ended 1
            continue
        }
        switch -- $first {
            x {
                if {[llength $fields] < 6} {
                    error "$path:$number: device line '$trimmed' has too few fields"
                }
                dict lappend result devices $trimmed
            }
            r {
                if {[llength $fields] != 4 || [catch {number [lindex $fields 3]} ohms] || $ohms <= 0} {
                    error "$path:$number: resistor line '$trimmed' is not NAME A B OHMS"
                }
                dict lappend result resistors $trimmed
            }
            c {
                if {[llength $fields] != 4 || [catch {number [lindex $fields 3]} farads] || $farads < 0} {
                    error "$path:$number: capacitor line '$trimmed' is not NAME A B FARADS"
                }
                dict lappend result capacitors [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 2] $farads]
            }
            default {
                error "$path:$number: cannot read '$trimmed'"
            }
        }
    }
    if {[dict get $result subckt] eq ""} {
        error "$path holds no .subckt"
    }
    if {!$ended} {
        error "$path has no .ends"
    }
    if {![llength [dict get $result devices]]} {
        error "$path holds no device"
    }
    return $result
}

# Splits the capacitors into kept ones and grounded totals. Returns {kept grounded statistics}, with
# grounded a sorted list of {node farads} and statistics a dict of counts and sums.
proc couple::split_couplings {netlist} {
    variable below
    variable ground
    set ports [dict get $netlist ports]
    if {$ground ni $ports} {
        error "the ground net $ground is not a port of the subcircuit ([join $ports])"
    }
    set kept {}
    array set grounded {}
    set statistics [dict create magic_farads 0.0 moved 0 moved_farads 0.0 kept 0]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name a b farads
        dict set statistics magic_farads [expr {[dict get $statistics magic_farads] + $farads}]
        set net_a [net_of $a]
        set net_b [net_of $b]
        if {$farads >= $below || [kept $net_a] || [kept $net_b] || $a eq $b} {
            lappend kept $capacitor
            dict incr statistics kept
            continue
        }
        foreach node [list $a $b] {
            if {![info exists grounded($node)]} {
                set grounded($node) 0.0
            }
            set grounded($node) [expr {$grounded($node) + $farads}]
        }
        dict incr statistics moved
        dict set statistics moved_farads [expr {[dict get $statistics moved_farads] + $farads}]
    }
    set totals {}
    foreach node [lsort [array names grounded]] {
        lappend totals [list $node $grounded($node)]
    }
    return [list $kept $totals $statistics]
}

proc couple::write_netlist {path netlist kept grounded source} {
    variable below
    variable keep
    variable ground
    set lines [dict get $netlist head]
    lappend lines "* Coupling capacitors under $below F between nets other than [join $keep {, }] are" \
        "* grounded at both ends by arrays/ground_coupling.tcl, from $source"
    lappend lines [dict get $netlist subckt]
    lappend lines {*}[dict get $netlist devices] {*}[dict get $netlist resistors]
    foreach capacitor $kept {
        lassign $capacitor name a b farads
        lappend lines "$name $a $b [format %.6g $farads]"
    }
    set index 0
    foreach item $grounded {
        lassign $item node farads
        lappend lines "Cground$index $node $ground [format %.6g $farads]"
        incr index
    }
    lappend lines .ends
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $path.tmp $path
}

proc couple::main {arguments} {
    variable below
    variable keep
    variable ground
    set input ""
    set output ""
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set option [lindex $arguments $index]
        if {$index + 1 >= [llength $arguments]} {
            error "$option needs a value"
        }
        set value [lindex $arguments [incr index]]
        switch -- $option {
            -in { set input $value }
            -out { set output $value }
            -below {
                if {[catch {number $value} below] || $below <= 0} {
                    error "-below takes a capacitance above zero, got '$value'"
                }
            }
            -keep { set keep $value }
            -ground { set ground $value }
            default { error "unknown option $option (expected -in, -out, -below, -keep, -ground)" }
        }
    }
    if {$input eq "" || $output eq ""} {
        error "usage: ground_coupling.tcl -in NETLIST -out NETLIST ?-below FARADS? ?-keep {PATTERN ...}? ?-ground NET?"
    }
    set netlist [read_netlist $input]
    lassign [split_couplings $netlist] kept grounded statistics
    write_netlist $output $netlist $kept $grounded $input
    set magic [dict get $statistics magic_farads]
    set moved [dict get $statistics moved_farads]
    puts [format "%s: %d devices, %d resistors, %d capacitors kept, %d grounded as %d capacitors to %s (%.2f fF of %.2f fF)" \
        [file tail $output] [llength [dict get $netlist devices]] [llength [dict get $netlist resistors]] \
        [dict get $statistics kept] [dict get $statistics moved] [llength $grounded] $ground \
        [expr {$moved * 1e15}] [expr {$magic * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {couple::main $argv} message]} {
        puts stderr "ground_coupling.tcl: $message"
        exit 1
    }
}
