# The test runner: counts, known misses, crashed and empty files
source [file join [file dirname [info script]] harness.tcl]

set cases [file join tests cases runner]

# Runs tests/run.tcl on case files with a misses file; returns {exit_code last_line output}
proc runner {misses args} {
    global cases
    set here [pwd]
    cd $harness::root
    set code [catch {exec env TEST_MISSES=$misses TEST_JOBS=2 tclsh tests/run.tcl {*}[lmap name $args {file join $cases $name.tcl}] 2>@1} output]
    cd $here
    set last ""
    foreach line [split $output \n] {
        if {[regexp {^[0-9]+ passed, [0-9]+ failed$} $line]} {
            set last $line
        }
    }
    return [list $code $last $output]
}

set none [file join $cases no_misses]

case "passing files give a zero exit and their count" {
    lassign [runner $none passes passes] code last
    expect {$code == 0 && $last eq "2 passed, 0 failed"} "exit 0 and 2 passed, got $code '$last'"
}

case "a failing case fails the run" {
    lassign [runner $none fails] code last
    expect {$code != 0 && $last eq "1 passed, 1 failed"} "non-zero exit and 1 failed, got $code '$last'"
}

case "a failing case listed as a known miss does not fail the run" {
    lassign [runner [file join $cases misses] fails] code last output
    expect {$code == 0 && $last eq "1 passed, 0 failed"} "exit 0, got $code '$last'"
    expect {[string match "*known miss: one fails*" $output]} "the miss is printed"
}

case "a file that crashes after its report fails" {
    lassign [runner $none crashes] code last
    expect {$code != 0 && $last eq "1 passed, 1 failed"} "the crash counts as a failure, got $code '$last'"
}

case "a file that runs no case fails" {
    lassign [runner $none empty] code last
    expect {$code != 0 && $last eq "0 passed, 1 failed"} "no case counts as a failure, got $code '$last'"
}

case "a known miss that no test ran fails a whole run" {
    set here [pwd]
    cd $harness::root
    # A whole run is one without file arguments; the stale name is checked only then
    set code [catch {exec env TEST_MISSES=[file join $cases misses_stale] TEST_FILES_GLOB=tests/cases/runner/passes.tcl tclsh tests/run.tcl 2>@1} output]
    cd $here
    expect {$code != 0 && [string match "*names never run, which no test ran*" $output]} "stale miss fails: [string range $output end-200 end]"
}

case "a garbled misses file fails" {
    lassign [runner [file join $cases misses_garbled] passes] code last output
    expect {$code != 0 && [string match "*is not a case name, a tab and a reason*" $output]} "garbled misses fail: $output"
}

case "results come out in file order whatever finishes first" {
    lassign [runner $none fails passes] code last output
    set first [string first "== tests/cases/runner/fails.tcl" $output]
    set second [string first "== tests/cases/runner/passes.tcl" $output]
    expect {$first >= 0 && $second > $first} "fails.tcl before passes.tcl"
}

harness::report
