# Column mux benches: the measures of column_mux, mux_droop and mux_write in ngspice, with the cells replaced

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells column_mux params.tcl]
source [file join $harness::root cells bitcell_dvt params.tcl]

set benches [file join $harness::root build benches]
set scratch [file join /tmp test_column_mux_benches_[pid]]
file delete -force $scratch
file mkdir $scratch

set supply 1.4
set mux_ports {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 DL DLB VDD VSS}

# The netlist's lines with continuations joined, less its title, comments and subcircuit definitions
proc deck_lines {name} {
    global benches
    set path [file join $benches $name.spice]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set kept {}
    set inside 0
    foreach line $lines {
        regexp {^\S*} [string tolower [string trimleft $line]] first
        if {$first eq ".subckt"} {
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {!$inside && ![string match "\\**" $first] && $first ni {"" .end}} {
            lappend kept $line
        }
    }
    if {![llength [lsearch -all -glob $kept .control*]]} {
        error "$path has no control block"
    }
    return $kept
}

# Port-to-node dictionaries of the deck's instances of a cell, by instance name
proc instances {lines cell ports} {
    set found {}
    foreach line $lines {
        if {[string match -nocase x* $line] && [lindex $line end] eq $cell} {
            set nodes [lrange $line 1 end-1]
            if {[llength $nodes] != [llength $ports]} {
                error "[lindex $line 0] has [llength $nodes] nodes, not [llength $ports]"
            }
            set pins {}
            foreach port $ports node $nodes {
                dict set pins $port $node
            }
            dict set found [lindex $line 0] $pins
        }
    }
    return $found
}

# Lines whose first word matches none of the patterns
proc without {lines patterns} {
    lmap line $lines {
        regexp {^\S*} $line name
        if {[llength [lmap pattern $patterns {if {[string match -nocase $pattern $name]} {set pattern} continue}]]} {
            continue
        }
        set line
    }
}

# Runs a deck and returns its printed figures, with the whole output under the key output
proc run_deck {name lines} {
    global scratch supply
    set text [join [list "* column mux bench measure: $name" ".param vdd=$supply" {*}$lines .end] \n]
    set deck [write_text [file join $scratch $name.sp] "$text\n"]
    lassign [run_in_root ngspice -b $deck] code output
    set figures [dict create output $output code $code]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name (exit [dict get $figures code]): [string range [dict get $figures output] end-600 end]"
    }
    return [dict get $figures $name]
}

proc expect_reason {figures pattern} {
    expect {[string match $pattern [dict get $figures output]]} "'$pattern' in the log"
}

proc pwl {knots} {
    return "pwl([join [lmap value $knots {format %.6g $value}] { }])"
}

# ---- column_mux

# Each path is a resistor between its data line and bitline: ohms gives {instance line} pairs that differ
# from 2 kohm. Each data line of an xleak instance sinks 10 nA, or what amps gives.
proc mux_run {name {ohms {}} {amps {}} {form ""} {drop {}}} {
    global mux_ports
    set lines [deck_lines column_mux$form]
    set cells [instances $lines column_mux $mux_ports]
    set lines [without $lines [list xron* xleak* {*}$drop]]
    dict for {instance pins} $cells {
        if {[regexp {^xron_(low|high)(\d)$} $instance -> level select]} {
            foreach line {dl dlb} port [list BL$select BLB$select] data {DL DLB} {
                set value [expr {[dict exists $ohms "$instance $line"] ? [dict get $ohms "$instance $line"] : 2e3}]
                if {$value eq "open"} {
                    continue
                }
                if {$value eq "bump"} {
                    set away "(v([dict get $pins $port]) - 0.7) / 0.1"
                    set value "r='2k + 8k * exp(-$away * $away)'"
                }
                lappend lines "r_${instance}_$line [dict get $pins $data] [dict get $pins $port] $value"
            }
        } elseif {[regexp {^xleak(\d)$} $instance -> select]} {
            foreach line {dl dlb} data {DL DLB} {
                set value [expr {[dict exists $amps "$instance $line"] ? [dict get $amps "$instance $line"] : 10e-9}]
                lappend lines "i_${instance}_$line [dict get $pins $data] [dict get $pins VSS] $value"
            }
        }
    }
    return [run_deck $name $lines]
}

case "the bench holds eight on-resistance and four leakage instances of the cell" {
    global mux_ports
    set cells [instances [deck_lines column_mux] column_mux $mux_ports]
    expect {[llength [dict keys $cells xron_*]] == 8} "8 xron instances, got [dict keys $cells]"
    expect {[llength [dict keys $cells xleak*]] == 4} "4 xleak instances"
    dict for {instance pins} $cells {
        regexp {(\d)$} $instance -> select
        foreach column {0 1 2 3} {
            set on [expr {$column == $select}]
            expect {[dict get $pins SEL$column] eq ($on ? "vdd" : "GND")} "SEL$column of $instance [expr {$on ? {high} : {low}}]"
            expect {[dict get $pins SELB$column] eq ($on ? "GND" : "vdd")} "SELB$column of $instance [expr {$on ? {low} : {high}}]"
        }
    }
}

case "2 kohm paths read 2 kohm at both levels, with the levels and sizes" {
    global supply mux
    set figures [mux_run even]
    expect_near [figure $figures ron_low_kohm] 2.0 1e-4 "low level"
    expect_near [figure $figures ron_high_kohm] 2.0 1e-4 "high level"
    expect_near [figure $figures ron_kohm] 2.0 1e-4 "resistance"
    expect_near [figure $figures line_low_v] 0.1 1e-9 "low level"
    expect_near [figure $figures line_high_v] [expr {$supply - 0.1}] 1e-9 "high level"
    expect_near [figure $figures leak_na] 10 1e-4 "leakage"
    foreach {key name} {read_w hand_read_w_um write_w hand_write_w_um read_l hand_read_l_um write_l hand_write_l_um} {
        expect_near [figure $figures $name] $mux($key) 1e-9 $name
    }
    expect {![dict exists $figures ron_sweep_kohm]} "no sweep in the CI form"
}

foreach {what instance line ohms} {
    "DLB of select 3 at the low level" xron_low3 dlb 5.1e3
    "DL of select 0 at the high level" xron_high0 dl 5.1e3
    "DL of select 2 at the low level, inside" xron_low2 dl 4.9e3
} {
    case "one path of [expr {$ohms / 1e3}] kohm on $what sets ron_kohm" {
        set figures [mux_run "one_[string map {{ } _ , {}} $what]" [list "$instance $line" $ohms]]
        expect_near [figure $figures ron_kohm] [expr {$ohms / 1e3}] 1e-4 "resistance"
        set level [expr {[string match *low* $instance] ? "low" : "high"}]
        set other [expr {$level eq "low" ? "high" : "low"}]
        expect_near [figure $figures ron_${level}_kohm] [expr {$ohms / 1e3}] 1e-4 "$level level"
        expect_near [figure $figures ron_${other}_kohm] 2.0 1e-4 "$other level"
    }
}

foreach {order low high} {"low level worse" 3.5e3 3.0e3 "high level worse" 3.0e3 3.5e3} {
    case "the worse level is taken: $order" {
        set figures [mux_run "worse_[string map {{ } _} $order]" [list "xron_low1 dl" $low "xron_high2 dlb" $high]]
        expect_near [figure $figures ron_low_kohm] [expr {$low / 1e3}] 1e-4 "low level"
        expect_near [figure $figures ron_high_kohm] [expr {$high / 1e3}] 1e-4 "high level"
        expect_near [figure $figures ron_kohm] 3.5 1e-4 "resistance"
    }
}

foreach {what amps expected} {
    "201 nA into DL of select 0" {{xleak0 dl} 201e-9 {xleak3 dlb} 150e-9} 201
    "201 nA into DLB of select 3" {{xleak0 dl} 150e-9 {xleak3 dlb} 201e-9} 201
    "199 nA into DLB of select 1" {{xleak1 dlb} 199e-9} 199
} {
    case "the largest leakage is taken: $what" {
        set figures [mux_run "leak_[string map {{ } _} $what]" {} $amps]
        expect_near [figure $figures leak_na] $expected 1e-3 "leakage"
    }
}

case "current out of a data line reads as negative leakage" {
    set amps {}
    foreach select {0 1 2 3} {
        lappend amps "xleak$select dl" -5e-9 "xleak$select dlb" -5e-9
    }
    set figures [mux_run leak_negative {} $amps]
    expect_near [figure $figures leak_na] -5 1e-4 "leakage"
}

case "an open selected path fails the row" {
    set figures [mux_run open_path {{xron_high2 dl} open}]
    expect {[figure $figures ron_kohm] >= 1e6} "a failing resistance, got [figure $figures ron_kohm]"
    expect_reason $figures "*selected path at line_high carries no current*"
    expect_near [figure $figures ron_low_kohm] 2.0 1e-4 "low level"
}

case "a missing data-line source fails the row" {
    set figures [mux_run no_source {} {} "" vdlb_low1]
    expect {[figure $figures ron_kohm] >= 1e6} "a failing resistance, got [figure $figures ron_kohm]"
}

case "a missing leakage source fails the row" {
    set figures [mux_run no_leak_source {} {} "" vleak_dl2]
    expect {[figure $figures leak_na] >= 1e5} "a failing leakage, got [figure $figures leak_na]"
}

case "the full form finds the peak of the sweep, which the two levels miss" {
    set figures [mux_run sweep_bump {{xron_low2 dl} bump} {} _full]
    expect_near [figure $figures ron_sweep_kohm] 10.0 1e-2 "peak"
    expect_near [figure $figures ron_kohm] 2.0 1e-3 "resistance"
}

case "the full form's sweep without a peak reads the largest path" {
    set figures [mux_run sweep_flat {{xron_low0 dlb} 3e3} {} _full]
    expect_near [figure $figures ron_sweep_kohm] 3.0 1e-4 "sweep"
}

case "the full form's sweep with an open path fails" {
    set figures [mux_run sweep_open {{xron_low3 dl} open} {} _full]
    expect {[figure $figures ron_sweep_kohm] >= 1e6} "a failing resistance"
}

# ---- mux_droop

# Each pulled bitline is a PWL source of {time droop} knots below VDD, and the mux a 1 kohm resistor
# from it to the data line, so the data-line current follows the droop
proc droop_run {name bl0 blb3 {drop {}}} {
    global mux_ports supply
    set lines [deck_lines mux_droop]
    set cells [instances $lines column_mux $mux_ports]
    set lines [without $lines [list xmux* xmax* xmpd* {*}$drop]]
    foreach {line knots port data} [list bl0 $bl0 BL0 DL blb3 $blb3 BLB3 DLB] {
        if {$knots eq "none"} {
            set lines [without $lines [list c$line]]
            continue
        }
        set pins [dict get $cells xmux_$line]
        set points {}
        foreach {time droop} $knots {
            lappend points $time [expr {$supply - $droop}]
        }
        lappend lines "v_$line [dict get $pins $port] 0 [pwl $points]" "r_$line [dict get $pins $data] [dict get $pins $port] 1k"
    }
    return [run_deck $name $lines]
}

proc dip {depth {at 1e-9} {end 0}} {
    return [list 0 0 120e-12 0 $at $depth 2.12e-9 $end]
}

foreach {what depth} {"151 mV" 0.151 "149 mV" 0.149} {
    case "a dip of $what on BL0 reads $what" {
        set figures [droop_run "dip_[string map {{ } _} $what]" [dip $depth] [dip 0.05]]
        expect_near [figure $figures droop_mv] [expr {$depth * 1e3}] 1e-3 "droop"
        expect_near [figure $figures droop_bl0_mv] [expr {$depth * 1e3}] 1e-3 "BL0 droop"
        expect_near [figure $figures droop_blb3_mv] 50 1e-3 "BLB3 droop"
    }
}

foreach {order bl0 blb3} {"BL0 deeper" 0.12 0.08 "BLB3 deeper" 0.08 0.12} {
    case "the deeper case is taken: $order" {
        set figures [droop_run "deeper_[string map {{ } _} $order]" [dip $bl0 1e-9 [expr {$bl0 / 2}]] [dip $blb3 1e-9 [expr {$blb3 / 2}]]]
        expect_near [figure $figures droop_mv] 120 1e-3 "droop"
        expect_near [figure $figures cell_ua] 60 1e-2 "current at the end, larger case"
        expect_near [figure $figures cell_bl0_ua] [expr {$bl0 / 2 / 1e3 * 1e6}] 1e-2 "BL0 current"
        expect_near [figure $figures cell_blb3_ua] [expr {$blb3 / 2 / 1e3 * 1e6}] 1e-2 "BLB3 current"
    }
}

case "a dip before the word line rises is not counted" {
    set early [list 0 0 40e-12 0.3 80e-12 0 1e-9 0.06 2.12e-9 0.06]
    set figures [droop_run early $early [dip 0.05]]
    expect_near [figure $figures droop_mv] 60 1e-3 "droop"
}

case "bitlines that never move read 0 mV, with the sizes" {
    global mux param
    set figures [droop_run still {0 0} {0 0}]
    expect_near [figure $figures droop_mv] 0 1e-6 "droop"
    expect_near [figure $figures cell_ua] 0 1e-6 "current"
    foreach {key name} {read_w hand_read_w_um write_w hand_write_w_um read_l hand_read_l_um write_l hand_write_l_um} {
        expect_near [figure $figures $name] $mux($key) 1e-9 $name
    }
    expect_near [figure $figures hand_access_w_um] $param(ax_w) 1e-9 "access width"
    expect_near [figure $figures hand_pulldown_w_um] $param(pd_w) 1e-9 "pull-down width"
}

case "a missing bitline reads as a droop of the whole supply" {
    global supply
    set figures [droop_run no_bitline [dip 0.05] none]
    expect_near [figure $figures droop_blb3_mv] [expr {$supply * 1e3}] 1e-6 "BLB3 droop"
    expect_near [figure $figures droop_mv] [expr {$supply * 1e3}] 1e-6 "droop"
}

# ---- mux_write

# Q and QB of each case are PWL sources that swap over 100 ps centred on flip, given in ns after the
# word line's 50 % point; "stay" holds the old value and "new" starts from the written one
set wl_half 210e-12
set write_window 2.5
set write_end [expr {$wl_half + $write_window * 1e-9}]

proc state {old flip} {
    global supply wl_half write_end
    set new [expr {$supply - $old}]
    switch -- $flip {
        stay {return [list 0 $old $write_end $old]}
        new {return [list 0 $new $write_end $new]}
    }
    set points [list 0 $old]
    foreach {time level} $flip {
        lappend points [expr {$wl_half + $time * 1e-9 - 50e-12}] $level [expr {$wl_half + $time * 1e-9 + 50e-12}] [expr {$supply - $level}]
        set old [expr {$supply - $level}]
    }
    return [concat $points [list $write_end $old]]
}

# A flip list of {ns level} gives the level that Q leaves at each crossing
proc write_run {name zero one {drop {}}} {
    global supply
    set lines [without [deck_lines mux_write] [list xmux* xcell* c* .ic {*}$drop]]
    foreach {case flips held} [list zero $zero $supply one $one 0] {
        if {$flips eq "none"} {
            continue
        }
        if {$flips in {stay new}} {
            set mirror $flips
        } else {
            if {[llength $flips] == 1} {
                set flips [list $flips $held]
            }
            set mirror [lmap {time level} $flips {list $time [expr {$supply - $level}]}]
        }
        lappend lines "v_q_$case q_$case 0 [pwl [state $held $flips]]"
        lappend lines "v_qb_$case qb_$case 0 [pwl [state [expr {$supply - $held}] [join $mirror]]]"
    }
    return [run_deck $name $lines]
}

foreach {order zero one} {"zero later" 0.5 0.3 "one later" 0.3 0.5} {
    case "the later case is taken: $order" {
        set figures [write_run "later_[string map {{ } _} $order]" $zero $one]
        expect_near [figure $figures write_zero_ns] $zero 2e-3 "case zero"
        expect_near [figure $figures write_one_ns] $one 2e-3 "case one"
        expect_near [figure $figures write_ns] 0.5 2e-3 "later case"
    }
}

foreach time {0.51 0.49} {
    case "a flip at $time ns reads $time ns" {
        set figures [write_run "flip_$time" 0.2 $time]
        expect_near [figure $figures write_ns] $time 2e-3 "write"
    }
}

case "a cell that does not flip prints the window" {
    global write_window
    set figures [write_run stay stay 0.3]
    expect_near [figure $figures write_zero_ns] $write_window 1e-6 "the window"
    expect_near [figure $figures write_ns] $write_window 1e-6 "the window as the later case"
    expect_reason $figures "*case zero has not flipped*"
}

case "a cell that flips and flips back prints the window" {
    global supply write_window
    set figures [write_run back 0.3 [list 0.2 0 0.6 $supply]]
    expect_near [figure $figures write_one_ns] $write_window 1e-6 "the window"
}

case "a cell that crosses twice before it settles reads its last crossing" {
    global supply
    set figures [write_run twice [list 0.2 $supply 0.4 0 0.7 $supply] 0.3]
    expect_near [figure $figures write_zero_ns] 0.7 2e-3 "last crossing"
}

case "a cell that already holds the new value prints the window" {
    global write_window
    set figures [write_run new 0.3 new]
    expect_near [figure $figures write_one_ns] $write_window 1e-6 "the window"
    expect_reason $figures "*case one does not start holding its old value*"
}

case "a cell that flips before the word line prints the window" {
    global write_window
    set figures [write_run early -0.1 0.3]
    expect_near [figure $figures write_zero_ns] $write_window 1e-6 "the window"
}

case "a missing Q prints the window" {
    global write_window
    set figures [write_run no_q 0.3 none]
    expect_near [figure $figures write_one_ns] $write_window 1e-6 "the window"
    expect_near [figure $figures write_ns] $write_window 1e-6 "the window as the later case"
}

case "a word line that never rises prints the window" {
    global write_window
    set figures [write_run no_word_line 0.3 0.3 vwl]
    expect_near [figure $figures write_ns] $write_window 1e-6 "the window"
}

case "the write bench prints the mux sizes" {
    global mux
    set figures [write_run sizes 0.3 0.3]
    foreach {key name} {read_w hand_read_w_um write_w hand_write_w_um read_l hand_read_l_um write_l hand_write_l_um} {
        expect_near [figure $figures $name] $mux($key) 1e-9 $name
    }
}

file delete -force $scratch
harness::report
