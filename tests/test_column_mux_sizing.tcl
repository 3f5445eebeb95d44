# Tests of cells/column_mux/sizing.tcl, its device constants and cells/column_mux/hand_figure.tcl

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells column_mux sizing.tcl]

set cases [file join $harness::root tests cases column_mux]
set constants_file [file join $harness::root tests cases column_mux_constants.tcl]
set cell_constants_file [file join $harness::root tests cases device_constants.tcl]
set params_file [file join $harness::root cells column_mux params.tcl]
set limits_file [file join $harness::root signoff periphery.limits.toml]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_column_mux_sizing_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# A copy of a constants file with one edit, for the refusal cases
proc damaged {name from to {file ""}} {
    global constants_file scratch
    if {$file eq ""} {
        set file $constants_file
    }
    set text [read_text $file]
    if {[string first $from $text] < 0} {
        error "[file tail $file] has no '$from' to damage"
    }
    return [write_text [file join $scratch $name] [string map [list $from $to] $text]]
}

array set mux [mux_sizing::load]
set limits [sizing::read_limits $limits_file]
set droop_points [lindex [sizing::spec_points $limits sense_droop] 2]
set ron_points [lindex [sizing::spec_points $limits mux_ron] 2]

# constants
case "the merged constants hold the bitcell's devices and the mux's" {
    expect {[llength $sizing::constants(devices)] == 38} "38 devices, got [llength $sizing::constants(devices)]"
    expect {{pfet_01v8 4.5 0.2} in $sizing::constants(devices)} "the 4.5 um read finger"
    expect {{nfet_01v8_lvt 0.42 0.15} in $sizing::constants(devices)} "the bitcell's access"
}

case "the constants cover every point of the mux rows and of sense_droop" {
    foreach row {mux_ron mux_leakage sense_droop} {
        foreach point [lindex [sizing::spec_points $limits $row] 2] {
            mux_sizing::droop {*}$point 9.0 1.0
            mux_sizing::leakage {*}$point 9.0 1.0
        }
    }
}

case_error "a missing constants file fails" {cannot read} {
    mux_sizing::load -constants [file join $cases no_such_constants.tcl]
}

case_error "a missing bitcell constants file fails" {cannot read} {
    mux_sizing::load -cell-constants [file join $cases no_such_constants.tcl]
}

case_error "constants files from different models fail" {different models} {
    mux_sizing::load -constants [damaged other_source.tcl "ngspice-45, sky130.lib.spice" "ngspice-45, nokit.lib.spice"]
}

case_error "a mux row without pv fails" {no number for pv} {
    mux_sizing::load -constants [damaged no_pv.tcl " pv " " pvx "]
}

case_error "a parameter file without the read width fails" {no positive number for mux\(read_w\)} {
    mux_sizing::load -params [file join $cases params_no_read_w.tcl]
}

case_error "an unknown load option fails" {unknown option -kit} {
    mux_sizing::load -kit nokit
}

case_error "a row without its off current fails the leakage" {no off current for pfet_01v8,4.5,0.2,ff,125} {
    try {
        mux_sizing::load -constants [damaged no_ioff.tcl "idsat 6.9158e-04 ioff" "idsat 6.9158e-04 joff"]
        mux_sizing::leakage ff 1.95 125 9.0 1.0
    } finally {
        mux_sizing::load
    }
}

mux_sizing::load

# The committed figures and the ngspice points are the schematic's, so the contacts stay out of them
# except where a case puts them back
set mux_sizing::contacts 0
proc with_contacts {body} {
    set mux_sizing::contacts 1
    try {
        uplevel 1 $body
    } finally {
        set mux_sizing::contacts 0
    }
}

# hand figures on the committed constants
case "the sizing point: 159 mV of droop at 8 um, 137 mV at 9 um (sf, 1.4 V, -40 C)" {
    expect_near [mux_sizing::droop sf 1.4 -40 8.0 1.0] 0.1591 0.0005 "droop at 8 um"
    expect_near [mux_sizing::droop sf 1.4 -40 9.0 1.0] 0.1372 0.0005 "droop at 9 um"
}

case "the cell's current is 107.5 uA with the bitline at VDD and falls with the droop" {
    set full [mux_sizing::cell_current sf 1.4 -40 1.4]
    set drooped [mux_sizing::cell_current sf 1.4 -40 [expr {1.4 - [mux_sizing::droop sf 1.4 -40 9.0 1.0]}]]
    expect_near $full 107.5e-6 0.2e-6 "current at VDD"
    expect {$drooped < $full && $drooped > 0.98 * $full} "drooped current $drooped A against $full A"
}

case "at the droop the gate carries the cell's current" {
    set vbl [mux_sizing::bitline ff 1.95 -40 9.0 1.0]
    set gate [mux_sizing::gate ff -40 9.0 1.0 "" ""]
    expect_near [mux_sizing::gate_current $gate 1.95 $vbl] [mux_sizing::cell_current ff 1.95 -40 $vbl] 1e-8 "gate current"
}

case "the resistance at 0.1 V is 3.19 kohm at ss, 1.4 V, 125 C and at VDD - 0.1 V 1.69 kohm at sf, 1.4 V, -40 C" {
    expect_near [mux_sizing::ron ss 1.4 125 0.1 8.9 1.0] 3190.6 1.0 "ron at 0.1 V"
    expect_near [mux_sizing::ron sf 1.4 -40 1.3 8.9 1.0] 1692.6 1.0 "ron at 1.3 V"
}

case "the nfet alone at 0.1 V gives L pv / (2 pc W e) within 2 %" {
    set device [mux_sizing::device nfet_01v8 1.0 0.2 ss 125]
    lassign $device vt body dibl pc ec pv m
    set drive [expr {1.4 - 0.1 - $vt - $body * 0.1}]
    set effective [expr {$m * log(1.0 + exp($drive / $m))}]
    set formula [expr {$pv / (2.0 * $pc * $effective)}]
    set ron [mux_sizing::ron ss 1.4 125 0.1 0 1.0]
    expect {abs($ron / $formula - 1.0) < 0.02} "numeric $ron ohm against $formula ohm"
}

case "the leakage of the three unselected columns is 6.0 nA at ff, 1.95 V, 125 C" {
    expect_near [mux_sizing::leakage ff 1.95 125 9.0 1.0] 5.99e-9 0.02e-9 "leakage"
}

case "the leakage rises with the read width" {
    expect {[mux_sizing::leakage ff 1.95 125 10.0 1.0] > [mux_sizing::leakage ff 1.95 125 8.0 1.0]}
}

case "with the read pfet removed the resistance at VDD - 0.1 V is past 1e9 ohm at every point" {
    foreach point $ron_points {
        set ron [mux_sizing::ron_at high 0 1.0 {*}$point]
        expect {$ron > 1e9} "$ron ohm at $point"
    }
}

case "a temperature spelled 125.0 is looked up as 125" {
    expect_near [mux_sizing::ron ss 1.4 125.0 0.1 9.0 1.0] [mux_sizing::ron ss 1.4 125 0.1 9.0 1.0] 1e-9 "ron"
}

case_error "a corner outside the constants fails" {no constants for the corner 'nokit'} {
    mux_sizing::droop nokit 1.4 -40 9.0 1.0
}

case_error "a temperature outside the constants fails" {no constants at '27.5' C} {
    mux_sizing::ron tt 1.4 27.5 0.1 9.0 1.0
}

case_error "a supply that is not a number fails" {supply '1.4V'} {
    mux_sizing::droop tt 1.4V -40 9.0 1.0
}

case_error "a read width past the measured fingers fails" {outside the measured sizes} {
    mux_sizing::droop sf 1.4 -40 12.2 1.0
}

case_error "a read length that the constants lack fails" {outside the measured sizes} {
    mux_sizing::droop sf 1.4 -40 9.0 1.0 0.15 0.2
}

case_error "a line level above VDD fails" {not between 0 and 1.4 V} {
    mux_sizing::ron tt 1.4 27 1.5 9.0 1.0
}

case_error "a width that is not a number fails" {width '9.x'} {
    mux_sizing::ron tt 1.4 27 0.1 9.x 1.0
}

# worst points and the margin
case "the greatest value is picked, either order" {
    expect {[lindex [mux_sizing::greatest {{a 0.10} {b 0.20}}] 0] eq "b"}
    expect {[lindex [mux_sizing::greatest {{b 0.20} {a 0.10}}] 0] eq "b"}
    expect {[lindex [mux_sizing::greatest {{a -0.05} {b 0.30} {c 0.10}}] 0] eq "b"}
}

case "the worst droop point is sf, 1.4 V, -40 C, either order" {
    foreach points [list {{ff 1.95 -40} {sf 1.4 -40}} {{sf 1.4 -40} {ff 1.95 -40}}] {
        lassign [mux_sizing::worst $points {mux_sizing::droop_at 9.0 1.0}] point value
        expect {$point eq {sf 1.4 -40}} "sf, 1.4 V, -40 C from $points, got $point"
    }
}

case "the worst resistance at 0.1 V over all points is at ss, 1.4 V, 125 C" {
    expect {[lindex [mux_sizing::worst $ron_points {mux_sizing::ron_at low 8.9 1.0}] 0] eq {ss 1.4 125}}
}

case_error "a greatest pick over a figure that is not a number fails" {not a number} {
    mux_sizing::greatest {{a 0.2} {b nan?}}
}

case_error "a greatest pick over nothing fails" {no figures} {
    mux_sizing::greatest {}
}

case "a share 0.05 mV above the droop plus the margin passes, 0.05 mV below fails" {
    set droop [mux_sizing::droop sf 1.4 -40 8.9 1.0]
    set needed [expr {$droop + $mux_sizing::droop_margin}]
    expect {[mux_sizing::meets_droop {{sf 1.4 -40}} [expr {$needed + 0.00005}] 1.0 8.9]} "passes above"
    expect {![mux_sizing::meets_droop {{sf 1.4 -40}} [expr {$needed - 0.00005}] 1.0 8.9]} "fails below"
}

case "with its contacts 10.3 um is the least read width for the 150 mV share, and 10.2 um misses" {
    with_contacts {
        expect {[mux_sizing::meets_droop $droop_points 0.150 1.0 10.3]} "10.3 um meets"
        expect {![mux_sizing::meets_droop $droop_points 0.150 1.0 10.2]} "10.2 um misses"
        expect {[sizing::least [mux_sizing::candidates] [list mux_sizing::meets_droop $droop_points 0.150 1.0]] == 10.3}
    }
}

# contacts
case "the contacts of a 9.6 um pfet are 14 cuts a strip, 62.7 ohm, and of the 1 um nfet one cut, 277.5 ohm" {
    with_contacts {
        expect_near [mux_sizing::series pfet_01v8 9.6] [expr {1.5 * 585.0 / 14}] 1e-9 "pfet"
        expect_near [mux_sizing::series nfet_01v8 1.0] [expr {1.5 * 185.0}] 1e-9 "nfet"
    }
    expect {[mux_sizing::series pfet_01v8 9.6] == 0} "no contacts while they are off"
}

case "a strip one grid step short of the next cut keeps the count, one step over adds the cut" {
    with_contacts {
        # 14 cuts need a strip of 0.17 + 13 x 0.34 = 4.59 um, so a finger of 4.67 um
        expect_near [mux_sizing::series pfet_01v8 [expr {2 * 4.665}]] [expr {1.5 * 585.0 / 13}] 1e-9 "4.665 um finger"
        expect_near [mux_sizing::series pfet_01v8 [expr {2 * 4.670}]] [expr {1.5 * 585.0 / 14}] 1e-9 "4.670 um finger"
    }
}

case "the contacts add about the cell's current times their resistance to the droop" {
    set bare [mux_sizing::droop sf 1.4 -40 9.6 1.0]
    with_contacts {
        set loaded [mux_sizing::droop sf 1.4 -40 9.6 1.0]
        set expected [expr {[mux_sizing::cell_current sf 1.4 -40 [expr {1.4 - $loaded}]] * [mux_sizing::series pfet_01v8 9.6]}]
    }
    expect {abs(($loaded - $bare) / $expected - 1.0) < 0.15} "droop up by [expr {1000 * ($loaded - $bare)}] mV against I R [expr {1000 * $expected}] mV"
}

case "with its contacts the nfet at 0.1 V gives its channel plus 277.5 ohm" {
    set bare [mux_sizing::ron ss 1.4 125 0.1 0 1.0]
    with_contacts {
        set loaded [mux_sizing::ron ss 1.4 125 0.1 0 1.0]
    }
    expect_near [expr {$loaded - $bare}] 277.5 0.01 "added resistance"
}

case "a larger margin asks for a wider pfet" {
    set saved $mux_sizing::droop_margin
    try {
        set mux_sizing::droop_margin 0.015
        expect {[sizing::least [mux_sizing::candidates] [list mux_sizing::meets_droop {{sf 1.4 -40}} 0.150 1.0]] == 9.2}
    } finally {
        set mux_sizing::droop_margin $saved
    }
}

case "the candidates run from 4.0 to 12.0 um on the 0.1 um grid" {
    set widths [mux_sizing::candidates]
    expect {[lindex $widths 0] eq "4.0" && [lindex $widths end] eq "12.0" && [llength $widths] == 81}
}

# the parameter file
case "--write replaces mux(read_w) and keeps every other line" {
    set copy [file join $scratch params.tcl]
    file copy -force $params_file $copy
    mux_sizing::write_params $copy 8.9
    set before [split [read_text $params_file] \n]
    set after [split [read_text $copy] \n]
    expect {[llength $before] == [llength $after]} "same number of lines"
    foreach old $before new $after {
        if {[string match "set mux(read_w) *" $old]} {
            expect {$new eq "set mux(read_w) 8.9"} "the new width line, got '$new'"
        } else {
            expect {$old eq $new} "'$old' kept"
        }
    }
}

case_error "a parameter file without a read width line fails the write" {has 0 lines setting mux\(read_w\)} {
    set copy [file join $scratch params_no_read_w.tcl]
    file copy -force [file join $cases params_no_read_w.tcl] $copy
    mux_sizing::write_params $copy 8.9
}

# the script
case "sizing.tcl finds 10.3 um and prints the table and the fault depth" {
    lassign [run_in_root tclsh cells/column_mux/sizing.tcl] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp {least read width 10.3 um} $output]} "the least width: $output"
    foreach pattern {{mux droop \(mV\), worst +122.7 +150 +sf, 1.4 V, -40 C} {ron at 0.1 V \(kohm\), worst +3.468 +5 +ss, 1.4 V, 125 C}
            {leakage, three columns \(nA\), worst} {read pfet removed: ron at VDD - 0.1 V is the nfet alone}} {
        expect {[regexp $pattern $output]} "'$pattern' in the output"
    }
}

case "sizing.tcl stops on a missing constants file" {
    lassign [run_in_root tclsh cells/column_mux/sizing.tcl --constants [file join $cases no_such_constants.tcl]] code output
    expect {$code == 1 && [regexp {cannot read} $output]} "exit 1 naming the file, got $code: $output"
}

case "sizing.tcl stops on an unknown option" {
    lassign [run_in_root tclsh cells/column_mux/sizing.tcl --kit nokit] code output
    expect {$code == 1 && [regexp {unknown option --kit} $output]} "exit 1 naming --kit, got $code: $output"
}

# measuring the constants
case "a fresh tt measurement of the mux deck repeats the committed constants" {
    set fresh [file join $scratch fresh.tcl]
    lassign [run_in_root tclsh cells/bitcell_dvt/device_constants.tcl -deck cells/column_mux/device_constants.sp \
        -params cells/column_mux/params.tcl -ioff 1 -corners tt -o $fresh] code output
    expect {$code == 0} "exit 0, got $code: $output"
    set committed [read_text $constants_file]
    set rows 0
    foreach line [split [read_text $fresh] \n] {
        if {[string match {set constants(*,tt,*)*} $line] || [string match {set constants(*,sigma_vt)*} $line]} {
            expect {[string first $line $committed] >= 0} "'$line' in the committed file"
            incr rows
        }
    }
    expect {$rows == 10 * 3 + 2} "30 tt rows and 2 mismatch terms, got $rows"
    expect {[string match "*from cells/column_mux/device_constants.sp;*" [lindex [split [read_text $fresh] \n] 0]]} "the deck in the header"
}

case "the measurement stops on a cell temperature that the deck lacks" {
    lassign [run_in_root tclsh cells/bitcell_dvt/device_constants.tcl -deck cells/column_mux/device_constants.sp \
        -params [file join $cases params_hot.tcl] -o [file join $scratch hot.tcl]] code output
    expect {$code == 1 && [regexp {do not cover} $output]} "exit 1 naming the temperatures, got $code: $output"
    expect {![file exists [file join $scratch hot.tcl]]} "no file written"
}

case "the measurement stops on a parameter file with two temperature lists" {
    lassign [run_in_root tclsh cells/bitcell_dvt/device_constants.tcl -deck cells/column_mux/device_constants.sp \
        -params [file join $cases params_two_lists.tcl] -o [file join $scratch two.tcl]] code output
    expect {$code == 1 && [regexp {2 temperature lists} $output]} "exit 1, got $code: $output"
}

case "the measurement stops on a missing deck" {
    lassign [run_in_root tclsh cells/bitcell_dvt/device_constants.tcl -deck [file join $cases no_such_deck.sp] -o [file join $scratch none.tcl]] code output
    expect {$code == 1 && [regexp {cannot read} $output]} "exit 1 naming the deck, got $code: $output"
}

case "the measurement stops on an -ioff that is not 0 or 1" {
    lassign [run_in_root tclsh cells/bitcell_dvt/device_constants.tcl -ioff maybe -o [file join $scratch none.tcl]] code output
    expect {$code == 1 && [regexp {takes 0 or 1} $output]} "exit 1, got $code: $output"
}

# hand figures against ngspice
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# One selected gate of two fingers on each device, between dl and bl
proc gate_lines {read_w write_w} {
    set lines {}
    foreach finger {1 2} {
        lappend lines "xp$finger bl 0 dl vdd sky130_fd_pr__pfet_01v8 w=[expr {$read_w / 2.0}] l=0.2"
        lappend lines "xn$finger dl vdd bl 0 sky130_fd_pr__nfet_01v8 w=[expr {$write_w / 2.0}] l=0.2"
    }
    return $lines
}

# Runs a deck in its own folder and returns the value that the deck prints as 'name = value'
proc spice_value {name lines} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_text [file join $folder deck.sp] [join $lines \n]\n
    set code [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1"}]
    set log [read_text [file join $folder run.log]]
    if {$code || [regexp -line {^.*(Error|error:|aborted).*$} $log problem]} {
        error "ngspice failed on $name: [expr {[info exists problem] ? $problem : "exit code"}]"
    }
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

proc spice_droop {corner vdd temp read_w write_w} {
    global models
    set lines [list "* mux droop at $corner, $vdd V, $temp C" ".lib $models $corner" ".temp $temp" \
        "vsupply vdd 0 $vdd" "vdl dl 0 $vdd" {*}[gate_lines $read_w $write_w] \
        "xax bl vdd q 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" \
        "xpd q vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" \
        "xpu q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" \
        .control "op" "let droop = $vdd - v(bl)" {echo "droop = $&droop"} .endc .end]
    return [spice_value droop $lines]
}

proc spice_ron {corner vdd temp level read_w write_w} {
    global models
    set lines [list "* mux resistance at $corner, $vdd V, $temp C, $level V" ".lib $models $corner" ".temp $temp" \
        "vsupply vdd 0 $vdd" "vdl dl 0 $level" "vbl bl 0 $level" {*}[gate_lines $read_w $write_w] \
        .control "dc vdl $level [expr {$level + 0.001}] 0.001" "let ron = 0.001 / abs(i(vbl)\[1\] - i(vbl)\[0\])" \
        {echo "ron = $&ron"} .endc .end]
    return [spice_value ron $lines]
}

proc finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e12}} small] && $small}
}

# Hand droop less ngspice's, in V; fails outside the spread that the margin was set for
proc droop_gap {hand spice} {
    foreach {name value} [list hand $hand ngspice $spice] {
        if {![finite $value]} {
            error "the $name droop '$value' is not a finite number"
        }
    }
    set gap [expr {$hand - $spice}]
    if {$gap < $mux_sizing::droop_error_low || $gap > $mux_sizing::droop_error_high} {
        error [format "the hand droop %.1f mV is %+.1f mV off ngspice's %.1f mV, outside %+.1f to %+.1f mV" \
            [expr {1000 * $hand}] [expr {1000 * $gap}] [expr {1000 * $spice}] \
            [expr {1000 * $mux_sizing::droop_error_low}] [expr {1000 * $mux_sizing::droop_error_high}]]
    }
    return $gap
}

# Hand resistance over ngspice's; fails outside the measured ratios
proc ron_ratio {hand spice} {
    foreach {name value} [list hand $hand ngspice $spice] {
        if {![finite $value] || $value <= 0} {
            error "the $name resistance '$value' is not a positive finite number"
        }
    }
    set ratio [expr {double($hand) / $spice}]
    if {$ratio < $mux_sizing::ron_ratio_low || $ratio > $mux_sizing::ron_ratio_high} {
        error [format "the hand resistance is %.3f times ngspice's, outside %.2f to %.2f" $ratio $mux_sizing::ron_ratio_low $mux_sizing::ron_ratio_high]
    }
    return $ratio
}

case "the droop spread is 7.5 mV low to 6.5 mV high, inside the 10 mV margin" {
    expect_near $mux_sizing::droop_error_low -0.0075 1e-12 "low end"
    expect_near $mux_sizing::droop_error_high 0.0065 1e-12 "high end"
    expect {-$mux_sizing::droop_error_low < $mux_sizing::droop_margin} "margin over the shortfall"
}

case "a hand droop 7.4 mV below ngspice passes, 7.6 mV below fails" {
    droop_gap 0.1426 0.1500
    expect {[catch {droop_gap 0.1424 0.1500} message] && [regexp {\-7.6 mV off} $message]} "7.6 mV low refused"
}

case "a hand droop 6.4 mV above ngspice passes, 6.6 mV above fails" {
    droop_gap 0.1564 0.1500
    expect {[catch {droop_gap 0.1566 0.1500} message] && [regexp {\+6.6 mV off} $message]} "6.6 mV high refused"
}

case "7 mV low passes and 7 mV high fails, because the spread is not symmetric" {
    expect_near [droop_gap 0.143 0.150] -0.007 1e-12 "hand 7 mV low"
    expect {[catch {droop_gap 0.150 0.143}]} "hand 7 mV high refused"
}

case_error "an ngspice droop of NaN fails" {ngspice droop 'nan' is not a finite number} {
    droop_gap 0.14 nan
}

case_error "an empty hand droop fails" {hand droop '' is not a finite number} {
    droop_gap {} 0.14
}

case "a hand resistance 0.98 and 1.24 times ngspice's passes, 0.96 and 1.26 times fails" {
    ron_ratio 980 1000
    ron_ratio 1240 1000
    expect {[catch {ron_ratio 960 1000}]} "0.96 refused"
    expect {[catch {ron_ratio 1260 1000}]} "1.26 refused"
}

case_error "an ngspice resistance that is not a number fails" {ngspice resistance 'x2.7e3'} {
    ron_ratio 3000 x2.7e3
}

case_error "an ngspice deck with an error fails" {ngspice failed on broken} {
    spice_value broken [list "* broken" ".lib $models tt" "xbad a b c d nokit_fet w=1 l=1" .control op .endc .end]
}

case "the hand droop at sf, 1.4 V, -40 C lies 7.5 mV low to 6.5 mV high of ngspice, at the sizes of params.tcl" {
    set hand [mux_sizing::droop sf 1.4 -40 $mux(read_w) $mux(write_w)]
    set spice [spice_droop sf 1.4 -40 $mux(read_w) $mux(write_w)]
    puts [format "  hand %.1f mV, ngspice %.1f mV at %s um" [expr {1000 * $hand}] [expr {1000 * $spice}] $mux(read_w)]
    droop_gap $hand $spice
    expect {[catch {droop_gap [expr {2 * $hand}] $spice}] && [catch {droop_gap [expr {0.5 * $hand}] $spice}]} "a factor 2 either way refused"
}

case "the hand resistance at 0.1 V, ss, 1.4 V, 125 C is 0.97 to 1.25 times ngspice's" {
    set hand [mux_sizing::ron ss 1.4 125 0.1 $mux(read_w) $mux(write_w)]
    set spice [spice_ron ss 1.4 125 0.1 $mux(read_w) $mux(write_w)]
    puts [format "  hand %.3f kohm, ngspice %.3f kohm" [expr {$hand / 1e3}] [expr {$spice / 1e3}]]
    ron_ratio $hand $spice
    expect {[catch {ron_ratio [expr {2 * $hand}] $spice}] && [catch {ron_ratio [expr {0.5 * $hand}] $spice}]} "a factor 2 either way refused"
}

# the post script
proc hand_run {point args} {
    lassign $point corner vdd temp
    set unset {}
    set given {}
    foreach name {SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} value [list $corner $vdd $temp] {
        if {$value eq "-"} {
            lappend unset -u $name
        } else {
            lappend given $name=$value
        }
    }
    return [run_in_root env {*}$unset {*}$given tclsh cells/column_mux/hand_figure.tcl {*}$args]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

case "a resistance log at ss, 1.4 V, 125 C gives the hand figure at its worse end, 0.1 V" {
    lassign [hand_run {ss 1.4 125} ron [file join $cases ron_run.txt]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    with_contacts {
        set hand [expr {[mux_sizing::ron ss 1.4 125 0.1 9.0 1.0] / 1e3}]
    }
    expect_near [printed $output ron_hand_kohm] $hand 1e-4 "ron_hand_kohm"
    expect_near [printed $output ron_hand_ratio] [expr {2.69617 / $hand}] 1e-4 "ron_hand_ratio"
}

case "with the high end the larger, the hand figure is taken at VDD - 0.1 V" {
    lassign [hand_run {ss 1.4 125} ron [file join $cases ron_high_worse.txt]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    with_contacts {
        set hand [expr {[mux_sizing::ron ss 1.4 125 1.3 9.0 1.0] / 1e3}]
    }
    expect_near [printed $output ron_hand_kohm] $hand 1e-4 "ron_hand_kohm"
    expect_near [printed $output ron_hand_ratio] [expr {2.69617 / $hand}] 1e-4 "ron_hand_ratio"
}

case "a droop log at sf, 1.4 V, -40 C gives the hand droop and the ratio" {
    lassign [hand_run {sf 1.4 -40} droop [file join $cases droop_run.txt]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    with_contacts {
        set hand [expr {1000 * [mux_sizing::droop sf 1.4 -40 9.0 1.0]}]
    }
    expect_near [printed $output droop_hand_mv] $hand 1e-3 "droop_hand_mv"
    expect_near [printed $output droop_hand_ratio] [expr {134.397 / $hand}] 1e-4 "droop_hand_ratio"
}

case "a droop log with the read stack's widths takes them in place of the bitcell's" {
    lassign [hand_run {sf 1.4 -40} droop [file join $cases droop_stack.txt]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    try {
        mux_sizing::read_stack 0.42 0.84
        with_contacts {
            set hand [expr {1000 * [mux_sizing::droop sf 1.4 -40 9.0 1.0]}]
        }
    } finally {
        mux_sizing::load
    }
    expect {$hand > 150.0} "a stronger pull-down droops more, got $hand mV"
    expect_near [printed $output droop_hand_mv] $hand 1e-3 "droop_hand_mv"
}

case "a run folder stands for its run.log and gets the report" {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force [file join $cases droop_run.txt] [file join $folder run.log]
    lassign [hand_run {sf 1.4 -40.0} droop $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp {hand [0-9.]+ mv, bench 134.4 mv} [read_text [file join $folder hand_figure_droop.txt]]]} "the report"
}

foreach {name point arguments pattern} [list \
    "a log without ron_high_kohm" {ss 1.4 125} [list ron [file join $cases ron_no_high.txt]] {has no ron_high_kohm} \
    "a garbled resistance" {ss 1.4 125} [list ron [file join $cases ron_garbled.txt]] {ron_low_kohm is '2.69.17', not a number} \
    "a droop of nan" {sf 1.4 -40} [list droop [file join $cases droop_nan.txt]] {droop_mv is 'nan', not a number} \
    "a log without the read width" {sf 1.4 -40} [list droop [file join $cases droop_no_width.txt]] {has no hand_read_w_um} \
    "a read length that the constants lack" {sf 1.4 -40} [list droop [file join $cases droop_short_read.txt]] {outside the measured sizes} \
    "an empty log" {sf 1.4 -40} [list droop [file join $cases empty.txt]] {is empty} \
    "a missing log" {sf 1.4 -40} [list droop [file join $cases no_such_run.txt]] {cannot read} \
    "a folder without run.log" {sf 1.4 -40} [list droop $cases] {cannot read .*run.log} \
    "a read stack with one width only" {sf 1.4 -40} [list droop [file join $cases droop_stack_half.txt]] {without the other} \
    "a droop log read for the resistance" {sf 1.4 -40} [list ron [file join $cases droop_run.txt]] {has no ron_low_kohm} \
    "an unknown mode" {sf 1.4 -40} [list leak [file join $cases droop_run.txt]] {must be ron or droop} \
    "no SIGNOFF_PROCESS" {- 1.4 -40} [list droop [file join $cases droop_run.txt]] {SIGNOFF_PROCESS is not set} \
    "no SIGNOFF_VDD" {sf - -40} [list droop [file join $cases droop_run.txt]] {SIGNOFF_VDD is not set} \
    "no SIGNOFF_TEMP" {sf 1.4 -} [list droop [file join $cases droop_run.txt]] {SIGNOFF_TEMP is not set} \
    "a garbled SIGNOFF_VDD" {sf 1.4V -40} [list droop [file join $cases droop_run.txt]] {SIGNOFF_VDD is '1.4V', not a number} \
    "a corner outside the constants" {nokit 1.4 -40} [list droop [file join $cases droop_run.txt]] {no constants for the corner 'nokit'} \
    "a temperature outside the constants" {sf 1.4 85} [list droop [file join $cases droop_run.txt]] {no constants at '85' C} \
] {
    case "the post script exits 1 on $name" {
        lassign [hand_run $point {*}$arguments] code output
        expect {$code == 1} "exit 1, got $code: $output"
        expect {[regexp -- $pattern $output]} "'$pattern' in '$output'"
        expect {![regexp {_hand_} $output]} "no figure printed"
    }
}

file delete -force $scratch
harness::report
