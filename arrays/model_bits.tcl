#!/usr/bin/env tclsh
# Holds the words read by the model's testbench against the bits of transistor-level pattern runs
#   tclsh arrays/model_bits.tcl VECTORS_FILE READS_FILE RUN_FOLDER ...

source [file join [file dirname [file normalize [info script]]] pattern_check.tcl]

namespace eval model_bits {}

# A transistor-level bit is 1 or 0 when its split reaches the sense limit either way, and u (unread)
# otherwise. The limit and its slack are pattern_check's, so both scripts draw the line in one place.
proc model_bits::bit_of {bl blb} {
    set limit [expr {$pattern_check::sense_split - $pattern_check::slack}]
    if {$bl - $blb >= $limit} {
        return 1
    }
    if {$blb - $bl >= $limit} {
        return 0
    }
    return u
}

# Words of the testbench's reads file (lines 'read CYCLE ROW WORD'), as a dict from cycle to word.
# Every read cycle of the vectors must be there once, at its own row.
proc model_bits::read_model {path vectors} {
    set text [pattern_check::read_text $path reads]
    set cycles [dict get $vectors lines]
    set columns [dict get $vectors columns]

    set words [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set where "$path: line $line_number"
        lassign $fields keyword cycle row word
        if {[llength $fields] != 4 || $keyword ne "read"} {
            error "$where is not a line 'read CYCLE ROW WORD'"
        }
        if {![pattern_check::whole $cycle] || $cycle >= [llength $cycles] || [lindex $cycles $cycle 0] ne "read"} {
            error "$where reads cycle '$cycle', which is not a read cycle of the vectors"
        }
        if {$row ne [lindex $cycles $cycle 1]} {
            error "$where reads row '$row' in cycle $cycle, where the vectors read row [lindex $cycles $cycle 1]"
        }
        if {![regexp {^[01x]+$} $word] || [string length $word] != $columns} {
            error "$where has the word '$word', which is not $columns of 0, 1 and x"
        }
        if {[dict exists $words $cycle]} {
            error "$where reads cycle $cycle again"
        }
        dict set words $cycle $word
    }

    for {set cycle 0} {$cycle < [llength $cycles]} {incr cycle} {
        if {[lindex $cycles $cycle 0] eq "read" && ![dict exists $words $cycle]} {
            error "$path has no word for read cycle $cycle, so the testbench stopped short"
        }
    }
    return $words
}

# Bits of one run folder that differ from the model's words, as messages
proc model_bits::differences {folder vectors words} {
    set samples [pattern_check::read_bitlines [file join $folder bitlines.txt] $vectors]
    set found {}
    foreach sample $samples {
        lassign $sample cycle column bl blb
        set model [string index [dict get $words $cycle] $column]
        set transistor [bit_of $bl $blb]
        if {$model ne $transistor} {
            lappend found [format "cycle %d column %d: model %s, transistors %s (V(BL) %s, V(BLB) %s)" \
                $cycle $column $model $transistor $bl $blb]
        }
    }
    return [list [llength $samples] $found]
}

proc model_bits::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: model_bits.tcl VECTORS_FILE READS_FILE RUN_FOLDER ..."
    }
    set folders [lassign $arguments vectors_path reads_path]
    set vectors [pattern_check::read_vectors $vectors_path]
    set words [read_model $reads_path $vectors]

    # Every folder is judged, so one bad run does not hide another
    set failed 0
    foreach folder $folders {
        if {[catch {differences $folder $vectors $words} result]} {
            puts "model_bits: FAIL $folder: $result"
            incr failed
            continue
        }
        lassign $result count found
        if {[llength $found]} {
            foreach message $found {
                puts "model_bits: FAIL $folder: $message"
            }
            incr failed
        } else {
            puts "model_bits: $folder: $count bits agree"
        }
    }
    if {$failed} {
        error "$failed of [llength $folders] run folders disagree with the model or cannot be read"
    }
    puts "model_bits: [llength $folders] run folders agree with the model"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bits::main $argv} message]} {
        puts stderr "model_bits: $message"
        exit 1
    }
}
