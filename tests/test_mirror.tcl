# Current mirror primitive: extracted fingers, placement, refused arguments, and the mirror bench
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib primitives current_mirror.tcl]

set scratch [file join $harness::root build tests mirror]
file mkdir $scratch

# The bench's ratio must sit this close to the drawn 1:4
set drawn_ratio 4.0
set ratio_tolerance 0.2

# Runs one Magic script body with the primitives loaded; returns {exit_code output}
proc in_magic {name body} {
    global scratch
    return [magic_run $scratch $name {current_mirror guard_ring} $body]
}

# Extracted devices sorted into dummy, ref and out by their nets: a dict of role to {model w l} rows
proc extracted_roles {name body} {
    global scratch
    file delete -force [file join $scratch $name.spice]
    lassign [in_magic $name "$body\nextract all\next2spice lvs\next2spice -o $name.spice"] code output
    if {$code} {
        error "magic failed: [string range $output end-400 end]"
    }
    set handle [open [file join $scratch $name.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set devices {}
    foreach line $lines {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\S+) .*\mw=([0-9.]+) l=([0-9.]+)} $line -> drain gate source model w l]} {
            error "unparsed device line: $line"
        }
        lappend devices [list $drain $gate $source $model $w $l]
    }

    # Dummies have every terminal on the source net; extraction may name either side of a finger
    # its drain, so a finger is a reference finger when its side off the source net is its gate
    set sources [lsort -unique [lmap device $devices {
        lassign $device drain gate source
        expr {$drain eq $gate && $gate eq $source ? $source : [continue]}
    }]]
    if {[llength $sources] != 1} {
        error "dummies on [llength $sources] nets: $sources"
    }
    set roles {}
    set gates {}
    foreach device $devices {
        lassign $device drain gate source model w l
        if {$drain eq $gate && $gate eq $source} {
            set role dummy
        } else {
            set other [expr {$drain eq $sources ? $source : $drain}]
            set role [expr {$other eq $gate ? "ref" : "out"}]
            lappend gates $gate
        }
        dict lappend roles $role [list $model $w $l]
    }
    if {[llength [lsort -unique $gates]] != 1} {
        error "active gates on more than one net: [lsort -unique $gates]"
    }
    return $roles
}

foreach {model w l reference output} {
    nfet_01v8 1.0 0.5 2 8
    pfet_01v8 0.42 0.15 4 4
    nfet_01v8 0.6 0.25 6 4
} {
    case "extracted fingers of $model W=$w L=$l, $reference:$output" {
        set roles [extracted_roles m_[string map {. _} $model$w$l$reference$output] "current_mirror $model $w $l $reference $output"]
        foreach {role count} [list ref $reference out $output dummy 2] {
            set rows [expr {[dict exists $roles $role] ? [dict get $roles $role] : {}}]
            expect {[llength $rows] == $count} "$count $role fingers, got [llength $rows]"
            foreach row $rows {
                lassign $row got_model got_w got_l
                expect {$got_model eq $model} "model $model, got $got_model"
                expect_near $got_w $w 1e-6 W
                expect_near $got_l $l 1e-6 L
            }
        }
    }
}

# Full DRC with the tap ring that a demonstration cell would carry
foreach {model w l reference output type} {
    nfet_01v8 1.0 0.5 2 8 p
    pfet_01v8 0.42 0.15 4 4 n
} {
    case "$model mirror in a $type ring is clean in full DRC" {
        set name drc_$model
        lassign [in_magic $name "
            set mirror \[current_mirror $model $w $l $reference $output\]
            guard_ring $type \[dict get \$mirror box\] 0.3
            $harness::full_drc"] code output
        expect {$code == 0 && [string match *DRC_DONE* $output]} "magic ran: [string range $output end-300 end]"
        set rules [regexp -all -line -inline {^RULE .*$} $output]
        expect {$rules eq ""} "no rule broken, got $rules"
    }
}

# Placement: both kinds of pair share one centroid, and the reference is spread about the centre
proc centroids {order} {
    set sums {A 0 B 0}
    set counts {A 0 B 0}
    set i 0
    foreach pair $order {
        dict incr sums $pair $i
        dict incr counts $pair
        incr i
    }
    return [list [expr {double([dict get $sums A]) / [dict get $counts A]}] [expr {double([dict get $sums B]) / [dict get $counts B]}]]
}

foreach {reference output expected} {
    1 4 {B B A B B}
    1 2 {B A B}
    2 2 {A B B A}
    3 2 {A B A B A}
    2 6 {B A B B B B A B}
    4 4 {A B A B B A B A}
} {
    case "order of $reference reference and $output output pairs" {
        set order [prim::mirror_order $reference $output]
        expect {$order eq $expected} "$expected, got $order"
        lassign [centroids $order] a b
        expect_near $a $b 1e-9 "reference centroid against output centroid"
    }
}

# Refused arguments
foreach {label arguments pattern} {
    "W just under the model's range" {nfet_01v8 0.415 0.5 2 8} {below the least}
    "pfet W just under the model's range" {pfet_01v8 0.415 0.15 2 2} {below the least}
    "off-grid W" {nfet_01v8 1.0025 0.5 2 8} {off the 5 nm grid}
    "off-grid L" {nfet_01v8 1.0 0.5025 2 8} {off the 5 nm grid}
    "L under 0.15" {nfet_01v8 1.0 0.145 2 8} {below the least}
    "garbled W" {nfet_01v8 1.o 0.5 2 8} {not a number}
    "garbled model" {nfet01v8 1.0 0.5 2 8} {model is}
    "low-Vt model" {nfet_01v8_lvt 1.0 0.5 2 8} {model is}
    "zero reference fingers" {nfet_01v8 1.0 0.5 0 8} {even whole number}
    "zero output fingers" {nfet_01v8 1.0 0.5 2 0} {even whole number}
    "fractional fingers" {nfet_01v8 1.0 0.5 2 7.5} {even whole number}
    "odd fingers" {nfet_01v8 1.0 0.5 3 8} {even whole number}
    "negative fingers" {nfet_01v8 1.0 0.5 -2 8} {even whole number}
    "garbled fingers" {nfet_01v8 1.0 0.5 two 8} {even whole number}
    "pair counts that share no centroid" {nfet_01v8 1.0 0.5 2 6} {centroid}
    "unknown option" {nfet_01v8 1.0 0.5 2 8 -gate h} {unknown option}
    "missing output count" {nfet_01v8 1.0 0.5 2} {wrong # args}
} {
    case "refused: $label" {
        set name r_[regsub -all {[^A-Za-z0-9]+} $label _]
        lassign [in_magic $name "current_mirror $arguments"] code output
        expect {$code != 0} "a failing exit, got 0"
        expect {[regexp -nocase -- $pattern $output]} "'$pattern' in: [string range $output end-300 end]"
    }
}

# The bench: one ngspice run of a deck built around a netlist, in its own folder
proc simulate {name netlist corner} {
    global scratch env
    set folder [file join $scratch bench_$name]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* mirror bench at $corner, 27 C, 1.8 V"
    puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    puts $handle ".temp 27"
    puts $handle ".include $netlist"
    puts $handle ".param vdd=1.8"
    puts $handle ".end"
    close $handle
    catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1"}
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    return $log
}

# The bench's figures from its log; a missing, garbled or errored run is an error
proc bench_figures {log} {
    if {[regexp -line {^\s*(Error|error:|Fatal).*} $log line]} {
        error "ngspice: $line"
    }
    set figures {}
    foreach name {ratio iout_ua} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]} {
            error "no '$name = ' line"
        }
        if {![regexp -nocase {^[-+]?[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$} $value]} {
            error "$name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc holds_ratio {figures} {
    global drawn_ratio ratio_tolerance
    expect_near [dict get $figures ratio] $drawn_ratio $ratio_tolerance ratio
    expect_near [dict get $figures iout_ua] [expr {10 * $drawn_ratio}] [expr {10 * $ratio_tolerance}] iout_ua
}

set bench [file join $harness::root build benches mirror.spice]

foreach corner {tt ss ff} {
    case "bench ratio at $corner holds the drawn 1:4" {
        if {![file readable $bench]} {
            error "no bench netlist at $bench"
        }
        set figures [bench_figures [simulate $corner $bench $corner]]
        puts "  $corner: ratio [dict get $figures ratio], iout_ua [dict get $figures iout_ua]"
        holds_ratio $figures
    }
}

# Copies of the bench with a planted fault, which the ratio check must refuse
proc planted {name from to} {
    global bench scratch
    set handle [open $bench]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "'$from' is not in the bench"
    }
    set path [file join $scratch $name.spice]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

case_error "bench with reference and output swapped fails the check" {expected 4.0 within} {
    holds_ratio [bench_figures [simulate swapped [planted swapped "xdut ref out GND" "xdut out ref GND"] tt]]
}

case_error "bench with half the output fingers fails the check" {expected 4.0 within} {
    holds_ratio [bench_figures [simulate halved [planted halved "mult=8 m=8" "mult=4 m=4"] tt]]
}

case_error "a log without the ratio line fails" {no 'ratio = ' line} {
    bench_figures "iout_ua = 4.0e+01\n"
}

case_error "a garbled ratio fails" {not a number|no 'ratio = ' line} {
    bench_figures "ratio = 4.0e+0x\niout_ua = 4.0e+01\n"
}

case_error "a nan ratio fails" {not a number} {
    holds_ratio [bench_figures "ratio = nan\niout_ua = 4.0e+01\n"]
}

case_error "a run with an ngspice error fails" {ngspice} {
    bench_figures "Error: no such vector iout_ua\nratio = 4.0e+00\n"
}

harness::report
