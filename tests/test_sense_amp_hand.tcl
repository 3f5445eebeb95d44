# Tests of the hand delay, headroom, quenchers and faults of cells/sense_amp/sizing.tcl and of
# cells/sense_amp/hand_figure.tcl

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells sense_amp sizing.tcl]

set cases [file join $harness::root tests cases sense_amp]
set params_file [file join $harness::root cells sense_amp params.tcl]
set limits_file [file join $harness::root signoff periphery.limits.toml]
set lvt_file [file join $harness::root tests cases sense_amp_lvt_constants.tcl]
set constants_files [list [file join $harness::root tests cases sense_amp_constants.tcl] $lvt_file]
set script [file join $harness::root cells sense_amp sizing.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_sense_amp_hand_[pid]]
file delete -force $scratch
file mkdir $scratch

# The state that main builds: the mux's widths, the merged constants and the amplifier's devices
proc setup {} {
    global params_file constants_files
    array set mux [mux_sizing::load]
    set sense_sizing::read_w $mux(read_w)
    set sense_sizing::write_w $mux(write_w)
    sense_sizing::load_constants $constants_files
    sense_sizing::load_devices $params_file
}

proc relative {value target} {
    return [expr {abs($value - $target) / abs($target)}]
}

setup

# ---- constants and devices

case "the merged constants hold the low-Vt pfets beside the mux's devices and corners" {
    expect {{pfet_01v8_lvt 0.7 0.35} in $sizing::constants(devices)} "MPR's finger"
    expect {{pfet_01v8 4.5 0.2} in $sizing::constants(devices)} "the mux's read finger"
    expect {$sizing::constants(corners) eq {tt ss ff sf fs}} "corners $sizing::constants(corners)"
}

case_error "constants from other models fail" {comes from other models} {
    set text [string map {sky130.lib.spice nokit.lib.spice} [read_text $lvt_file]]
    try {
        sense_sizing::load_constants [list [write_text [file join $scratch other_models.tcl] $text]]
    } finally {
        setup
    }
}

case_error "a missing constants file fails" {cannot read} {
    try {
        sense_sizing::load_constants [list [file join $cases no_such_constants.tcl]]
    } finally {
        setup
    }
}

case "the drawn devices and capacitors load with their sizes" {
    expect {[sense_sizing::size MI1] eq {nfet_01v8 32 0.5}} "MI1 [sense_sizing::size MI1]"
    expect {[sense_sizing::size CC1] eq {cap_mim_m3_1 6.04 8.055}} "CC1 [sense_sizing::size CC1]"
}

foreach {name file pattern} {
    "a device with 7 fields" params_seven_fields.tcl {device '.*' is not \{name model W L drain gate source bulk\}}
    "a width that is not a number" params_garbled_size.tcl {MI1 has a size '3x2' that is not a positive number}
    "a length of 0" params_zero_length.tcl {MI1 has a size '0' that is not a positive number}
    "no sense(devices)" params_no_devices.tcl {has no sense\(devices\)}
    "a missing file" no_such_params.tcl {cannot read}
} {
    case_error "load_devices fails on $name" $pattern [list try [list sense_sizing::load_devices [file join $cases $file]] finally setup]
}

case_error "an unknown device fails" {no device MX9 in the amplifier} {
    sense_sizing::size MX9
}

case "a device scales from its measured finger: twice the width carries twice the current" {
    set narrow [sizing::current [sense_sizing::fet nfet_01v8 4.0 0.5 ss 125] 0.8 0.5 0.3]
    set wide [sizing::current [sense_sizing::fet nfet_01v8 8.0 0.5 ss 125] 0.8 0.5 0.3]
    expect {[relative $wide [expr {2 * $narrow}]] < 1e-9} "$wide against 2 x $narrow"
    expect {[sense_sizing::named MI1 ss 125] eq [sense_sizing::fet nfet_01v8 32 0.5 ss 125]} "MI1 by name"
}

case_error "a length without a measured finger fails" {no measured finger of nfet_01v8 at L 0.3 um} {
    sense_sizing::fet nfet_01v8 4.0 0.3 ss 125
}

# ---- inverse and small-signal values

case "gate_voltage gives back the current it was asked for" {
    set device [sense_sizing::named MI1 ss 125]
    foreach current {1e-6 3e-5 1e-4} {
        set vgs [sense_sizing::gate_voltage $device $current 0.5 0.3]
        set back [sizing::current $device $vgs 0.5 0.3]
        expect {[relative $back $current] < 1e-6} "$back A for $current A"
    }
}

case "gate_voltage just inside its 3 V reach is found" {
    set device [sense_sizing::named MI1 ss 125]
    set top [sizing::current $device 3.0 0.5 0.3]
    set vgs [sense_sizing::gate_voltage $device [expr {$top * (1 - 1e-6)}] 0.5 0.3]
    expect {$vgs > 2.9 && $vgs < 3.0} "$vgs V"
}

case_error "gate_voltage just past its 3 V reach fails" {no gate voltage up to 3.0 V} {
    set device [sense_sizing::named MI1 ss 125]
    sense_sizing::gate_voltage $device [expr {[sizing::current $device 3.0 0.5 0.3] * (1 + 1e-6)}] 0.5 0.3
}

foreach {name current} {"no current" "" "a current of 0" 0 "a garbled current" 3e-5x} {
    case_error "gate_voltage with $name fails" {is not a positive number} {
        sense_sizing::gate_voltage [sense_sizing::named MI1 ss 125] $current 0.5 0.3
    }
}

case "drain_voltage gives back the current it was asked for, below and past saturation" {
    set device [sense_sizing::named MR1 ss 125]
    foreach current {1e-5 5e-5 1e-4} {
        set vds [sense_sizing::drain_voltage $device 1.4 $current 1.0]
        set back [sizing::current $device 1.4 $vds 0.0]
        expect {[relative $back $current] < 1e-6} "$back A for $current A"
    }
}

case_error "drain_voltage just past the current at vmax fails" {carries less than} {
    set device [sense_sizing::named MR1 ss 125]
    sense_sizing::drain_voltage $device 1.4 [expr {[sizing::current $device 1.4 1.0 0.0] * (1 + 1e-6)}] 1.0
}

foreach {name current} {"no current" "" "a current of 0" 0 "a garbled current" 3e-5x} {
    case_error "drain_voltage with $name fails" {is not a positive number} {
        sense_sizing::drain_voltage [sense_sizing::named MR1 ss 125] 1.4 $current 1.0
    }
}

case "gm and gds match a hand difference of the current, and both are positive" {
    set step 1e-4
    set device [sense_sizing::named MI1 ss 125]
    foreach {vgs vds vsb} {0.8 0.5 0.3 0.7 0.6 0.0} {
        set hand [expr {([sizing::current $device [expr {$vgs + $step}] $vds $vsb] - [sizing::current $device [expr {$vgs - $step}] $vds $vsb]) / (2 * $step)}]
        set gm [sense_sizing::gm $device $vgs $vds $vsb]
        expect {$gm > 0 && [relative $gm $hand] < 1e-3} "gm $gm S against $hand S"
    }
    set load [sense_sizing::named MR1 ss 125]
    foreach vds {0.25 1.2} {
        set hand [expr {([sizing::current $load 1.4 [expr {$vds + $step}] 0.0] - [sizing::current $load 1.4 [expr {$vds - $step}] 0.0]) / (2 * $step)}]
        set gds [sense_sizing::gds $load 1.4 $vds]
        expect {$gds > 0 && [relative $gds $hand] < 1e-3} "gds $gds S against $hand S at $vds V"
    }
}

# ---- capacitances

case "MLI1 (nfet 8/0.25) by hand: gate 8.33 8 0.25 + 2 0.245 8, drain (1.34 0.29 + 0.238 + 0.245) 8 fF" {
    expect_near [sense_sizing::gate_cap MLI1] [expr {8.33 * 8 * 0.25 + 2 * 0.245 * 8}] 1e-9 "gate"
    expect_near [sense_sizing::drain_cap MLI1] [expr {(1.34 * 0.29 + 0.238 + 0.245) * 8}] 1e-9 "drain"
}

case "MLP1 (low-Vt pfet 2/0.35) takes the p junction: drain (0.738 0.29 + 0.239 + 0.245) 2 fF" {
    expect_near [sense_sizing::gate_cap MLP1] [expr {8.33 * 2 * 0.35 + 2 * 0.245 * 2}] 1e-9 "gate"
    expect_near [sense_sizing::drain_cap MLP1] [expr {(0.738 * 0.29 + 0.239 + 0.245) * 2}] 1e-9 "drain"
}

case_error "the capacitance of an unknown device fails" {no device MX9} {
    sense_sizing::drain_cap MX9
}

# ---- bias and stages

case "the reference current is where MPR and the diode MNB carry the same" {
    lassign [sense_sizing::reference ss 1.4 125] current vnb
    set source [sizing::current [sense_sizing::named MPR ss 125] 1.4 [expr {1.4 - $vnb}] 0.0]
    expect {$vnb > 0 && $vnb < 1.4} "nb at $vnb V"
    expect {[relative $source $current] < 1e-6} "MPR $source A, MNB $current A"
}

case "the first stage at ss, 1.4 V, 125 C: twice the side current is the tail's, levels in order" {
    lassign [sense_sizing::reference ss 1.4 125] reference vnb
    lassign [sense_sizing::stage MI1 MR1 MS1 MT1 ss 1.4 125 1.4 $vnb] side output gain resistance tail
    set sink [sense_sizing::tail_current [sense_sizing::named MS1 ss 125] [sense_sizing::named MT1 ss 125] 1.4 $vnb $tail]
    expect {[relative [expr {2 * $side}] $sink] < 1e-3} "2 x $side A against the tail's $sink A"
    expect {$tail > 0 && $tail < $output && $output < 1.4} "tail $tail V, output $output V"
}

# ngspice's schematic run there gives y - yb of 14.9 mV for 4.2 mV at the data lines, a gain of 3.5
case "the first stage's gain at ss, 1.4 V, 125 C is between 2 and 6" {
    lassign [sense_sizing::reference ss 1.4 125] reference vnb
    set gain [lindex [sense_sizing::stage MI1 MR1 MS1 MT1 ss 1.4 125 1.4 $vnb] 2]
    expect {$gain > 2 && $gain < 6} "gain $gain"
}

case_error "a garbled input level fails the stage" {non-numeric} {
    sense_sizing::stage MI1 MR1 MS1 MT1 ss 1.4 125 1.4x 0.98
}

case "the data-line load's resistance is the slope of ML1's current at 1 mV" {
    set load [sense_sizing::named ML1 ss 125]
    set hand [expr {0.001 / [sizing::current $load 1.4 0.001 0.0]}]
    expect {[relative [sense_sizing::line_resistance ss 1.4 125] $hand] < 0.01} "against $hand ohm"
}

case "headroom: the first stack is the stage's tail level, the diode stack VDD less two thresholds" {
    lassign [sense_sizing::headroom ss 1.4 -40 0.08] vtp vtn vtl rows
    lassign [sense_sizing::reference ss 1.4 -40] reference vnb
    set tail [lindex [sense_sizing::stage MI1 MR1 MS1 MT1 ss 1.4 -40 1.32 $vnb] 4]
    expect_near [lindex $rows 0 1] $tail 1e-12 "first stack"
    expect_near [lindex $rows 1 1] [expr {1.4 - $vtp - $vtn}] 1e-12 "diode stack"
}

# ---- the 10 uA delay

case "the delay at ss, 1.4 V, 125 C is the strobe's 0.5 ns plus parts that add up" {
    set parts [sense_sizing::delay ss 1.4 125]
    dict with parts {}
    expect_near $total [expr {0.5e-9 + $after_strobe}] 1e-15 "total"
    expect_near $after_strobe [expr {10e-12 + $integrate + $regenerate + $invert + $output}] 1e-15 "after_strobe"
    foreach name {integrate regenerate invert output} {
        expect {[set $name] > 0} "$name positive"
    }
}

foreach corner {ff fs} {
    case_error "the delay at $corner, without the low-Vt pfets' constants, fails" {no constants} [list sense_sizing::delay $corner 1.4 125]
}

# ---- load width

case "the load width by hand: the cell current over half a 2 um finger's current at the budget" {
    set finger [sizing::sized pfet_01v8 2.0 0.15 sf -40]
    set per_um [expr {0.5 * [sizing::current $finger 1.4 0.0777 0.0]}]
    expect_near [sense_sizing::load_width sf 1.4 -40 0.0777 105.7e-6] [expr {105.7e-6 / $per_um}] 1e-9 "width"
}

case "a budget just above 0 gives a width" {
    expect {[sense_sizing::load_width sf 1.4 -40 1e-4 105.7e-6] > 0} "positive"
}

foreach drop {0 -0.01 0.08V} {
    case_error "a load budget of '$drop' fails" {is not a positive number} [list sense_sizing::load_width sf 1.4 -40 $drop 105.7e-6]
}

# ---- quenchers

# The onset is defined by the constants' threshold current per square, so it sits on vtcc, not on the
# extrapolated vt; the gap to vtcc is DIBL and the linear-region fit, a few mV.
foreach celsius {-40 125} {
    case "the quench onset at tt, 1.4 V, $celsius C is 0.5 to 1.2 V and sits on vtcc at its source bias" [string map [list @T@ $celsius] {
        set onset [sense_sizing::quench_onset tt 1.4 @T@]
        set row $sizing::constants(nfet_01v8,0.42,0.15,tt,@T@)
        set threshold [expr {[dict get $row vtcc] + [dict get $row body] * (1.4 - $onset)}]
        expect {$onset > 0.5 && $onset < 1.2} "$onset V"
        expect {abs($onset - $threshold) < 0.01} "$onset V against $threshold V"
    }]

    case "the quench onset at tt, $celsius C rises with the supply by body / (1 + body) of it" [string map [list @T@ $celsius] {
        set body [dict get $sizing::constants(nfet_01v8,0.42,0.15,tt,@T@) body]
        set low [sense_sizing::quench_onset tt 1.4 @T@]
        set high [sense_sizing::quench_onset tt 1.95 @T@]
        expect {$high > $low} "$high V at 1.95 V against $low V at 1.4 V"
        expect_near [expr {$high - $low}] [expr {$body / (1 + $body) * 0.55}] 0.002 "rise"
    }]
}

case_error "a garbled supply fails the quench onset" {non-numeric} {
    sense_sizing::quench_onset tt 1.4x -40
}

# ---- input-offset fault

case "an input device at the drawn 32 um gives no offset, at 8 um a positive one" {
    expect {abs([lindex [sense_sizing::offset_fault tt 1.4 125 32] 0]) < 1e-6} "offset at 32 um"
    lassign [sense_sizing::offset_fault tt 1.4 125 8] offset current
    expect {$offset > 0} "offset $offset V at 8 um"
    expect_near $current [expr {$offset / [sense_sizing::line_resistance tt 1.4 125]}] 1e-12 "current"
}

case "a narrower device gives the larger offset, in either order" {
    foreach {first second} {8 16 16 8} {
        set a [lindex [sense_sizing::offset_fault tt 1.4 125 $first] 0]
        set b [lindex [sense_sizing::offset_fault tt 1.4 125 $second] 0]
        expect {($first < $second) == ($a > $b)} "$a V at $first um, $b V at $second um"
    }
}

case_error "a garbled width fails the offset fault" {non-numeric} {
    sense_sizing::offset_fault tt 1.4 125 8x
}

# ---- writing the load width

# Lines of two texts that differ, as {old new}
proc changed {old new} {
    set rows {}
    foreach a [split $old \n] b [split $new \n] {
        if {$a ne $b} {
            lappend rows [list $a $b]
        }
    }
    return $rows
}

case "write_width rewrites exactly ML1 and ML2" {
    set copy [file join $scratch params_write.tcl]
    file copy -force $params_file $copy
    sense_sizing::write_width $copy 9.6
    set rows [changed [read_text $params_file] [read_text $copy]]
    expect {[llength $rows] == 2} "two lines changed, got $rows"
    foreach row $rows name {ML1 ML2} {
        lassign $row old new
        regsub [format {(\{%s\s+pfet_01v8\s+)12 } $name] $old {\19.6 } wanted
        expect {$new eq $wanted} "'$old' became '$new'"
    }
}

case "write_width fails on a file with ML1 only, and leaves it as it was" {
    set text [regsub -line {^\s*\{ML2 .*$\n} [read_text $params_file] ""]
    set copy [write_text [file join $scratch params_ml1_only.tcl] $text]
    set code [catch {sense_sizing::write_width $copy 9.6} message]
    expect {$code == 1 && [string match "*found 1 of the loads*" $message]} "the error, got '$message'"
    expect {[read_text $copy] eq $text} "file kept"
}

case_error "write_width fails on a file without the loads" {found 0 of the loads} {
    set copy [file join $scratch params_no_loads.tcl]
    file copy -force [file join $cases params_no_devices.tcl] $copy
    sense_sizing::write_width $copy 9.6
}

# ---- the script

case_error "the script fails on an unknown option" {unknown option --writes} {
    exec tclsh $script --writes
}

case_error "the script fails on a missing params file" {cannot read} {
    exec tclsh $script --params [file join $cases no_such_params.tcl]
}

case "the script with --params COPY --write prints the slowest hand delay and writes 12 um, the file otherwise as it was" {
    set copy [file join $scratch params_main.tcl]
    file copy -force $params_file $copy
    set out [exec tclsh $script --params $copy --write]
    expect {[regexp {hand delay: ([0-9.]+) ns at ss, 1.4 V, 125 C} $out -> delay]} "a hand delay line"
    expect_near $delay [expr {1e9 * [dict get [sense_sizing::delay ss 1.4 125] total]}] 0.001 "hand delay"
    regexp -line {^wrote.*$} $out wrote
    expect {[regexp {wrote ML1 and ML2 = 12 um} $out]} "'wrote ML1 and ML2 = 12 um', got '$wrote'"
    expect {[read_text $copy] eq [read_text $params_file]} "the copy changed: [changed [read_text $params_file] [read_text $copy]]"
}

# A droop limit of 900 mV widens the budget until three fingers do
case "with three fingers of 2.4 um the script writes 7.2 um as it prints it" {
    set limits [write_text [file join $scratch wide.limits.toml] \
        [regsub {(name = "sense_droop"[^\[]*?\nmax = )300} [read_text $limits_file] {\1900}]]
    set copy [file join $scratch params_three.tcl]
    file copy -force $params_file $copy
    set out [exec tclsh $script --params $copy --limits $limits --write]
    regexp -line {^data-line loads.*$} $out loads
    expect {[regexp {drawn as 3 fingers of 2.4 um = 7.2 um} $out]} "three fingers, got '$loads'"
    set rows [changed [read_text $params_file] [read_text $copy]]
    expect {[llength $rows] == 2} "two lines changed, got $rows"
    foreach row $rows {
        expect {[lindex [lindex $row 1] 0 2] eq "7.2"} "'[lindex $row 1]'"
    }
}

# ---- the post script

proc run_folder {name sense_ns} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder run.log] "sense_ns = $sense_ns\n"
    return $folder
}

# Runs hand_figure.tcl on folder at point {process vdd temp}, where - leaves a variable unset
proc hand_run {point folder} {
    set unset {}
    set given {}
    foreach name {SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} value $point {
        lappend unset -u $name
        if {$value ne "-"} {
            lappend given $name=$value
        }
    }
    return [run_in_root env {*}$unset {*}$given tclsh cells/sense_amp/hand_figure.tcl $folder]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

case "at ss, 1.4 V, 125 C a sense_ns of 0.9575 ns gives 0.4575 ns over the hand's time after the strobe" {
    lassign [hand_run {ss 1.4 125} [run_folder ss_real 0.9575]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    set after [expr {1e9 * [dict get [sense_sizing::delay ss 1.4 125] after_strobe]}]
    expect_near [printed $output sense_hand_ratio] [expr {0.4575 / $after}] 0.001 "sense_hand_ratio"
    expect_near [printed $output hand_sense_ns] [expr {1e9 * [dict get [sense_sizing::delay ss 1.4 125] total]}] 1e-4 "hand_sense_ns"
}

case "SIGNOFF_TEMP 125.0 is taken as 125" {
    set folder [run_folder ss_temp 0.9575]
    lassign [hand_run {ss 1.4 125} $folder] code whole
    lassign [hand_run {ss 1.4 125.0} $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {$output eq $whole} "'$output' against '$whole'"
}

case "just after the strobe, 0.501 ns, gives a small positive ratio" {
    lassign [hand_run {ss 1.4 125} [run_folder just_after 0.501]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    set ratio [printed $output sense_hand_ratio]
    expect {$ratio > 0 && $ratio < 0.01} "ratio $ratio"
}

case "a longer sense_ns gives the larger ratio, in either order" {
    foreach {first second} {0.95 0.96 0.96 0.95} {
        set a [printed [lindex [hand_run {ss 1.4 125} [run_folder order_$first $first]] 1] sense_hand_ratio]
        set b [printed [lindex [hand_run {ss 1.4 125} [run_folder order_$second $second]] 1] sense_hand_ratio]
        expect {($first < $second) == ($a < $b)} "$a for $first ns, $b for $second ns"
    }
}

foreach corner {ff fs} {
    case "at $corner the post script prints a note, no ratio, and exits 0" {
        lassign [hand_run [list $corner 1.4 125] [run_folder note 0.9]] code output
        expect {$code == 0} "exit 0, got $code: $output"
        expect {[string match "no hand delay at $corner*" $output]} "the note, got '$output'"
        expect {![regexp {sense_hand_ratio} $output]} "no ratio"
    }
}

foreach {name point folder pattern} [list \
    "a sense_ns just before the strobe" {ss 1.4 125} [run_folder early 0.499] {ends before the strobe} \
    "a sense_ns at the strobe" {ss 1.4 125} [run_folder at_strobe 0.5] {ends before the strobe} \
    "a garbled sense_ns" {ss 1.4 125} [run_folder garbled 0.95x] {sense_ns is '0.95x', not a number} \
    "a folder without run.log" {ss 1.4 125} $cases {cannot read .*run.log} \
    "no SIGNOFF_VDD" {ss - 125} [run_folder no_vdd 0.9575] {SIGNOFF_VDD is not set} \
    "no SIGNOFF_PROCESS" {- 1.4 125} [run_folder no_process 0.9575] {SIGNOFF_PROCESS is not set} \
    "a garbled SIGNOFF_TEMP" {ss 1.4 125C} [run_folder garbled_temp 0.9575] {SIGNOFF_TEMP is '125C', not a number} \
    "a temperature outside the constants" {ss 1.4 85} [run_folder hot 0.9575] {no constants} \
    "a corner outside the constants" {xx 1.4 125} [run_folder corner 0.9575] {no constants for the corner 'xx'} \
] {
    case "the post script exits 1 on $name" {
        lassign [hand_run $point $folder] code output
        expect {$code == 1} "exit 1, got $code: $output"
        expect {[regexp -- $pattern $output]} "'$pattern' in '$output'"
        expect {![regexp {sense_hand_ratio} $output]} "no ratio printed"
    }
}

file delete -force $scratch
harness::report
