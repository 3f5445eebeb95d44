#!/usr/bin/env tclsh
# An array bench with the extracted wiring scaled to a wiring corner, for the corner-crossing study
# (doc/corner_crossings.rst); signoff/crossings_array.toml runs it as a command bench.
#   tclsh arrays/wiring_corner.tcl BENCH
#
# signoff's res and cap corner keys swap only the kit's models of resistor and capacitor devices. The
# extracted arrays hold none: their wiring is plain R and C elements whose values Magic wrote from the
# nominal sheet resistances and capacitances, so those keys leave every figure of the arrays unchanged.
# This script stands in. From signoff's environment it reads the extracted netlist ($SIGNOFF_NETLIST),
# the model header ($SIGNOFF_HEADER) and the corner's parameters wire_r and wire_c ($SIGNOFF_WIRE_R,
# $SIGNOFF_WIRE_C). It multiplies every R element of the extracted netlist by wire_r and every C element
# by wire_c, runs the bench's own netlist (build/benches/BENCH.spice, with its schematic copies of the
# cells left out) on the scaled netlist in ngspice, and prints the figures of the bench's checker:
# arrays/pattern_check.tcl for a pattern bench, and for the word-line delay bench the deck's own figure
# lines and those of arrays/wl_delay_check.tcl.
# It exits 1 when an input is missing or garbled, when ngspice fails, or when the checker fails.

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval wiring {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

proc wiring::fail {message} {
    puts stderr "wiring_corner.tcl: $message"
    exit 1
}

proc wiring::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A factor from the environment: a finite number above 0
proc wiring::factor {name} {
    variable number
    if {![info exists ::env($name)]} {
        error "$name is not set; the corner needs the parameter [string tolower [string range $name 8 end]]"
    }
    set value $::env($name)
    if {![regexp $number $value] || $value <= 0 || $value > 100} {
        error "$name is '$value', not a factor above 0"
    }
    return $value
}

# The netlist text with every R and C element inside a subcircuit scaled. Returns {text resistors capacitors}.
# An R or C line must be NAME NODE NODE VALUE with a plain number, so that no element is left unscaled.
proc wiring::scale {text r_factor c_factor} {
    variable number
    set lines {}
    set counts [dict create R 0 C 0]
    set inside 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set first [string toupper [string index $line 0]]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
        } elseif {$first in {R C}} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4 || ![regexp $number [lindex $words 3]]} {
                error "line $line_number of the netlist is an $first element that cannot be scaled: '$line'"
            }
            if {!$inside} {
                error "line $line_number of the netlist is an $first element outside a subcircuit: '$line'"
            }
            set factor [expr {$first eq "R" ? $r_factor : $c_factor}]
            lset words 3 [format %.6g [expr {[lindex $words 3] * $factor}]]
            set line [join $words]
            dict incr counts $first
        } elseif {[string index $line 0] eq "+"} {
            # a continuation of an R or C element would carry more of its value
            set previous [string toupper [string index [lindex $lines end] 0]]
            if {$previous in {R C}} {
                error "line $line_number of the netlist continues an $previous element"
            }
        }
        lappend lines $line
    }
    if {[dict get $counts R] == 0 || [dict get $counts C] == 0} {
        error "the netlist holds [dict get $counts R] resistors and [dict get $counts C] capacitors; an extracted array holds both"
    }
    return [list [join $lines \n] [dict get $counts R] [dict get $counts C]]
}

# The bench's netlist without its own subcircuits and without .end, ready to follow the cells
proc wiring::bench_body {text} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set inside 0
            continue
        }
        if {$inside || [regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\.(lib|include)\s} $line]} {
            error "the bench netlist loads its own models or cells: '$line'"
        }
        if {[regexp -nocase {^xarray\s} $line]} {
            incr found
        }
        lappend lines $line
    }
    if {$inside} {
        error "the bench netlist ends inside a subcircuit"
    }
    if {$found != 1} {
        error "the bench netlist places the array $found times, not once"
    }
    return [join $lines \n]
}

# The 'name = number' lines that a deck echoes, one space either side of the sign; ngspice's own
# measure lines pad the sign and are left out. A log without any fails.
proc wiring::deck_figures {log} {
    set figures [regexp -all -inline -line {^[a-z][a-z0-9_]* = [-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $log]
    if {![llength $figures]} {
        error "the deck printed no 'name = number' figure"
    }
    return $figures
}

proc wiring::main {arguments} {
    global root
    if {[llength $arguments] != 1 || ![regexp {^(pattern_\w+|wl_delay_\w+)$} [lindex $arguments 0] -> bench]} {
        error "usage: tclsh arrays/wiring_corner.tcl BENCH, where BENCH is pattern_NAME or wl_delay_NAME"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff runs this script as a command bench"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set r_factor [factor SIGNOFF_WIRE_R]
    set c_factor [factor SIGNOFF_WIRE_C]
    lassign [scale [slurp $::env(SIGNOFF_NETLIST) "the extracted netlist"] $r_factor $c_factor] cells resistors capacitors
    set body [bench_body [slurp [file join $root build benches $bench.spice] "the bench netlist"]]

    set handle [open [file join $folder cells_scaled.spice] w]
    puts $handle "* Extracted netlist with R x $r_factor and C x $c_factor, written by arrays/wiring_corner.tcl"
    puts $handle $cells
    close $handle
    set title "* $bench with the wiring scaled, R x $r_factor, C x $c_factor"
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join [list $title ".include $::env(SIGNOFF_HEADER)" \
        ".include [file join $folder cells_scaled.spice]" $body ".end"] \n]
    close $handle

    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >deck.log 2>&1"} message]} {
        error "ngspice failed on the scaled $bench; see [file join $folder deck.log]"
    }
    set log [slurp [file join $folder deck.log] "the ngspice log"]
    if {[regexp -line {^(Error|.*[Ee]rror:).*$} $log line]} {
        error "ngspice reported '$line' on the scaled $bench; see [file join $folder deck.log]"
    }
    if {[string match pattern_* $bench]} {
        set check [list tclsh [file join $root arrays pattern_check.tcl] [file join $root benches $bench.vec] $folder]
    } else {
        set check [list tclsh [file join $root arrays wl_delay_check.tcl] [file join $folder deck.log] \
            -report [file join $folder wl_delay_check.txt]]
    }
    if {[catch {exec {*}$check 2>@1} output]} {
        error "the checker of $bench failed on the scaled run: $output"
    }
    puts "wire_resistors = $resistors"
    puts "wire_capacitors = $capacitors"
    # The word-line delay deck prints its own figures, such as sense_margin_ps, as 'name = number'
    # lines, which its checker does not repeat
    if {[string match wl_delay_* $bench]} {
        puts [join [deck_figures $log] \n]
    }
    puts $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wiring::main $argv} message]} {
        wiring::fail $message
    }
}
