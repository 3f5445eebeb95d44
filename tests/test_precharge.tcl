# Precharge bench: its settle measure in ngspice on set waveforms, and cells/precharge/hand_figure.tcl

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells precharge hand_figure.tcl]

set cases [file join $harness::root tests cases precharge]
set bench [file join $harness::root build benches precharge.spice]
set scratch [file join /tmp test_precharge_[pid]]
file delete -force $scratch
file mkdir $scratch

# The deck's measure on set waveforms

set supply 1.4
set preb_half 110e-12
set window_ns 5.0

# The bench's sources, parameters and control block, with the cells and the lone devices replaced:
# each bitline is a PWL source and each lone device a resistor from VDD to its drain source
proc bench_parts {} {
    global bench
    set parts {}
    set inside 0
    foreach line [split [read_text $bench] \n] {
        if {[string match "**** begin user architecture code*" $line]} {
            set inside 1
        } elseif {[string match "**** end user architecture code*" $line]} {
            set inside 0
        } elseif {$inside && ![string match ".ic *" $line]} {
            lappend parts $line
        } elseif {!$inside && [regexp {^(vsupply|vpreb|vmid|vlin) } $line]} {
            lappend parts $line
        }
    }
    if {![llength [lsearch -all -glob $parts .control*]]} {
        error "$bench has no control block"
    }
    return $parts
}

# A line that starts at 0 V, or at VDD for high, and moves linearly between the given {time volts} knots
proc line_pwl {knots} {
    set points {}
    foreach knot $knots {
        lassign $knot time volts
        lappend points [format %.6g $time] [format %.6g $volts]
    }
    return "pwl([join $points { }])"
}

# Knots of a line that rises from 0 at PREB's 50 % point to level at end, then stays
proc rise {level end} {
    global preb_half
    return [list {0 0} [list $preb_half 0] [list $end $level]]
}
proc flat {level} {
    return [list [list 0 $level]]
}

# Runs the measure with each sense given as {low high} knot lists, and returns the printed figures
proc measure {name dut swap {ohms_mid 14e3} {ohms_lin 5e3}} {
    global scratch supply
    lassign $dut bl blb
    lassign $swap blb_swap bl_swap
    set lines [list "* precharge measure: $name" ".param vdd=$supply"]
    foreach {source node knots} [list vbl bl $bl vblb blb $blb vbl_swap bl_swap $bl_swap vblb_swap blb_swap $blb_swap] {
        lappend lines "$source $node 0 [line_pwl $knots]"
    }
    lappend lines "rmid vdd mid_drain $ohms_mid" "rlin vdd lin_drain $ohms_lin"
    lappend lines {*}[bench_parts] .end
    set deck [write_text [file join $scratch $name.sp] "[join $lines \n]\n"]
    lassign [run_in_root ngspice -b $deck] code output
    set figures [dict create output $output]
    foreach line [split $output \n] {
        if {[regexp {^(precharge_\w+|hand_\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    if {![dict exists $figures precharge_ns]} {
        error "no precharge_ns (exit $code): [string range $output end-400 end]"
    }
    return $figures
}

# A sense of the other polarity that settles early, at 0.2 ns
set quick [list [rise $supply [expr {$preb_half + 0.2e-9 / (($supply - 0.01) / $supply)}]] [flat $supply]]

case "a line that reaches VDD with its partner at VDD settles when the 10 mV gap closes" {
    global supply preb_half quick
    set figures [measure gap_decides [list [rise $supply 610e-12] [flat $supply]] $quick]
    set expected [expr {500e-12 * ($supply - 0.01) / $supply * 1e9}]
    expect_near [dict get $figures precharge_bl_low_ns] $expected 1e-3 "BL-low settle"
    expect_near [dict get $figures precharge_blb_low_ns] 0.2 1e-3 "BLB-low settle"
    expect_near [dict get $figures precharge_ns] $expected 1e-3 "later sense"
}

case "a line that joins its partner 45 mV below VDD settles when it comes within 50 mV of VDD" {
    global supply quick
    set level [expr {$supply - 0.045}]
    set figures [measure partner_low [list [rise $level 610e-12] [flat $level]] $quick]
    expect_near [dict get $figures precharge_bl_low_ns] [expr {500e-12 * ($supply - 0.05) / $level * 1e9}] 1e-3 "BL-low settle"
}

foreach {order bl_end swap_ns} {"BL low later" 810e-12 0.2 "BLB low later" 310e-12 0.9} {
    case "the later of the two senses is taken: $order" {
        global supply preb_half
        set swap [list [rise $supply [expr {$preb_half + $swap_ns * 1e-9 / (($supply - 0.01) / $supply)}]] [flat $supply]]
        set figures [measure "later_[string map {{ } _} $order]" [list [rise $supply $bl_end] [flat $supply]] $swap]
        set dut_ns [expr {($bl_end - $preb_half) * ($supply - 0.01) / $supply * 1e9}]
        expect_near [dict get $figures precharge_bl_low_ns] $dut_ns 1e-3 "BL-low settle"
        expect_near [dict get $figures precharge_blb_low_ns] $swap_ns 1e-3 "BLB-low settle"
        expect_near [dict get $figures precharge_ns] [expr {max($dut_ns, $swap_ns)}] 1e-3 "later sense"
    }
}

# Limits: 50 mV from VDD and 10 mV apart, each just inside and just past
foreach {what low high settles} {
    "51 mV below VDD"      0.051  0.045 0
    "49 mV below VDD"      0.049  0.045 1
    "51 mV above VDD"     -0.051 -0.045 0
    "49 mV above VDD"     -0.049 -0.045 1
    "11 mV apart"          0.021  0.010 0
    "9 mV apart"           0.019  0.010 1
} {
    case "a line left $what [expr {$settles ? {settles} : {prints the window}}]" {
        global supply quick window_ns
        set dut [list [rise [expr {$supply - $low}] 610e-12] [flat [expr {$supply - $high}]]]
        set figures [measure "limit_[string map {{ } _} $what]" $dut $quick]
        set settle [dict get $figures precharge_bl_low_ns]
        if {$settles} {
            expect {$settle > 0.3 && $settle < 0.6} "a settle time near 0.5 ns, got $settle"
        } else {
            expect_near $settle $window_ns 1e-6 "the window"
            expect_near [dict get $figures precharge_ns] $window_ns 1e-6 "the window as the later sense"
            expect {[string match "*bl_low has not settled*" [dict get $figures output]]} "the reason in the log"
        }
    }
}

case "a line that leaves the band and comes back settles at its last entry" {
    global supply preb_half quick
    set dut [list [list {0 0} [list $preb_half 0] [list 610e-12 $supply] [list 1.0e-9 [expr {$supply - 0.1}]] [list 1.5e-9 $supply]] [flat $supply]]
    set figures [measure reentry $dut $quick]
    expect_near [dict get $figures precharge_bl_low_ns] [expr {(1.0e-9 + 0.5e-9 * 0.09 / 0.1 - $preb_half) * 1e9}] 1e-3 "last entry"
}

case "a line still rising at the end of the run prints the window" {
    global supply quick window_ns
    set figures [measure late [list [rise $supply 6e-9] [flat $supply]] $quick]
    expect_near [dict get $figures precharge_ns] $window_ns 1e-6 "the window"
}

case "bitlines that do not start 0.9 VDD apart print the window" {
    global supply preb_half quick window_ns
    set start [expr {0.11 * $supply}]
    set dut [list [list [list 0 $start] [list $preb_half $start] [list 610e-12 $supply]] [flat $supply]]
    set figures [measure no_split $dut $quick]
    expect_near [dict get $figures precharge_ns] $window_ns 1e-6 "the window"
    expect {[string match "*bl_low starts only*" [dict get $figures output]]} "the reason in the log"
}

case "a sense split the wrong way round prints the window" {
    global supply quick window_ns
    set figures [measure wrong_way [list [flat $supply] [rise $supply 610e-12]] $quick]
    expect_near [dict get $figures precharge_bl_low_ns] $window_ns 1e-6 "the window"
}

case "the lone devices give the current with VDD/2 across and the resistance with 10 mV across" {
    global supply quick
    set figures [measure devices [list [rise $supply 610e-12] [flat $supply]] $quick 14e3 5e3]
    expect_near [dict get $figures hand_current_ua] [expr {$supply / 2 / 14e3 * 1e6}] 1e-3 "current"
    expect_near [dict get $figures hand_ron_kohm] 5.0 1e-4 "resistance"
    expect_near [dict get $figures hand_supply_v] $supply 1e-9 "supply"
    expect_near [dict get $figures hand_load_ff] 25 1e-9 "load"
    expect_near [dict get $figures hand_band_mv] 50 1e-9 "band"
}

case "the bench prints the pair and equalizer widths of params.tcl" {
    global supply quick
    source [file join $harness::root cells precharge params.tcl]
    set figures [measure widths [list [rise $supply 610e-12] [flat $supply]] $quick]
    expect_near [dict get $figures hand_pair_w_um] $precharge(pair_w) 1e-9 "pair width"
    expect_near [dict get $figures hand_equalizer_w_um] $precharge(equalizer_w) 1e-9 "equalizer width"
}

# Hand figure

# Figures whose hand terms are worked out below: a 0.2 V knee, 0.5 ns saturated and 0.125 ns ln 4 of tail
set base [dict create precharge_ns 0.673287 hand_current_ua 40 hand_ron_kohm 5 hand_supply_v 1.4 hand_load_ff 25 \
    hand_band_mv 50 hand_pair_w_um 1 hand_equalizer_w_um 0.5]
set base_ns [expr {0.5 + 0.125 * log(4)}]

proc run_log {name {changes {}}} {
    global base scratch
    set lines {}
    dict for {key value} [dict merge $base $changes] {
        lappend lines "$key = $value"
    }
    return [write_text [file join $scratch $name.log] "[join $lines \n]\n"]
}

proc check {args} {
    return [run_in_root tclsh cells/precharge/hand_figure.tcl {*}$args]
}

proc printed {args} {
    lassign [check {*}$args] code output
    if {$code} {
        error "exit $code: [string range $output end-300 end]"
    }
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^(precharge_hand_\w+) = (\S+)$} $line -> name value]} {
            error "a line that is not a figure: '$line'"
        }
        dict set found $name $value
    }
    return $found
}

proc expect_failure {pattern args} {
    lassign [check {*}$args] code output
    if {$code != 1} {
        error "exit $code, expected 1: [string range $output end-300 end]"
    }
    if {![regexp -- $pattern $output]} {
        error "no '$pattern' in: [string range $output end-300 end]"
    }
}

case "the hand terms of a 0.2 V knee: 0.5 ns saturated and 0.125 ns ln 4 of tail" {
    global base base_ns
    set terms [precharge_hand::hand $base]
    expect_near [dict get $terms knee] 0.2 1e-9 "knee"
    expect_near [expr {[dict get $terms saturated] * 1e9}] 0.5 1e-9 "saturated part"
    expect_near [expr {[dict get $terms tail] * 1e9}] [expr {0.125 * log(4)}] 1e-9 "tail"
    expect_near [expr {[dict get $terms time] * 1e9}] $base_ns 1e-9 "hand time"
}

case "a run on its hand figure reads 1, and only the two figures are printed" {
    global base_ns
    set found [printed [run_log base]]
    expect {[lsort [dict keys $found]] eq {precharge_hand_ns precharge_hand_ratio}} "two figures, got [dict keys $found]"
    expect_near [dict get $found precharge_hand_ns] $base_ns 1e-4 "hand time"
    expect_near [dict get $found precharge_hand_ratio] 1.0 1e-4 "ratio"
}

foreach factor {0.5 2.0} {
    case "a simulated time at $factor of the hand figure reads $factor" {
        global base_ns
        set found [printed [run_log time_$factor [list precharge_ns [expr {$base_ns * $factor}]]]]
        expect_near [dict get $found precharge_hand_ratio] $factor 1e-3 "ratio"
    }
}

case "a knee above the supply leaves only the tail, from VDD" {
    set terms [precharge_hand::hand [dict merge $base {hand_ron_kohm 50}]]
    expect_near [dict get $terms knee] 1.4 1e-9 "knee"
    expect_near [dict get $terms saturated] 0.0 1e-15 "saturated part"
    expect_near [expr {[dict get $terms tail] * 1e9}] [expr {1.25 * log(28)}] 1e-9 "tail"
}

case "a knee below the band leaves only the saturated part, to the band" {
    set terms [precharge_hand::hand [dict merge $base {hand_ron_kohm 1}]]
    expect_near [dict get $terms knee] 0.05 1e-9 "knee"
    expect_near [dict get $terms tail] 0.0 1e-15 "tail"
    expect_near [expr {[dict get $terms saturated] * 1e9}] 0.5625 1e-9 "saturated part"
}

foreach {width saturated} {0 0.75 0.5 0.5 1.0 0.375} {
    case "an equalizer of $width um beside a 1 um pair gives [expr {$saturated * 1e3}] ps of saturated charging" {
        set terms [precharge_hand::hand [dict merge $base [list hand_equalizer_w_um $width]]]
        expect_near [expr {[dict get $terms saturated] * 1e9}] $saturated 1e-9 "saturated part"
        expect_near [expr {[dict get $terms tail] * 1e9}] [expr {0.125 * log(4)}] 1e-9 "tail"
    }
}

case "the run at ss, 1.4 V, -40 C reads its ratio" {
    global cases
    set found [printed [file join $cases ss_run.txt]]
    expect_near [dict get $found precharge_hand_ns] 0.7118 1e-4 "hand time"
    expect_near [dict get $found precharge_hand_ratio] 1.1713 1e-4 "ratio"
}

case "a run folder gets the working in hand_figure.txt" {
    global scratch
    set folder [file join $scratch folder]
    file mkdir $folder
    file copy -force [run_log folder_log] [file join $folder run.log]
    printed $folder
    set text [read_text [file join $folder hand_figure.txt]]
    expect {[regexp {knee: I Ron = 40\.00 uA x 5\.000 kohm = 0\.200 V} $text]} "the knee line in: $text"
    expect {[regexp {ratio 1\.000} $text]} "the ratio in: $text"
}

# Runs that can't be judged

case "a missing run fails" {
    global scratch
    expect_failure {cannot read} [file join $scratch nowhere.log]
}

case "a run folder without run.log fails" {
    global scratch
    file mkdir [file join $scratch empty_folder]
    expect_failure {cannot read} [file join $scratch empty_folder]
}

case "an empty run fails" {
    global scratch
    expect_failure {is empty} [write_text [file join $scratch empty.log] "\n"]
}

case "a garbled figure fails" {
    expect_failure {hand_ron_kohm is '6\.5\.8', not a number} [run_log garbled {hand_ron_kohm 6.5.8}]
}

case "a nan figure fails" {
    expect_failure {hand_current_ua is 'nan', not a number} [run_log nan {hand_current_ua nan}]
}

case "a figure missing from the run fails" {
    global scratch base
    set lines [lmap {key value} [dict remove $base hand_ron_kohm] {string cat "$key = $value"}]
    expect_failure {has no hand_ron_kohm} [write_text [file join $scratch no_ron.log] [join $lines \n]\n]
}

case "a figure given twice with two values fails" {
    set log [run_log twice]
    set handle [open $log a]
    puts $handle "precharge_ns = 0.9"
    close $handle
    expect_failure {precharge_ns is given twice} $log
}

case "a zero load fails" {
    expect_failure {hand_load_ff is 0, not positive} [run_log no_load {hand_load_ff 0}]
}

case "a negative current fails" {
    expect_failure {hand_current_ua is -40, not positive} [run_log negative {hand_current_ua -40}]
}

case "a negative equalizer width fails" {
    expect_failure {hand_equalizer_w_um is -0.5, below 0} [run_log negative_width {hand_equalizer_w_um -0.5}]
}

case "a band as wide as the supply fails" {
    expect_failure {not below the supply} [run_log wide_band {hand_band_mv 1400}]
}

case "no run at all fails" {
    expect_failure {no run given}
}

case "two runs fail" {
    expect_failure {one run only} [run_log one] [run_log two]
}

case "an unknown option fails" {
    expect_failure {unknown option -fast} -fast [run_log option]
}

file delete -force $scratch
harness::report
