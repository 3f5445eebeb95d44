# Symbol pins, waveforms and the bench schematic of the generated array schematics and benches

namespace eval xschem_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Pin positions of a symbol, from its B 5 boxes
proc xschem_bench::pins {path} {
    if {[catch {open $path} handle]} {
        error "cannot read the symbol $path"
    }
    set pins {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 properties]
                && [regexp {(?:^|\s)name=(\S+)} $properties -> pin]} {
            dict set pins $pin [list [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    close $handle
    if {![dict size $pins]} {
        error "$path has no pins"
    }
    return $pins
}

# xschem attribute text: braces, quotes and backslashes escaped
proc xschem_bench::quoted {text} {
    return [string map [list \\ \\\\ \" \\\" \{ \\\{ \} \\\}] $text]
}

proc xschem_bench::ns {value} {
    return [format %.4gn $value]
}

# Piecewise-linear waveform from a list of {time level} changes in ns, level 0 or 1, with high
# standing for the level 1 (a number or {vdd}); every edge takes edge ns
proc xschem_bench::pwl {changes edge {high 1}} {
    set level [lindex $changes 0 1]
    set points [list 0 [expr {$level ? $high : 0}]]
    foreach change [lrange $changes 1 end] {
        lassign $change time next
        if {$next == $level} {
            continue
        }
        lappend points [ns $time] [expr {$level ? $high : 0}] [ns [expr {$time + $edge}]] [expr {$next ? $high : 0}]
        set level $next
    }
    return "pwl([join $points])"
}

# Bitline switch control and data sources of the pattern's cycles, each {op bits}. The switches are
# closed except from just before a read's word-line edge until the restore. Both bitlines sit high, but a
# write pulls BL low for a 0 and BLB low for a 1, from the restore of the cycle before (the start, for
# the first) to its own restore.
proc xschem_bench::bitline_sources {cycles columns period release restore edge} {
    set lines {}
    set changes [list {0 1}]
    set k 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "read"} {
            set start [expr {$k * $period}]
            lappend changes [list [expr {$start + $release}] 0] [list [expr {$start + $restore}] 1]
        }
        incr k
    }
    lappend lines "venable enable 0 [pwl $changes $edge]"

    for {set c 0} {$c < $columns} {incr c} {
        foreach side {bl blb} {
            set changes {}
            set k 0
            foreach cycle $cycles {
                lassign $cycle op bits
                set bit [string index $bits $c]
                set level [expr {!($op eq "write" && (($side eq "bl") == ($bit == 0)))}]
                lappend changes [list [expr {$k ? ($k - 1) * $period + $restore : 0}] $level]
                incr k
            }
            lappend changes [list [expr {($k - 1) * $period + $restore}] 1]
            lappend lines "v${side}$c ${side}${c}_drive 0 [pwl $changes $edge \{vdd\}]"
            lappend lines "s${side}$c ${side}${c}_drive $side$c enable 0 bitline_switch"
        }
    }
    return $lines
}

# Bench schematic of one array: its symbol with a label on every pin, a driver resistor of
# wl_ohms in front of every word line, the note as text and the stimulus as a code block
proc xschem_bench::schematic {name rows header note wl_ohms stimulus} {
    variable root
    set symbol arrays/$name.sym
    set pins [pins [file join $root $symbol]]
    set elements [list "v {xschem version=3.4.7 file_version=1.2\n* $header\n}" \
        "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend elements "T {$note} -400 -300 0 0 0.3 0.3 {}"
    lappend elements "C {$symbol} 0 0 0 0 {name=xarray}"

    # labels face away from the symbol body
    set count 0
    dict for {pin position} $pins {
        lassign $position x y
        set net [expr {$pin eq "VSS" ? "GND" : [string tolower $pin]}]
        if {$pin eq "VSS"} {
            lappend elements "C {gnd.sym} $x $y 0 0 {name=l[incr count] lab=GND}"
            continue
        }
        set orientation [expr {$x <= 0 ? "0 0" : ($x >= 360 ? "0 1" : ($y <= 0 ? "1 0" : "3 0"))}]
        lappend elements "C {lab_pin.sym} $x $y $orientation {name=l[incr count] sig_type=std_logic lab=$net}"
    }

    # word-line drivers
    for {set r 0} {$r < $rows} {incr r} {
        set x -300
        set y [expr {$r * 100}]
        lappend elements "C {res.sym} $x $y 0 0 {name=rwl$r value=$wl_ohms}"
        lappend elements "C {lab_pin.sym} $x [expr {$y - 30}] 1 0 {name=l[incr count] sig_type=std_logic lab=wl${r}_drive}"
        lappend elements "C {lab_pin.sym} $x [expr {$y + 30}] 3 0 {name=l[incr count] sig_type=std_logic lab=wl$r}"
    }

    lappend elements "C {code_shown.sym} -400 [expr {$rows * 100 + 100}] 0 0 {name=stimulus only_toplevel=false value=\"[quoted $stimulus]\"}"
    return [join $elements \n]\n
}
