#!/usr/bin/env tclsh
# Gate on the figures that `signoff sim --schematic` leaves in spec/table.md, with signoff/pending applied

namespace eval toml {}
namespace eval gate {
    variable usage "usage: tclsh tools/schematic_gate.tcl ?--config FILE? CONFIG_NAME TABLE PENDING"
    variable header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable rule "|---|---|---|---|---|---|---|---|"
    variable sizes {area_um2 width_um height_um}
}

# TOML subset reader

proc toml::incomplete {} {
    return -code error -errorcode {TOML INCOMPLETE} "the value is not closed"
}

proc toml::space {text index {newlines 0}} {
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq " " || $char eq "\t"} {
            incr index
        } elseif {$newlines && ($char eq "\n" || $char eq "\r")} {
            incr index
        } elseif {$newlines && $char eq "#"} {
            set end [string first "\n" $text $index]
            set index [expr {$end < 0 ? $length : $end}]
        } else {
            break
        }
    }
    return $index
}

proc toml::unescape {body} {
    set result ""
    set length [string length $body]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $body $index]
        if {$char ne "\\"} {
            append result $char
            continue
        }
        incr index
        set code [string index $body $index]
        switch -- $code {
            b { append result \b }
            t { append result \t }
            n { append result \n }
            f { append result \f }
            r { append result \r }
            \" { append result \" }
            \\ { append result \\ }
            u - U {
                set digits [expr {$code eq "u" ? 4 : 8}]
                set hex [string range $body [expr {$index + 1}] [expr {$index + $digits}]]
                if {![regexp {^[0-9A-Fa-f]+$} $hex] || [string length $hex] != $digits} {
                    error "bad unicode escape \\$code$hex"
                }
                append result [format %c [scan $hex %x]]
                incr index $digits
            }
            default {
                # A backslash at a line end joins the lines of a multi-line string
                if {[regexp -start $index {\A[ \t]*\r?\n[ \t\r\n]*} $body gap]} {
                    incr index [expr {[string length $gap] - 1}]
                } else {
                    error "bad escape \\$code"
                }
            }
        }
    }
    return $result
}

# Returns {value next} for the value that starts at index
proc toml::value {text index} {
    set index [space $text $index]
    set rest [string range $text $index end]
    if {$rest eq ""} {
        error "a value is missing"
    }

    # strings
    foreach {quote literal} {{"""} 0 {'''} 1} {
        if {[string match "$quote*" $rest]} {
            set start [expr {$index + 3}]
            set end $start
            while 1 {
                set end [string first $quote $text $end]
                if {$end < 0} {
                    incomplete
                }
                if {$literal || ![regexp {(\\+)$} [string range $text $start [expr {$end - 1}]] -> slashes]
                    || [string length $slashes] % 2 == 0} {
                    break
                }
                incr end
            }
            # A closing quote may be followed by up to two more quotes that belong to the body
            set extra 0
            while {$extra < 2 && [string index $text [expr {$end + 3}]] eq [string index $quote 0]} {
                incr end
                incr extra
            }
            set body [regsub {\A\r?\n} [string range $text $start [expr {$end - 1}]] ""]
            return [list [expr {$literal ? $body : [unescape $body]}] [expr {$end + 3}]]
        }
    }
    if {[regexp {\A"((?:[^"\\\n]|\\.)*)"} $rest whole body]} {
        return [list [unescape $body] [expr {$index + [string length $whole]}]]
    }
    if {[regexp {\A'([^'\n]*)'} $rest whole body]} {
        return [list $body [expr {$index + [string length $whole]}]]
    }
    if {[string index $rest 0] in {\" '}} {
        error "a string is not closed on its line"
    }

    # arrays
    if {[string index $rest 0] eq "\["} {
        set items {}
        set index [space $text [expr {$index + 1}] 1]
        while 1 {
            if {$index >= [string length $text]} {
                incomplete
            }
            if {[string index $text $index] eq "\]"} {
                return [list $items [expr {$index + 1}]]
            }
            lassign [value $text $index] item index
            lappend items $item
            set index [space $text $index 1]
            set char [string index $text $index]
            if {$char eq ","} {
                set index [space $text [expr {$index + 1}] 1]
            } elseif {$char eq ""} {
                incomplete
            } elseif {$char ne "\]"} {
                error "an array holds '$char' where a comma or \] belongs"
            }
        }
    }

    # inline tables
    if {[string index $rest 0] eq "\{"} {
        set table [dict create]
        set index [space $text [expr {$index + 1}]]
        if {[string index $text $index] eq "\}"} {
            return [list $table [expr {$index + 1}]]
        }
        while 1 {
            if {$index >= [string length $text]} {
                incomplete
            }
            lassign [key $text $index] name index
            set index [space $text $index]
            if {[string index $text $index] ne "="} {
                error "an inline table lacks = after [join $name .]"
            }
            lassign [value $text [expr {$index + 1}]] item index
            dict set table [join $name .] $item
            set index [space $text $index]
            set char [string index $text $index]
            if {$char eq "\}"} {
                return [list $table [expr {$index + 1}]]
            } elseif {$char eq ","} {
                set index [space $text [expr {$index + 1}]]
            } elseif {$char eq ""} {
                incomplete
            } else {
                error "an inline table holds '$char' where a comma or \} belongs"
            }
        }
    }

    # booleans, numbers and dates
    if {[regexp {\A(true|false)(?![\w.+-])} $rest whole]} {
        return [list $whole [expr {$index + [string length $whole]}]]
    }
    if {[regexp {\A[+-]?[0-9a-zA-Z_.:+-]+} $rest whole]} {
        set plain [string map {_ ""} $whole]
        if {[string is double -strict $plain] || [regexp {^[+-]?(inf|nan)$} $plain]
            || [regexp {^0[xob][0-9a-fA-F]+$} $plain] || [regexp {^\d{4}-\d\d-\d\d|^\d\d:\d\d} $plain]} {
            return [list $plain [expr {$index + [string length $whole]}]]
        }
    }
    error "cannot read the value [string range $rest 0 20]"
}

# Returns {parts next} for a bare, quoted or dotted key
proc toml::key {text index} {
    set parts {}
    while 1 {
        set index [space $text $index]
        set rest [string range $text $index end]
        if {[regexp {\A[A-Za-z0-9_-]+} $rest part]} {
            lappend parts $part
            incr index [string length $part]
        } elseif {[string index $rest 0] in {\" '}} {
            lassign [value $text $index] part index
            lappend parts $part
        } else {
            error "a key is missing"
        }
        set index [space $text $index]
        if {[string index $text $index] ne "."} {
            return [list $parts $index]
        }
        incr index
    }
}

# Returns a dict: top (the top-level keys) and arrays (name -> list of dicts, one for each [[name]])
proc toml::read_file {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set top [dict create]
    set arrays [dict create]
    set place top
    set count [llength $lines]
    for {set number 0} {$number < $count} {incr number} {
        set line [string trim [lindex $lines $number] " \t\r"]
        set where "$path:[expr {$number + 1}]"
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([^\[\]]+?)\s*\]\]\s*(#.*)?$} $line -> name]} {
            dict lappend arrays $name [dict create]
            set place [list array $name]
            continue
        }
        if {[regexp {^\[\s*([^\[\]]+?)\s*\]\s*(#.*)?$} $line -> name]} {
            set place [list table $name]
            continue
        }
        if {[catch {toml::key $line 0} found]} {
            error "$where: cannot read the line: $found"
        }
        lassign $found name index
        set index [space $line $index]
        if {[string index $line $index] ne "="} {
            error "$where: cannot read the line: no = after the key"
        }

        # join the following lines while an array or multi-line string is still open
        set text $line
        set last $number
        while 1 {
            if {![catch {toml::value $text [expr {$index + 1}]} parsed]} {
                break
            }
            if {$::errorCode ne {TOML INCOMPLETE} || $last + 1 >= $count} {
                error "$where: cannot read the value of [join $name .]: $parsed"
            }
            incr last
            append text \n [string trimright [lindex $lines $last] \r]
        }
        lassign $parsed item index
        if {![regexp {\A[ \t]*(#[^\n]*)?\Z} [string range $text $index end]]} {
            error "$where: text follows the value of [join $name .]"
        }
        set number $last

        set name [join $name .]
        switch -- [lindex $place 0] {
            top {
                dict set top $name $item
            }
            array {
                set entries [dict get $arrays [lindex $place 1]]
                set entry [lindex $entries end]
                dict set entry $name $item
                lset entries end $entry
                dict set arrays [lindex $place 1] $entries
            }
        }
    }
    return [dict create top $top arrays $arrays]
}

# Configuration

# Returns a dict: rows (list of row dicts in file order) and benches (list of bench names)
proc gate::read_config {path {parents {}}} {
    set full [file normalize $path]
    if {$full in $parents} {
        error "$path includes itself"
    }
    if {![file isfile $path]} {
        error "the configuration $path does not exist"
    }
    set parsed [toml::read_file $path]
    set top [dict get $parsed top]
    set arrays [dict get $parsed arrays]

    set rows {}
    set benches {}
    set includes {}
    if {[dict exists $top include]} {
        set includes [dict get $top include]
        if {![llength $includes]} {
            error "$path: include names no file"
        }
    }
    foreach other $includes {
        if {[string first "\$" $other] >= 0} {
            error "$path: the include $other holds a variable, which this gate does not expand"
        }
        set part [read_config $other [linsert $parents end $full]]
        lappend rows {*}[dict get $part rows]
        lappend benches {*}[dict get $part benches]
    }

    foreach entry [expr {[dict exists $arrays spec] ? [dict get $arrays spec] : {}}] {
        if {![dict exists $entry name] || ![dict exists $entry figure]} {
            error "$path: a \[\[spec\]\] row lacks its name or figure"
        }
        set row [dict create name [dict get $entry name] figure [dict get $entry figure] \
            about "" stretch 0 samples 0]
        foreach key {about stretch samples} {
            if {[dict exists $entry $key]} {
                dict set row $key [dict get $entry $key]
            }
        }
        if {![string is boolean -strict [dict get $row stretch]] || ![string is integer -strict [dict get $row samples]]} {
            error "$path: the row [dict get $row name] has a stretch or samples that is not a boolean or an integer"
        }
        lappend rows $row
    }
    foreach entry [expr {[dict exists $arrays bench] ? [dict get $arrays bench] : {}}] {
        if {![dict exists $entry name]} {
            error "$path: a \[\[bench\]\] lacks its name"
        }
        lappend benches [dict get $entry name]
    }
    return [dict create rows $rows benches $benches]
}

# The first column of the table: the about text, or the name, with | escaped
proc gate::label {row} {
    set text [dict get $row about]
    if {$text eq ""} {
        set text [dict get $row name]
    }
    return [string map {| \\|} $text]
}

# Pending list

# Only * is special in a pending key
proc gate::matches {pattern name} {
    set parts {}
    foreach part [split $pattern *] {
        lappend parts [regsub -all {[][\\.^$|?*+(){}]} $part {\\&}]
    }
    return [regexp "^[join $parts .*]\$" $name]
}

# Returns a list of dicts: key name check item reason
proc gate::read_pending {path config} {
    if {![file isfile $path]} {
        error "the pending list $path does not exist"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set entries {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line " \t\r"]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]
            || ![regexp {^([^:]+):([^:]+)(?::(.+))?$} $key -> name check item]} {
            error "$path:$number: cannot read the line '$line' (KEY REASON, with KEY as NAME:CHECK or NAME:CHECK:ITEM)"
        }
        set reason [string trim $reason " \t\r|#"]
        if {$item eq ""} {
            set item *
        }
        if {$check eq "spec" && [matches $name $config] && [llength $reason] < 3} {
            error "$path:$number: $key needs its reason, in three words or more"
        }
        lappend entries [dict create key $key name $name check $check item $item reason $reason]
    }
    return $entries
}

# The first pending entry that covers the schematic item of a row, or an empty string
proc gate::covering {entries config row} {
    foreach entry $entries {
        if {[dict get $entry check] eq "spec" && [matches [dict get $entry name] $config]
            && [matches [dict get $entry item] "$row/schematic"]} {
            return $entry
        }
    }
    return ""
}

# Table

proc gate::limits {text} {
    if {$text eq "no limit"} {
        return {}
    }
    set found {}
    foreach part [split $text ,] {
        if {![regexp {^\s*at (least|most) (\S+)\s*$} $part -> side bar] || ![string is double -strict $bar]
            || [dict exists $found $side]} {
            error "the limit '$text' cannot be read"
        }
        dict set found $side $bar
    }
    return $found
}

proc gate::margin {limits value} {
    set margins {}
    if {[dict exists $limits least]} {
        lappend margins [expr {$value - [dict get $limits least]}]
    }
    if {[dict exists $limits most]} {
        lappend margins [expr {[dict get $limits most] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The table prints five significant digits, so a figure may sit this far from the value judged
proc gate::rounding {value} {
    if {$value == 0} {
        return 0.0
    }
    return [expr {0.5 * 10 ** (floor(log10(abs($value))) - 4)}]
}

# Returns a list of dicts: label limit worst unit where least greatest status line
proc gate::read_table {path} {
    variable header
    variable rule
    if {![file isfile $path]} {
        error "the table $path does not exist"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set stage header
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- $stage {
            header {
                if {$line ne $header} {
                    error "$path:$number: the table does not start with the header that signoff writes"
                }
                set stage rule
                continue
            }
            rule {
                if {$line ne $rule} {
                    error "$path:$number: the header is not followed by its rule"
                }
                set stage rows
                continue
            }
        }
        if {![regexp {^\| (.*) \|$} $line -> inner]} {
            error "$path:$number: cannot read the line '$line'"
        }
        set cells [split [string map [list " | " \x1f] $inner] \x1f]
        if {[llength $cells] != 8} {
            error "$path:$number: the line has [llength $cells] cells, not 8"
        }
        lassign $cells label limit worst unit where least greatest status
        if {![regexp {^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$} $status -> word schematic stretch]} {
            error "$path:$number: cannot read the status '$status'"
        }
        if {$word eq "not measured" && $schematic ne ""} {
            error "$path:$number: a row that was not measured has no netlist"
        }
        if {[catch {limits $limit} bars]} {
            error "$path:$number: $bars"
        }
        set row [dict create label $label limit $limit limits $bars worst $worst unit $unit where $where \
            least $least greatest $greatest word $word schematic [expr {$schematic ne ""}] \
            stretch [expr {$stretch ne ""}] line $number]
        if {[catch {check_figures $row} problem]} {
            error "$path:$number: $problem"
        }
        lappend rows $row
    }
    if {$stage ne "rows"} {
        error "$path is empty or lacks its header"
    }
    if {![llength $rows]} {
        error "$path holds no row"
    }
    return $rows
}

# The figures must agree with the status written beside them
proc gate::check_figures {row} {
    dict with row {}
    if {$word eq "not measured"} {
        if {"$worst$where$least$greatest" ne ""} {
            error "a row that was not measured shows figures"
        }
        return
    }
    foreach figure [list $worst $least $greatest] {
        if {![string is double -strict $figure] || [string tolower $figure] in {inf -inf nan}} {
            error "the figure '$figure' is not a number"
        }
    }
    if {$where eq ""} {
        error "the worst figure has no place"
    }
    if {$least > $worst || $worst > $greatest} {
        error "the worst figure $worst lies outside $least to $greatest"
    }
    if {$word eq "measured"} {
        if {[llength $limits]} {
            error "a row with a limit is only measured"
        }
        return
    }
    if {![llength $limits]} {
        error "a row with no limit is $word"
    }
    if {$word eq "met"} {
        foreach figure [list $worst $least $greatest] {
            if {[margin $limits $figure] < -[rounding $figure]} {
                error "the row is met, yet $figure is outside $limit"
            }
        }
    } elseif {[margin $limits $worst] > [rounding $worst]} {
        error "the row is missed, yet its worst figure $worst is inside $limit"
    }
}

# Judgement

proc gate::say {verdict name text} {
    puts [format "%-8s %-20s %s" $verdict $name $text]
}

proc gate::figures {row} {
    set value [string trim "[dict get $row worst] [dict get $row unit]"]
    return "$value ([dict get $row limit]) at [dict get $row where]"
}

proc gate::run {config table_path pending_path config_path} {
    variable sizes
    set setup [read_config $config_path]
    set pending [read_pending $pending_path $config]
    set table [read_table $table_path]

    # The table names a row by its about text where it has one, so we map labels back to row names
    # through the configuration. Its [[bench]] list also tells a row with no bench yet from a bench
    # that ran and gave nothing, as the table shows both as "not measured".
    set by_label [dict create]
    foreach row [dict get $setup rows] {
        set label [label $row]
        if {[dict exists $by_label $label]} {
            error "the rows [dict get $by_label $label name] and [dict get $row name] share the label '$label' in the table"
        }
        dict set by_label $label $row
    }
    set found [dict create]
    foreach line $table {
        set label [dict get $line label]
        if {![dict exists $by_label $label]} {
            error "$table_path:[dict get $line line]: '$label' is no \[\[spec\]\] row of $config_path"
        }
        set name [dict get $by_label $label name]
        if {[dict exists $found $name]} {
            error "$table_path:[dict get $line line]: the row $name appears twice"
        }
        if {[dict get $line stretch] != [string is true [dict get $by_label $label stretch]]} {
            error "$table_path:[dict get $line line]: the row $name is marked stretch in only one of the table and the configuration"
        }
        dict set found $name $line
    }

    set failed 0
    set counts [dict create met 0 open 0 note 0 stretch 0]
    foreach row [dict get $setup rows] {
        set name [dict get $row name]
        set bench [join [lrange [split [dict get $row figure] .] 0 end-1] .]
        set quantity [lindex [split [dict get $row figure] .] end]
        set has_bench [expr {$bench in [dict get $setup benches]}]

        if {![dict exists $found $name]} {
            set verdict note
            if {!$has_bench && $quantity in $sizes} {
                set text "a size of the layout, not simulated"
            } elseif {!$has_bench} {
                set text "no bench yet: $bench is no \[\[bench\]\] of $config"
            } elseif {[dict get $row samples] > 0} {
                set text "a mismatch row, left out by --samples 0"
            } else {
                set text "bench $bench exists, but the row is not in the table"
                set verdict FAIL
            }
            if {[string is true [dict get $row stretch]]} {
                set verdict stretch
            }
            say $verdict $name $text
            if {$verdict eq "FAIL"} {
                incr failed
            } else {
                dict incr counts $verdict
            }
            continue
        }

        set line [dict get $found $name]
        set word [dict get $line word]
        set status "$word[expr {[dict get $line schematic] ? { on the schematic} : {}}]"
        if {$word eq "not measured"} {
            set text "not measured, as bench $bench gave no value"
        } else {
            set text "$status: [figures $line]"
        }
        if {[string is true [dict get $row stretch]]} {
            say stretch $name $text
            dict incr counts stretch
            continue
        }
        set entry [covering $pending $config $name]
        if {$word eq "not measured" && !$has_bench} {
            say note $name "no bench yet: $bench is no \[\[bench\]\] of $config"
            dict incr counts note
        } elseif {$word ne "not measured" && ![dict get $line schematic]} {
            say FAIL $name "$text, which is not a figure of the schematic"
            incr failed
        } elseif {$word eq "met"} {
            say met $name [figures $line]
            dict incr counts met
        } elseif {$entry ne ""} {
            say open $name "$text; pending as [dict get $entry key] ([dict get $entry reason])"
            dict incr counts open
        } else {
            say FAIL $name "$text; no pending row covers $name/schematic"
            incr failed
        }
    }

    set summary "[dict get $counts met] met, [dict get $counts open] open, [dict get $counts note] noted, [dict get $counts stretch] stretch"
    if {$failed} {
        puts "schematic gate FAIL: $failed failed, $summary"
        return 1
    }
    puts "schematic gate PASS: $summary"
    return 0
}

proc gate::main {arguments} {
    variable usage
    set config_path ""
    if {[lindex $arguments 0] eq "--config"} {
        set config_path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {$config_path eq ""} {
            set arguments {}
        }
    }
    if {[llength $arguments] != 3} {
        puts stderr $usage
        return 1
    }
    lassign $arguments config table pending
    if {$config_path eq ""} {
        set config_path [file join signoff $config.toml]
    }
    if {[catch {run $config $table $pending $config_path} result]} {
        puts "schematic gate FAIL: $result"
        return 1
    }
    return $result
}

exit [gate::main $argv]
