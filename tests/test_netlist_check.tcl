# Our 16x16 netlist against Magic's on the sampled bitlines (arrays/netlist_check.tcl)

source [file join [file dirname [info script]] harness.tcl]

set cases [file join $harness::root tests cases pattern_check]
set vectors [file join $cases vectors.vec]
set scratch [file join /tmp test_netlist_check_[pid]]
file delete -force $scratch
file mkdir $scratch

# A run folder whose bitlines are the clean case's, with the BL sample of some "CYCLE COLUMN" moved by volts
proc run_folder {name moves} {
    global cases scratch
    set lines {}
    foreach line [split [string trim [read_text [file join $cases bitlines_clean.txt]]] \n] {
        lassign $line keyword cycle column bl blb
        if {$keyword eq "bitlines" && [dict exists $moves "$cycle $column"]} {
            set line [format "bitlines %d %d %.6e %s" $cycle $column [expr {$bl + [dict get $moves "$cycle $column"]}] $blb]
        }
        lappend lines $line
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder bitlines.txt] [join $lines \n]\n
    return $folder
}

proc check {args} {
    return [run_in_root tclsh arrays/netlist_check.tcl {*}$args]
}

proc largest {output} {
    if {![regexp -line {^largest_difference_mv = (\S+)$} $output -> value]} {
        error "no largest_difference_mv in '$output'"
    }
    return $value
}

set magic [run_folder magic {}]

case "the same samples pass with no difference" {
    lassign [check $vectors [run_folder same {}] $magic] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[largest $output] == 0} "0 mV"
}

case "a sample 1.999 mV off passes" {
    lassign [check $vectors [run_folder under {{3 2} 0.001999}] $magic] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[largest $output] eq "1.999"} "1.999 mV, got $output"
}

case "a sample 2.001 mV off fails" {
    lassign [check $vectors [run_folder over {{3 2} -0.002001}] $magic] code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {[largest $output] eq "2.001" && [string match "*BEYOND*" $output]} "2.001 mV beyond the limit, got $output"
}

case "the worst of two samples is found in either order" {
    foreach {name moves} {
        first_larger {{2 1} 0.0015 {5 3} 0.0010}
        second_larger {{2 1} 0.0010 {5 3} 0.0015}
    } {
        lassign [check $vectors [run_folder $name $moves] $magic] code output
        expect {$code == 0 && [largest $output] eq "1.500"} "$name: 1.500 mV, got $code: $output"
        set where [expr {$name eq "first_larger" ? "cycle 2 column 1 bl" : "cycle 5 column 3 bl"}]
        expect {[string match "*$where*" $output]} "$name at $where, got $output"
    }
}

case "the worst of two points is found in either order" {
    set small [run_folder point_small {{2 0} 0.0005}]
    set large [run_folder point_large {{2 0} 0.0012}]
    foreach order [list [list $small $magic $large $magic] [list $large $magic $small $magic]] {
        lassign [check $vectors {*}$order] code output
        expect {$code == 0 && [largest $output] eq "1.200"} "1.200 mV, got $code: $output"
    }
}

case "a tighter limit is applied" {
    lassign [check -limit 0.001 $vectors [run_folder tight {{2 0} 0.0012}] $magic] code output
    expect {$code == 1} "exit 1 past 1 mV, got $code: $output"
}

foreach {name arguments pattern} {
    "a missing run fails" {missing_run magic} {cannot be read}
    "a garbled run fails" {garbled magic} {not a finite voltage}
    "a run cut short fails" {short magic} {cut short}
    "an odd number of folders fails" {magic} {usage}
    "a limit that is no voltage fails" {-limit 2mV} {-limit takes a voltage}
} {
    case $name [list apply {{arguments pattern} {
        global vectors scratch
        file mkdir [file join $scratch garbled] [file join $scratch short]
        write_text [file join $scratch garbled bitlines.txt] "pattern 6 4\nbitlines 2 0 1.05x 1.398\n"
        write_text [file join $scratch short bitlines.txt] "pattern 6 4\nbitlines 2 0 1.052 1.398\n"
        set folders {}
        foreach word $arguments {
            lappend folders [expr {[string match -* $word] || [string match {[0-9]*} $word] ? $word : [file join $scratch $word]}]
        }
        if {[lindex $folders 0] eq "-limit"} {
            set command [list -limit [lindex $folders 1] $vectors [file join $scratch magic] [file join $scratch magic]]
        } else {
            set command [list $vectors {*}$folders]
        }
        lassign [check {*}$command] code output
        expect {$code == 1} "exit 1, got $code: $output"
        expect {[regexp -- $pattern $output]} "a message matching '$pattern', got '$output'"
    }} $arguments $pattern]
}

file delete -force $scratch
harness::report
