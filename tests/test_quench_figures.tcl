# Tests of cells/sense_amp/quench_figures.tcl on small written run folders

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells sense_amp quench_figures.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_quench_figures_[pid]]
file delete -force $scratch
file mkdir $scratch

# Run folders

# Values moving in straight lines between the given levels, steps samples to each line
proc trace {levels {steps 10}} {
    set values [list [lindex $levels 0]]
    foreach from [lrange $levels 0 end-1] to [lrange $levels 1 end] {
        for {set step 1} {$step <= $steps} {incr step} {
            lappend values [expr {$from + ($to - $from) * $step / double($steps)}]
        }
    }
    return $values
}

proc negated {values} {
    return [lmap value $values {expr {-$value}}]
}

# Rows {time y yb y_noq yb_noq i i_noq}, one every step seconds from 0. Each of vd and the two
# currents is one number for every row or a list with one value a row.
proc rows {count step vd current current_noq} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set values {}
        foreach wave [list $vd $current $current_noq] {
            lappend values [lindex $wave [expr {[llength $wave] == 1 ? 0 : $index}]]
        }
        lassign $values difference supply supply_noq
        set y [expr {0.7 + $difference / 2.0}]
        set yb [expr {0.7 - $difference / 2.0}]
        lappend rows [list [expr {$index * $step}] $y $yb $y $yb $supply $supply_noq]
    }
    return $rows
}

# 0 to 6 ns in 0.1 ns steps, y - yb decaying from 0.2 V, 100 uA with quenchers and 200 uA without
proc default_rows {} {
    set vd [lmap index [trace {0 60} 60] {expr {0.2 * exp(-$index / 10.0)}}]
    return [rows 61 0.1e-9 $vd -100e-6 -200e-6]
}

proc default_figures {} {
    return {window_start_ns 4 window_end_ns 6 turns_ngspice 0 charge_fc 200 charge_noq_fc 400}
}

# run.log and quench.txt in the same layout as ngspice prints them
proc run_folder {name {changes {}} {rows ""}} {
    global scratch
    if {$rows eq ""} {
        set rows [default_rows]
    }
    set folder [file join $scratch $name]
    file mkdir $folder

    set log "Circuit: * quench run\n\nNo. of Data Rows : [llength $rows]\n"
    append log "charge              =  -2.00000e-13 from=  4.00000e-09 to=  6.00000e-09\n"
    dict for {key value} [dict merge [default_figures] $changes] {
        if {$value ne "-"} {
            append log "$key = $value\n"
        }
    }
    write_text [file join $folder run.log] $log

    set lines {}
    foreach row $rows {
        set line ""
        foreach value [lrange $row 1 end] {
            append line [format " %.10e %.10e" [lindex $row 0] $value]
        }
        lappend lines "$line "
    }
    write_text [file join $folder quench.txt] "[join $lines \n]\n"
    return $folder
}

proc figures_of {folder} {
    return [quench::figures [file join $folder run.log] [file join $folder quench.txt]]
}

# A copy of the default folder with line number of quench.txt (from 1) edited by command
proc damaged_waves {name number command} {
    set folder [run_folder $name]
    set path [file join $folder quench.txt]
    set lines [split [read_text $path] \n]
    set index [expr {$number - 1}]
    lset lines $index [{*}$command [lindex $lines $index]]
    write_text $path [join $lines \n]
    return $folder
}

proc drop_last_field {line} {
    return [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] " "]
}

proc set_field {index text line} {
    return [join [lreplace [regexp -all -inline {\S+} $line] $index $index $text] " "]
}

# Turning points

set monotonic [trace {0.2 0.1 0.05 0.02 0.0}]
set undershoot [trace {0.2 -0.02 0.0}]
set ringing [trace {0.2 -0.03 0.02 0.0}]
set swing_9mv [trace {0.0 0.009 0.0 0.0}]
set swing_11mv [trace {0.0 0.011 0.0 0.0}]

foreach {name values count} [list \
    "a monotonic decay" $monotonic 0 \
    "one 20 mV undershoot" $undershoot 1 \
    "a ringing that turns twice" $ringing 2 \
    "a 9 mV swing (under the 10 mV hysteresis)" $swing_9mv 0 \
    "an 11 mV swing" $swing_11mv 1 \
] {
    case "$name has $count turning [expr {$count == 1 ? "point" : "points"}]" {
        set turns [quench::turns $values]
        expect {$turns == $count} "turns = $count, got $turns"
    }
    case "$name and its negation have the same turns" {
        set turns [quench::turns $values]
        set turns_negated [quench::turns [negated $values]]
        expect {$turns == $turns_negated} "$turns turns both ways, got $turns_negated negated"
    }
}

case "two turns break the quench_ringing limit of 1" {
    expect {[quench::turns $ringing] > 1}
}

case_error "the turn count refuses a window without samples" {no samples in the window} {
    quench::turns {}
}

case "the turns are counted from y - yb inside the window only" {
    set vd [concat [trace {0.0 0.05 -0.05 0.05} 10] [lrange [trace {0.05 0.2 -0.02 0.0} 10] 1 end]]
    set folder [run_folder window_turns {turns_ngspice 1} [rows 61 0.1e-9 $vd -100e-6 -200e-6]]
    set figures [figures_of $folder]
    expect {[dict get $figures turns] == 1} "1 turn, got [dict get $figures turns]"
    expect {[dict get $figures turns_difference] == 0} "no difference, got [dict get $figures turns_difference]"
}

case "a turns_ngspice that disagrees gives a turns difference" {
    set figures [figures_of [run_folder turns_disagree {turns_ngspice 3}]]
    expect {[dict get $figures turns] == 0} "0 turns, got [dict get $figures turns]"
    expect {[dict get $figures turns_difference] == 3} "a difference of 3, got [dict get $figures turns_difference]"
}

# Saving

case "an amplifier with quenchers drawing half the charge saves 50 %" {
    set figures [figures_of [run_folder saving]]
    expect_near [dict get $figures saving_pct] 50.0 1e-9 saving_pct
}

case "an amplifier with quenchers drawing more saves a negative amount" {
    set folder [run_folder saving_negative {charge_fc 600} [rows 61 0.1e-9 0.2 -300e-6 -200e-6]]
    set figures [figures_of $folder]
    expect_near [dict get $figures saving_pct] -50.0 1e-9 saving_pct
}

case "a constant current over the window gives I times the window" {
    set folder [run_folder constant {charge_fc 300 charge_noq_fc 50} [rows 61 0.1e-9 0.2 -150e-6 -25e-6]]
    set figures [figures_of $folder]
    expect_near [dict get $figures charge_fc] 300.0 1e-9 charge_fc
    expect_near [dict get $figures charge_noq_fc_waves] 50.0 1e-9 charge_noq_fc_waves
}

# A current falling 10 uA a ns from 0 A: its charge from 4.3 to 5.7 ns is 10 uA/ns * (5.7^2 - 4.3^2) / 2 ns^2
case "a window between samples is interpolated at both ends" {
    set current [lmap time {0 1 2 3 4 5 6} {expr {-10e-6 * $time}}]
    set folder [run_folder between {window_start_ns 4.3 window_end_ns 5.7 charge_fc 70 charge_noq_fc 70} \
        [rows 7 1e-9 0.2 $current $current]]
    set figures [figures_of $folder]
    expect_near [dict get $figures charge_fc] 70.0 1e-9 charge_fc
    expect_near [dict get $figures saving_pct] 0.0 1e-9 saving_pct
}

case "a window end a few ulp past the last sample is accepted" {
    expect {6 * 1e-9 > 6e-9} "6 ns read from the log to land past the 6e-9 s sample"
    set figures [figures_of [run_folder ulp {window_end_ns 6.000000000000002}]]
    expect_near [dict get $figures charge_fc] 200.0 1e-9 charge_fc
}

foreach {name changes} {
    "a window ending 1 ps after the waveform" {window_end_ns 6.001}
    "a window ending 1 ns after the waveform" {window_end_ns 7}
    "a window starting before the waveform" {window_start_ns -1}
} {
    case_error "$name is refused" {waveform covers 0\.0+e\+00 to 6\.0+e-09 s, not the window} {
        figures_of [run_folder outside $changes]
    }
}

case_error "an empty window is refused" {window .* is empty} {
    figures_of [run_folder empty_window {window_start_ns 5 window_end_ns 5}]
}

# Against the deck's integrals

case "deck charges that match the waves give ratios near 1" {
    set figures [figures_of [run_folder ratio_one]]
    expect_near [dict get $figures charge_ratio] 1.0 1e-9 charge_ratio
    expect_near [dict get $figures charge_noq_ratio] 1.0 1e-9 charge_noq_ratio
}

case "a deck charge of half the waves' gives a ratio of 2" {
    set figures [figures_of [run_folder ratio_two {charge_fc 100 charge_noq_fc 200}]]
    expect_near [dict get $figures charge_ratio] 2.0 1e-9 charge_ratio
    expect_near [dict get $figures charge_noq_ratio] 2.0 1e-9 charge_noq_ratio
}

case_error "a deck charge of 0 fC is refused" {not both positive} {
    figures_of [run_folder deck_zero {charge_noq_fc 0}]
}

# Refused runs

case_error "a missing quench.txt is refused" {cannot read .*quench\.txt} {
    set folder [run_folder no_waves]
    file delete [file join $folder quench.txt]
    figures_of $folder
}

case_error "a missing run.log is refused" {cannot read .*run\.log} {
    set folder [run_folder no_log]
    file delete [file join $folder run.log]
    figures_of $folder
}

foreach name $quench::logged {
    case_error "a run.log without $name is refused" "has no $name\$" {
        figures_of [run_folder no_$name [list $name -]]
    }
}

case_error "a run.log figure of nan is refused" {charge_fc is 'nan', not a number} {
    figures_of [run_folder log_nan {charge_fc nan}]
}

foreach {name command pattern} {
    "a line with 11 columns" drop_last_field {line 20 has 11 columns, not 12}
    "a field that is not a number" {set_field 3 1.2e-0x} {line 20: '1.2e-0x' is not a number}
    "a field of nan" {set_field 9 nan} {line 20: 'nan' is not a number}
    "a field of inf" {set_field 1 inf} {line 20: 'inf' is not a number}
    "a time repeated" {set_field 0 1.8000000000e-09} {line 20: time 1.8000000000e-09 does not rise}
    "a time going back" {set_field 0 1.0000000000e-09} {line 20: time 1.0000000000e-09 does not rise}
} {
    case_error "$name in quench.txt is refused" $pattern {
        figures_of [damaged_waves garbled 20 $command]
    }
}

case_error "a quench.txt of two samples is refused" {2 samples, too few} {
    figures_of [run_folder two_samples {window_start_ns 0 window_end_ns 0.1} [rows 2 0.1e-9 0.2 -100e-6 -200e-6]]
}

foreach {name current_noq} {"no current" 0.0 "a current into the supply" 100e-6} {
    case_error "$name without quenchers is refused" {without quenchers draws .* fC, not a positive charge} {
        figures_of [run_folder charge_noq [list charge_noq_fc 400] [rows 61 0.1e-9 0.2 -100e-6 $current_noq]]
    }
}

# As a command

case "the command prints the figures of a run folder" {
    lassign [run_in_root tclsh cells/sense_amp/quench_figures.tcl [run_folder command {charge_fc 100}]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    foreach {name value} {turns 0 saving_pct 50.0 charge_ratio 2.0 charge_noq_ratio 1.0 turns_difference 0} {
        expect {[regexp -line "^$name = (\\S+)\$" $output -> printed]} "$name in '$output'"
        expect_near $printed $value 1e-9 $name
    }
    expect {[regexp {quencher charge 200\.000 fC, without quenchers 400\.000 fC} $output]} "the charges in '$output'"
}

case "the command takes the run.log itself" {
    set log [file join [run_folder command_log] run.log]
    lassign [run_in_root tclsh cells/sense_amp/quench_figures.tcl $log] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^turns = 0$} $output]} "turns = 0 in '$output'"
}

case "the command exits 1 on a run without quench.txt" {
    set folder [run_folder command_no_waves]
    file delete [file join $folder quench.txt]
    lassign [run_in_root tclsh cells/sense_amp/quench_figures.tcl $folder] code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {[regexp {^quench figures: cannot read .*quench\.txt} $output]} "the reason in '$output'"
    expect {![regexp {saving_pct} $output]} "no figure printed"
}

case "the command exits 1 without a run" {
    lassign [run_in_root tclsh cells/sense_amp/quench_figures.tcl] code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {[regexp {no run given} $output]} "the reason in '$output'"
}

file delete -force $scratch
harness::report
