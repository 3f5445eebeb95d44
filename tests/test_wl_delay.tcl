# Word-line delay bench: probe picks of arrays/wl_delay.tcl and the judgements of arrays/wl_delay_check.tcl

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root arrays wl_delay.tcl]
source [file join $harness::root arrays wl_delay_check.tcl]

set cases [file join $harness::root tests cases wl_delay]
set scratch [file join /tmp test_wl_delay_[pid]]
file delete -force $scratch
file mkdir $scratch

# Figures on which every simulated figure equals its hand figure, from the check's own hand figures
namespace eval base {
    namespace upvar ::wl_delay_check wl_ohms ohms wl_wiring wiring channel channel overlap overlap gates gates \
        elmore elmore bl_wiring bl_wiring bl_junctions bl_junctions saturated saturated
    variable every [expr {$gates * ($channel + $overlap)}]
    variable held [expr {$gates / 2 * ($saturated * $channel + $overlap) + $gates / 2 * $overlap}]
    variable delay_ps [expr {$elmore * $ohms * ($wiring + $every) * 1e12}]
    variable supply 1.8
    variable extracted_wiring 5.42
    variable charge_fc [expr {($every * 1e15 + $extracted_wiring) * $supply}]
    variable iread_ua 30.0
    variable window_ps [expr {500.0 - 25.0 - 5.0}]
    variable bitline [expr {$bl_wiring + $bl_junctions}]
    variable split_mv [expr {$iread_ua * 1e-6 * $window_ps * 1e-12 / $bitline * 1e3}]
    variable rate [expr {$iread_ua * 1e-6 / $bitline * 1e-9}]
    variable figures [dict create wl_source_half_ps 25 wl_near_ps 5 wl_far_ps $delay_ps sense_ps 500 \
        wl_charge_fc $charge_fc wl_charge_early_fc [expr {$charge_fc * 0.999}] wl_supply_v $supply \
        wl_wiring_ff $extracted_wiring wl_gates $gates iread_near_ua $iread_ua split_near_mv $split_mv \
        split_near_rate_mv_per_ps $rate bl_coupling_ff 0]
}

# A run log holding the base figures with some replaced
proc run_log {name {changes {}}} {
    global scratch
    set lines {}
    dict for {key value} [dict merge $base::figures $changes] {
        lappend lines "$key = $value"
    }
    return [write_text [file join $scratch $name.log] "[join $lines \n]\n"]
}

# Exit code and output of the check on these arguments
proc check {args} {
    return [run_in_root tclsh arrays/wl_delay_check.tcl {*}$args]
}

# The printed ratios of a passing check, as a dict
proc ratios {args} {
    lassign [check {*}$args] code output
    if {$code} {
        error "exit $code: [string range $output end-300 end]"
    }
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+)_ratio = (\S+)$} $line -> name value]} {
            error "a line that is not a figure: '$line'"
        }
        dict set found $name $value
    }
    return $found
}

# Exit 1 with a message that names the cause
proc expect_failure {pattern args} {
    lassign [check {*}$args] code output
    if {$code != 1} {
        error "exit $code, expected 1: [string range $output end-300 end]"
    }
    if {![regexp -- $pattern $output]} {
        error "no '$pattern' in: [string range $output end-300 end]"
    }
}

# Probe picks

case "the near and far gates are picked by resistance, the far one first in the file" {
    set probes [wl_delay::probes [array_rc::read_netlist [file join $cases row.spice]]]
    expect {[dict get $probes near] eq "WL0__a"} "near WL0__a, got [dict get $probes near]"
    expect {[dict get $probes far] eq "WL0__d"} "far WL0__d, got [dict get $probes far]"
    expect_near [dict get $probes far_ohms] 1000.0 1e-6 "far resistance"
    expect {[dict get $probes gates] == 4} "4 gates on WL0, got [dict get $probes gates]"
    expect_near [dict get $probes wiring] 1.5e-15 1e-21 "WL0 wiring"
    expect {[wl_delay::node [dict get $probes far]] eq "xarray.wl0__d"} "probe xarray.wl0__d"
}

case_error "a far column without a gate on WL0 fails" {no device on BL1 or BLB1} {
    wl_delay::probes [array_rc::read_netlist [file join $cases no_far_gate.spice]]
}

case_error "a pattern generator without its timing block fails" {no 'namespace eval timing' block} {
    wl_delay::pattern_settings [file join $cases no_timing.tcl]
}

case "the pattern bench's timing and driver are read from arrays/pattern.tcl" {
    wl_delay::pattern_settings [file join $harness::root arrays pattern.tcl]
    expect {$wl_delay::pattern::driver::wl_ohms > 0 && $wl_delay::pattern::timing::sense > 0}
}

# The check's hand figures are those that arrays/array_rc.tcl works out for the built 16x16
case "the hand figures are arrays/array_rc.tcl's for the built array_16x16" {
    lassign [run_in_root tclsh arrays/array_rc.tcl -array array_16x16 -build [file join $harness::root build]] code output
    expect {$code == 0} "array_rc to pass: [string range $output end-300 end]"
    set printed {}
    foreach name {wl_resistance_hand wl_capacitance_hand bl_capacitance_extracted bl_junction_capacitance_hand
            gate_capacitance_hand gate_channel_hand} {
        expect {[regexp -line "^$name = (\\S+)" $output -> value]} "$name in the output of array_rc"
        dict set printed $name $value
    }
    namespace upvar ::wl_delay_check wl_ohms ohms wl_wiring wiring channel channel overlap overlap \
        bl_wiring bl_wiring bl_junctions bl_junctions
    expect_near $ohms [dict get $printed wl_resistance_hand] 0.5 "word-line resistance"
    expect_near [expr {$wiring * 1e15}] [dict get $printed wl_capacitance_hand] 0.005 "word-line wiring"
    expect_near [expr {$bl_wiring * 1e15}] [dict get $printed bl_capacitance_extracted] 0.005 "bitline wiring"
    expect_near [expr {$bl_junctions * 1e15}] [dict get $printed bl_junction_capacitance_hand] 0.005 "bitline junctions"
    expect_near [expr {$channel * 1e15}] [dict get $printed gate_channel_hand] 0.0005 "gate channel"
    expect_near [expr {($channel + $overlap) * 1e15}] [dict get $printed gate_capacitance_hand] 0.0005 "gate in all"
}

# Ratios

case "figures on the hand values print every ratio at 1, and only figures" {
    set found [ratios [run_log base]]
    expect {[lsort [dict keys $found]] eq [lsort {wl_far_delay wl_far_delay_held wl_gate wl_gate_held split_sense split_rate}]} "six ratios, got [dict keys $found]"
    expect_near [dict get $found wl_far_delay] 1.0 1e-4 "delay ratio"
    expect_near [dict get $found wl_gate] 1.0 1e-4 "gate ratio"
    expect_near [dict get $found split_sense] 1.0 1e-4 "split ratio"
    expect_near [dict get $found split_rate] 1.0 1e-4 "split rate ratio"
}

case "the figure lines of a real run at tt give its ratios" {
    global cases
    set found [ratios [file join $cases tt_run.log]]
    expect_near [dict get $found wl_far_delay] 0.767 0.001 "delay ratio"
    expect_near [dict get $found wl_gate_held] 1.028 0.001 "held gate ratio"
    expect_near [dict get $found split_rate] 0.846 0.001 "split rate ratio"
}

case "the held gate figure is below the every-channel one by the missing channels" {
    set found [ratios [run_log base]]
    expect_near [dict get $found wl_gate_held] [expr {$base::every / $base::held}] 1e-3 "held gate ratio"
    expect {$base::held < 0.7 * $base::every && $base::held > 0.4 * $base::every} "held gates between 0.4 and 0.7 of every channel"
}

case "a report of the working is written beside the ratios" {
    global scratch
    set report [file join $scratch report.txt]
    ratios [run_log base] -report $report
    set text [read_text $report]
    expect {[regexp {wl_far_delay: simulated [0-9.]+ ps, hand [0-9.]+ ps, ratio 1\.000} $text]} "the delay line in the report"
}

foreach {figure name} {wl_far_ps wl_far_delay split_near_mv split_sense split_near_rate_mv_per_ps split_rate} {
    foreach factor {0.5 2.0} {
        case "$figure at $factor of the hand figure reads $factor" {
            set found [ratios [run_log ${figure}_$factor [list $figure [expr {[dict get $base::figures $figure] * $factor}]]]]
            expect_near [dict get $found $name] $factor 1e-3 "$name ratio"
        }
    }
}

case "a driver charge twice the hand gates' reads 2 less the wiring" {
    set charge [expr {($base::every * 1e15 * 2 + $base::extracted_wiring) * $base::supply}]
    set found [ratios [run_log gate_2 [list wl_charge_fc $charge wl_charge_early_fc $charge]]]
    expect_near [dict get $found wl_gate] 2.0 1e-3 "gate ratio"
}

case "the sense window runs from the word line's arrival at column 0" {
    set found [ratios [run_log late {wl_source_half_ps 125 wl_near_ps 5}]]
    expect_near [dict get $found split_sense] [expr {$base::window_ps / 370.0}] 1e-3 "split ratio with a 100 ps later arrival"
}

# The deck's pick of the later of the far column's two 100 mV times, run in ngspice in both orders
proc margin_lines {} {
    set probes [dict create near WL0__a far WL0__d first 0 last 1 gates 4 wiring 1e-15 coupling 0.5e-15]
    set text [wl_delay::stimulus 1 2 $probes]
    set lines {}
    set keep 0
    foreach line [split $text \n] {
        if {[string match "let t100_far_ps = *" $line]} {
            set keep 1
        }
        if {$keep} {
            lappend lines $line
        }
        if {[string match "let sense_margin_ps = *" $line]} {
            break
        }
    }
    if {![llength $lines]} {
        error "the stimulus has no pick of the later 100 mV time"
    }
    return $lines
}

foreach {first second margin} {420 180 80 180 420 80 200 200 300} {
    case "the margin is taken from the later 100 mV time: $first and $second ps give $margin ps" {
        global scratch
        wl_delay::pattern_settings [file join $harness::root arrays pattern.tcl]
        set deck [file join $scratch margin_${first}_$second.sp]
        write_text $deck "* pick\nv1 a 0 1\nr1 a 0 1\n.control\nop\nlet sense_ps = 500\nlet t100_far0_ps = $first\nlet t100_far1_ps = $second\n[join [margin_lines] \n]\necho margin = \$&sense_margin_ps\n.endc\n.end\n"
        lassign [run_in_root ngspice -b $deck] code output
        expect {[regexp -line {^margin = (\S+)} $output -> got]} "a margin line in: [string range $output end-300 end]"
        expect_near $got $margin 1e-9 "margin"
    }
}

case "a BL-BLB coupling of a quarter of the bitline slows the split by a quarter" {
    set found [ratios [run_log coupled [list bl_coupling_ff [expr {$base::bitline * 1e15 / 4}]]]]
    expect_near [dict get $found split_rate] [expr {4.0 / 3.0}] 1e-3 "split rate ratio"
    expect_near [dict get $found split_sense] [expr {4.0 / 3.0}] 1e-3 "split ratio"
}

# Runs that can't be judged

case "a coupling as large as the bitline fails" {
    expect_failure {not between 0 and} [run_log coupling_whole [list bl_coupling_ff [expr {$base::bitline * 1e15}]]]
}

case "a word line that has not settled fails" {
    expect_failure {has not settled} [run_log unsettled [list wl_charge_early_fc [expr {$base::charge_fc * 0.98}]]]
}

case "a run with another gate count fails" {
    expect_failure {35 gates on WL0} [run_log gates_35 {wl_gates 35}]
}

case "a negative read current fails" {
    expect_failure {iread_near_ua is -30.0, not positive} [run_log negative {iread_near_ua -30.0}]
}

case "a word line that reaches column 0 after the sense time fails" {
    expect_failure {after the sense time} [run_log after {wl_source_half_ps 600}]
}

# Bad inputs

case "a missing run fails" {
    expect_failure {cannot read} [file join $scratch nowhere.log]
}

case "a run folder without run.log fails" {
    global scratch
    file mkdir [file join $scratch empty_folder]
    expect_failure {cannot read} [file join $scratch empty_folder]
}

case "an empty run fails" {
    expect_failure {is empty} [file join $cases empty.log]
}

case "a garbled figure fails" {
    expect_failure {wl_far_ps is '7.3.8', not a number} [file join $cases garbled.log]
}

case "a figure missing from the run fails" {
    global scratch
    set figures [dict remove $base::figures split_near_rate_mv_per_ps]
    set lines [lmap {key value} $figures {string cat "$key = $value"}]
    expect_failure {has no split_near_rate_mv_per_ps} [write_text [file join $scratch no_rate.log] [join $lines \n]\n]
}

case "a figure given twice with two values fails" {
    set log [run_log twice]
    set handle [open $log a]
    puts $handle "wl_far_ps = 1.0"
    close $handle
    expect_failure {wl_far_ps is given twice} $log
}

case "a nan figure fails" {
    expect_failure {wl_charge_fc is 'nan', not a number} [run_log nan {wl_charge_fc nan}]
}

case "no run at all fails" {
    expect_failure {no run given}
}

case "two runs fail" {
    expect_failure {one run only} [run_log one] [run_log two]
}

file delete -force $scratch
harness::report
