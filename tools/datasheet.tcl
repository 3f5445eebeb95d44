#!/usr/bin/env tclsh
# Writes doc/datasheet.rst and its pictures from the last sign-off runs
#   tclsh tools/datasheet.tcl ?-build DIR? ?-tree DIR? ?-out FILE? ?-peer FILE?

package require csv
package require json

namespace eval datasheet {
    variable tools [file dirname [file normalize [info script]]]
    variable header {row where value unit netlist}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable corner_order {tt ss ff sf fs}

    # The rotated-axis SNM and the square drawn for it must agree within 5 mV, as the benches require
    # of the direct search
    variable square_tolerance 0.005
    # A figure worked again from a run folder must match values.csv to the digits the post script prints
    variable printed 0.0015

    # Runs by their folder under build/signoff: configuration, and whether signoff writes report.json
    variable runs {
        bitcell {config bitcell report 1}
        array {config array report 1}
        primitives {config primitives report 1}
        bitcell_schematic {config bitcell report 0}
        periphery {config periphery report 1}
        periphery_schematic {config periphery report 0}
    }
    variable histogram_bin 5.0
}

foreach tool {snm plots} {
    source [file join $datasheet::tools $tool.tcl]
}
foreach tool {cell_figures gain_table mismatch} {
    source [file join $datasheet::tools .. cells bitcell_dvt $tool.tcl]
}
foreach tool {pattern_check wl_delay_check} {
    source [file join $datasheet::tools .. arrays $tool.tcl]
}

# Small readers

proc datasheet::slurp {path {what file}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc datasheet::finite {word} {
    variable number
    return [expr {[regexp $number $word] && abs($word) < 1e12}]
}

# Configurations

# The part of TOML that the sign-off configurations use: tables, arrays of tables, and key = value
# lines whose value is a string, number, boolean, or an inline array or table on one line. Returns
# {{table key value} ...} with table "" at the top, "[library]" or "[[spec]]#3" further on. A line
# of any other shape fails, so that a key is never dropped unread.
proc datasheet::read_toml {path} {
    set entries {}
    set table ""
    set counts [dict create]
    set line_number 0
    foreach line [split [slurp $path configuration] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            dict incr counts $name
            set table "\[\[$name\]\]#[dict get $counts $name]"
            continue
        }
        if {[regexp {^\[\s*([\w.]+)\s*\]\s*(#.*)?$} $line -> name]} {
            set table "\[$name\]"
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$path: line $line_number is not a table header or a key = value line"
        }
        lappend entries [list $table $key [toml_value $text "$path: line $line_number"]]
    }
    return $entries
}

proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
        return [string map {\\\" \" \\\\ \\} $value]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^(\S+)\s*(#.*)?$} $text -> value] && [finite $value]} {
        return $value
    }
    set opening [string index $text 0]
    if {$opening in {[ \{}} {
        set depth 0
        set quoted 0
        for {set index 0} {$index < [string length $text]} {incr index} {
            set char [string index $text $index]
            if {$char eq "\"" && [string index $text $index-1] ne "\\"} {
                set quoted [expr {!$quoted}]
            } elseif {!$quoted && $char in {[ \{}} {
                incr depth
            } elseif {!$quoted && $char in {] \}}} {
                incr depth -1
                if {$depth == 0} {
                    set rest [string trim [string range $text $index+1 end]]
                    if {$rest ne "" && [string index $rest 0] ne "#"} {
                        error "$where: '$rest' follows the value"
                    }
                    return [string range $text 0 $index]
                }
            }
        }
        error "$where: the value '$text' does not close on its line"
    }
    error "$where: the value '$text' cannot be read"
}

# Items of an inline array, each a string or a number
proc datasheet::toml_list {text where} {
    if {![regexp {^\[(.*)\]$} $text -> inner]} {
        error "$where: '$text' is not an array"
    }
    set items {}
    foreach item [split $inner ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        lappend items [toml_value $item $where]
    }
    return $items
}

# Keys of an inline table whose values are numbers or arrays of numbers, each as a list
proc datasheet::toml_points {text where} {
    if {![regexp {^\{(.*)\}$} $text -> inner]} {
        error "$where: '$text' is not an inline table"
    }
    set result [dict create]
    foreach {whole key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|[^,\s]+)} $inner] {
        if {[string index $value 0] eq "\["} {
            dict set result $key [toml_list $value $where]
        } else {
            dict set result $key [list [toml_value $value $where]]
        }
    }
    if {![dict size $result]} {
        error "$where: '$text' names no point"
    }
    return $result
}

# One configuration with its includes: rows, corners, bench names and library cells
proc datasheet::read_config {tree name} {
    # included files first, so that the locked rows lead
    set files {}
    set queue [list [file join $tree signoff $name.toml]]
    set entries [dict create]
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {$path in $files} {
            error "$path is included twice"
        }
        set files [linsert $files 0 $path]
        dict set entries $path [read_toml $path]
        foreach entry [dict get $entries $path] {
            lassign $entry table key value
            if {$table eq "" && $key eq "include"} {
                lappend queue [file join $tree $value]
            }
        }
    }
    set rows {}
    set corners {}
    set corner_keys [dict create]
    set benches {}
    set cells {}
    set goals {}
    foreach path $files {
        set tables [dict create]
        foreach entry [dict get $entries $path] {
            lassign $entry table key value
            if {$table ne "" || $key ne "include"} {
                dict set tables $table $key $value
            }
        }
        dict for {table keys} $tables {
            set where "$path: $table"
            switch -glob -- $table {
                {\[\[spec\]\]#*} {
                    foreach key {name figure} {
                        if {![dict exists $keys $key]} {
                            error "$where has no $key"
                        }
                    }
                    dict set keys config $name
                    dict set keys source [file tail $path]
                    foreach key {unit about} {
                        if {![dict exists $keys $key]} {
                            dict set keys $key ""
                        }
                    }
                    if {![dict exists $keys stretch]} {
                        dict set keys stretch false
                    }
                    if {[dict exists $keys corners]} {
                        dict set keys corners [toml_list [dict get $keys corners] $where]
                    }
                    if {[dict exists $keys at]} {
                        dict set keys at [toml_points [dict get $keys at] $where]
                    }
                    foreach key {min max samples} {
                        if {[dict exists $keys $key] && ![finite [dict get $keys $key]]} {
                            error "$where: $key is '[dict get $keys $key]', not a number"
                        }
                    }
                    lappend rows $keys
                }
                {\[\[corner\]\]#*} {
                    lappend corners [dict get $keys name]
                    dict set corner_keys [dict get $keys name] $keys
                }
                {\[\[bench\]\]#*} {
                    lappend benches [dict get $keys name]
                }
                {\[\[goal\]\]#*} {
                    lappend goals [dict get $keys figure]
                }
                {\[library\]} {
                    if {[dict exists $keys cells]} {
                        set cells [toml_list [dict get $keys cells] $where]
                    }
                }
            }
        }
    }
    set names {}
    foreach row $rows {
        if {[dict get $row name] in $names} {
            error "row [dict get $row name] is given twice in signoff/$name.toml and its includes"
        }
        lappend names [dict get $row name]
    }
    return [dict create name $name rows $rows corners $corners corner_keys $corner_keys benches $benches cells $cells goals $goals]
}

# How many values a row must hold in a run: one for a drawn figure or a statistic, else one for
# every corner and combination of its points
proc datasheet::expected_count {config row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$bench ni [dict get $config benches]} {
        return 1
    }
    # a statistic gives one value a point; without one, every mismatch sample is a value
    if {[dict exists $row samples] && [dict exists $row statistic]} {
        return 1
    }
    set count [llength [expr {[dict exists $row corners] ? [dict get $row corners] : [dict get $config corners]}]]
    if {[dict exists $row at]} {
        dict for {key values} [dict get $row at] {
            set count [expr {$count * [llength $values]}]
        }
    }
    if {[dict exists $row samples]} {
        set count [expr {$count * [dict get $row samples]}]
    }
    return $count
}

# A row is built when its figure comes from a bench or a library cell of the configuration. The
# other rows belong to cells that are not drawn yet and have no value.
proc datasheet::built_row {config row} {
    set source [lindex [split [dict get $row figure] .] 0]
    return [expr {$source in [dict get $config benches] || $source in [dict get $config cells]}]
}

# Rows that the schematic run holds: those of a bench, without mismatch samples
proc datasheet::schematic_row {config row} {
    set bench [lindex [split [dict get $row figure] .] 0]
    return [expr {$bench in [dict get $config benches] && ![dict exists $row samples]}]
}

# values.csv

# Returns row -> {where value ...} for the rows of one configuration. Every line must be a value of a
# known row, in its unit, from the expected netlist, and no point may be given twice.
proc datasheet::read_values {path config netlist} {
    variable header
    set rows [dict create]
    foreach row [dict get $config rows] {
        dict set rows [dict get $row name] $row
    }
    set lines [split [string trimright [slurp $path values] \n] \n]
    if {[csv::split [string trimright [lindex $lines 0] \r]] ne $header} {
        error "$path does not start with the header [join $header ,]"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        set where "$path: line $number"
        if {[string trim $line] eq ""} {
            error "$where is empty"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$where does not hold five fields"
        }
        lassign $fields name point value unit source
        if {![dict exists $rows $name]} {
            error "$where names the row '$name', which signoff/[dict get $config name].toml does not hold"
        }
        if {![finite $value]} {
            error "$where has '$value' for $name, which is not a finite number"
        }
        if {$unit ne [dict get $rows $name unit]} {
            error "$where gives $name in '$unit', where the row is in '[dict get $rows $name unit]'"
        }
        if {$source ne $netlist} {
            error "$where is from the $source netlist, where this run is on the $netlist"
        }
        if {$point eq ""} {
            error "$where names no point"
        }
        if {[dict exists $values $name] && [dict exists [dict get $values $name] $point]} {
            error "$where gives $name at $point a second time"
        }
        dict set values $name $point $value
    }
    return $values
}

# Every built row of the configuration with its full count of values, and no value of a row that is
# not built; only rows that pass `wanted`
proc datasheet::require_rows {path config values {wanted ""}} {
    foreach row [dict get $config rows] {
        if {$wanted ne "" && ![{*}$wanted $config $row]} {
            continue
        }
        set name [dict get $row name]
        if {![built_row $config $row]} {
            if {[dict exists $values $name]} {
                error "$path holds values of $name, whose figure [dict get $row figure] has no bench or cell in signoff/[dict get $config name].toml"
            }
            continue
        }
        if {![dict exists $values $name]} {
            error "$path holds no value of the row $name"
        }
        set count [dict size [dict get $values $name]]
        set expected [expected_count $config $row]
        if {$count != $expected} {
            error "$path holds $count values of $name where $expected are expected"
        }
    }
}

# Least margin of a value to a row's limits (min, max or both); negative when it misses
proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        error "the row [dict get $row name] has no limit, so a value has no margin"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Worst value of a row: the least margin to its limits, with ties going to the first point in
# sorted order so that the file's order never matters. A row without a limit must hold one value.
proc datasheet::worst {row points} {
    set name [dict get $row name]
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low eq "" && $high eq ""} {
        if {[dict size $points] != 1} {
            error "$name has no limit and [dict size $points] values, so no worst can be picked"
        }
        lassign $points where value
        return [dict create value $value where $where margin "" status measured]
    }
    set best {}
    foreach where [lsort [dict keys $points]] {
        set value [dict get $points $where]
        set margin [margin $row $value]
        if {$best eq "" || $margin < [dict get $best margin]} {
            set best [dict create value $value where $where margin $margin ties 1]
        } elseif {$margin == [dict get $best margin]} {
            dict incr best ties
        }
    }
    dict set best status [expr {[dict get $best margin] >= 0 ? "met" : "missed"}]
    dict set best count [dict size $points]
    return $best
}

# The point of a worst, or all points where every one gives the same value
proc datasheet::worst_point {worst} {
    if {[dict exists $worst ties] && [dict get $worst count] > 1 && [dict get $worst ties] == [dict get $worst count]} {
        return "all [dict get $worst count] points"
    }
    return [point_text [dict get $worst where]]
}

# Runs

proc datasheet::read_report {folder} {
    set path [file join $folder report.json]
    set text [slurp $path report]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {name verdict checks figures} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    return $report
}

# The verdict as signoff prints it, from the statuses of the checks in report.json
proc datasheet::verdict {report} {
    set groups [dict create]
    dict for {check body} [dict get $report checks] {
        dict lappend groups [dict get $body status] $check
    }
    # signoff prints a check that could not run (error) among the failed ones
    set failed [concat [expr {[dict exists $groups fail] ? [dict get $groups fail] : {}}] \
        [expr {[dict exists $groups error] ? [dict get $groups error] : {}}]]
    set parts {}
    if {[dict exists $groups pass]} {
        lappend parts "[llength [dict get $groups pass]] passed"
    }
    foreach {words checks} [list failed $failed open [expr {[dict exists $groups open] ? [dict get $groups open] : {}}] \
            "not applicable" [expr {[dict exists $groups n/a] ? [dict get $groups n/a] : {}}] \
            "not run" [dict get $report not_run]] {
        if {[llength $checks]} {
            lappend parts "$words: [join $checks {, }]"
        }
    }
    set verdict [dict get $report verdict]
    set note [expr {$verdict eq "PASS" ? "" : " (not signed off)"}]
    return "SIGNOFF $verdict [dict get $report name]$note: [join $parts {; }]"
}

# Commit of the tree, marked where tracked files differ from it. The datasheet and its pictures
# are left out of the comparison, because writing them would otherwise mark the next run.
proc datasheet::commit {tree} {
    if {[catch {exec git -C $tree rev-parse --short=12 HEAD 2>@1} head]} {
        error "the tree $tree has no git commit: $head"
    }
    if {[catch {exec git --no-optional-locks -C $tree status --porcelain --untracked-files=no -- . \
            :!doc/datasheet.rst :!doc/plots 2>@1} changes]} {
        error "git status failed in $tree: $changes"
    }
    if {[string trim $changes] ne ""} {
        return "$head with local changes"
    }
    return $head
}

# A path inside the tree as seen from its root
proc datasheet::shown {tree path} {
    set parts [file split $path]
    set root [file split $tree]
    if {[lrange $parts 0 [llength $root]-1] eq $root && [llength $parts] > [llength $root]} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

proc datasheet::written {path} {
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# Numbers and points for the tables

proc datasheet::show {value} {
    if {$value eq ""} {
        return ""
    }
    set text [format %.5g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

proc datasheet::show_margin {value unit} {
    if {$value eq ""} {
        return "none"
    }
    set text [show $value]
    if {$value > 0} {
        set text +$text
    }
    return [string trim "$text $unit"]
}

proc datasheet::limit_text {row} {
    set unit [dict get $row unit]
    set low [expr {[dict exists $row min] ? [show [dict get $row min]] : ""}]
    set high [expr {[dict exists $row max] ? [show [dict get $row max]] : ""}]
    if {$low ne "" && $high ne ""} {
        return [string trim "$low to $high $unit"]
    }
    if {$low ne ""} {
        return [string trim "at least $low $unit"]
    }
    if {$high ne ""} {
        return [string trim "at most $high $unit"]
    }
    return "none"
}

# "sf temp=125 vdd=1.4" reads "sf, 125 C, 1.4 V"; other points are kept as signoff wrote them
proc datasheet::point_text {where} {
    if {[regexp {^(\w+) temp=(-?[0-9.]+) vdd=([0-9.]+)$} $where -> corner celsius vdd]} {
        return "$corner, [show $celsius] °C, [show $vdd] V"
    }
    if {[regexp {^(\w+) vdd=([0-9.]+) temp=(-?[0-9.]+)$} $where -> corner vdd celsius]} {
        return "$corner, [show $celsius] °C, [show $vdd] V"
    }
    if {[regexp {^(\w+) vdd=([0-9.]+)$} $where -> corner vdd]} {
        return "$corner, [show $vdd] V"
    }
    if {[regexp {^(\w+) temp=(-?[0-9.]+)$} $where -> corner celsius]} {
        return "$corner, [show $celsius] °C"
    }
    if {[regexp {^(\w+) vdd=([0-9.]+), \w+ of (\d+) samples$} $where -> corner vdd samples]} {
        return "$corner, [show $vdd] V, $samples samples"
    }
    if {[regexp {^the bounding box of (\w+)$} $where -> cell]} {
        return "drawn ($cell)"
    }
    return $where
}

# Run folder of one point of a bench, as signoff names it
proc datasheet::run_folder {run bench where} {
    set folder [file join $run spec $bench [string map {" " _ = _} $where]]
    if {![file isdirectory $folder]} {
        error "the run folder $folder of $bench at $where is missing"
    }
    return $folder
}

# reStructuredText

# A simple table; header and rows are lists of cells, and spans is an optional line of {text width}
# groups above the header
proc datasheet::table {header rows {spans {}}} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row has [llength $row] cells for [llength $header] columns"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    if {[llength $spans]} {
        # widen the last column of a group until the group's text fits
        set column 0
        foreach span $spans {
            lassign $span text count
            set last [expr {$column + $count - 1}]
            set width [expr {2 * ($count - 1)}]
            foreach index [lrange $widths $column $last] {
                incr width $index
            }
            if {[string length $text] > $width} {
                lset widths $last [expr {[lindex $widths $last] + [string length $text] - $width}]
            }
            incr column $count
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set format [join [lmap width $widths {string cat "%-${width}s"}] "  "]
    set lines [list $rule]
    if {[llength $spans]} {
        set texts {}
        set rules {}
        set column 0
        foreach span $spans {
            lassign $span text count
            set width [expr {2 * ($count - 1)}]
            for {set index $column} {$index < $column + $count} {incr index} {
                incr width [lindex $widths $index]
            }
            lappend texts [format "%-${width}s" $text]
            lappend rules [string repeat - $width]
            incr column $count
        }
        lappend lines [string trimright [join $texts "  "]] [join $rules "  "]
    }
    lappend lines [string trimright [format $format {*}$header]] $rule
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc datasheet::heading {text {mark =}} {
    return "$text\n[string repeat $mark [string length $text]]"
}

proc datasheet::figure {path caption} {
    return ".. figure:: $path\n   :width: 90%\n\n   $caption"
}

# Sections

# Specification rows of the configurations, with the worst value of each run
proc datasheet::spec_rows {configs values schematic reports} {
    set lines {}
    foreach config $configs {
        set name [dict get $config name]
        set report [dict get $reports $name]
        set items [dict create]
        set pending {}
        if {[dict exists $report checks spec items]} {
            foreach item [dict get $report checks spec items] {
                dict set items [dict get $item name] [dict get $item status]
                if {[dict exists $item pending]} {
                    lappend pending [dict get $item name]
                }
            }
        }
        foreach row [dict get $config rows] {
            set row_name [dict get $row name]
            if {![built_row $config $row]} {
                lappend lines [unbuilt_row $config $row $report $items $pending]
                continue
            }
            set after [worst $row [dict get $values $name $row_name]]

            # the worst must be the figure that signoff recorded, and a binding row must agree with its item
            set recorded spec.$row_name
            if {![dict exists $report figures $recorded]} {
                error "report.json of $name has no figure $recorded"
            }
            set figure [dict get $report figures $recorded]
            if {abs($figure - [dict get $after value]) > 1e-6 * max(1.0, abs($figure))} {
                error "the worst of $row_name is [dict get $after value] here but $figure in report.json of $name"
            }
            if {![dict get $row stretch] && [dict get $after status] ne "measured"} {
                if {![dict exists $items $row_name]} {
                    error "report.json of $name has no item of the row $row_name"
                }
                set expected [expr {[dict get $after status] eq "met" ? "pass" : "fail"}]
                if {[dict get $items $row_name] ne $expected} {
                    error "$row_name is [dict get $after status] here but '[dict get $items $row_name]' in report.json of $name"
                }
                if {$row_name in $pending} {
                    dict set after status "[dict get $after status], pending"
                }
            }

            set before ""
            if {[dict exists $schematic $name] && [schematic_row $config $row]} {
                set before [worst $row [dict get $schematic $name $row_name]]
            }
            lappend lines [dict create row $row config $name built 1 before $before after $after]
        }
    }
    return $lines
}

# A row that is not built must have no figure in report.json, and a binding one an item that does
# not pass
proc datasheet::unbuilt_row {config row report items pending} {
    set name [dict get $config name]
    set row_name [dict get $row name]
    if {[dict exists $report figures spec.$row_name]} {
        error "report.json of $name has a figure spec.$row_name, but the row has no bench or cell"
    }
    set status "not built"
    if {![dict get $row stretch]} {
        if {![dict exists $items $row_name]} {
            error "report.json of $name has no item of the row $row_name"
        }
        if {[dict get $items $row_name] eq "pass"} {
            error "$row_name has no bench or cell here but passes in report.json of $name"
        }
        if {$row_name in $pending} {
            append status ", pending"
        }
    }
    return [dict create row $row config $name built 0 status $status]
}

proc datasheet::spec_table {lines stretch} {
    set rows {}
    foreach line $lines {
        dict with line {}
        if {[dict get $row stretch] ne $stretch} {
            continue
        }
        if {!$built} {
            lappend rows [list [dict get $row name] [limit_text $row] "not built" "" "not built" "" "" $status $config]
            continue
        }
        set unit [dict get $row unit]
        if {$before eq ""} {
            set schematic_value "not run"
            set schematic_point ""
        } else {
            set schematic_value [string trim "[show [dict get $before value]] $unit"]
            set schematic_point [worst_point $before]
        }
        lappend rows [list [dict get $row name] [limit_text $row] $schematic_value $schematic_point \
            [string trim "[show [dict get $after value]] $unit"] [worst_point $after] \
            [show_margin [dict get $after margin] $unit] [dict get $after status] $config]
    }
    return [table {Row Limit "Before extraction" "At" "After extraction" "At" "Margin" "Status" "Run"} $rows]
}

# Read-current gain in the manner of table 2 of the dual-threshold paper: corners down, points across
proc datasheet::gain_section {values_path} {
    variable corner_order
    set gains [gain::read_values $values_path]
    # the table is built for the check that the gain follows from the two currents
    gain::format_table $gains
    set supplies {}
    set temperatures {}
    set corners {}
    foreach key [dict keys $gains] {
        lassign $key corner celsius vdd
        lappend supplies $vdd
        lappend temperatures $celsius
        lappend corners $corner
    }
    set supplies [lsort -real -unique $supplies]
    set temperatures [lsort -real -unique $temperatures]
    set corners [lsort -command [list apply {{order a b} {expr {[lsearch $order $a] - [lsearch $order $b]}}} $corner_order] -unique $corners]
    set header Corner
    set spans [list [list Supply 1]]
    foreach vdd $supplies {
        lappend spans [list "[show $vdd] V" [llength $temperatures]]
        foreach celsius $temperatures {
            lappend header "[show $celsius] °C"
        }
    }
    set rows {}
    set least {}
    foreach corner $corners {
        set row [list $corner]
        foreach vdd $supplies {
            foreach celsius $temperatures {
                set key [list $corner $celsius $vdd]
                if {![dict exists $gains $key]} {
                    error "$values_path has no read-current gain at $corner, $celsius C, $vdd V"
                }
                set gain [dict get $gains $key gain]
                lappend row [format %.1f $gain]
                if {$least eq "" || $gain < [lindex $least 0]} {
                    set least [list $gain $key]
                }
            }
        }
        lappend rows $row
    }
    return [dict create table [table $header $rows $spans] least $least supplies $supplies]
}

# Quench bench in the manner of table 3 of the dual-threshold paper: supply power with and without
# quenchers at every point of the saving row, from each run's post.log. Returns "" while the row is
# not built.
proc datasheet::quench_section {run config values} {
    variable corner_order
    variable printed
    set row ""
    foreach candidate [dict get $config rows] {
        if {[dict get $candidate figure] eq "quench.saving_pct"} {
            set row $candidate
        }
    }
    if {$row eq ""} {
        error "signoff/[dict get $config name].toml has no row of quench.saving_pct"
    }
    if {![built_row $config $row]} {
        return ""
    }

    # points in corner, temperature and supply order
    set points {}
    dict for {where saving} [dict get $values [dict get $row name]] {
        if {![regexp {^(\w+) temp=(-?[0-9.]+) vdd=([0-9.]+)$} $where -> corner celsius vdd]
            && ![regexp {^(\w+) vdd=([0-9.]+) temp=(-?[0-9.]+)$} $where -> corner vdd celsius]} {
            error "the quench point '$where' does not give a corner, a temperature and a supply"
        }
        if {$corner ni $corner_order} {
            error "the quench point '$where' is at the corner $corner, which is not one of $corner_order"
        }
        lappend points [list [lsearch $corner_order $corner] $celsius $vdd $corner $where $saving]
    }
    set points [lsort -integer -index 0 [lsort -real -index 1 [lsort -real -index 2 $points]]]

    set names {saving_pct supply_noq_avg_ua supply_noq_min_ua supply_noq_max_ua supply_avg_ua supply_min_ua supply_max_ua}
    set rows {}
    set least {}
    foreach point $points {
        lassign $point -> celsius vdd corner where saving
        set path [file join [run_folder $run quench $where] post.log]
        set text [slurp $path "post log of quench"]
        set figures [dict create]
        foreach name $names {
            set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
            if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
                error "$path does not give $name once as a number"
            }
            dict set figures $name [lindex $found 1]
        }
        if {abs([dict get $figures saving_pct] - $saving) > $printed} {
            error "$path gives a saving of [dict get $figures saving_pct] %, values.csv $saving %"
        }
        set line [list $corner [show $celsius] [show $vdd]]
        foreach name [lrange $names 1 end] {
            lappend line [show [expr {[dict get $figures $name] * $vdd}]]
        }
        lappend line [show [dict get $figures saving_pct]]
        lappend rows $line
        if {$least eq "" || [dict get $figures saving_pct] < [lindex $least 0]} {
            set least [list [dict get $figures saving_pct] $where]
        }
    }

    set header {Corner °C "VDD (V)" avg min max avg min max "Reduction %"}
    set paper {
        {TT 25 2.5 73.76 1.710 11496 1.06 1.710 304 17.22}
        {SS 75 2.2 35.84 0.803 209 35.33 0.803 214 1.42}
    }
    return [dict create least $least \
        table [table $header $rows {{Point 3} {"No quenchers (uW)" 3} {"+ Quenchers (uW)" 3} {"" 1}}] \
        paper [table $header $paper {{Point 3} {"No quenchers (mW)" 3} {"+ Quenchers (mW)" 3} {"" 1}}]]
}

# Mismatch: the statistics of values.csv, checked against the sample runs' own figures
proc datasheet::mismatch_section {run config values_path report} {
    set statistics [mismatch::read $values_path]
    dict with statistics {}
    set row {}
    foreach candidate [dict get $config rows] {
        if {[dict get $candidate name] eq "read_snm_mc_mean"} {
            set row $candidate
        }
    }
    if {$row eq ""} {
        error "signoff/[dict get $config name].toml has no row read_snm_mc_mean"
    }
    lassign [split [dict get $row figure] .] bench figure
    set samples_found [sample_values $run $bench $figure $where $samples]
    lassign [mean_sigma $samples_found] again_mean again_sigma
    if {abs($again_mean - $mean) > 1e-3 || abs($again_sigma - $sigma) > 1e-3} {
        error "the $samples sample runs give a mean of $again_mean and a sigma of $again_sigma mV, values.csv $mean and $sigma"
    }
    set four [expr {$mean - 4 * $sigma}]
    if {![dict exists $report figures read_snm_mc_4sigma]} {
        error "report.json has no goal figure read_snm_mc_4sigma"
    }
    if {abs([dict get $report figures read_snm_mc_4sigma] - $four) > 1e-6} {
        error "mean minus four sigma is $four mV here but [dict get $report figures read_snm_mc_4sigma] in report.json"
    }
    return [dict create mean $mean sigma $sigma four $four samples $samples where $where values $samples_found \
        least [tcl::mathfunc::min {*}$samples_found] greatest [tcl::mathfunc::max {*}$samples_found] \
        folder [file join $run spec $bench "[string map {" " _ = _} $where]_sample_*"]]
}

# The figure that each mismatch sample run of a bench printed in its post.log, samples 1 to N at one
# point; the bench's folder must hold exactly those N sample folders
proc datasheet::sample_values {run bench figure where samples} {
    set prefix "[string map {" " _ = _} $where]_sample_"
    set values {}
    for {set index 1} {$index <= $samples} {incr index} {
        set folder [file join $run spec $bench $prefix$index]
        set text [slurp [file join $folder post.log] "post log of sample $index"]
        set found [regexp -all -inline -line "^$figure = (\\S+)\$" $text]
        if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
            error "$folder/post.log does not give $figure once as a number"
        }
        lappend values [lindex $found 1]
    }
    if {[llength [glob -nocomplain -directory [file join $run spec $bench] $prefix*]] != $samples} {
        error "[file join $run spec $bench] holds other than $samples folders $prefix*"
    }
    return $values
}

# Mean and sample standard deviation (N - 1) of two or more values
proc datasheet::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a mean and sigma need two or more values, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Largest square of one lobe of a butterfly, with its lower left corner, by the direct search of
# tools/snm.tcl: returns {x y side} in V. It must match the rotated-axis lobe.
proc datasheet::lobe_square {forward backward vdd side lobe} {
    variable square_tolerance
    lassign [snm::split_curves $forward $backward] q_forced qb_read qb_forced q_read
    set centre [expr {[dict get [snm::rotated $forward $backward $vdd] centre] * sqrt(2.0)}]
    set start [expr {$side eq "q0" ? "second" : "first"}]
    set grid [snm::search_grid $vdd $q_forced $qb_forced]
    set found [snm::largest_squares $start $centre $grid $q_forced $qb_read $qb_forced $q_read $vdd]
    if {![dict exists $found $side] || [lindex [dict get $found $side] 0] <= 0} {
        error "the direct search finds no square in lobe $side, the rotated axes give [format %.1f [expr {1000 * $lobe}]] mV"
    }
    lassign [dict get $found $side] size value
    if {abs($size - $lobe) > $square_tolerance} {
        error "the largest square of lobe $side is [format %.1f [expr {1000 * $size}]] mV, the rotated axes give [format %.1f [expr {1000 * $lobe}]] mV"
    }
    if {$start eq "second"} {
        return [list [snm::interpolate $qb_forced $q_read $value] $value $size]
    }
    return [list $value [snm::interpolate $q_forced $qb_read $value] $size]
}

proc datasheet::butterfly_plot {folder where expected output} {
    variable printed
    lassign [snm::read_pair [file join $folder read_fq.txt] [file join $folder read_fqb.txt]] forward backward vdd
    set lobes [snm::rotated $forward $backward $vdd]
    set snm [expr {1000 * [dict get $lobes snm]}]
    if {abs($snm - $expected) > $printed} {
        error "$folder gives a read SNM of $snm mV, values.csv $expected mV"
    }
    set squares {}
    foreach side {q0 q1} {
        set lobe [dict get $lobes $side]
        if {$lobe <= 0} {
            continue
        }
        lassign [lobe_square $forward $backward $vdd $side $lobe] x y size
        set label [format "%.0f mV" [expr {1000 * $lobe}]]
        if {$lobe == [dict get $lobes snm]} {
            set label "SNM\n$label"
        }
        lappend squares [list $x $y $size $label]
    }
    plots::butterfly $output "Read butterfly, WL and bitlines at VDD, [point_text $where]" $vdd $forward $backward $squares
    return $lobes
}

proc datasheet::ncurve_plot {folder where expected output} {
    variable printed
    set points [figures::ncurve $folder]
    if {abs(1000 * [dict get $points svnm] - $expected) > $printed} {
        error "$folder gives an SVNM of [expr {1000 * [dict get $points svnm]}] mV, values.csv $expected mV"
    }
    set path [file join $folder ncurve.txt]
    set table [figures::read_table $path {v(q) iq v(vdd)} 3]
    set vdd [figures::supply $path [dict get $table v(vdd)]]
    plots::ncurve $output "N-curve, WL and bitlines at VDD, [point_text $where]" $vdd [dict get $table v(q)] [dict get $table iq] $points
    return $points
}

proc datasheet::write_plot {folder where expected output} {
    variable printed
    set trips [figures::write_trip $folder]
    if {abs(1000 * [dict get $trips trip] - $expected) > $printed} {
        error "$folder gives a write trip of [expr {1000 * [dict get $trips trip]}] mV, values.csv $expected mV"
    }
    set sides [dict create]
    foreach side {a b} line {v(bl) v(blb)} {
        set path [file join $folder write_$side.txt]
        set table [figures::read_table $path [list $line v(q) v(qb) v(vdd)] 3]
        set vdd [figures::supply $path [dict get $table v(vdd)]]
        dict set sides $side [list [dict get $table $line] [dict get $table v(q)] [dict get $table v(qb)] [dict get $trips $side]]
    }
    plots::write_trip $output "Write trip, [point_text $where]" $vdd $sides
    return $trips
}

# Sizes from the LEF views, held to the size that signoff's LEF check read
proc datasheet::lef_size {build cell reports} {
    set path [file join $build lef $cell.lef]
    set found [regexp -all -inline {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [slurp $path LEF]]
    if {[llength $found] != 3} {
        error "$path does not hold exactly one SIZE line"
    }
    lassign $found -> width height
    set checked 0
    dict for {name report} $reports {
        if {![dict exists $report checks lef items]} {
            continue
        }
        foreach item [dict get $report checks lef items] {
            if {[dict get $item name] ne "$cell/size"} {
                continue
            }
            if {![regexp {^([0-9.]+) by ([0-9.]+) um$} [dict get $item text] -> item_width item_height]
                || abs($item_width - $width) > 1e-6 || abs($item_height - $height) > 1e-6} {
                error "$path gives $width by $height um, report.json of $name '[dict get $item text]'"
            }
            set checked 1
        }
    }
    if {!$checked} {
        error "no report.json has the LEF size of $cell"
    }
    return [list $width $height]
}

# Pattern runs: errors at each point again from bitlines.txt, and the least split over all points
proc datasheet::pattern_section {tree run config values} {
    set lines {}
    foreach row [dict get $config rows] {
        if {![regexp {^(pattern_\w+)\.errors$} [dict get $row figure] -> bench]} {
            continue
        }
        set vectors [pattern_check::read_vectors [file join $tree benches $bench.vec]]
        set least {}
        set errors 0
        set points [dict get $values [dict get $row name]]
        foreach where [lsort [dict keys $points]] {
            set folder [run_folder $run $bench $where]
            set result [pattern_check::judge $vectors [pattern_check::read_bitlines [file join $folder bitlines.txt] $vectors]]
            if {[dict get $result errors] != [dict get $points $where]} {
                error "$folder/bitlines.txt gives [dict get $result errors] errors, values.csv [dict get $points $where]"
            }
            incr errors [dict get $result errors]
            if {$least eq "" || [dict get $result least] < [dict get $least least]} {
                set least [dict merge $result [dict create where $where]]
            }
        }
        lappend lines [list [dict get $row cell] [dict size $points] [llength [dict get $vectors lines]] [dict get $vectors sense_ns] $errors \
            [format "%.1f mV" [expr {1000 * [dict get $least least]}]] [point_text [dict get $least where]] \
            [dict get $least column] [dict get $least cycle]]
    }
    if {![llength $lines]} {
        error "signoff/[dict get $config name].toml has no pattern row"
    }
    return [table {Array Points Cycles "Sense (ns)" Errors "Least split" At Column Cycle} $lines]
}

# Word-line delay bench: its timing figures at each point that its rows were run at
proc datasheet::wl_delay_section {run config values} {
    set benches [dict create]
    foreach row [dict get $config rows] {
        if {[regexp {^(wl_delay_\w+)\.} [dict get $row figure] -> bench]} {
            foreach where [dict keys [dict get $values [dict get $row name]]] {
                dict set benches $bench $where 1
            }
        }
    }
    if {![dict size $benches]} {
        error "signoff/[dict get $config name].toml has no row of a wl_delay bench"
    }
    set lines {}
    dict for {bench points} $benches {
        foreach where [lsort [dict keys $points]] {
            set path [file join [run_folder $run $bench $where] run.log]
            set figures [wl_delay_check::read_figures $path]
            foreach name {wl_far90_ps t100_far_ps} {
                set found [regexp -all -inline -line "^$name = (\\S+)\$" [slurp $path log]]
                if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
                    error "$path does not give $name once as a number"
                }
                dict set figures $name [lindex $found 1]
            }
            set line [list [string map {wl_delay_ array_} $bench] [point_text $where]]
            foreach name {wl_near_ps wl_far_ps wl_far90_ps t100_far_ps sense_ps} {
                lappend line [format %.1f [dict get $figures $name]]
            }
            lappend lines $line
        }
    }
    return [dict create benches [dict keys $benches] \
        table [table {Array At "Near 50 %" "Far 50 %" "Far 90 %" "Far column 100 mV" "Sense time"} $lines]]
}

# Kit-cell comparison, as the peer tool writes it
proc datasheet::peer_section {path} {
    set lines [split [string trimright [slurp $path "kit-cell comparison"] \n] \n]
    set expected {cell figure worst unit where points}
    if {[csv::split [string trimright [lindex $lines 0] \r]] ne $expected} {
        error "$path does not start with the header [join $expected ,]"
    }
    set rows {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 6} {
            error "$path: line $number does not hold six fields"
        }
        lassign $fields cell figure worst unit where points
        if {$cell eq "" || $figure eq ""} {
            error "$path: line $number names no cell or no figure"
        }
        if {![finite $worst]} {
            error "$path: line $number has '$worst' for $figure, which is not a finite number"
        }
        if {![regexp {^[1-9]\d*$} $points]} {
            error "$path: line $number has '$points' points, not a whole number above 0"
        }
        if {[dict exists $seen $cell,$figure]} {
            error "$path: line $number gives $figure of $cell a second time"
        }
        dict set seen $cell,$figure 1
        lappend rows [list $figure $cell [string trim "[show $worst] $unit"] [point_text $where] $points]
    }
    if {![llength $rows]} {
        error "$path holds no comparison"
    }
    return [table {Figure Cell Worst At Points} [lsort -index 0 $rows]]
}

proc datasheet::pending_section {tree} {
    set path [file join $tree signoff pending]
    set rows {}
    set number 0
    foreach line [split [slurp $path "pending list"] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path: line $number is not a key and a reason"
        }
        lappend rows [list "``$key``" [string trim $reason]]
    }
    return [table {Key Reason} $rows]
}

# Main

proc datasheet::main {arguments} {
    variable runs
    set options [dict create -build build -tree "" -out doc/datasheet.rst -peer ""]
    if {[llength $arguments] % 2} {
        error "usage: tclsh tools/datasheet.tcl ?-build DIR? ?-tree DIR? ?-out FILE? ?-peer FILE?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (use -build, -tree, -out, -peer)"
        }
        dict set options $key $value
    }
    set build [file normalize [dict get $options -build]]
    set tree [dict get $options -tree]
    set tree [file normalize [expr {$tree eq "" ? [file dirname $build] : $tree}]]
    set out [file normalize [dict get $options -out]]
    set peer [dict get $options -peer]
    set peer [file normalize [expr {$peer eq "" ? [file join $build kit_peer peer.csv] : $peer}]]
    set plots [file join [file dirname $out] plots]
    if {![file isdirectory [file join $build signoff]]} {
        error "$build holds no signoff folder"
    }

    # configurations and runs
    set configs {}
    foreach name {bitcell array periphery} {
        lappend configs [read_config $tree $name]
    }
    set reports [dict create]
    set run_lines {}
    set commit [commit $tree]
    dict for {run settings} $runs {
        set folder [file join $build signoff $run]
        if {[dict get $settings report]} {
            set report [read_report $folder]
            dict set reports $run $report
            set command "signoff run signoff/[dict get $settings config].toml"
            set verdict [verdict $report]
            set time [written [file join $folder report.json]]
        } else {
            # signoff sim writes no report.json; its table holds the row status
            set table [slurp [file join $folder spec table.md] "table"]
            set met [regexp -all -line {\| met on the schematic( \(stretch\))? \|$} $table]
            set missed [regexp -all -line {\| missed on the schematic( \(stretch\))? \|$} $table]
            set rows [expr {[regexp -all -line {^\| } $table] - 1}]
            if {$met + $missed != $rows || $rows < 1} {
                error "$folder/spec/table.md holds $rows rows, of which $met met and $missed missed on the schematic"
            }
            set command "signoff sim signoff/[dict get $settings config].toml ... --schematic --samples 0"
            set verdict "no report.json (signoff sim writes none); $met rows met and $missed missed on the schematic"
            set time [written [file join $folder spec table.md]]
        }
        lappend run_lines [list $run $command $commit $time $verdict]
    }

    set values [dict create]
    foreach config $configs {
        set name [dict get $config name]
        set path [file join $build signoff $name spec values.csv]
        dict set values $name [read_values $path $config layout]
        require_rows $path $config [dict get $values $name]
    }
    set schematic [dict create]
    dict for {run settings} $runs {
        if {[dict get $settings report]} {
            continue
        }
        set config [lsearch -inline -index 1 -exact $configs [dict get $settings config]]
        set path [file join $build signoff $run spec values.csv]
        dict set schematic [dict get $settings config] [read_values $path $config schematic]
        require_rows $path $config [dict get $schematic [dict get $settings config]] datasheet::schematic_row
    }

    # pictures, to a scratch folder first so that a failure leaves the old ones
    set scratch [file join $plots .new[pid]]
    file delete -force $scratch
    file mkdir $scratch
    if {[catch {write_all $build $tree $out $peer $plots $scratch $configs $reports $run_lines $values $schematic} message options]} {
        file delete -force $scratch
        file delete $out.tmp
        return -options $options $message
    }
    return $out
}

proc datasheet::write_all {build tree out peer plots scratch configs reports run_lines values schematic} {
    variable histogram_bin
    set bitcell [lindex $configs 0]
    set array [lindex $configs 1]
    set lines [spec_rows $configs $values $schematic $reports]
    set worst [dict create]
    foreach line $lines {
        if {[dict get $line built]} {
            dict set worst [dict get $line row name] [dict get $line after]
        }
    }

    set bitcell_run [file join $build signoff bitcell]
    set pictures [dict create]
    foreach {name row bench procedure} {
        butterfly read_snm butterfly butterfly_plot
        ncurve ncurve_svnm ncurve ncurve_plot
        write_trip write_trip write_trip write_plot
    } {
        set where [dict get $worst $row where]
        set folder [run_folder $bitcell_run $bench $where]
        dict set pictures $name [list $folder $where [$procedure $folder $where [dict get $worst $row value] [file join $scratch $name.png]]]
    }
    set mismatch [mismatch_section $bitcell_run $bitcell [file join $bitcell_run spec values.csv] [dict get $reports bitcell]]
    plots::histogram [file join $scratch mismatch.png] \
        "Read SNM over [dict get $mismatch samples] mismatch samples, [point_text [dict get $mismatch where]]" \
        [dict get $mismatch values] $histogram_bin \
        [list [list [dict get $mismatch mean] [format "mean %.1f mV" [dict get $mismatch mean]] 1] \
            [list [dict get $mismatch four] [format "mean - 4 sigma %.1f mV" [dict get $mismatch four]] 2]]

    set cell bitcell_dvt
    set sizes {}
    foreach name [concat [dict get $bitcell cells] [dict get $array cells]] {
        lassign [lef_size $build $name $reports] width height
        lappend sizes [list $name [show $width] [show $height] [format %.3f [expr {$width * $height}]]]
        if {$name eq $cell} {
            set frame [list $width $height]
        }
    }
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lyp [file join $kit sky130A libs.tech klayout tech sky130A.lyp]
    plots::layout [file join $scratch bitcell_layout.png] [file join $build gds $cell.gds] $cell $lyp {*}$frame

    set gain [gain_section [file join $bitcell_run spec values.csv]]
    set quench [quench_section [file join $build signoff periphery] [lindex $configs 2] [dict get $values periphery]]
    set array_run [file join $build signoff array]
    set patterns [pattern_section $tree $array_run $array [dict get $values array]]
    set delays [wl_delay_section $array_run $array [dict get $values array]]
    set peers [peer_section $peer]
    set pending [pending_section $tree]

    # text
    set text {}
    lappend text ".. Generated by tools/datasheet.tcl from the sign-off runs in build/signoff. Do not edit; run make datasheet."
    lappend text "" [heading "Dual-threshold 6T SRAM bitcell on SKY130" =] ""
    lappend text "The bitcell ``bitcell_dvt`` is a 6T cell whose two access transistors are low-Vt (``nfet_01v8_lvt``) and whose\
latch is standard-Vt. Its twin ``bitcell_svt`` is built from the same layout with standard-Vt access, so that the gain of the\
low-Vt access is measured. Both are tiled with strap cells into the arrays ``array_8x8`` and ``array_16x16``."
    lappend text "" "Every figure below comes from the runs in the next table. After extraction means ``signoff run`` on the\
extracted netlists, before extraction means ``signoff sim --schematic`` on the schematic netlists. The 16x16 is simulated on\
Magic's netlist with its small couplings between nets other than the bitlines and supplies grounded at both ends (see\
*Simulation netlist of the 16x16*). The worst of a row is the value with the least margin to its limits over every corner and\
point of the row."
    lappend text "" [heading Runs -] ""
    lappend text [table {Run Command Commit "Report written" Verdict} $run_lines]

    lappend text "" [heading Specification -] ""
    lappend text "The binding rows come from the locked limits and from our own rows in the configurations. A margin is the\
distance of the worst value after extraction from its nearer limit, positive where the row is met. A row whose cell or\
bench is not drawn yet has no value and is listed as not built."
    lappend text "" [spec_table $lines false]
    lappend text "" [heading "Stretch rows" ~] ""
    lappend text "Stretch rows are measured and printed and gate nothing."
    lappend text "" [spec_table $lines true]

    lassign [dict get $gain least] least_gain least_key
    lassign $least_key least_corner least_celsius least_vdd
    lappend text "" [heading "Read-current gain over the standard-Vt twin" -] ""
    lappend text "The read current of ``bitcell_dvt`` above that of ``bitcell_svt`` in percent, after extraction, laid out as\
table 2 of *6-T SRAM Using Dual Threshold Voltage Transistors and Low-Power Quenchers* (section 2.2). The lowest gain is\
[format %.1f $least_gain] % at [point_text "$least_corner temp=$least_celsius vdd=$least_vdd"]."
    lappend text "" [dict get $gain table]

    if {$quench ne ""} {
        lassign [dict get $quench least] least_saving least_where
        lappend text "" [heading Quenchers -] ""
        lappend text "The quench bench holds ``sense_amp`` in the oscillation case, where the input current has stopped while SAE is\
still high, and takes the current drawn from VDD over the next 2 ns. The variant ``sense_amp_noq``, the same layout with the\
quenchers' gates on VSS, runs beside it in the same deck on its own supply, and both are extracted alike. The table gives the\
supply power of one amplifier, the current times the point's VDD, laid out as table 3 of *6-T SRAM Using Dual Threshold\
Voltage Transistors and Low-Power Quenchers* (section 3.5). The reduction is the supply charge saved over those 2 ns in\
percent of the variant's charge, as the bench's post script prints it."
        lappend text "" [dict get $quench table]
        set least_text "The least reduction is [show $least_saving] % at [point_text $least_where]."
        if {$least_saving < 0} {
            append least_text " A negative reduction means that the amplifier with quenchers draws more than the variant."
        }
        lappend text "" $least_text
        lappend text "" "The paper's own figures are given below in mW. They are for a whole SRAM in the paper's 0.25 um process with the word\
line at 200 MHz, so only the reduction column compares with ours. They are copied as printed, and the TT row's averages\
(73.76 and 1.06 mW) do not give its printed reduction of 17.22 %."
        lappend text "" [dict get $quench paper]
    }

    lappend text "" [heading "Read SNM under mismatch" -] ""
    lappend text "[dict get $mismatch samples] mismatch samples with fixed seeds at [point_text [dict get $mismatch where]], after\
extraction. The histogram is drawn from the read SNM that each sample run printed (``[shown $tree [dict get $mismatch folder]]``)."
    lappend text "" [table {Figure Value} [list \
        [list Samples [dict get $mismatch samples]] \
        [list Mean [format "%.1f mV" [dict get $mismatch mean]]] \
        [list Sigma [format "%.2f mV" [dict get $mismatch sigma]]] \
        [list "Mean minus four sigma" [format "%.1f mV" [dict get $mismatch four]]] \
        [list "Least sample" [format "%.1f mV" [dict get $mismatch least]]] \
        [list "Greatest sample" [format "%.1f mV" [dict get $mismatch greatest]]]]]
    lappend text "" [figure plots/mismatch.png "Read SNM of the mismatch samples in [show $histogram_bin] mV bins."]

    lappend text "" [heading "Bitcell curves" -] ""
    lappend text "Each curve is drawn from the data file of the run folder at the worst point of its row, after extraction."
    lassign [dict get $pictures butterfly] folder where lobes
    lappend text "" [figure plots/butterfly.png "Read butterfly at the worst read SNM, [point_text $where] (``[shown $tree $folder]``). The squares\
are the largest in each lobe, [format %.1f [expr {1000 * [dict get $lobes q0]}]] mV on the Q = 0 side and\
[format %.1f [expr {1000 * [dict get $lobes q1]}]] mV on the Q = 1 side, and the smaller sets the SNM."]
    lassign [dict get $pictures ncurve] folder where points
    lappend text "" [figure plots/ncurve.png "N-curve at the worst static voltage noise margin, [point_text $where] (``[shown $tree $folder]``)."]
    lassign [dict get $pictures write_trip] folder where trips
    lappend text "" [figure plots/write_trip.png "Write trip at its worst point, [point_text $where] (``[shown $tree $folder]``). Each side is\
swept from VDD down, and the trip is the bitline level at which the stored nodes cross."]

    lappend text "" [heading Layout -] ""
    lappend text "Sizes are the LEF views' (``[shown $tree [file join $build lef]]``). The area row judges the bounding box of the drawn cell, which can be\
larger than the LEF size where a layer such as the n-well reaches past the cell edge into the neighbours."
    lappend text "" [table {Cell "Width (um)" "Height (um)" "Area (um2)"} $sizes]
    lappend text "" [figure plots/bitcell_layout.png "Layout of ``$cell`` (``[shown $tree [file join $build gds $cell.gds]]``) in the PDK's KLayout colours, with rulers on its LEF size."]

    lappend text "" [heading Arrays -] ""
    lappend text "The pattern bench writes a march and a checkerboard on the first and last words and reads each bit at a fixed\
sense time. A bit counts as read only where its bitline split at that time is at least 100 mV the right way. The least split is\
taken over every column, read cycle and point of the run, from the run folders' ``bitlines.txt``."
    lappend text "" $patterns
    lappend text "" "The word-line delay bench ([join [lmap bench [dict get $delays benches] {string cat ``$bench``}] {, }]) times WL0\
on the clean layout. Times are in ps after the 50 % point of the word-line source."
    lappend text "" [dict get $delays table]

    lappend text "" [heading "Kit cell comparison" -] ""
    lappend text "Worst figures of our cells and the PDK's SRAM cell, as the kit-peer tool wrote them to ``[shown $tree $peer]``\
(see *The kit's SRAM cell as a peer*). That tool runs every cell on its schematic netlist, so the figures of our cells here\
compare with the column before extraction above. The peer gates nothing."
    lappend text "" $peers

    lappend text "" [heading "Open items" -] ""
    lappend text "The rows of ``signoff/pending``, each with its reason."
    lappend text "" $pending ""

    # results in place
    file mkdir [file dirname $out]
    set handle [open $out.tmp w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle [join $text \n]
    close $handle
    foreach picture [glob -directory $scratch *] {
        file rename -force $picture [file join $plots [file tail $picture]]
    }
    file delete -force $scratch
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "datasheet: wrote $message"
}
