# Mismatch summary (cells/bitcell_dvt/mismatch.tcl) on values.csv files of signoff sim runs

source [file join [file dirname [info script]] harness.tcl]

set cases [file join $harness::root tests cases mismatch]
set fixtures [file join $harness::root tests fixtures mismatch]
set scratch [file join /tmp test_mismatch_[pid]]
file delete -force $scratch
file mkdir $scratch

# A run folder holding the given file as spec/values.csv
proc run_folder {path} {
    global scratch
    set folder [file join $scratch [file rootname [file tail $path]]]
    file mkdir [file join $folder spec]
    file copy -force $path [file join $folder spec values.csv]
    return $folder
}

proc summary {path args} {
    return [run_in_root tclsh cells/bitcell_dvt/mismatch.tcl {*}$args [run_folder $path]]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no line $name in '$output'"
    }
    return $value
}

proc refused {path pattern args} {
    lassign [summary $path {*}$args] code output
    expect {$code != 0} "a non-zero exit, got $code: $output"
    expect {![regexp {_mv =} $output]} "no figure, got '$output'"
    expect {[regexp -- $pattern $output]} "'$pattern' in '$output'"
}

case "a 40-sample run of signoff sim gives its mean, sigma and mean minus four sigma" {
    lassign [summary [file join $fixtures values_40.csv] --samples 40] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect_near [figure $output read_snm_mc_mean_mv] 280.507 0.001 mean
    expect_near [figure $output read_snm_mc_sigma_mv] 11.607 0.001 sigma
    expect_near [figure $output read_snm_mc_4sigma_mv] 234.077 0.002 "mean minus four sigma"
    expect {[regexp -line {^read SNM over 40 mismatch samples at tt vdd=1.4, layout netlist, run /\S+values_40$} $output]} \
        "the line naming the run, got '$output'"
}

case "mean minus four sigma below zero is printed as it is" {
    lassign [summary [file join $cases below_zero.csv]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[figure $output read_snm_mc_4sigma_mv] == -20} "-20 mV"
}

case_error "a run with another sample count than asked fails" {holds 40 samples, not 41} {
    lassign [summary [file join $fixtures values_40.csv] --samples 41] code output
    expect {$code != 0} "a non-zero exit"
    error $output
}

case_error "a sample count of one fails" {2 or more} {
    lassign [summary [file join $fixtures values_40.csv] --samples 1] code output
    expect {$code != 0} "a non-zero exit"
    error $output
}

case "a run folder without values.csv fails" {
    lassign [run_in_root tclsh cells/bitcell_dvt/mismatch.tcl [file join $scratch absent]] code output
    expect {$code != 0} "a non-zero exit, got $code: $output"
    expect {[regexp {cannot be read} $output]} "the reason, got '$output'"
}

foreach {file pattern} {
    empty.csv {does not start with the header}
    bad_header.csv {does not start with the header}
    missing_sigma.csv {no read_snm_mc_sigma row}
    missing_mean.csv {no read_snm_mc_mean row}
    garbled_value.csv {'28x.5' .* not a finite number}
    nan_value.csv {'nan' .* not a finite number}
    twice.csv {appears more than once}
    volts.csv {in 'V', not mV}
    other_samples.csv {differ in samples}
    other_netlist.csv {differ in netlist}
    other_condition.csv {differ in condition}
    negative_sigma.csv {sigma is negative}
    no_statistic.csv {does not say 'mean of N samples'}
    short_line.csv {does not hold five fields}
} {
    case "[file rootname $file] fails" {
        refused [file join $cases $file] $pattern
    }
}

file delete -force $scratch
harness::report
