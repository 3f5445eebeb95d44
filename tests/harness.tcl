# Small test harness shared by every tests/test_*.tcl file

namespace eval harness {
    variable results {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc harness::record {name status detail} {
    variable results
    lappend results [list $name $status $detail]
    if {$status eq "pass"} {
        puts "ok   $name"
    } else {
        puts "FAIL $name: $detail"
    }
}

# Passes when the body returns without error
proc case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        harness::record $name fail $message
    } else {
        harness::record $name pass ""
    }
}

# Passes when the body raises an error whose message matches the pattern
proc case_error {name pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        harness::record $name fail "no error raised"
    } elseif {![regexp -nocase -- $pattern $message]} {
        harness::record $name fail "error '$message' does not match '$pattern'"
    } else {
        harness::record $name pass ""
    }
}

proc expect {condition {what ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$what eq ""} {
            set what $condition
        }
        error "expected $what"
    }
}

proc expect_near {value target tolerance {what value}} {
    if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
        error "$what = $value, expected $target within $tolerance"
    }
}

# Runs a command in the project root and returns {exit_code output}
proc run_in_root {args} {
    set here [pwd]
    cd $harness::root
    set code [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc harness::report {} {
    variable results
    foreach row $results {
        puts "RESULT [join $row "\t"]"
    }
}

# Runs a Magic batch script in folder: the named primitives are sourced and body runs in a new
# top cell called name. Returns {exit_code output}.
proc magic_run {folder name primitives body} {
    set script [file join $folder $name.tcl]
    set handle [open $script w]
    foreach primitive $primitives {
        puts $handle "source [file join $harness::root lib primitives $primitive.tcl]"
    }
    puts $handle "drc off"
    puts $handle "load $name -silent"
    puts $handle $body
    close $handle
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    set code [catch {exec env SCRIPT=$script magic -dnull -noconsole -rcfile $rc [file join $harness::root tools batch.tcl] < /dev/null 2>@1} output]
    cd $here
    return [list $code $output]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Writes text to path and returns the path
proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Magic lines that run full DRC on the top cell and print each broken rule as RULE, then DRC_DONE
set harness::full_drc {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "RULE $why"
    }
    puts DRC_DONE
}
