# Sense amplifier sources: the committed schematics, symbols and benches are what their generators write
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests sense_amp_sources]
file delete -force $scratch
file mkdir [file join $scratch cell] [file join $scratch benches]

proc same {committed written} {
    foreach path [list $committed $written] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    set a [open $committed]
    set b [open $written]
    set equal [expr {[read $a] eq [read $b]}]
    close $a
    close $b
    if {!$equal} {
        error "$committed differs from what its generator writes now"
    }
}

set cell [file join $harness::root cells sense_amp]
case "schematic.tcl writes the four committed views" {
    exec tclsh [file join $cell schematic.tcl] [file join $scratch cell]
    foreach file {sense_amp.sch sense_amp.sym sense_amp_noq.sch sense_amp_noq.sym} {
        same [file join $cell $file] [file join $scratch cell $file]
    }
}

case "benches.tcl writes the three committed benches" {
    exec tclsh [file join $cell benches.tcl] [file join $scratch benches]
    foreach file {sense.sch sense_mc.sch quench.sch} {
        same [file join $harness::root benches $file] [file join $scratch benches $file]
    }
}

case "the variant differs from the cell only in the quenchers' gates" {
    set a [open [file join $cell sense_amp.sch]]
    set b [open [file join $cell sense_amp_noq.sch]]
    # the title text differs, so only component lines are compared
    set cell_lines [lsearch -all -inline [split [read $a] \n] "C *"]
    set variant_lines [lsearch -all -inline [split [read $b] \n] "C *"]
    close $a
    close $b
    expect {[llength $cell_lines] == [llength $variant_lines]} "line counts [llength $cell_lines] and [llength $variant_lines]"
    set changed {}
    foreach x $cell_lines y $variant_lines {
        if {$x ne $y} {
            lappend changed $y
        }
    }
    expect {[llength $changed] == 2} "changed lines: $changed"
    foreach line $changed {
        expect {[string first "lab=VSS" $line] >= 0} "changed line: $line"
    }
}

case_error "a missing committed view fails the comparison" {is missing} {
    same [file join $scratch no_such.sch] [file join $scratch cell sense_amp.sch]
}

case_error "a changed view fails the comparison" {differs} {
    set handle [open [file join $scratch changed.sch] w]
    puts $handle "v {xschem version=3.4.7 file_version=1.2}"
    close $handle
    same [file join $scratch changed.sch] [file join $scratch cell sense_amp.sch]
}

harness::report
