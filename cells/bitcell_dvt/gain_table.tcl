#!/usr/bin/env tclsh
# Read-current gain of the dual-threshold cell over its standard-Vt twin, from a run's spec/values.csv
#
#   tclsh cells/bitcell_dvt/gain_table.tcl VALUES_CSV

package require csv

namespace eval gain {
    variable rows {read_current_all iread read_current_gain gain twin_read_current iread_svt}
}

# {point {iread value iread_svt value gain value}} from the lines of values.csv
proc gain::read_values {path} {
    variable rows
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the first line is not the header row,where,value,unit,netlist"
    }
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: line $number does not hold five fields"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $rows $row]} {
            continue
        }
        if {![string is double -strict $value] || $value ne [string trim $value] || [string match -nocase *n* $value]} {
            error "$path: line $number has '$value', which is no number"
        }
        if {![regexp {^(tt|ss|ff|sf|fs) temp=(-?[0-9.]+) vdd=([0-9.]+)$} $where -> corner celsius vdd]} {
            error "$path: line $number names the point '$where', which cannot be read"
        }
        set key [list $corner $celsius $vdd]
        set name [dict get $rows $row]
        if {[dict exists $table $key $name]} {
            error "$path: line $number repeats $row at $where"
        }
        dict set table $key $name $value
    }
    if {![dict size $table]} {
        error "$path holds none of the rows [dict keys $rows]"
    }
    dict for {key found} $table {
        foreach name {iread iread_svt gain} {
            if {![dict exists $found $name]} {
                error "$path lacks $name at $key"
            }
        }
    }
    return $table
}

# Table lines, and the gain worked again from the two currents as a check on the bench
proc gain::format_table {table} {
    set out [list [format "%-6s %7s %6s %11s %15s %9s" corner temp_C vdd_V iread_uA iread_svt_uA gain_pct]]
    set order {tt ss ff sf fs}
    foreach key [lsort -command [list apply {{order a b} {
        foreach index {0 1 2} {
            set left [lindex $a $index]
            set right [lindex $b $index]
            if {$index == 0} {
                set left [lsearch $order $left]
                set right [lsearch $order $right]
            }
            if {$left != $right} {
                return [expr {$left < $right ? -1 : 1}]
            }
        }
        return 0
    }} $order] [dict keys $table]] {
        lassign $key corner celsius vdd
        set found [dict get $table $key]
        set iread [dict get $found iread]
        set twin [dict get $found iread_svt]
        set gain [dict get $found gain]
        if {$twin <= 0} {
            error "the twin's read current at $key is $twin uA"
        }
        set again [expr {100.0 * ($iread / $twin - 1.0)}]
        if {abs($again - $gain) > 0.05} {
            error "the gain at $key is $gain %, but the two currents give [format %.3f $again] %"
        }
        lappend out [format "%-6s %7s %6s %11.2f %15.2f %9.1f" $corner $celsius $vdd $iread $twin $gain]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh cells/bitcell_dvt/gain_table.tcl VALUES_CSV"
        exit 2
    }
    if {[catch {puts [join [gain::format_table [gain::read_values [lindex $argv 0]]] \n]} message]} {
        puts stderr "gain_table: $message"
        exit 1
    }
}
