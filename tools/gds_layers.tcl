#!/usr/bin/env tclsh
# Layer and datatype pairs used by the shapes of a GDS file
#
#   tclsh tools/gds_layers.tcl FILE.gds

namespace eval gds {}

proc gds::layers {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set size [string length $data]
    set offset 0
    set pairs {}
    set layer ""
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size || [binary scan $data @${offset}Su length] != 1} {
            error "$path: record header cut short at byte $offset"
        }
        if {$length < 4 || $offset + $length > $size} {
            error "$path: record of $length bytes at byte $offset runs past the file or is too short"
        }
        binary scan $data @[expr {$offset + 2}]cu type
        switch -- $type {
            13 {binary scan $data @[expr {$offset + 4}]S layer}
            14 - 22 {
                binary scan $data @[expr {$offset + 4}]S datatype
                if {$layer eq ""} {
                    error "$path: datatype at byte $offset without a layer"
                }
                dict set pairs "$layer/$datatype" 1
                set layer ""
            }
            4 {
                set ended 1
                break
            }
        }
        incr offset $length
    }
    if {!$ended} {
        error "$path has no ENDLIB record"
    }
    return [lsort -dictionary [dict keys $pairs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [catch {puts [join [gds::layers [lindex $argv 0]] \n]} message]} {
        puts stderr "gds_layers: [expr {[info exists message] ? $message : "usage: tclsh tools/gds_layers.tcl FILE.gds"}]"
        exit 1
    }
}
