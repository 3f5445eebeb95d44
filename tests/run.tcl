#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl in its own tclsh and counts the cases.
# A failing case named in tests/misses (the case's name, a tab, the reason) is printed as a known
# miss and does not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set misses {}
set misses_file [expr {[info exists env(TEST_MISSES)] ? $env(TEST_MISSES) : "tests/misses"}]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^([^\t]+)\t+\S} $line -> name]} {
            puts "FAIL $misses_file: the line '$line' is not a case name, a tab and a reason"
            exit 1
        }
        lappend misses [string trim $name]
    }
    close $handle
}

set jobs 1
if {[info exists env(TEST_JOBS)] && [string is integer -strict $env(TEST_JOBS)] && $env(TEST_JOBS) > 0} {
    set jobs $env(TEST_JOBS)
}
set files [lsort [glob -nocomplain [expr {[info exists env(TEST_FILES_GLOB)] ? $env(TEST_FILES_GLOB) : "tests/test_*.tcl"}]]]
if {[llength $argv]} {
    set files $argv
}
set passed 0
set failed 0
set missed 0
set seen {}

# Up to jobs files run at once; each is read to its end in order, so the report keeps the file order
proc start {file} {
    return [open "|tclsh $file 2>@1" r]
}
set running {}
set queue $files
while {[llength $queue] && [llength $running] < $jobs} {
    set queue [lassign $queue file]
    lappend running $file [start $file]
}
while {[llength $running]} {
    set running [lassign $running file pipe]
    set output [read $pipe]
    set code [catch {close $pipe}]
    if {[llength $queue]} {
        set queue [lassign $queue next]
        lappend running $next [start $next]
    }
    puts "== $file"
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^RESULT (.*)$} $line -> row]} {
            lassign [split $row \t] name status detail
            incr found
            lappend seen $name
            if {$status eq "pass"} {
                incr passed
            } elseif {$name in $misses} {
                incr missed
                puts "known miss: $name: $detail"
            } else {
                incr failed
                puts "FAIL $name: $detail"
            }
        }
    }
    if {$code || $found == 0} {
        # A file that crashes or reports nothing counts as one failure
        if {$code} {
            puts [string range $output end-2000 end]
        }
        incr failed
        puts "FAIL $file: exited with an error or ran no case"
    }
}

foreach name $misses {
    if {$name ni $seen && [llength $argv] == 0} {
        incr failed
        puts "FAIL $misses_file names $name, which no test ran"
    }
}

if {$missed} {
    puts "$missed known misses (tests/misses)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
