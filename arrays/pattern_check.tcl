#!/usr/bin/env tclsh
# Read errors and least bitline split of a pattern run, from its vectors and sampled bitlines

namespace eval pattern_check {
    # Least split in the expected direction that the sense amplifier resolves, in V
    variable sense_split 0.100
    # Printed decimals do not subtract exactly in binary (1.4 - 1.3 comes out below 0.1), so we
    # compare a split with 1 nV of slack, far below the 1 uV that ngspice prints.
    variable slack 1e-9
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Words

proc pattern_check::whole {word} {
    return [regexp {^(0|[1-9]\d{0,8})$} $word]
}

# A decimal number whose value is finite (1e400 passes the pattern but reads as Inf)
proc pattern_check::finite {word} {
    variable number
    return [expr {[regexp $number $word] && abs($word) < 1e6}]
}

proc pattern_check::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what file $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Vectors

proc pattern_check::read_header {where words} {
    set keys {array rows columns cycles period_ns sense_ns}
    if {[llength $words] != 2 * [llength $keys]} {
        error "$where is not a header of [join $keys {, }] and their values"
    }
    set header [dict create]
    foreach {key value} $words expected $keys {
        if {$key ne $expected} {
            error "$where names '$key' where '$expected' was expected"
        }
        dict set header $key $value
    }
    foreach key {rows columns cycles} {
        if {![whole [dict get $header $key]] || [dict get $header $key] == 0} {
            error "$where gives $key '[dict get $header $key]', not a whole number above 0"
        }
    }
    foreach key {period_ns sense_ns} {
        if {![finite [dict get $header $key]] || [dict get $header $key] <= 0} {
            error "$where gives $key '[dict get $header $key]', not a time above 0"
        }
    }
    return $header
}

# Returns the header as a dict, with the cycles under lines as {op row bits sense}
proc pattern_check::read_vectors {path} {
    set text [read_text $path vectors]

    set header {}
    set cycles {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set where "$path: line $line_number"
        if {$header eq ""} {
            set header [read_header $where $words]
            set rows [dict get $header rows]
            set columns [dict get $header columns]
            continue
        }

        if {[llength $words] != 5} {
            error "$where does not hold the five fields CYCLE OP ROW BITS SENSE"
        }
        lassign $words cycle op row bits sense
        if {$cycle ne [llength $cycles]} {
            error "$where is cycle '$cycle' where [llength $cycles] was expected"
        }
        if {$op ni {write read}} {
            error "$where has the operation '$op', which is neither write nor read"
        }
        if {![whole $row] || $row >= $rows} {
            error "$where has row '$row', which is not a row from 0 to [expr {$rows - 1}]"
        }
        if {![regexp {^[01]+$} $bits] || [string length $bits] != $columns} {
            error "$where has bits '$bits', which are not $columns of 0 and 1"
        }
        if {$op eq "write" && $sense ne "-"} {
            error "$where gives the write a sense time '$sense' where '-' was expected"
        }
        if {$op eq "read" && (![finite $sense] || $sense <= 0)} {
            error "$where has sense time '$sense', which is not a time above 0"
        }
        lappend cycles [list $op $row $bits $sense]
    }

    if {$header eq ""} {
        error "vectors file $path holds no header"
    }
    if {[llength $cycles] != [dict get $header cycles]} {
        error "$path holds [llength $cycles] cycles where its header gives [dict get $header cycles]"
    }
    if {[lsearch -exact -index 0 $cycles read] < 0} {
        error "$path holds no read cycle"
    }
    dict set header lines $cycles
    return $header
}

# Bitlines

# Returns the samples in file order as {cycle column v_bl v_blb}. Every read cycle
# must have exactly one line for each column.
proc pattern_check::read_bitlines {path vectors} {
    set text [read_text $path bitlines]
    set cycles [dict get $vectors lines]
    set columns [dict get $vectors columns]

    set pattern {}
    set samples {}
    set seen [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set where "$path: line $line_number"
        if {$pattern eq ""} {
            lassign $words keyword pattern_cycles pattern_columns
            if {[llength $words] != 3 || $keyword ne "pattern" || ![whole $pattern_cycles] || ![whole $pattern_columns]} {
                error "$where is not a line 'pattern CYCLES COLUMNS'"
            }
            if {$pattern_cycles != [llength $cycles] || $pattern_columns != $columns} {
                error "$where gives $pattern_cycles cycles of $pattern_columns columns where the vectors give [llength $cycles] of $columns"
            }
            set pattern $words
            continue
        }

        lassign $words keyword cycle column bl blb
        if {[llength $words] != 5 || $keyword ne "bitlines"} {
            error "$where is not a line 'bitlines CYCLE COLUMN V_BL V_BLB'"
        }
        if {![whole $cycle] || $cycle >= [llength $cycles] || [lindex $cycles $cycle 0] ne "read"} {
            error "$where samples cycle '$cycle', which is not a read cycle of the vectors"
        }
        if {![whole $column] || $column >= $columns} {
            error "$where samples column '$column', which is not a column from 0 to [expr {$columns - 1}]"
        }
        foreach value [list $bl $blb] {
            if {![finite $value]} {
                error "$where has '$value', which is not a finite voltage"
            }
        }
        if {[dict exists $seen $cycle,$column]} {
            error "$where samples cycle $cycle column $column again (first at line [dict get $seen $cycle,$column])"
        }
        dict set seen $cycle,$column $line_number
        lappend samples [list $cycle $column $bl $blb]
    }

    if {$pattern eq ""} {
        error "bitlines file $path is empty"
    }
    for {set cycle 0} {$cycle < [llength $cycles]} {incr cycle} {
        if {[lindex $cycles $cycle 0] ne "read"} {
            continue
        }
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $seen $cycle,$column]} {
                error "$path has no line for cycle $cycle column $column, so the run was cut short"
            }
        }
    }
    return $samples
}

# Sense rule

# Returns errors, reads, the least split in V with its column and cycle (the first
# in file order on a tie), and every misread bit as {cycle column bit split}
proc pattern_check::judge {vectors samples} {
    variable sense_split
    variable slack
    set cycles [dict get $vectors lines]

    set result [dict create errors 0 reads 0 least {} column {} cycle {} misreads {}]
    foreach sample $samples {
        lassign $sample cycle column bl blb
        set bit [string index [lindex $cycles $cycle 2] $column]
        set split [expr {$bit ? $bl - $blb : $blb - $bl}]
        dict incr result reads
        if {$split < $sense_split - $slack} {
            dict incr result errors
            dict lappend result misreads [list $cycle $column $bit $split]
        }
        if {[dict get $result least] eq "" || $split < [dict get $result least]} {
            dict set result least $split
            dict set result column $column
            dict set result cycle $cycle
        }
    }
    return $result
}

# Command line

proc pattern_check::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: pattern_check.tcl VECTORS_FILE RUN_FOLDER"
    }
    lassign $arguments vectors_path folder
    set vectors [read_vectors $vectors_path]
    set samples [read_bitlines [file join $folder bitlines.txt] $vectors]
    set result [judge $vectors $samples]

    # Misread bits go to a file in the run folder, because signoff voids a run whose post script
    # prints anything but figures
    set handle [open [file join $folder misreads.txt] w]
    foreach misread [dict get $result misreads] {
        lassign $misread cycle column bit split
        puts $handle [format "error: cycle %d column %d expected %s split %.3f mV" $cycle $column $bit [expr {1000 * $split}]]
    }
    close $handle
    puts "errors = [dict get $result errors]"
    puts "cycles = [llength [dict get $vectors lines]]"
    puts "reads = [dict get $result reads]"
    puts [format "least_split_mv = %.3f" [expr {1000 * [dict get $result least]}]]
    puts "least_split_column = [dict get $result column]"
    puts "least_split_cycle = [dict get $result cycle]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pattern_check::main $argv} message]} {
        puts stderr "pattern_check: $message"
        exit 1
    }
}
