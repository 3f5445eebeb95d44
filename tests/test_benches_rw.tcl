# Write trip, N-curve and read current benches and their measure (cells/bitcell_dvt/cell_figures.tcl)

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells bitcell_dvt cell_figures.tcl]

set cases [file join $harness::root tests cases cell_figures]
set scratch [file join /tmp test_benches_rw_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Synthetic tables

# Writes a table in the form of wrdata with wr_singlescale and wr_vecnames,
# the first column of each row doubling as the scale
proc write_table {path names rows} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " v-sweep [join $names { }]"
    foreach row $rows {
        set line [format " %.8e" [lindex $row 0]]
        foreach value $row {
            append line [format " %.8e" $value]
        }
        puts $handle $line
    }
    close $handle
}

# One write sweep from VDD down to 0 in 5 mV steps. The stored node is high and
# the other at low until the bitline passes below flip, after which they swap
# rail to rail (a flip below 0 never swaps). first_low sets the low node at the first point.
proc write_sweep {path side vdd flip {low 0.0} {first_low ""}} {
    set line [dict get {a v(bl) b v(blb)} $side]
    set rows {}
    set points [expr {round($vdd / 0.005)}]
    for {set index 0} {$index <= $points} {incr index} {
        set level [expr {$vdd - 0.005 * $index}]
        if {$level < $flip} {
            lassign [list 0.0 $vdd] high other
        } else {
            lassign [list $vdd $low] high other
        }
        if {$index == 0 && $first_low ne ""} {
            set other $first_low
        }
        if {$side eq "a"} {
            lappend rows [list $level $high $other $vdd]
        } else {
            lappend rows [list $level $other $high $vdd]
        }
    }
    write_table $path [list $line v(q) v(qb) v(vdd)] $rows
}

# Piecewise-linear N-curve through {voltage current} knots, sampled every 5 mV
# from -5 mV to VDD + 5 mV
proc ncurve_table {path vdd knots} {
    set voltages {}
    set currents {}
    foreach knot $knots {
        lappend voltages [lindex $knot 0]
        lappend currents [lindex $knot 1]
    }
    set rows {}
    set points [expr {round($vdd / 0.005) + 2}]
    for {set index 0} {$index <= $points} {incr index} {
        set v [expr {-0.005 + 0.005 * $index}]
        set i [interpolate $voltages $currents $v]
        lappend rows [list $v $i $vdd]
    }
    write_table $path {v(q) iq v(vdd)} $rows
}

proc interpolate {xs ys x} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x1 [lindex $xs $index]
        if {$x <= $x1 + 1e-12 || $index == [llength $xs] - 1} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

proc read_table {path vdd q qb current q_twin qb_twin current_twin} {
    write_table $path {v(q) v(qb) iread v(q_twin) v(qb_twin) iread_twin v(vdd)} \
        [list [list $q $qb $current $q_twin $qb_twin $current_twin $vdd]]
}

# Runs the command line on a folder and returns {exit output}
proc figures_command {command folder} {
    run_in_root tclsh cells/bitcell_dvt/cell_figures.tcl $command $folder
}

# Write trip measure

case "a flip between two sweep points is interpolated between them" {
    set path [file join $scratch flip a.txt]
    write_sweep $path a 1.4 0.5625
    expect_near [figures::write_side $path a] 0.5625 1e-6 "trip of state A"
    write_sweep $path b 1.4 0.4025
    expect_near [figures::write_side $path b] 0.4025 1e-6 "trip of state B"
}

case "a sweep that never flips gives 0" {
    set path [file join $scratch never a.txt]
    write_sweep $path a 1.4 -1
    expect {[figures::write_side $path a] == 0} "0 for a cell that never flips"
}

case "a first split just above 0.8 VDD holds the state" {
    set path [file join $scratch split_above a.txt]
    write_sweep $path a 1.4 0.5625 0.0 [expr {0.2 * 1.4 - 0.001}]
    expect_near [figures::write_side $path a] 0.5625 1e-6 "trip"
}

case "a first split just below 0.8 VDD gives -1 mV" {
    set path [file join $scratch split_below a.txt]
    write_sweep $path a 1.4 0.5625 0.0 [expr {0.2 * 1.4 + 0.001}]
    expect {[figures::write_side $path a] == -1e-3} "-1 mV for a state that is not held"
}

case "the state asked for is checked, so Q low in the sweep of state A gives -1 mV" {
    set rows {}
    for {set index 0} {$index <= 280} {incr index} {
        lappend rows [list [expr {1.4 - 0.005 * $index}] 0.1 1.4 1.4]
    }
    set path [file join $scratch wrong_state a.txt]
    write_table $path {v(bl) v(q) v(qb) v(vdd)} $rows
    expect {[figures::write_side $path a] == -1e-3} "-1 mV for QB high in the sweep of state A"
}

case "the trip is state A where A is lower" {
    set folder [file join $scratch lower_a]
    write_sweep [file join $folder write_a.txt] a 1.4 0.4025
    write_sweep [file join $folder write_b.txt] b 1.4 0.5625
    lassign [figures_command write_trip $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {$output eq "trip_a_mv = 402.500\ntrip_b_mv = 562.500\ntrip_mv = 402.500"} "the three figure lines, got '$output'"
}

case "the trip is state B where B is lower" {
    set folder [file join $scratch lower_b]
    write_sweep [file join $folder write_a.txt] a 1.4 0.5625
    write_sweep [file join $folder write_b.txt] b 1.4 0.4025
    expect_near [dict get [figures::write_trip $folder] trip] 0.4025 1e-6 "trip"
}

case "a state that never flips gives a trip of 0 whatever the other" {
    set folder [file join $scratch one_never]
    write_sweep [file join $folder write_a.txt] a 1.4 0.5625
    write_sweep [file join $folder write_b.txt] b 1.4 -1
    expect {[dict get [figures::write_trip $folder] trip] == 0} "trip 0"
}

foreach {name file pattern} {
    "a missing write table fails" absent.txt {cannot be read}
    "a garbled number in a write table fails" write_garbled.txt {not a finite number}
    "swapped Q and QB columns fail" write_swapped.txt {names v\(qb\) where v\(q\) was expected}
    "a write table with a header only fails" write_header_only.txt {fewer than 3}
    "a write table row short of a number fails" write_short_row.txt {does not hold 5 numbers}
    "a write sweep that stops short of 0 fails" write_half_sweep.txt {does not run from}
    "an upward write sweep fails" write_upward.txt {does not run from}
} {
    case_error $name $pattern [list figures::write_side [file join $cases $file] a]
}

case "the write_trip command fails on a garbled table and prints no figure" {
    set folder [file join $scratch garbled_write]
    write_sweep [file join $folder write_a.txt] a 1.4 0.5625
    file copy -force [file join $cases write_garbled.txt] [file join $folder write_b.txt]
    lassign [figures_command write_trip $folder] code output
    expect {$code != 0} "a non-zero exit"
    expect {![regexp {_mv =} $output]} "no figure, got '$output'"
}

case "the write_trip command fails on a folder with no tables" {
    lassign [figures_command write_trip [file join $scratch absent]] code output
    expect {$code != 0 && ![regexp {_mv =} $output]} "a non-zero exit and no figure, got '$output'"
}

# N-curve measure

set plain_knots {{-0.005 -1e-4} {0.15 0} {0.4 1.5e-4} {0.7 0} {1.1 -1e-5} {1.4 0} {1.405 2e-6}}

case "a plain N-curve gives its four figures" {
    set path [file join $scratch ncurve plain.txt]
    ncurve_table $path 1.4 $plain_knots
    set result [figures::ncurve_table $path]
    expect_near [dict get $result svnm] 0.55 1e-6 svnm
    expect_near [dict get $result sinm] 1.5e-4 1e-10 sinm
    expect_near [dict get $result wtv] 0.7 1e-6 wtv
    expect_near [dict get $result wtc] 1e-5 1e-11 wtc
    expect_near [dict get $result wtc_at] 1.1 1e-6 "place of the write-trip current"
}

case "the ncurve command prints exactly the four figures" {
    set folder [file join $scratch ncurve_command]
    ncurve_table [file join $folder ncurve.txt] 1.4 $plain_knots
    lassign [figures_command ncurve $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {$output eq "svnm_mv = 550.000\nsinm_ua = 150.000\nwtv_mv = 700.000\nwtc_ua = 10.000"} "the four figure lines, got '$output'"
}

foreach {name knots} {
    "the larger of two current peaks is taken when it comes first" {{-0.005 -1e-4} {0.15 0} {0.3 1.5e-4} {0.4 1e-4} {0.5 1.2e-4} {0.7 0} {1.1 -1e-5} {1.4 0} {1.405 2e-6}}
    "the larger of two current peaks is taken when it comes second" {{-0.005 -1e-4} {0.15 0} {0.3 1.2e-4} {0.4 1e-4} {0.5 1.5e-4} {0.7 0} {1.1 -1e-5} {1.4 0} {1.405 2e-6}}
} {
    case $name [list apply {{scratch knots} {
        set path [file join $scratch ncurve peaks.txt]
        ncurve_table $path 1.4 $knots
        expect_near [dict get [figures::ncurve_table $path] sinm] 1.5e-4 1e-10 sinm
    }} $scratch $knots]
}

foreach {name knots} {
    "the deeper of two write dips is taken when it comes first" {{-0.005 -1e-4} {0.15 0} {0.4 1.5e-4} {0.7 0} {0.9 -1e-5} {1.0 -6e-6} {1.2 -8e-6} {1.4 0} {1.405 2e-6}}
    "the deeper of two write dips is taken when it comes second" {{-0.005 -1e-4} {0.15 0} {0.4 1.5e-4} {0.7 0} {0.9 -8e-6} {1.0 -6e-6} {1.2 -1e-5} {1.4 0} {1.405 2e-6}}
} {
    case $name [list apply {{scratch knots} {
        set path [file join $scratch ncurve dips.txt]
        ncurve_table $path 1.4 $knots
        expect_near [dict get [figures::ncurve_table $path] wtc] 1e-5 1e-11 wtc
    }} $scratch $knots]
}

case "tiny central lobes use the first centre crossing for SVNM and the last for WTV" {
    set path [file join $scratch ncurve tiny.txt]
    ncurve_table $path 1.4 {{-0.005 -1e-4} {0.15 0} {0.4 1.5e-4} {0.68 0} {0.69 -1e-6} {0.7 0} {0.71 1e-6} {0.72 0} {1.1 -1e-5} {1.4 0} {1.405 2e-6}}
    set result [figures::ncurve_table $path]
    expect_near [dict get $result svnm] 0.53 1e-6 svnm
    expect_near [dict get $result wtv] 0.68 1e-6 wtv
    expect_near [dict get $result sinm] 1.5e-4 1e-10 sinm
    expect_near [dict get $result wtc] 1e-5 1e-11 wtc
}

case "an N-curve with one stable point gives 0 for every figure" {
    set path [file join $scratch ncurve single.txt]
    ncurve_table $path 1.4 {{-0.005 -1e-4} {0.5 -5e-5} {1.0 -5e-6} {1.4 0} {1.405 2e-6}}
    set result [figures::ncurve_table $path]
    foreach name {svnm sinm wtv wtc} {
        expect {[dict get $result $name] == 0} "$name 0"
    }
}

case_error "an N-curve that never rises through 0 fails" {never rises} {
    set path [file join $scratch ncurve negative.txt]
    ncurve_table $path 1.4 {{-0.005 -1e-4} {1.405 -1e-6}}
    figures::ncurve_table $path
}

foreach {name file pattern} {
    "a missing N-curve table fails" absent.txt {cannot be read}
    "a nan in an N-curve table fails" ncurve_garbled.txt {not a finite number}
    "an N-curve table without the current fails" ncurve_no_current.txt {names v\(qb\) where iq was expected}
    "an N-curve sweep short of VDD fails" ncurve_short_sweep.txt {does not span}
} {
    case_error $name $pattern [list figures::ncurve_table [file join $cases $file]]
}

case "the ncurve command fails on a garbled table and prints no figure" {
    set folder [file join $scratch garbled_ncurve]
    file mkdir $folder
    file copy -force [file join $cases ncurve_garbled.txt] [file join $folder ncurve.txt]
    lassign [figures_command ncurve $folder] code output
    expect {$code != 0 && ![regexp { = } $output]} "a non-zero exit and no figure, got '$output'"
}

# Read current measure

case "the read_current command prints both currents and the gain" {
    set folder [file join $scratch read_plain]
    read_table [file join $folder read.txt] 1.4 0.147 1.4 61.29e-6 0.114 1.4 49.0e-6
    lassign [figures_command read_current $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {$output eq "iread_ua = 61.2900\niread_svt_ua = 49.0000\ngain_pct = 25.082"} "the three figure lines, got '$output'"
}

case "a split just above 0.8 VDD counts as held" {
    set low [expr {0.2 * 1.4 - 0.001}]
    read_table [file join $scratch read_above read.txt] 1.4 $low 1.4 61e-6 $low 1.4 49e-6
    set result [figures::read_current [file join $scratch read_above]]
    expect_near [dict get $result dvt] 61e-6 1e-12 "current of the cell"
    expect_near [dict get $result twin] 49e-6 1e-12 "current of the twin"
}

case "a cell split just below 0.8 VDD reads 0 A and a gain of -100 %" {
    set low [expr {0.2 * 1.4 + 0.001}]
    read_table [file join $scratch read_below read.txt] 1.4 $low 1.4 61e-6 0.114 1.4 49e-6
    set result [figures::read_current [file join $scratch read_below]]
    expect {[dict get $result dvt] == 0} "0 A for the cell"
    expect_near [dict get $result twin] 49e-6 1e-12 "current of the twin"
    expect {[dict get $result gain] == -100} "a gain of -100 %"
}

case "a twin split just below 0.8 VDD reads 0 A and a gain of -100 %" {
    set low [expr {0.2 * 1.4 + 0.001}]
    read_table [file join $scratch read_twin read.txt] 1.4 0.147 1.4 61e-6 $low 1.4 49e-6
    set result [figures::read_current [file join $scratch read_twin]]
    expect_near [dict get $result dvt] 61e-6 1e-12 "current of the cell"
    expect {[dict get $result twin] == 0} "0 A for the twin"
    expect {[dict get $result gain] == -100} "a gain of -100 %"
}

foreach {name file pattern} {
    "a missing read table fails" absent.txt {cannot be read}
    "a garbled number in the read table fails" read_garbled.txt {not a finite number}
    "swapped currents in the read table fail" read_swapped.txt {names iread_twin where iread was expected}
    "an empty read table fails" read_empty.txt {fewer than 1}
} {
    case_error $name $pattern [list apply {{scratch path} {
        set folder [file join $scratch [file rootname [file tail $path]]]
        file mkdir $folder
        if {[file exists $path]} {
            file copy -force $path [file join $folder read.txt]
        }
        figures::read_current $folder
    }} $scratch [file join $cases $file]]
}

case "the read_current command fails on a garbled table and prints no figure" {
    set folder [file join $scratch garbled_read]
    file mkdir $folder
    file copy -force [file join $cases read_garbled.txt] [file join $folder read.txt]
    lassign [figures_command read_current $folder] code output
    expect {$code != 0 && ![regexp { = } $output]} "a non-zero exit and no figure, got '$output'"
}

# Bench netlists and simulations

# Bench netlists made by the Makefile rules from a copy of the parameters, at the
# start sizes (sizes start) or at the sizes the cell has now (sizes own)
proc build {{sizes start}} {
    global scratch built
    if {![info exists built($sizes)]} {
        set folder [file join $scratch build_$sizes]
        file mkdir $folder
        set params [file join $folder params.tcl]
        file copy -force [file join $harness::root cells bitcell_dvt params.tcl] $params
        if {$sizes eq "start"} {
            set handle [open $params a]
            set start [open [file join $harness::root tests cases snm start_sizes.tcl]]
            puts $handle [read $start]
            close $start
            close $handle
        }
        set targets {}
        foreach bench {write_trip ncurve read_current} {
            lappend targets [file join $folder benches $bench.spice]
        }
        set built($sizes) [list [catch {
            lassign [run_in_root make -s BUILD=$folder BITCELL_PARAMS=$params {*}$targets] code output
            if {$code != 0} {
                error "make failed: $output"
            }
        } message] $message $folder]
    }
    lassign $built($sizes) failed message folder
    if {$failed} {
        error $message
    }
    return [file join $folder benches]
}

# A copy of a bench netlist with every match of pattern replaced; each
# replacement must happen at least once, so that a stale pattern fails
proc edited {bench name args} {
    global scratch
    set text [read_text [file join [build] $bench.spice]]
    foreach {pattern replacement} $args {
        if {![regsub -all -line $pattern $text $replacement text]} {
            error "$bench.spice holds nothing that matches '$pattern'"
        }
    }
    set path [file join $scratch netlists $name.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The bitcell's first access device (MAX1, on BL) or second (MAX2, on BLB) at another length
proc access_length {device length} {
    list "^(X$device BLB? WL QB? VNB sky130_fd_pr__nfet_01v8_lvt L=)\[0-9.\]+" "\\1$length"
}

# One ngspice run of a netlist in its own folder; returns the folder
proc simulate {netlist name corner temp vdd} {
    global scratch env
    set folder [file join $scratch runs $name]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* $name at $corner, $temp C, $vdd V"
    puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    puts $handle ".temp $temp"
    puts $handle ".include $netlist"
    puts $handle ".param vdd=$vdd"
    puts $handle ".end"
    close $handle
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1"} message]} {
        error "ngspice failed: $message"
    }
    set log [read_text [file join $folder run.log]]
    if {[regexp -line {^\s*(Error|error:|Fatal).*} $log line]} {
        error "ngspice: $line"
    }
    return $folder
}

# Figures printed by the command line on a run folder, as a dict
proc printed {command folder} {
    lassign [figures_command $command $folder] code output
    if {$code != 0} {
        error "cell_figures.tcl $command failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line '$line'"
        }
        dict set result $name $value
    }
    puts "  [file tail $folder]: $result"
    return $result
}

proc write_trip_run {name netlist corner temp vdd} {
    global runs
    if {![info exists runs($name)]} {
        set runs($name) [printed write_trip [simulate $netlist $name $corner $temp $vdd]]
    }
    return $runs($name)
}

proc base_trip {} {
    write_trip_run start [file join [build] write_trip.spice] tt 27 1.4
}

case "the read_current netlist holds the cell with low-Vt access and the twin with standard-Vt access" {
    set text [string map {"\n+" " "} [read_text [file join [build] read_current.spice]]]
    foreach {cell model} {bitcell_dvt nfet_01v8_lvt bitcell_svt nfet_01v8} {
        expect {[regexp "\n\\.subckt $cell BL BLB WL VDD VSS Q QB VPB VNB\n(.*?)\n\\.ends" $text -> body]} "a subcircuit $cell"
        foreach device {MAX1 MAX2} {
            expect {[regexp -line "^X$device \\S+ WL \\S+ VNB sky130_fd_pr__$model " $body]} "$device of $cell as $model"
        }
    }
    expect {[regexp -line {^xdut bl blb wl vdd GND q qb vdd GND bitcell_dvt$} $text]} "xdut on its own bitlines"
    expect {[regexp -line {^xtwin bl_twin blb_twin wl vdd GND q_twin qb_twin vdd GND bitcell_svt$} $text]} "xtwin on its own bitlines"
}

case "both write-trip states flip and agree within 5 mV at tt, 27 C, 1.4 V" {
    set figures [base_trip]
    foreach name {trip_a_mv trip_b_mv} {
        expect {[dict get $figures $name] > 250} "$name above the 250 mV limit"
    }
    expect_near [dict get $figures trip_a_mv] [dict get $figures trip_b_mv] 5 "state A against state B"
    expect {[dict get $figures trip_mv] == min([dict get $figures trip_a_mv], [dict get $figures trip_b_mv])} "trip_mv the lower"
}

case "MAX1 at L = 0.5 um lowers the reported trip, from the BL side" {
    set base [dict get [base_trip] trip_mv]
    set figures [write_trip_run max1_long [edited write_trip max1_long {*}[access_length MAX1 0.5]] tt 27 1.4]
    expect {[dict get $figures trip_mv] < $base - 20} "trip below $base - 20 mV"
    expect {[dict get $figures trip_a_mv] < [dict get $figures trip_b_mv]} "state A the lower"
}

case "MAX2 at L = 0.5 um lowers the reported trip, from the BLB side" {
    set base [dict get [base_trip] trip_mv]
    set figures [write_trip_run max2_long [edited write_trip max2_long {*}[access_length MAX2 0.5]] tt 27 1.4]
    expect {[dict get $figures trip_mv] < $base - 20} "trip below $base - 20 mV"
    expect {[dict get $figures trip_b_mv] < [dict get $figures trip_a_mv]} "state B the lower"
}

case "MAX1 at L = 4 um never flips and prints 0" {
    set figures [write_trip_run max1_very_long [edited write_trip max1_very_long {*}[access_length MAX1 4]] tt 27 1.4]
    expect {[dict get $figures trip_a_mv] == 0} "trip_a_mv 0"
    expect {[dict get $figures trip_mv] == 0} "trip_mv 0"
    expect {[dict get $figures trip_b_mv] > 250} "state B still flips"
}

# With WL at VDD the low node sits at the read-disturb level, which must stay
# under 0.2 VDD for the split check to pass. A narrow pull-down can lift it above.
case "the cell at its own sizes passes the 0.8 VDD split check in the write trip at ff, 125 C, 1.4 V" {
    set figures [write_trip_run own_sizes [file join [build own] write_trip.spice] ff 125 1.4]
    expect {[dict get $figures trip_a_mv] > 0 && [dict get $figures trip_b_mv] > 0} "both states held and flipped"
}

case "without nodesets the write trip does not pass (tt, -40 C, 1.4 V)" {
    set figures [write_trip_run no_nodeset [edited write_trip no_nodeset {^\.nodeset .*$} {}] tt -40 1.4]
    expect {[dict get $figures trip_mv] < 250} "trip below the 250 mV limit"
    expect {[dict get $figures trip_a_mv] == -1 && [dict get $figures trip_b_mv] == -1} "-1 mV from the split check for both states"
}

case "without nodesets read_current fails its 0.8 VDD check (tt, -40 C, 1.4 V)" {
    set netlist [edited read_current no_nodeset {^\.nodeset .*$} {}]
    set figures [printed read_current [simulate $netlist read_no_nodeset tt -40 1.4]]
    expect {[dict get $figures iread_ua] == 0} "iread_ua 0"
    expect {[dict get $figures iread_svt_ua] == 0} "iread_svt_ua 0"
    expect {[dict get $figures gain_pct] == -100} "gain_pct -100"
}

# Drain current of an nfet by the model of tests/cases/device_constants.tcl, in A
proc drain_current {constants squares vgs vds vsb} {
    foreach name {vt body dibl m pc ec pv} {
        set $name [dict get $constants $name]
    }
    set drive [expr {$vgs - $vt - $body * $vsb + $dibl * ($vds - 0.05)}]
    set e [expr {$m * log(1.0 + exp($drive / $m))}]
    set saturated [expr {$pc * $squares * $e * $e / (1.0 + $e / $ec)}]
    set vdsat [expr {$pv * $e * $ec / ($e + $ec)}]
    if {$vds >= $vdsat} {
        return $saturated
    }
    set x [expr {$vds / $vdsat}]
    return [expr {$saturated * (2.0 - $x) * $x}]
}

# The write trip is the bitline level at which the negative lobe of the N-curve
# closes. Lowering BL changes only the current of MAX1, so the cell flips where
# MAX1, gate at VDD and drain at the place of the write-trip current, carries that
# current more than it does with BL at VDD. The place of the least current moves
# as BL falls, but the least value moves only to second order with it.
case "the write trip matches the N-curve's write-trip current through MAX1 within 20 mV (tt, 27 C, 1.4 V)" {
    set vdd 1.4
    set trip [expr {[dict get [base_trip] trip_mv] / 1000.0}]
    set folder [simulate [file join [build] ncurve.spice] ncurve_start tt 27 $vdd]
    set curve [figures::ncurve $folder]
    set place [dict get $curve wtc_at]
    set current [dict get $curve wtc]
    puts "  ncurve_start: $curve"
    expect {[dict get $curve c] > $vdd - 0.01 && [dict get $curve c] < $vdd + 0.01} "C at VDD"
    expect {$current > 0} "a write-trip current above 0"

    source [file join $harness::root tests cases device_constants.tcl]
    set access $constants(nfet_01v8_lvt,0.42,0.15,tt,27)
    set squares [expr {0.42 / 0.15}]
    set back [drain_current $access $squares [expr {$vdd - $place}] [expr {$vdd - $place}] $place]
    set low 0.0
    set high $place
    for {set step 0} {$step < 50} {incr step} {
        set level [expr {($low + $high) / 2.0}]
        set extra [expr {[drain_current $access $squares [expr {$vdd - $level}] [expr {$place - $level}] $level] + $back}]
        if {$extra > $current} {
            set low $level
        } else {
            set high $level
        }
    }
    puts [format "  write trip %.1f mV, from the N-curve %.1f mV" [expr {1000 * $trip}] [expr {1000 * $level}]]
    expect_near $trip $level 0.020 "write trip against the N-curve"
}

# A read draws BL current through MAX1, saturated with its source on Q, into MPD1,
# linear with its gate at VDD. Q settles where the two currents are equal.
proc hand_read {model corner temp vdd} {
    source [file join $harness::root tests cases device_constants.tcl]
    set access $constants($model,0.42,0.15,$corner,$temp)
    set pulldown $constants(nfet_01v8,0.84,0.15,$corner,$temp)
    set low 0.0
    set high [expr {$vdd / 2.0}]
    for {set step 0} {$step < 50} {incr step} {
        set q [expr {($low + $high) / 2.0}]
        set through [drain_current $access [expr {0.42 / 0.15}] [expr {$vdd - $q}] [expr {$vdd - $q}] $q]
        if {$through > [drain_current $pulldown [expr {0.84 / 0.15}] $vdd $q 0.0]} {
            set low $q
        } else {
            set high $q
        }
    }
    return $through
}

case "read currents at ss, 125 C, 1.4 V match the hand figure within 15 %" {
    set figures [printed read_current [simulate [file join [build] read_current.spice] read_start ss 125 1.4]]
    foreach {name model} {iread_ua nfet_01v8_lvt iread_svt_ua nfet_01v8} {
        set hand [expr {1e6 * [hand_read $model ss 125 1.4]}]
        puts [format "  %s %.2f uA, hand figure %.2f uA" $name [dict get $figures $name] $hand]
        expect_near [dict get $figures $name] $hand [expr {0.15 * $hand}] "$name against the hand figure"
    }
    expect_near [dict get $figures iread_ua] 61 3 "iread_ua against the review's 61 uA"
    expect_near [dict get $figures gain_pct] 25 3 "gain_pct against the review's 25 %"
}

file delete -force $scratch
harness::report
