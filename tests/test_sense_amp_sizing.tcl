# Tests of cells/sense_amp/sizing.tcl (the data-line budget) and its hand droop against ngspice

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells sense_amp sizing.tcl]

set cases [file join $harness::root tests cases sense_amp]
set limits_file [file join $harness::root signoff periphery.limits.toml]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_sense_amp_sizing_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

array set mux [mux_sizing::load]
set sense_sizing::read_w $mux(read_w)
set sense_sizing::write_w $mux(write_w)
set limits [sizing::read_limits $limits_file]
set limit [expr {[sizing::spec_bound $limits sense_droop max] / 1000.0}]
set points [lindex [sizing::spec_points $limits sense_droop] 2]
set margin $mux_sizing::droop_margin

# ---- the droop with the data line below VDD

case "a data line at VDD gives the mux's own droop" {
    set own [mux_sizing::droop sf 1.4 -40 $mux(read_w) $mux(write_w)]
    set here [sense_sizing::droop sf 1.4 -40 1.4]
    expect {abs($own - $here) < 1e-9} "$own against $here"
}

case "a lower data line gives a larger droop, by more than its own drop" {
    set at_vdd [sense_sizing::droop sf 1.4 -40 1.4]
    set lower [sense_sizing::droop sf 1.4 -40 1.35]
    expect {$lower - $at_vdd > 0.05} "[expr {$lower - $at_vdd}] V for a 50 mV drop"
}

foreach {name line pattern} {
    "a data line above VDD fails" 1.41 {not above 0 and at most 1.4}
    "a data line at 0 fails" 0 {not above 0}
    "a garbled data line fails" 1.3x {not above 0}
} {
    case_error $name $pattern [list sense_sizing::droop sf 1.4 -40 $line]
}

# ---- the budget

case "the budget at sf, 1.4 V, -40 C holds the limit and 1 mV more does not" {
    set drop [sense_sizing::budget sf 1.4 -40 $limit]
    set inside [expr {[sense_sizing::droop sf 1.4 -40 [expr {1.4 - $drop}]] + $margin}]
    set past [expr {[sense_sizing::droop sf 1.4 -40 [expr {1.4 - $drop - 0.001}]] + $margin}]
    expect {$inside <= $limit} "[expr {1000 * $inside}] mV at the budget"
    expect {$past > $limit} "[expr {1000 * $past}] mV 1 mV past the budget"
}

case "the least budget of the sense_droop points is at sf, 1.4 V, -40 C, 70 to 85 mV" {
    set rows [lmap point $points {list $point [sense_sizing::budget {*}$point $limit]}]
    lassign [sense_sizing::least $rows] point drop
    expect {$point eq {sf 1.4 -40}} "least at $point"
    expect {$drop > 0.070 && $drop < 0.085} "[expr {1000 * $drop}] mV"
}

case_error "a limit no larger than the margin fails" {leaves nothing} {
    sense_sizing::budget sf 1.4 -40 $margin
}

case_error "a limit that the data line at VDD already breaks fails" {droop with the data line at VDD is over} {
    sense_sizing::budget sf 1.4 -40 0.1
}

case_error "a garbled limit fails" {leaves nothing} {
    sense_sizing::budget sf 1.4 -40 0.3V
}

# ---- the least row

case "the least of two unequal values, in either order" {
    expect {[sense_sizing::least {{a 2.0} {b 1.0}}] eq {b 1.0}} "second smaller"
    expect {[sense_sizing::least {{a 1.0} {b 2.0}}] eq {a 1.0}} "first smaller"
}

case "of equal values the first is kept" {
    expect {[sense_sizing::least {{a 1.0} {b 1.0}}] eq {a 1.0}} "first kept"
}

case_error "no rows fail" {no figures} {
    sense_sizing::least {}
}

case_error "a row that is not a number fails" {is not a number} {
    sense_sizing::least {{a 1.0} {b x}}
}

# ---- the input pair

case "the pair area by hand: 1.6 mV of pair offset needs 2 (5.456 / 1.6)^2 um^2 of nfet_01v8_lvt" {
    set area [sense_sizing::pair_area nfet_01v8_lvt 0.0016]
    expect {abs($area - 23.2562) < 0.001} $area
}

case "and 2 (3.356 / 1.6)^2 um^2 of nfet_01v8" {
    set area [sense_sizing::pair_area nfet_01v8 0.0016]
    expect {abs($area - 8.7990) < 0.001} $area
}

case_error "a pair offset of 0 fails" {not a positive number} {
    sense_sizing::pair_area nfet_01v8 0
}

case_error "a model without a mismatch constant fails" {no mismatch constant for nokit_nfet} {
    sense_sizing::pair_area nokit_nfet 0.0016
}

# ---- the script

case "the script prints the least budget and the pair it implies" {
    set out [exec tclsh [file join $harness::root cells sense_amp sizing.tcl]]
    expect {[regexp {least budget: ([0-9.]+) mV below VDD at sf, 1.4 V, -40 C} $out -> drop]} "no least budget in:\n$out"
    expect {[regexp {um\^2 of gate per nfet_01v8 or [0-9.]+ per nfet_01v8_lvt} $out]} "no pair area"
}

case_error "the script fails on a missing limits file" {cannot read|couldn't open|no such file} {
    exec tclsh [file join $harness::root cells sense_amp sizing.tcl] --limits [file join $cases no_such.limits.toml]
}

case_error "the script fails on limits without sense_droop" {sense_droop} {
    exec tclsh [file join $harness::root cells sense_amp sizing.tcl] --limits [file join $cases no_sense_droop.limits.toml]
}

case_error "the script fails on an unknown option" {unknown option} {
    exec tclsh [file join $harness::root cells sense_amp sizing.tcl] --width 12
}

# ---- second figure: the hand droop (no contacts, as the schematic mux has none) against ngspice

proc spice_droop {corner vdd celsius drop} {
    global scratch env
    array set cell [sizing::read_array [file join $harness::root cells bitcell_dvt params.tcl] param]
    set folder [file join $scratch ${corner}_${vdd}_${celsius}_$drop]
    file mkdir $folder
    set deck [string map [list @MODELS@ $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@ $corner \
        @MUX@ [file join $harness::root build schematic column_mux.spice] @TEMP@ $celsius @VDD@ $vdd @DROP@ $drop \
        @AX_W@ $cell(ax_w) @PD_W@ $cell(pd_w)] [read_text [file join $harness::root cells sense_amp study line_droop.sp]]]
    write_text [file join $folder deck.sp] $deck
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1"} message]} {
        error "ngspice failed: $message"
    }
    set log [read_text [file join $folder run.log]]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "ngspice: $line"
    }
    if {![regexp -line {^droop_mv = ([-0-9.e+]+)$} $log -> value] || ![string is double -strict $value]} {
        error "no droop_mv in the ngspice log"
    }
    return [expr {$value / 1000.0}]
}

# The hand's droop error band is the one cells/column_mux/sizing.tcl holds for the data line at VDD
proc hand_gap {corner vdd celsius drop} {
    set saved $mux_sizing::contacts
    set mux_sizing::contacts 0
    set hand [sense_sizing::droop $corner $vdd $celsius [expr {$vdd - $drop}]]
    set mux_sizing::contacts $saved
    set spice [spice_droop $corner $vdd $celsius $drop]
    set gap [expr {$hand - $spice}]
    if {$gap < $mux_sizing::droop_error_low || $gap > $mux_sizing::droop_error_high} {
        error [format "the hand droop %.1f mV is %+.1f mV off ngspice's %.1f mV" [expr {1000 * $hand}] [expr {1000 * $gap}] [expr {1000 * $spice}]]
    }
    return $gap
}

case "the hand droop against ngspice at sf, 1.4 V, -40 C, data line 50 mV low" {
    hand_gap sf 1.4 -40 0.05
}

case "the hand droop against ngspice at ff, 1.95 V, -40 C, data line 100 mV low" {
    hand_gap ff 1.95 -40 0.1
}

case "the hand droop against ngspice at sf, 1.4 V, -40 C, data line 75 mV low" {
    hand_gap sf 1.4 -40 0.075
}

file delete -force $scratch
harness::report
