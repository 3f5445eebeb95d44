#!/usr/bin/env tclsh
# Sampled bitlines of the 16x16 on our netlist against the same run on Magic's full extraction
#   tclsh arrays/netlist_check.tcl ?-limit VOLTS? VECTORS OURS_FOLDER MAGIC_FOLDER ?OURS_FOLDER MAGIC_FOLDER ...?

source [file join [file dirname [file normalize [info script]]] pattern_check.tcl]

namespace eval netlist_check {
    # Largest difference allowed between the two netlists' samples, in V
    variable limit 0.002
}

# Worst difference of two runs' samples. Returns a dict: worst (V), cycle, column, side (bl or blb),
# ours, magic (the two values there) and count (samples compared).
proc netlist_check::compare {vectors ours_path magic_path} {
    set ours [pattern_check::read_bitlines $ours_path $vectors]
    set magic [pattern_check::read_bitlines $magic_path $vectors]
    set reference [dict create]
    foreach sample $magic {
        lassign $sample cycle column bl blb
        dict set reference $cycle,$column [list $bl $blb]
    }
    set result [dict create worst -1.0 count 0]
    foreach sample $ours {
        lassign $sample cycle column bl blb
        foreach side {bl blb} value [list $bl $blb] other [dict get $reference $cycle,$column] {
            set difference [expr {abs($value - $other)}]
            dict incr result count
            if {$difference > [dict get $result worst]} {
                dict set result worst $difference
                dict set result cycle $cycle
                dict set result column $column
                dict set result side $side
                dict set result ours $value
                dict set result magic $other
            }
        }
    }
    return $result
}

proc netlist_check::main {arguments} {
    variable limit
    if {[lindex $arguments 0] eq "-limit"} {
        set limit [lindex $arguments 1]
        if {![pattern_check::finite $limit] || $limit <= 0} {
            error "-limit takes a voltage above 0, got '$limit'"
        }
        set arguments [lrange $arguments 2 end]
    }
    set folders [lassign $arguments vectors_path]
    if {$vectors_path eq "" || ![llength $folders] || [llength $folders] % 2} {
        error "usage: netlist_check.tcl ?-limit VOLTS? VECTORS OURS_FOLDER MAGIC_FOLDER ?OURS_FOLDER MAGIC_FOLDER ...?"
    }
    set vectors [pattern_check::read_vectors $vectors_path]

    set failed 0
    set overall 0.0
    foreach {ours magic} $folders {
        set result [compare $vectors [file join $ours bitlines.txt] [file join $magic bitlines.txt]]
        set worst [dict get $result worst]
        set overall [expr {max($overall, $worst)}]
        set verdict [expr {$worst <= $limit ? "within" : "BEYOND"}]
        puts [format "%s: %d samples, largest difference %.3f mV at cycle %d column %d %s (ours %.5f V, Magic's %.5f V), %s %.1f mV" \
            [file tail $ours] [dict get $result count] [expr {1000 * $worst}] [dict get $result cycle] \
            [dict get $result column] [dict get $result side] [dict get $result ours] [dict get $result magic] \
            $verdict [expr {1000 * $limit}]]
        if {$worst > $limit} {
            set failed 1
        }
    }
    puts [format "largest_difference_mv = %.3f" [expr {1000 * $overall}]]
    if {$failed} {
        error "a sampled bitline moved by more than [expr {1000 * $limit}] mV from Magic's netlist"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netlist_check::main $argv} message]} {
        puts stderr "netlist_check: $message"
        exit 1
    }
}
