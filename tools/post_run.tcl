# Shared pieces of the bench post scripts that check second figures: arguments and the figures of a run

namespace eval post_run {}

proc post_run::slurp {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# 'name = number' figures of an ngspice log, each of the wanted names once and finite
proc post_run::read_figures {path wanted} {
    set text [slurp $path]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $wanted} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path: $name is '$value', not a number"
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "$path: $name is given twice, as [dict get $figures $name] and $value"
        }
        dict set figures $name $value
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "$path has no $name"
        }
    }
    return $figures
}

# RUN ?-report FILE?: returns {log report}. A run folder stands for its run.log, and its report
# defaults to report_name in that folder.
proc post_run::arguments {argv report_name} {
    set path ""
    set report ""
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        switch -glob -- $argument {
            -report {
                if {$index + 1 >= [llength $argv]} {
                    error "-report needs a file"
                }
                set report [lindex $argv [incr index]]
            }
            -* {error "unknown option $argument (use RUN ?-report FILE?)"}
            default {
                if {$path ne ""} {
                    error "one run only, got $path and $argument"
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        error "no run given"
    }
    if {[file isdirectory $path]} {
        if {$report eq ""} {
            set report [file join $path $report_name]
        }
        set path [file join $path run.log]
    }
    return [list $path $report]
}
