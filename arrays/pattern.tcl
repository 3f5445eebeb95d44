#!/usr/bin/env tclsh
# Writes the array pattern: an xschem bench for the transistor-level run and the same cycles as vectors
#   tclsh arrays/pattern.tcl ?-out FOLDER? ?-params FILE? ?ARRAY ...?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root arrays xschem_bench.tcl]

proc fail {message} {
    puts stderr "pattern.tcl: $message"
    exit 1
}

# Cycle timing in ns. Each cycle precharges both bitlines, then raises one word line. A write drives one
# bitline of each column low through the bench's switch before the word line rises. A read lets the
# bitlines float from just before the word-line edge, and they are sampled a fixed delay after it.
# Edges share their corners where they can: the release falls with the word line's rise, the restore
# starts as the word line ends falling, and the next cycle's write data is applied at that restore. Each
# corner of a waveform is a breakpoint that ngspice steps short after. Sharing them, and stopping one
# step after the last sample, cut the time points of an 8x8 run from 429 to 291.
namespace eval timing {
    variable period 2.0
    variable edge 0.05
    variable release 0.30
    variable wl_rise 0.30
    variable wl_fall 1.10
    variable restore 1.15
    variable sense 0.50
    variable step 0.2
}

# Bench drivers: word-line driver resistance and bitline switch, both ideal apart from these values
namespace eval driver {
    variable wl_ohms 100
    variable switch_on 100
}

# Arguments
set folder [file join $root benches]
set params_file [file join $root arrays params.tcl]
set wanted {}
for {set index 0} {$index < $argc} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -out - -params {
            if {$index + 1 >= $argc} {
                fail "$argument needs a value"
            }
            set value [lindex $argv [incr index]]
            if {$argument eq "-out"} {
                set folder $value
            } else {
                set params_file $value
            }
        }
        default {
            if {[string match -* $argument]} {
                fail "unknown option $argument (expected -out FOLDER, -params FILE and array names)"
            }
            lappend wanted $argument
        }
    }
}
if {![file readable $params_file] || [catch {namespace eval params [list source $params_file]} message]} {
    fail "cannot read the array sizes in $params_file"
}
if {![array exists params::arrays] || [array size params::arrays] == 0} {
    fail "$params_file sets no arrays(NAME) {ROWS COLUMNS}"
}
if {![llength $wanted]} {
    set wanted [lsort [array names params::arrays]]
}
foreach name $wanted {
    if {![info exists params::arrays($name)]} {
        fail "$params_file has no array $name"
    }
    set size $params::arrays($name)
    if {[llength $size] != 2} {
        fail "arrays($name) must be {ROWS COLUMNS}, got '$size'"
    }
    foreach count $size {
        if {![string is integer -strict $count] || $count < 2} {
            fail "rows and columns of $name must be whole numbers of at least 2, got '$size'"
        }
    }
}

# The pattern on the two corner words, first and last row: a march on a checkerboard background,
# up w(D), up (r(D) w(~D)), down r(~D). D alternates along the row and the last row takes the inverse
# of the first, so every cell is written and read at both values with its neighbours at the other.
# Eight cycles is the least that covers the march and the checkerboard. Returns a list of {op row bits}.
proc cycles_of {rows columns} {
    set first 0
    set last [expr {$rows - 1}]
    set checker {}
    for {set c 0} {$c < $columns} {incr c} {
        append checker [expr {$c % 2}]
    }
    set inverse [string map {0 1 1 0} $checker]
    return [list \
        [list write $first $checker] [list write $last $inverse] \
        [list read $first $checker] [list write $first $inverse] [list read $last $inverse] [list write $last $checker] \
        [list read $last $checker] [list read $first $inverse]]
}

proc ns {value} {
    return [format %.4gn $value]
}

# Waveform edges take timing::edge
proc pwl {changes {high 1}} {
    return [xschem_bench::pwl $changes $timing::edge $high]
}

# Netlist text of the stimulus and the control block for one array
proc stimulus {name rows columns cycles} {
    set period $timing::period
    set stop 0
    set k 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "read"} {
            set stop [expr {max($stop, $k * $period + $timing::wl_rise + $timing::sense + $timing::step)}]
        }
        incr k
    }
    set lines {}
    lappend lines "* supply and bench drivers (ideal, bench only)"
    lappend lines "vsupply vdd 0 \{vdd\}"
    lappend lines ".model bitline_switch sw vt=0.5 vh=0.1 ron=$driver::switch_on roff=1e12"
    # A layout fault can leave a net with no DC path, such as the far piece of a cut word line, which
    # touches only gates. ngspice's operating point then fails every method, and the run of the word-line
    # open spent about 650 Newton iterations before its transient started. A shunt of 1e12 ohm from each
    # node to ground gives such a net a DC level. On the clean 8x8 at tt, 1.4 V, -40 C it moved no sampled
    # bitline by more than 10 uV (design review R13).
    lappend lines ".option rshunt=1e12"

    # Sources swing to {vdd} in the waveform itself. A controlled source scaling a unit waveform stops
    # ngspice's KLU solver at the first time step ("timestep too small").
    for {set r 0} {$r < $rows} {incr r} {
        set changes [list {0 0}]
        set k 0
        foreach cycle $cycles {
            lassign $cycle op row
            if {$row == $r} {
                set start [expr {$k * $period}]
                lappend changes [list [expr {$start + $timing::wl_rise}] 1] [list [expr {$start + $timing::wl_fall}] 0]
            }
            incr k
        }
        if {[llength $changes] == 1} {
            lappend lines "vwl$r wl${r}_drive 0 0"
        } else {
            lappend lines "vwl$r wl${r}_drive 0 [pwl $changes \{vdd\}]"
        }
    }

    # Bitline switches and data
    set data {}
    foreach cycle $cycles {
        lappend data [list [lindex $cycle 0] [lindex $cycle 2]]
    }
    lappend lines {*}[xschem_bench::bitline_sources $data $columns $period $timing::release $timing::restore $timing::edge]

    # Control: sample the bitlines of every read at the sense time and write them for the checker
    lappend lines ".control" "set num_threads=1"
    set saved {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend saved bl$c blb$c
    }
    lappend lines "save [join $saved]"
    lappend lines "tran [ns $timing::step] [ns $stop] 0 [ns $timing::step]"
    lappend lines "echo pattern [llength $cycles] $columns > bitlines.txt"
    set k 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "read"} {
            set at [ns [expr {$k * $period + $timing::wl_rise + $timing::sense}]]
            for {set c 0} {$c < $columns} {incr c} {
                lappend lines "meas tran bl_${k}_$c find v(bl$c) at=$at"
                lappend lines "meas tran blb_${k}_$c find v(blb$c) at=$at"
                lappend lines "echo bitlines $k $c \$&bl_${k}_$c \$&blb_${k}_$c >> bitlines.txt"
            }
        }
        incr k
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# Vectors with expected data, for the checker and the behavioural model's testbench
proc vectors {name rows columns cycles} {
    set lines [list "# Generated by arrays/pattern.tcl from the array sizes. Do not edit." \
        "array $name rows $rows columns $columns cycles [llength $cycles] period_ns $timing::period sense_ns $timing::sense"]
    set k 0
    foreach cycle $cycles {
        lassign $cycle op row bits
        set sense [expr {$op eq "read" ? [format %.4e [expr {($k * $timing::period + $timing::wl_rise + $timing::sense) * 1e-9}]] : "-"}]
        lappend lines "$k $op $row $bits $sense"
        incr k
    }
    return [join $lines \n]\n
}

proc schematic {name rows columns cycles} {
    set note "Pattern bench of $name: a march on a checkerboard background on rows 0 and [expr {$rows - 1}], [llength $cycles] cycles of $timing::period ns.\nWord lines are driven from the left edge and bitlines from the bottom edge through the bench's own drivers.\nThe bitlines are sampled [format %.2f $timing::sense] ns after each read's word-line edge, and arrays/pattern_check.tcl applies the 100 mV sense rule."
    if {[catch {xschem_bench::schematic $name $rows "Generated by arrays/pattern.tcl from the array sizes. Do not edit." \
            $note $driver::wl_ohms [stimulus $name $rows $columns $cycles]} text]} {
        fail $text
    }
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

file mkdir $folder
foreach name $wanted {
    lassign $params::arrays($name) rows columns
    set cycles [cycles_of $rows $columns]
    set bench pattern_[string map {array_ ""} $name]
    write_file [file join $folder $bench.sch] [schematic $name $rows $columns $cycles]
    write_file [file join $folder $bench.vec] [vectors $name $rows $columns $cycles]
    puts "$bench: [llength $cycles] cycles on rows 0 and [expr {$rows - 1}] of $name"
}
