# Static noise margin measure (tools/snm.tcl) and the butterfly bench

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root tools snm.tcl]

set cases [file join $harness::root tests cases snm]
set scratch [file join /tmp test_snm_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Synthetic curves

# Piecewise-linear inverter of gain -gain through (threshold, vdd/2), held between
# low and vdd inside the rails and left unheld on the tails beyond them
proc inverter {vdd gain threshold {low 0.0} {tail 0.0}} {
    set step [expr {$vdd / 360.0}]
    set forced {}
    set output {}
    for {set x [expr {-$tail}]} {$x <= $vdd + $tail + $step / 2} {set x [expr {$x + $step}]} {
        set y [expr {$vdd / 2.0 - $gain * ($x - $threshold)}]
        if {$x >= 0 && $x <= $vdd} {
            set y [expr {min(max($y, $low), $vdd)}]
        }
        lappend forced $x
        lappend output $y
    }
    return [dict create forced $forced output $output supply $vdd]
}

# Inverter whose gain drops to 0.5 within width of its mid point, so that the
# butterfly gets a stable centre between two tiny lobes, as the read curve does at -40 C
proc flat_centre_inverter {vdd gain width} {
    set middle [expr {$vdd / 2.0}]
    set forced {}
    set output {}
    for {set index 0} {$index <= 720} {incr index} {
        set x [expr {$vdd * $index / 720.0}]
        set offset [expr {$x - $middle}]
        if {abs($offset) <= $width} {
            set y [expr {$middle - 0.5 * $offset}]
        } elseif {$offset > 0} {
            set y [expr {$middle - 0.5 * $width - $gain * ($offset - $width)}]
        } else {
            set y [expr {$middle + 0.5 * $width - $gain * ($offset + $width)}]
        }
        lappend forced $x
        lappend output [expr {min(max($y, 0.0), $vdd)}]
    }
    return [dict create forced $forced output $output supply $vdd]
}

# Lobe on the Q = 0 side for two such inverters of equal gain switching at first
# (Q to QB) and second (QB to Q), where the square reaches the slope of the first curve
proc pwl_lobe {vdd gain first second} {
    expr {($vdd / 2.0 + $gain * $first - $second - $vdd / (2.0 * $gain)) / (1.0 + $gain)}
}

# Both methods on one pair, in mV: {q0 q1 snm} of the rotated axes and of the square search
proc measure {forward backward} {
    set vdd [dict get $forward supply]
    set first [snm::clip $forward $vdd]
    set second [snm::clip $backward $vdd]
    set figures {}
    foreach method {rotated square} {
        set result [snm::$method $first $second $vdd]
        foreach key {q0 q1 snm} {
            dict set figures $method $key [expr {1000 * [dict get $result $key]}]
        }
    }
    return $figures
}

# Checks one figure from both methods against a target in mV
proc expect_both {figures key target tolerance} {
    foreach method {rotated square} {
        expect_near [dict get $figures $method $key] $target $tolerance "$method $key"
    }
}

# Sign changes of G(F(x)) - x between the rails, each a point where both curves meet
proc meeting_points {forward backward} {
    set count 0
    set last 0
    foreach x [dict get $forward forced] y [dict get $forward output] {
        set gap [expr {[snm::interpolate [dict get $backward forced] [dict get $backward output] $y] - $x}]
        set sign [expr {$gap > 1e-6 ? 1 : ($gap < -1e-6 ? -1 : 0)}]
        if {$sign != 0 && $last != 0 && $sign != $last} {
            incr count
        }
        if {$sign != 0} {
            set last $sign
        }
    }
    return $count
}

# Writes a curve in the form of wrdata with wr_singlescale and wr_vecnames
proc write_curve {path curve forced_name read_name} {
    set handle [open $path w]
    puts $handle " v-sweep v($forced_name) v($read_name) v(vdd)"
    foreach x [dict get $curve forced] y [dict get $curve output] {
        puts $handle [format " %.8e %.8e %.8e %.8e" $x $x $y [dict get $curve supply]]
    }
    close $handle
}

proc write_butterfly {folder forward backward} {
    file mkdir $folder
    foreach mode {hold read} {
        write_curve [file join $folder ${mode}_fq.txt] $forward q qb
        write_curve [file join $folder ${mode}_fqb.txt] $backward qb q
    }
}

# Known butterflies

case "ideal inverters of gain 4 give VDD/2 (1 - 1/4)" {
    set figures [measure [inverter 1.8 4 0.9] [inverter 1.8 4 0.9]]
    expect_both $figures snm 675.0 0.5
    expect_both $figures q0 675.0 0.5
    expect_both $figures q1 675.0 0.5
}

case "step inverters give VDD/2 less one sweep step" {
    # the sampled step is a slope one sweep step (5 mV) wide
    set figures [measure [inverter 1.8 1e4 0.9] [inverter 1.8 1e4 0.9]]
    expect_both $figures snm 895.0 0.5
}

case "asymmetric pair with the Q = 0 lobe smaller gives that lobe" {
    set figures [measure [inverter 1.8 4 0.7] [inverter 1.8 4 0.8]]
    set small [expr {1000 * [pwl_lobe 1.8 4 0.7 0.8]}]
    set large [expr {1000 * [pwl_lobe 1.8 4 0.8 0.7]}]
    expect {$large - $small > 50} "a case with unequal lobes"
    expect_both $figures q0 $small 0.5
    expect_both $figures q1 $large 0.5
    expect_both $figures snm $small 0.5
}

case "asymmetric pair with the Q = 1 lobe smaller gives that lobe" {
    # mirror image of the case above about VDD/2, which swaps the lobes
    set figures [measure [inverter 1.8 4 1.1] [inverter 1.8 4 1.0]]
    set small [expr {1000 * [pwl_lobe 1.8 4 0.7 0.8]}]
    set large [expr {1000 * [pwl_lobe 1.8 4 0.8 0.7]}]
    expect_both $figures q0 $large 0.5
    expect_both $figures q1 $small 0.5
    expect_both $figures snm $small 0.5
}

case "gain just above 1 leaves both lobes open" {
    set figures [measure [inverter 1.8 1.05 0.9] [inverter 1.8 1.05 0.9]]
    expect_both $figures snm [expr {900 * (1 - 1 / 1.05)}] 0.5
}

case "gain just below 1 closes both lobes and gives a negative SNM" {
    set figures [measure [inverter 1.8 0.95 0.9] [inverter 1.8 0.95 0.9]]
    foreach method {rotated square} {
        foreach key {q0 q1 snm} {
            expect {[dict get $figures $method $key] < 0} "$method $key below 0"
        }
    }
}

case "a lobe closed on the Q = 0 side gives a negative SNM" {
    # a raised low level on Q, as a strong read disturb gives, above the threshold of the other inverter
    set figures [measure [inverter 1.8 4 0.45] [inverter 1.8 4 0.9 0.5]]
    foreach method {rotated square} {
        expect {[dict get $figures $method q0] < 0} "$method q0 below 0"
        expect {[dict get $figures $method q1] > 100} "$method q1 open"
        expect {[dict get $figures $method snm] == [dict get $figures $method q0]} "$method snm from q0"
    }
    expect_near [dict get $figures rotated snm] [dict get $figures square snm] 0.5 "rotated against square"
}

case "a lobe closed on the Q = 1 side gives a negative SNM" {
    set figures [measure [inverter 1.8 4 0.9 0.5] [inverter 1.8 4 0.45]]
    foreach method {rotated square} {
        expect {[dict get $figures $method q1] < 0} "$method q1 below 0"
        expect {[dict get $figures $method q0] > 100} "$method q0 open"
    }
    expect_near [dict get $figures rotated snm] [dict get $figures square snm] 0.5 "rotated against square"
}

case "tiny central lobes are not picked" {
    set curve [flat_centre_inverter 1.8 4 0.02]
    expect {[meeting_points $curve $curve] >= 3} "at least three meeting points, so tiny lobes exist"
    set figures [measure $curve $curve]
    # hand calculation: the square from (0, 1.1425) to the outer slope of the first curve
    expect_both $figures snm 657.5 0.5
}

case "tails beyond the rails are ignored" {
    set plain [measure [inverter 1.8 4 0.9] [inverter 1.8 4 0.9]]
    set forward [inverter 1.8 4 0.9 0.0 0.3]
    expect {[lindex [dict get $forward forced] 0] < -0.25} "a tail below 0 V"
    expect {[lindex [dict get $forward output] 0] > 2.5} "a tail above VDD"
    set tailed [measure $forward [inverter 1.8 4 0.9 0.0 0.3]]
    foreach method {rotated square} {
        expect_near [dict get $tailed $method snm] [dict get $plain $method snm] 0.01 "$method with tails"
    }
}

# Curve files

case_error "a missing curve file fails" {cannot be read} {
    snm::read_curve [file join $cases absent.txt]
}

case_error "an empty curve file fails" {fewer than three points} {
    snm::read_curve [file join $cases empty.txt]
}

case_error "a curve file with a header only fails" {fewer than three points} {
    snm::read_curve [file join $cases header_only.txt]
}

case_error "a curve file without its header fails" {header} {
    snm::read_curve [file join $cases no_header.txt]
}

case_error "a garbled number fails" {not a finite number} {
    snm::read_curve [file join $cases garbled.txt]
}

case_error "a row of three numbers fails" {four numbers} {
    snm::read_curve [file join $cases three_columns.txt]
}

case_error "a nan fails" {not a finite number} {
    snm::read_curve [file join $cases not_a_number.txt]
}

case_error "a sweep short of VDD fails" {does not span} {
    set folder [file join $scratch short]
    write_butterfly $folder [inverter 1.8 4 0.9] [inverter 1.8 4 0.9]
    snm::read_pair [file join $cases short_sweep.txt] [file join $folder hold_fqb.txt]
}

case_error "curves swept at different supplies fail" {different supplies} {
    set folder [file join $scratch supplies]
    file mkdir $folder
    write_curve [file join $folder first.txt] [inverter 1.8 4 0.9] q qb
    write_curve [file join $folder second.txt] [inverter 1.4 4 0.7] qb q
    snm::read_pair [file join $folder first.txt] [file join $folder second.txt]
}

case "the butterfly command prints exactly the two figures" {
    set folder [file join $scratch ideal]
    write_butterfly $folder [inverter 1.8 4 0.9] [inverter 1.8 4 0.9]
    lassign [run_in_root tclsh tools/snm.tcl butterfly $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {$output eq "hold_snm_mv = 675.000\nread_snm_mv = 675.000"} "the two figure lines, got '$output'"
}

case "the butterfly command fails on a garbled curve and prints no figure" {
    set folder [file join $scratch garbled]
    write_butterfly $folder [inverter 1.8 4 0.9] [inverter 1.8 4 0.9]
    file copy -force [file join $cases garbled.txt] [file join $folder read_fq.txt]
    lassign [run_in_root tclsh tools/snm.tcl butterfly $folder] code output
    expect {$code != 0} "a non-zero exit"
    expect {![regexp {_mv =} $output]} "no figure, got '$output'"
}

case "the butterfly command fails on a folder with no curves" {
    lassign [run_in_root tclsh tools/snm.tcl butterfly [file join $scratch absent]] code output
    expect {$code != 0} "a non-zero exit"
    expect {![regexp {_mv =} $output]} "no figure, got '$output'"
}

# Schematic netlists and simulations

# A copy of the cell's parameters with the start sizes and the given changes
proc sizes {name changes} {
    global scratch cases
    set folder [file join $scratch $name]
    file mkdir $folder
    set path [file join $folder params.tcl]
    file copy -force [file join $harness::root cells bitcell_dvt params.tcl] $path
    set handle [open $path a]
    set start [open [file join $cases start_sizes.tcl]]
    puts $handle [read $start]
    close $start
    foreach {key value} $changes {
        puts $handle "set param($key) $value"
    }
    close $handle
    return $path
}

# Schematic and bench netlists made by the Makefile rules from a parameter copy
proc build {name changes} {
    global scratch built
    if {![info exists built($name)]} {
        set params [sizes $name $changes]
        set folder [file join $scratch $name build]
        set built($name) [list [catch {
            lassign [run_in_root make -s BUILD=$folder BITCELL_PARAMS=$params \
                $folder/schematic/bitcell_dvt.spice $folder/benches/butterfly.spice] code output
            if {$code != 0} {
                error "make failed: $output"
            }
        } message] $message $folder]
    }
    lassign $built($name) failed message folder
    if {$failed} {
        error $message
    }
    return $folder
}

# One ngspice run of the CI bench at a corner, in its own folder; returns the folder
proc simulate {name changes corner temp vdd} {
    global scratch env
    set bench [file join [build $name $changes] benches butterfly.spice]
    set folder [file join $scratch $name $corner.$temp.$vdd]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* butterfly at $corner, $temp C, $vdd V"
    puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    puts $handle ".temp $temp"
    puts $handle ".include $bench"
    puts $handle ".param vdd=$vdd"
    puts $handle ".end"
    close $handle
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1"} message]} {
        error "ngspice failed: $message"
    }
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^\s*(Error|error:|Fatal).*} $log line]} {
        error "ngspice: $line"
    }
    return $folder
}

# Figures of a run by both methods, in mV
proc figures {folder} {
    set result {}
    foreach method {rotated square} {
        foreach {mode value} [snm::butterfly $folder $method] {
            dict set result $method $mode [expr {1000 * [dict get $value snm]}]
        }
    }
    puts "  [file tail [file dirname $folder]] [file tail $folder]: $result"
    return $result
}

case "the schematic netlist follows the parameter file" {
    set folder [build narrow {pd_w 0.42}]
    set handle [open [file join $folder schematic bitcell_dvt.spice]]
    set text [read $handle]
    close $handle
    set text [string map {"\n+" " "} $text]
    expect {[regexp -line {^\.subckt bitcell_dvt BL BLB WL VDD VSS Q QB VPB VNB$} $text]} "the port order"
    foreach {device nodes model width} {
        MPD1 {Q QB VSS VNB} nfet_01v8 0.42
        MPD2 {QB Q VSS VNB} nfet_01v8 0.42
        MPU1 {Q QB VDD VPB} pfet_01v8 0.42
        MPU2 {QB Q VDD VPB} pfet_01v8 0.42
        MAX1 {BL WL Q VNB} nfet_01v8_lvt 0.42
        MAX2 {BLB WL QB VNB} nfet_01v8_lvt 0.42
    } {
        set pattern "^X$device $nodes sky130_fd_pr__$model L=0.15 W=$width nf=1 .* m=1\$"
        expect {[regexp -line $pattern $text]} "X$device $nodes $model W=$width"
    }
    expect {[regexp -all -line {^X} $text] == 6} "six devices"
}

case "hold SNM at VDD = 0.10 V is 0 mV or less" {
    set result [figures [simulate start {} tt 27 0.10]]
    foreach method {rotated square} {
        expect {[dict get $result $method hold] <= 0} "$method hold SNM at or below 0, got [dict get $result $method hold]"
    }
}

case "read SNM at tt, -40 C, 1.4 V is about 289 mV" {
    set folder [simulate start {} tt -40 1.4]
    set result [figures $folder]
    expect_near [dict get $result rotated read] 289 5 "read SNM"
    # the curves meet three times around the centre here, so tiny lobes are present
    set forward [snm::read_curve [file join $folder read_fq.txt]]
    set backward [snm::read_curve [file join $folder read_fqb.txt]]
    expect {[meeting_points $forward $backward] >= 3} "three or more meeting points"
}

case "read SNM with a 0.42 um pull-down at sf, 125 C, 1.95 V matches the square search" {
    set result [figures [simulate narrow {pd_w 0.42} sf 125 1.95]]
    expect_near [dict get $result rotated read] [dict get $result square read] 5 "rotated against square"
    expect_near [dict get $result rotated read] 124 5 "read SNM against the review's square search"
}

case "rotated axes match the square search at tt, 27 C, 1.8 V" {
    set result [figures [simulate start {} tt 27 1.8]]
    foreach mode {hold read} {
        expect_near [dict get $result rotated $mode] [dict get $result square $mode] 5 "$mode rotated against square"
    }
}

file delete -force $scratch
harness::report
