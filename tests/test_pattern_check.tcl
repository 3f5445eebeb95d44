# Post script of the array pattern bench (arrays/pattern_check.tcl)

source [file join [file dirname [info script]] harness.tcl]

set cases [file join $harness::root tests cases pattern_check]
set vectors [file join $cases vectors.vec]
set scratch [file join /tmp test_pattern_check_[pid]]
file delete -force $scratch
file mkdir $scratch

# Run folders

# A run folder whose bitlines.txt is the clean one with some samples replaced.
# changes maps "CYCLE COLUMN" to "V_BL V_BLB"; reversed puts the samples in reverse order.
proc run_folder {name changes {reversed 0}} {
    global cases scratch
    set samples {}
    foreach line [lrange [split [string trim [read_text [file join $cases bitlines_clean.txt]]] \n] 1 end] {
        lassign $line keyword cycle column
        if {[dict exists $changes "$cycle $column"]} {
            set line "bitlines $cycle $column [dict get $changes "$cycle $column"]"
        }
        lappend samples $line
    }
    if {$reversed} {
        set samples [lreverse $samples]
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder bitlines.txt] "pattern 6 4\n[join $samples \n]\n"
    return $folder
}

# A run folder holding a case file as its bitlines.txt
proc case_folder {file} {
    global cases scratch
    set folder [file join $scratch [file rootname $file]]
    file mkdir $folder
    if {[file exists [file join $cases $file]]} {
        file copy -force [file join $cases $file] [file join $folder bitlines.txt]
    }
    return $folder
}

# Runs the post script as signoff does and returns {exit output}, stderr included
proc check {folder {vectors_path ""}} {
    if {$vectors_path eq ""} {
        set vectors_path $::vectors
    }
    return [run_in_root tclsh arrays/pattern_check.tcl $vectors_path $folder]
}

# Figures of a clean exit as a dict
proc figures {folder {vectors_path ""}} {
    lassign [check $folder $vectors_path] code output
    if {$code != 0} {
        error "exit $code: $output"
    }
    set found [dict create]
    foreach {line name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set found $name $value
    }
    return $found
}

proc expect_figures {found expected} {
    dict for {name value} $expected {
        expect {[dict exists $found $name] && [dict get $found $name] eq $value} "$name = $value, got '$found'"
    }
}

proc expect_refused {folder vectors_path pattern} {
    lassign [check $folder $vectors_path] code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {![regexp -line {^\w+ = } $output]} "no figure, got '$output'"
    expect {[regexp -- $pattern $output]} "a message matching '$pattern', got '$output'"
}

# Clean runs

case "a clean run prints exactly its six figures" {
    lassign [check [case_folder bitlines_clean.txt]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {$output eq "errors = 0\ncycles = 6\nreads = 12\nleast_split_mv = 278.000\nleast_split_column = 3\nleast_split_cycle = 5"} "the six figure lines, got '$output'"
}

case "samples in any order give the same figures" {
    expect_figures [figures [run_folder reversed {} 1]] {errors 0 cycles 6 reads 12 least_split_mv 278.000 least_split_column 3 least_split_cycle 5}
}

# Sense limit, at 2 1 for a stored 1 and at 3 1 for a stored 0

foreach {name place levels errors least} {
    "a 1 read with a 99 mV split is an error"          {2 1} "1.400000e+00 1.301000e+00" 1 99.000
    "a 1 read with a 99.999 mV split is an error"      {2 1} "1.400000e+00 1.300001e+00" 1 99.999
    "a 1 read with a 100 mV split is correct"          {2 1} "1.400000e+00 1.300000e+00" 0 100.000
    "a 1 read with a 101 mV split is correct"          {2 1} "1.400000e+00 1.299000e+00" 0 101.000
    "a 0 read with a 99 mV split is an error"          {3 1} "1.301000e+00 1.400000e+00" 1 99.000
    "a 0 read with a 99.999 mV split is an error"      {3 1} "1.300001e+00 1.400000e+00" 1 99.999
    "a 0 read with a 100 mV split is correct"          {3 1} "1.300000e+00 1.400000e+00" 0 100.000
    "a 0 read with a 101 mV split is correct"          {3 1} "1.299000e+00 1.400000e+00" 0 101.000
    "a 1 read with 150 mV the wrong way is an error"   {2 1} "1.250000e+00 1.400000e+00" 1 -150.000
    "a 0 read with 150 mV the wrong way is an error"   {3 1} "1.400000e+00 1.250000e+00" 1 -150.000
} {
    case $name [list apply {{place levels errors least} {
        set folder [run_folder limit [dict create $place $levels]]
        lassign $place cycle column
        expect_figures [figures $folder] [dict create errors $errors reads 12 least_split_mv $least least_split_column $column least_split_cycle $cycle]
    }} $place $levels $errors $least]
}

case "every misread bit is listed" {
    set folder [run_folder two_wrong {{2 1} {1.250000e+00 1.400000e+00} {5 3} {1.121000e+00 1.169000e+00}}]
    lassign [check $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^errors = 2$} $output]} "errors = 2, got '$output'"
    expect {![regexp {error:} $output]} "only figures on the output, got '$output'"
    set listed [read_text [file join $folder misreads.txt]]
    expect {[regexp -line {^error: cycle 2 column 1 expected 1 split -150\.000 mV$} $listed]} "the wrong-way bit listed, got '$listed'"
    expect {[regexp -line {^error: cycle 5 column 3 expected 0 split 48\.000 mV$} $listed]} "the small split listed, got '$listed'"
}

# Least split

foreach {name changes least column cycle} {
    "the least split is found when it comes first in the file" {{2 1} {1.400000e+00 1.230000e+00} {3 2} {1.400000e+00 1.220000e+00}} 170.000 1 2
    "the least split is found when it comes second in the file" {{2 1} {1.400000e+00 1.220000e+00} {3 2} {1.400000e+00 1.230000e+00}} 170.000 2 3
} {
    case $name [list apply {{changes least column cycle} {
        set found [figures [run_folder least $changes]]
        expect_figures $found [dict create errors 0 least_split_mv $least least_split_column $column least_split_cycle $cycle]
    }} $changes $least $column $cycle]
}

case "on a tie the first sample in the file is the least" {
    set changes {{2 1} {1.400000e+00 1.230000e+00} {3 2} {1.400000e+00 1.230000e+00}}
    expect_figures [figures [run_folder tie $changes]] {least_split_mv 170.000 least_split_column 1 least_split_cycle 2}
    expect_figures [figures [run_folder tie_reversed $changes 1]] {least_split_mv 170.000 least_split_column 2 least_split_cycle 3}
}

# Inputs that must fail

case "a missing vectors file fails" {
    expect_refused [case_folder bitlines_clean.txt] [file join $cases absent.vec] {vectors file .* cannot be read}
}

case "a run folder without bitlines fails" {
    expect_refused [file join $scratch absent] $vectors {bitlines file .* cannot be read}
}

case "a call without both arguments fails" {
    lassign [run_in_root tclsh arrays/pattern_check.tcl $vectors] code output
    expect {$code == 1 && [regexp {usage} $output]} "exit 1 with the usage, got $code: $output"
}

foreach {name file pattern} {
    "an empty bitlines file fails" bitlines_empty.txt {is empty}
    "a bitlines file cut short fails" bitlines_truncated.txt {no line for cycle 5 column 3}
    "a voltage that is not a number fails" bitlines_not_number.txt {'1.07100O\+00', which is not a finite voltage}
    "a nan voltage fails" bitlines_nan.txt {'nan', which is not a finite voltage}
    "an inf voltage fails" bitlines_inf.txt {'inf', which is not a finite voltage}
    "a voltage past the range of a double fails" bitlines_overflow.txt {'1.071000e\+400', which is not a finite voltage}
    "a bitlines line short of a voltage fails" bitlines_short_line.txt {line 8 is not a line 'bitlines}
    "a sample of a write cycle fails" bitlines_write_cycle.txt {cycle '1', which is not a read cycle}
    "a sample of a column past the array fails" bitlines_column_out.txt {column '4', which is not a column from 0 to 3}
    "a sample given twice fails" bitlines_repeated.txt {samples cycle 3 column 2 again}
    "an extra sample after the last fails" bitlines_extra.txt {samples cycle 3 column 1 again}
    "a pattern line for another array fails" bitlines_other_pattern.txt {gives 6 cycles of 8 columns where the vectors give 6 of 4}
    "a pattern line for another cycle count fails" bitlines_other_cycles.txt {gives 7 cycles of 4 columns where the vectors give 6 of 4}
    "a bitlines file without its pattern line fails" bitlines_no_pattern.txt {line 1 is not a line 'pattern}
} {
    case $name [list expect_refused [case_folder $file] $vectors $pattern]
}

foreach {name file pattern} {
    "an empty vectors file fails" vectors_empty.vec {holds no header}
    "a vectors file with a header only fails" vectors_header_only.vec {holds 0 cycles where its header gives 6}
    "a garbled vectors header fails" vectors_bad_header.vec {gives rows 'two'}
    "an unknown operation fails" vectors_unknown_op.vec {operation 'erase'}
    "bits longer than the row fail" vectors_long_bits.vec {bits '10100', which are not 4 of 0 and 1}
    "bits other than 0 and 1 fail" vectors_not_bits.vec {bits '10x0'}
    "a row past the array fails" vectors_row_out.vec {row '2', which is not a row from 0 to 1}
    "cycles out of order fail" vectors_out_of_order.vec {cycle '4' where 3 was expected}
    "a cycle count other than the header's fails" vectors_other_count.vec {holds 6 cycles where its header gives 7}
    "a read without a sense time fails" vectors_no_sense.vec {sense time '-'}
    "a cycle line with an extra field fails" vectors_extra_field.vec {line 6 does not hold the five fields}
    "vectors without a read fail" vectors_no_read.vec {holds no read cycle}
} {
    case $name [list expect_refused [case_folder bitlines_clean.txt] [file join $cases $file] $pattern]
}

file delete -force $scratch
harness::report
