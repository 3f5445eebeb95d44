#!/usr/bin/env tclsh
# Writes the word-line delay bench of an array, with probes on its extracted WL0 pieces
#   tclsh arrays/wl_delay.tcl ?-array array_16x16? ?-build build? ?-out benches? ?-check 0|1?

source [file join [file dirname [file normalize [info script]]] array_rc.tcl]
source [file join [file dirname [file normalize [info script]]] xschem_bench.tcl]

namespace eval wl_delay {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Largest time step (ns). Against a 10 ps step, 50 ps moves the far-end delay by about 1 ps and
    # the 100 mV times by about 5 ps, in about a third of the run time. The pattern bench's 0.2 ns
    # would leave the 50 % times to interpolation across the whole edge.
    variable step 0.05

    # Read threshold of the sense rule (V)
    variable sense_split 0.1

    # Window of the near column's split rate (ps)
    variable linear 40
}

# The pattern bench's cycle timing and word-line driver, read from arrays/pattern.tcl so that the
# two benches cannot drift apart. pattern.tcl runs when sourced, so only its two blocks are taken.
proc wl_delay::pattern_settings {path} {
    set text [array_rc::slurp $path]
    foreach block {timing driver} {
        set start [string first "namespace eval $block \{" $text]
        if {$start < 0} {
            error "$path has no 'namespace eval $block' block"
        }
        set end $start
        while {1} {
            set end [string first "\}" $text [expr {$end + 1}]]
            if {$end < 0} {
                error "$path: the $block block never closes"
            }
            set script [string range $text $start $end]
            if {[info complete $script]} {
                break
            }
        }
        namespace eval ::wl_delay::pattern [string map [list "namespace eval $block" "namespace eval ::wl_delay::pattern::$block"] $script]
    }
    foreach name {timing::period timing::edge timing::release timing::wl_rise timing::wl_fall
            timing::restore timing::sense driver::wl_ohms driver::switch_on} {
        set variable ::wl_delay::pattern::$name
        if {![info exists $variable] || ![string is double -strict [set $variable]] || [set $variable] <= 0} {
            error "$path sets no positive $name"
        }
    }
}

# WL0 pieces at the access gates of the first and last live columns: the nearer gate of column 0
# and the farther gate of the last column, by resistance from the WL0 port. Also the extracted
# wiring capacitance of WL0 and the number of gates on it.
proc wl_delay::probes {netlist} {
    set bitlines [lsort -integer [lmap port [dict get $netlist ports] {
        expr {[regexp {^BL([0-9]+)$} $port -> n] ? $n : [continue]}
    }]]
    if {[llength $bitlines] < 2} {
        error "the netlist has fewer than two BL ports"
    }
    if {"WL0" ni [dict get $netlist ports]} {
        error "the netlist has no WL0 port"
    }
    set word [array_rc::pieces $netlist WL0]
    set ends {}
    foreach column [list [lindex $bitlines 0] [lindex $bitlines end]] {
        set gates {}
        foreach device [array_rc::devices_on $netlist [concat [array_rc::pieces $netlist BL$column] [array_rc::pieces $netlist BLB$column]] {d s}] {
            set gate [lindex $device 1 1]
            if {$gate in $word} {
                lappend gates $gate
            }
        }
        if {![llength $gates]} {
            error "no device on BL$column or BLB$column has its gate on a WL0 piece"
        }
        lappend ends [array_rc::resistance [dict get $netlist resistors] WL0 [lsort -unique $gates] $word]
    }
    lassign $ends first last

    # Nearest gate of the first column
    set near ""
    dict for {node ohms} $first {
        if {$near eq "" || $ohms < [lindex $near 1]} {
            set near [list $node $ohms]
        }
    }
    set far [array_rc::greatest $last]
    if {[lindex $far 1] <= [lindex $near 1]} {
        error "the far gate [lindex $far 0] ([lindex $far 1] ohm) is not farther than the near gate [lindex $near 0] ([lindex $near 1] ohm)"
    }
    set gates [llength [array_rc::devices_on $netlist $word g]]
    lassign [array_rc::net_capacitance $netlist $word] wiring
    # The near column's bitline pair: the extracted capacitance between BL and BLB, which lets the
    # floating high side follow the falling one in a read
    set first [lindex $bitlines 0]
    lassign [array_rc::net_capacitance $netlist [array_rc::pieces $netlist BL$first] BLB$first] -> coupling
    return [dict create near [lindex $near 0] near_ohms [lindex $near 1] far [lindex $far 0] far_ohms [lindex $far 1] \
        first $first last [lindex $bitlines end] gates $gates wiring $wiring coupling $coupling]
}

# Bench name of an array node: a piece inside the instance, or the port's own net outside it
proc wl_delay::node {piece} {
    return [expr {$piece eq "WL0" ? "wl0" : "xarray.[string tolower $piece]"}]
}

proc wl_delay::ns {value} {
    return [format %.4gn $value]
}

# Waveform edges as in the pattern bench
proc wl_delay::pwl {changes {high 1}} {
    return [xschem_bench::pwl $changes $pattern::timing::edge $high]
}

# Cycles on row 0: write a checkerboard, raise the word line once with the bitlines held, read it
# back, then write and read the inverse, so the far column is read at both values
proc wl_delay::cycles_of {columns} {
    set checker {}
    for {set c 0} {$c < $columns} {incr c} {
        append checker [expr {$c % 2}]
    }
    set inverse [string map {0 1 1 0} $checker]
    return [list [list write $checker] [list hold $checker] [list read $checker] [list write $inverse] [list read $inverse]]
}

# Split of a column that reads its stored bit: the side of the stored 0 falls
proc wl_delay::split_of {column bit} {
    return [expr {$bit ? "v(bl$column)-v(blb$column)" : "v(blb$column)-v(bl$column)"}]
}

proc wl_delay::stimulus {rows columns probes} {
    variable step
    variable sense_split
    variable linear
    namespace upvar pattern::timing period period edge edge release release wl_rise wl_rise \
        wl_fall wl_fall restore restore sense sense
    set cycles [cycles_of $columns]
    set first [dict get $probes first]
    set last [dict get $probes last]
    set near [node [dict get $probes near]]
    set far [node [dict get $probes far]]

    set lines {}
    lappend lines "* supply and bench drivers (ideal, bench only)"
    lappend lines "vsupply vdd 0 \{vdd\}"
    lappend lines ".model bitline_switch sw vt=0.5 vh=0.1 ron=$pattern::driver::switch_on roff=1e12"

    # Sources swing to {vdd} in the waveform itself. A controlled source scaling a unit waveform stops
    # ngspice's KLU solver at the first time step.
    set changes [list {0 0}]
    for {set k 0} {$k < [llength $cycles]} {incr k} {
        set start [expr {$k * $period}]
        lappend changes [list [expr {$start + $wl_rise}] 1] [list [expr {$start + $wl_fall}] 0]
    }
    lappend lines "vwl0 wl0_drive 0 [pwl $changes \{vdd\}]"
    for {set r 1} {$r < $rows} {incr r} {
        lappend lines "vwl$r wl${r}_drive 0 0"
    }

    # Bitline switches and data, as in the pattern bench
    lappend lines {*}[xschem_bench::bitline_sources $cycles $columns $period $release $restore $edge]

    # Times of the hold cycle (1) and the two reads (2 and 4)
    set hold_edge [expr {$period + $wl_rise}]
    set hold_settled [expr {$period + $wl_fall - $edge}]
    set hold_early [expr {$hold_edge + ($hold_settled - $hold_edge) * 2 / 3}]
    set checker [lindex $cycles 2 1]
    set inverse [lindex $cycles 4 1]
    set read_edge(a) [expr {2 * $period + $wl_rise}]
    set read_edge(b) [expr {4 * $period + $wl_rise}]
    set bit_far(a) [string index $checker $last]
    set bit_far(b) [string index $inverse $last]
    set bit_near [string index $checker $first]
    set near_line [expr {$bit_near ? "blb$first" : "bl$first"}]
    set far_line [expr {[string index [lindex $cycles 1 1] $last] ? "blb$last" : "bl$last"}]
    set stop [expr {$read_edge(b) + $sense + 0.2}]

    lappend lines ".control" "set num_threads=1"
    lappend lines "save wl0_drive $near $far vdd bl$first blb$first bl$last blb$last i(vwl0) i(v$near_line) i(v$far_line)"
    lappend lines "tran [ns $step] [ns $stop] 0 [ns $step]"
    lappend lines "let high = v(vdd)\[0\]" "let half = high/2" "let ninety = 0.9*high"

    lappend lines "* word-line times, bitlines held"
    lappend lines "meas tran t_source when v(wl0_drive)=\$&half rise=1 td=[ns $period]"
    lappend lines "meas tran t_near when v($near)=\$&half rise=1 td=[ns $period]"
    lappend lines "meas tran t_far when v($far)=\$&half rise=1 td=[ns $period]"
    lappend lines "meas tran t_far90 when v($far)=\$&ninety rise=1 td=[ns $period]"
    lappend lines "let wl_source_half_ps = (t_source-[ns $hold_edge])*1e12"
    lappend lines "let wl_near_ps = (t_near-t_source)*1e12"
    lappend lines "let wl_far_ps = (t_far-t_source)*1e12"
    lappend lines "let wl_far90_ps = (t_far90-t_source)*1e12"

    lappend lines "* driver charge and read current, bitlines held"
    lappend lines "meas tran q_early integ i(vwl0) from=[ns $hold_edge] to=[ns $hold_early]"
    lappend lines "meas tran q_settled integ i(vwl0) from=[ns $hold_edge] to=[ns $hold_settled]"
    lappend lines "meas tran i_near find i(v$near_line) at=[ns $hold_settled]"
    lappend lines "meas tran i_far find i(v$far_line) at=[ns $hold_settled]"
    lappend lines "let wl_charge_fc = -q_settled*1e15"
    lappend lines "let wl_charge_early_fc = -q_early*1e15"
    lappend lines "let wl_supply_v = high"
    lappend lines "let iread_near_ua = -i_near*1e6"
    lappend lines "let iread_far_ua = -i_far*1e6"

    lappend lines "* splits at the sense time and the far column's 100 mV times, stored ${bit_far(a)} then ${bit_far(b)}"
    lappend lines "let split_near = [split_of $first $bit_near]"
    lappend lines "let split_far_a = [split_of $last $bit_far(a)]"
    lappend lines "let split_far_b = [split_of $last $bit_far(b)]"
    lappend lines "meas tran s_near find split_near at=[ns [expr {$read_edge(a) + $sense}]]"
    lappend lines "meas tran s_far_a find split_far_a at=[ns [expr {$read_edge(a) + $sense}]]"
    lappend lines "meas tran s_far_b find split_far_b at=[ns [expr {$read_edge(b) + $sense}]]"
    lappend lines "meas tran t_far_a when split_far_a=$sense_split rise=1 td=[ns $read_edge(a)]"
    lappend lines "meas tran t_far_b when split_far_b=$sense_split rise=1 td=[ns $read_edge(b)]"
    lappend lines "let split_near_mv = s_near*1e3"
    lappend lines "let split_far${bit_far(a)}_mv = s_far_a*1e3"
    lappend lines "let split_far${bit_far(b)}_mv = s_far_b*1e3"
    lappend lines "let t100_far${bit_far(a)}_ps = (t_far_a-[ns $read_edge(a)])*1e12"
    lappend lines "let t100_far${bit_far(b)}_ps = (t_far_b-[ns $read_edge(b)])*1e12"
    lappend lines "let t100_far_ps = t100_far1_ps"
    lappend lines "if t100_far0_ps > t100_far1_ps" "let t100_far_ps = t100_far0_ps" "end"
    lappend lines "let sense_ps = [format %.1f [expr {$sense * 1000}]]"
    lappend lines "let sense_margin_ps = sense_ps-t100_far_ps"
    lappend lines "let wl_far_after_near_ps = wl_far_ps-wl_near_ps"
    lappend lines "let wl_far90_after_far_ps = wl_far90_ps-wl_far_ps"

    # Near column's split rate while its bitline is still high enough for the access device to stay
    # saturated: from one edge plus 10 ps after the word-line source edge (the near gate is then fully
    # up) over the next $linear ps
    set from [expr {$read_edge(a) + $edge + 0.010}]
    set to [expr {$from + $linear / 1000.0}]
    lappend lines "* near column's split rate from [ns $from] to [ns $to]"
    lappend lines "meas tran s_lin_from find split_near at=[ns $from]"
    lappend lines "meas tran s_lin_to find split_near at=[ns $to]"
    lappend lines "let split_near_from_mv = s_lin_from*1e3"
    lappend lines "let split_near_rate_mv_per_ps = (s_lin_to-s_lin_from)*1e3/$linear"

    # One line each for the checker, from the same run
    foreach name {wl_source_half_ps wl_near_ps wl_far_ps wl_far90_ps wl_charge_fc wl_charge_early_fc wl_supply_v
            iread_near_ua iread_far_ua split_near_mv split_far0_mv split_far1_mv t100_far0_ps t100_far1_ps
            t100_far_ps sense_ps sense_margin_ps wl_far_after_near_ps wl_far90_after_far_ps split_near_from_mv
            split_near_rate_mv_per_ps} {
        lappend lines "echo $name = \$&$name"
    }
    lappend lines [format "echo wl_wiring_ff = %.4f" [expr {[dict get $probes wiring] * 1e15}]]
    lappend lines "echo wl_gates = [dict get $probes gates]"
    lappend lines [format "echo bl_coupling_ff = %.4f" [expr {[dict get $probes coupling] * 1e15}]]
    lappend lines ".endc"
    return [join $lines \n]
}

proc wl_delay::schematic {name rows columns probes} {
    set note "Word-line delay of $name, clean layout only: WL0 is driven as in the pattern bench and probed at\nthe access gates of columns [dict get $probes first] ([dict get $probes near]) and [dict get $probes last] ([dict get $probes far]).\nRow 0 is written, held with the bitlines at VDD, read, and written and read again inverted."
    return [xschem_bench::schematic $name $rows "Generated by arrays/wl_delay.tcl from the extracted $name. Do not edit." \
        $note $pattern::driver::wl_ohms [stimulus $rows $columns $probes]]
}

proc wl_delay::main {argv} {
    variable root
    set name array_16x16
    set build [file join $root build]
    set folder [file join $root benches]
    set check 0
    if {[llength $argv] % 2} {
        error "options come in pairs"
    }
    foreach {option value} $argv {
        switch -- $option {
            -array {set name $value}
            -build {set build [file normalize $value]}
            -out {set folder [file normalize $value]}
            -check {
                if {![string is boolean -strict $value]} {
                    error "-check takes 0 or 1"
                }
                set check [string is true $value]
            }
            default {error "unknown option $option (use -array, -build, -out, -check)"}
        }
    }
    pattern_settings [file join $root arrays pattern.tcl]
    set netlist_file [file join $build extracted $name.spice]
    set netlist [array_rc::read_netlist $netlist_file]
    if {[dict get $netlist name] ne $name} {
        error "$netlist_file holds [dict get $netlist name], not $name"
    }
    set rows [llength [lsearch -all -regexp [dict get $netlist ports] {^WL[0-9]+$}]]
    set columns [llength [lsearch -all -regexp [dict get $netlist ports] {^BL[0-9]+$}]]
    set probes [probes $netlist]
    set text [schematic $name $rows $columns $probes]
    set bench [file join $folder wl_delay_[string map {array_ ""} $name].sch]

    if {$check} {
        if {![file isfile $bench] || [array_rc::slurp $bench] ne $text} {
            error "$bench does not match the extracted $name (probes [dict get $probes near] and [dict get $probes far]); run tclsh arrays/wl_delay.tcl -array $name"
        }
        puts "wl_delay: $bench matches $netlist_file"
        return
    }
    file mkdir $folder
    set handle [open $bench w]
    puts -nonewline $handle $text
    close $handle
    puts [format "wl_delay: %s, near %s (%.0f ohm), far %s (%.0f ohm), %d gates, %.2f fF of wiring" $bench \
        [dict get $probes near] [dict get $probes near_ohms] [dict get $probes far] [dict get $probes far_ohms] \
        [dict get $probes gates] [expr {[dict get $probes wiring] * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wl_delay::main $argv} message]} {
        puts stderr "wl_delay: $message"
        exit 1
    }
    exit 0
}
