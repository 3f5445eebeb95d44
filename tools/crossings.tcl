#!/usr/bin/env tclsh
# Tables of the corner-crossing study (doc/corner_crossings.rst) from the `signoff sim` runs that
# `make crossings` leaves: each run folder holds command.txt, the command that made it, and the
# spec/values.csv and run folders of signoff.
#   tclsh tools/crossings.tcl ?-tree DIR? -out FILE RUN_FOLDER ...
#
# A run of signoff/crossings_NAME.toml is judged against the rows of signoff/NAME.toml, the sign-off
# configuration that it includes; its points are marked as sign-off points where that configuration
# runs the row there. Only binding rows with a limit are shown. A pattern row adds the least read split
# against the sense rule of arrays/pattern_check.tcl. A run with --samples N gives the mean, sigma, mean
# less (or plus) four sigma and the worst sample of each row at each of its points.

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval crossings {
    variable usage "usage: tclsh tools/crossings.tcl ?-tree DIR? -out FILE RUN_FOLDER ..."
}

# The command of a run: {config NAME benches {...} samples N corner C counts {key count ...} text LINE}
proc crossings::command {folder} {
    set path [file join $folder command.txt]
    set text [string trim [datasheet::slurp $path "command file"]]
    if {[llength [split $text \n]] != 1} {
        error "$path must hold one command line"
    }
    set words [regexp -all -inline {\S+} $text]
    if {[lrange $words 0 1] ne {signoff sim} || ![regexp {^signoff/(\w+)\.toml$} [lindex $words 2] -> name]} {
        error "$path does not start with 'signoff sim signoff/NAME.toml': '$text'"
    }
    set benches {}
    set index 3
    while {$index < [llength $words] && ![string match --* [lindex $words $index]]} {
        lappend benches [lindex $words $index]
        incr index
    }
    if {![llength $benches]} {
        error "$path names no bench"
    }
    set result [dict create config $name benches $benches samples 0 corner "" counts {} text $text]
    while {$index < [llength $words]} {
        set option [lindex $words $index]
        if {$option eq "--schematic"} {
            error "$path: the study runs on the extracted netlists, not --schematic"
        }
        set value [lindex $words [incr index]]
        if {$value eq "" || [string match --* $value]} {
            error "$path: $option has no value"
        }
        switch -- $option {
            --samples {
                if {![string is integer -strict $value] || $value < 0 || $value == 1} {
                    error "$path: --samples takes 0 or a whole number of 2 or more, not '$value'"
                }
                dict set result samples $value
            }
            --corner {
                dict set result corner $value
            }
            --at {
                if {![regexp {^(\w+)=(\S+)$} $value -> key list]} {
                    error "$path: --at takes KEY=VALUE,..., not '$value'"
                }
                dict set result counts $key [llength [split $list ,]]
            }
            --seed - --out - -j - -D {
            }
            default {
                error "$path: unknown option $option"
            }
        }
        incr index
    }
    if {[dict get $result corner] eq ""} {
        error "$path names no --corner"
    }
    return $result
}

# {corner C key value ...} of a point as signoff writes it, such as "ff temp=-40.0 vdd=1.4"
proc crossings::point {where} {
    set words [split $where " "]
    set result [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![datasheet::finite $value]} {
            error "the point '$where' cannot be read"
        }
        dict set result $key $value
    }
    return $result
}

# Whether the sign-off configuration runs a row at a point
proc crossings::signoff_point {signoff row where} {
    set point [point $where]
    set corner [dict get $point corner]
    set corners [expr {[dict exists $row corners] ? [dict get $row corners] : [dict get $signoff corners]}]
    if {$corner ni $corners || ![dict exists $signoff corner_keys $corner]} {
        return 0
    }
    # a key of the row's points that the run did not set stands at the corner's own value
    if {[dict exists $row at]} {
        foreach key [dict keys [dict get $row at]] {
            if {![dict exists $point $key]} {
                if {![dict exists $signoff corner_keys $corner $key]} {
                    return 0
                }
                dict set point $key [dict get $signoff corner_keys $corner $key]
            }
        }
    }
    dict for {key value} [dict remove $point corner] {
        if {[dict exists $row at $key]} {
            set allowed [dict get $row at $key]
        } elseif {[dict exists $signoff corner_keys $corner $key]} {
            set allowed [list [dict get $signoff corner_keys $corner $key]]
        } else {
            return 0
        }
        if {![llength [lmap item $allowed {expr {$item == $value ? 1 : [continue]}}]]} {
            return 0
        }
    }
    return 1
}

# Binding rows with a limit whose bench the run named, in the configuration's order
proc crossings::rows_of {config benches} {
    set rows {}
    foreach row [dict get $config rows] {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $benches || [dict get $row stretch] eq "true" || [dict exists $row samples]} {
            continue
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            continue
        }
        if {![dict exists $row cell]} {
            error "the row [dict get $row name] names no cell"
        }
        lappend rows $row
    }
    return $rows
}

# Points in the order of the configuration's corners, then by temperature and supply
proc crossings::sorted {config points} {
    set keyed {}
    foreach where $points {
        set point [point $where]
        set rank [lsearch -exact [dict get $config corners] [dict get $point corner]]
        lappend keyed [list $rank [expr {[dict exists $point temp] ? [dict get $point temp] : 0}] \
            [expr {[dict exists $point vdd] ? [dict get $point vdd] : 0}] $where]
    }
    return [lmap item [lsort -real -index 2 [lsort -real -index 1 [lsort -integer -index 0 $keyed]]] {lindex $item 3}]
}

# One run: {lines {...} mismatch {...}}, each line a dict of block, row, where, value, margin, signoff, run
proc crossings::read_run {tree folder} {
    set command [command $folder]
    set name [dict get $command config]
    set config [datasheet::read_config $tree $name]
    set base [regsub {^crossings_} $name ""]
    set signoff [expr {$base eq $name ? $config : [datasheet::read_config $tree $base]}]
    foreach bench [dict get $command benches] {
        if {$bench ni [dict get $config benches]} {
            error "$folder/command.txt names the bench $bench, which signoff/$name.toml does not hold"
        }
    }
    set expected 1
    foreach {key count} [dict get $command counts] {
        set expected [expr {$expected * $count}]
    }
    set values_path [file join $folder spec values.csv]
    set values [datasheet::read_values $values_path $config layout]
    set rows [rows_of $config [dict get $command benches]]
    if {![llength $rows]} {
        error "$folder: the benches [dict get $command benches] have no binding row with a limit"
    }
    set run [file tail $folder]
    set lines {}
    set mismatch {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            error "$values_path holds no value of the row $name"
        }
        set points [dict get $values $name]
        if {[dict size $points] != $expected} {
            error "$values_path holds [dict size $points] values of $name where the command asks for $expected"
        }
        lassign [split [dict get $row figure] .] bench figure
        foreach where [sorted $config [dict keys $points]] {
            if {[dict get [point $where] corner] ne [dict get $command corner]} {
                error "$values_path gives $name at $where, where the command asks for the corner [dict get $command corner]"
            }
            set value [dict get $points $where]
            set in_signoff [signoff_point $signoff $row $where]
            if {[dict get $command samples]} {
                lappend mismatch [samples $folder $row $bench $figure $where [dict get $command samples] $value $run]
                continue
            }
            lappend lines [dict create block [dict get $row cell] row $row where $where value $value \
                margin [datasheet::margin $row $value] signoff $in_signoff run $run]
            if {[regexp {^pattern_\d+x\d+$} $bench] && $figure eq "errors"} {
                set split [least_split $tree $folder $bench $where $value]
                set split_row [dict create name ${bench}_least_split about "least read split at the sense time (sense rule)" \
                    unit mV min [expr {1000 * $pattern_check::sense_split}] cell [dict get $row cell]]
                lappend lines [dict create block [dict get $row cell] row $split_row where $where value $split \
                    margin [datasheet::margin $split_row $split] signoff $in_signoff run $run]
            }
        }
    }
    return [dict create lines $lines mismatch $mismatch command [dict get $command text] run $run]
}

# Least read split of a pattern run in mV, from its bitlines.txt, whose errors must agree with values.csv
proc crossings::least_split {tree folder bench where errors} {
    set vectors [pattern_check::read_vectors [file join $tree benches $bench.vec]]
    set run [datasheet::run_folder $folder $bench $where]
    set result [pattern_check::judge $vectors [pattern_check::read_bitlines [file join $run bitlines.txt] $vectors]]
    if {[dict get $result errors] != $errors} {
        error "$run/bitlines.txt gives [dict get $result errors] errors, values.csv $errors"
    }
    return [expr {1000 * [dict get $result least]}]
}

# Mismatch statistics of one row at one point. The worst sample is the least for a lower limit and the
# greatest for an upper one, and four sigma is taken on the same side.
proc crossings::samples {folder row bench figure where count nominal run} {
    set values [datasheet::sample_values $folder $bench $figure $where $count]
    lassign [datasheet::mean_sigma $values] mean sigma
    if {[dict exists $row min] && [dict exists $row max]} {
        error "the row [dict get $row name] has two limits; its mismatch side is not defined"
    }
    if {[dict exists $row min]} {
        set four [expr {$mean - 4 * $sigma}]
        set worst [tcl::mathfunc::min {*}$values]
    } else {
        set four [expr {$mean + 4 * $sigma}]
        set worst [tcl::mathfunc::max {*}$values]
    }
    return [dict create block [dict get $row cell] row $row where $where samples $count nominal $nominal \
        mean $mean sigma $sigma four $four worst $worst four_margin [datasheet::margin $row $four] \
        worst_margin [datasheet::margin $row $worst] run $run]
}

# The table of one block: its lines grouped by row in the order that the rows first appear, each row's
# lines in the order of the runs given
proc crossings::block_table {lines} {
    set order {}
    set keyed {}
    foreach line $lines {
        set name [dict get $line row name]
        if {$name ni $order} {
            lappend order $name
        }
        lappend keyed [list [lsearch -exact $order $name] $line]
    }
    set body {}
    # Tcl's lsort is a merge sort, which keeps the order of equal keys
    foreach item [lsort -integer -index 0 $keyed] {
        set line [lindex $item 1]
        set row [dict get $line row]
        set unit [dict get $row unit]
        lappend body [list [dict get $row name] [datasheet::point_text [dict get $line where]] \
            [string trim "[datasheet::show [dict get $line value]] $unit"] \
            [datasheet::show_margin [dict get $line margin] $unit] \
            [expr {[dict get $line signoff] ? "yes" : "no"}] "``[dict get $line run]``"]
    }
    return [datasheet::table {Row Point Figure Margin "Sign-off point" Run} $body]
}

# Worst line of each row of each block: the least margin, ties to the first in the table's order
proc crossings::worst_lines {lines} {
    set worst [dict create]
    foreach line $lines {
        set key [list [dict get $line block] [dict get $line row name]]
        if {![dict exists $worst $key] || [dict get $line margin] < [dict get $worst $key margin]} {
            dict set worst $key $line
        }
    }
    return [dict values $worst]
}

proc crossings::main {arguments} {
    variable usage
    set tree [file dirname [file dirname [file normalize [info script]]]]
    set out ""
    set folders {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -- $argument {
            -tree - -out {
                if {$index + 1 >= [llength $arguments]} {
                    error "$argument needs a value"
                }
                set [string range $argument 1 end] [lindex $arguments [incr index]]
            }
            default {
                if {[string match -* $argument]} {
                    error "unknown option $argument; $usage"
                }
                lappend folders $argument
            }
        }
    }
    if {$out eq "" || ![llength $folders]} {
        error $usage
    }
    set lines {}
    set mismatch {}
    set commands {}
    foreach folder $folders {
        set run [read_run $tree $folder]
        if {[dict exists $commands [dict get $run run]]} {
            error "two run folders are named [dict get $run run]"
        }
        dict set commands [dict get $run run] [dict get $run command]
        lappend lines {*}[dict get $run lines]
        lappend mismatch {*}[dict get $run mismatch]
    }

    set text [list ".. Generated by tools/crossings.tcl from the runs of make crossings. Do not edit." ""]
    set blocks {}
    foreach line $lines {
        if {[dict get $line block] ni $blocks} {
            lappend blocks [dict get $line block]
        }
    }
    # Worst crossing of each block and row
    set body {}
    foreach line [worst_lines $lines] {
        set row [dict get $line row]
        set unit [dict get $row unit]
        lappend body [list [dict get $line block] [dict get $row name] [datasheet::limit_text $row] \
            [datasheet::point_text [dict get $line where]] [string trim "[datasheet::show [dict get $line value]] $unit"] \
            [datasheet::show_margin [dict get $line margin] $unit] [expr {[dict get $line signoff] ? "yes" : "no"}]]
    }
    if {[llength $body]} {
        lappend text [datasheet::heading "Worst point of each row" ~] "" \
            [datasheet::table {Block Row Limit "Worst point" Figure Margin "Sign-off point"} $body] ""
    }
    foreach block $blocks {
        lappend text [datasheet::heading $block ~] "" \
            [block_table [lmap line $lines {expr {[dict get $line block] eq $block ? $line : [continue]}}]] ""
    }
    if {[llength $mismatch]} {
        set body {}
        foreach item $mismatch {
            set row [dict get $item row]
            set unit [dict get $row unit]
            set side [expr {[dict exists $row min] ? "-" : "+"}]
            lappend body [list [dict get $row name] [datasheet::point_text [dict get $item where]] [dict get $item samples] \
                [datasheet::show [dict get $item nominal]] [format %.1f [dict get $item mean]] [format %.2f [dict get $item sigma]] \
                "[format %.1f [dict get $item four]] ($side)" [format %.1f [dict get $item worst]] \
                [datasheet::show_margin [format %.1f [dict get $item four_margin]] $unit] \
                [datasheet::show_margin [format %.1f [dict get $item worst_margin]] $unit] "``[dict get $item run]``"]
        }
        lappend text [datasheet::heading "Mismatch at the worst points" ~] "" \
            "Figures in each row's unit. Four sigma is taken toward the row's limit, and the worst sample is the least for a lower limit." "" \
            [datasheet::table {Row Point Samples Nominal Mean Sigma "Four sigma" "Worst sample" "Margin at four sigma" "Margin of worst sample" Run} $body] ""
    }
    lappend text [datasheet::heading "Commands" ~] ""
    foreach run [lsort [dict keys $commands]] {
        lappend text "``$run``" "    ``[dict get $commands $run]``" ""
    }
    set handle [open $out.tmp w]
    puts -nonewline $handle [join $text \n]
    close $handle
    file rename -force $out.tmp $out
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
    puts "crossings: wrote $message"
}
