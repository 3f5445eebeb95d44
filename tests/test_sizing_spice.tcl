# Hand read SNM of the sizing script against the butterfly bench on the schematic netlist

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells bitcell_dvt sizing.tcl]
source [file join $harness::root tools snm.tcl]

set cases [file join $harness::root tests cases sizing]
set scratch [file join /tmp test_sizing_spice_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

sizing::load_constants [file join $harness::root tests cases device_constants.tcl]

# The hand worst case of the read SNM row
set point {sf 1.4 125}

# Comparison

proc finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e6}} small] && $small}
}

# Hand read SNM less the ngspice one, both in V; fails outside the spread that the
# sizing margins were set for
proc read_gap {hand spice} {
    foreach {name value} [list hand $hand ngspice $spice] {
        if {![finite $value]} {
            error "the $name read SNM '$value' is not a finite number"
        }
    }
    set gap [expr {$hand - $spice}]
    if {$gap < $sizing::read_error_low || $gap > $sizing::read_error_high} {
        error [format "the hand read SNM %.1f mV is %+.1f mV off ngspice's %.1f mV, outside %+.0f to %+.0f mV" \
            [expr {1000 * $hand}] [expr {1000 * $gap}] [expr {1000 * $spice}] \
            [expr {1000 * $sizing::read_error_low}] [expr {1000 * $sizing::read_error_high}]]
    }
    return $gap
}

case "the spread is 37 mV low to 18 mV high" {
    expect_near $sizing::read_error_low -0.037 1e-12 "low end"
    expect_near $sizing::read_error_high 0.018 1e-12 "high end"
}

case "a hand figure 36.9 mV below ngspice passes" {
    read_gap 0.1631 0.2000
}

case_error "a hand figure 37.1 mV below ngspice fails" {-37.1 mV off} {
    read_gap 0.1629 0.2000
}

case "a hand figure 17.9 mV above ngspice passes" {
    read_gap 0.2179 0.2000
}

case_error "a hand figure 18.1 mV above ngspice fails" {\+18.1 mV off} {
    read_gap 0.2181 0.2000
}

case "30 mV low passes and 30 mV high fails, because the spread is not symmetric" {
    expect_near [read_gap 0.170 0.200] -0.030 1e-12 "hand 30 mV low"
    expect {[catch {read_gap 0.200 0.170}]} "hand 30 mV high refused"
}

case_error "a hand figure that is not a number fails" {hand read SNM 'x0.18' is not a finite number} {
    read_gap x0.18 0.2
}

case_error "an ngspice figure of NaN fails" {ngspice read SNM 'nan' is not a finite number} {
    read_gap 0.18 nan
}

case_error "an empty ngspice figure fails" {ngspice read SNM '' is not a finite number} {
    read_gap 0.18 {}
}

# ngspice output

# Read SNM in V of a butterfly run folder. The log must hold no error and both read
# curves must be whole and swept at vdd.
proc spice_read_snm {folder vdd} {
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        error "no ngspice log in $folder"
    }
    if {[regexp -line {^\s*(Error|error:|Fatal).*} [read_text $log] line]} {
        error "ngspice: $line"
    }
    lassign [snm::read_pair [file join $folder read_fq.txt] [file join $folder read_fqb.txt]] forward backward supply
    if {abs($supply - $vdd) > 1e-6} {
        error "the read curves were swept at [format %g $supply] V, not $vdd V"
    }
    return [dict get [snm::rotated $forward $backward $supply] snm]
}

# Run folder of a butterfly from two ideal inverters of gain 4, which gives VDD/2 (1 - 1/4)
proc ideal_run {name vdd} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write_text [file join $folder run.log] "Note: Simulation executed from .control section\n"
    foreach {file forced read} {read_fq.txt q qb read_fqb.txt qb q} {
        set lines [list " v-sweep v($forced) v($read) v(vdd)"]
        for {set index -1} {$index <= 281} {incr index} {
            set x [expr {$vdd * $index / 280.0}]
            set y [expr {min(max($vdd / 2.0 - 4.0 * ($x - $vdd / 2.0), 0.0), $vdd)}]
            lappend lines [format " %.8e %.8e %.8e %.8e" $x $x $y $vdd]
        }
        write_text [file join $folder $file] [join $lines \n]\n
    }
    return $folder
}

case "an ideal butterfly run gives VDD/2 (1 - 1/4)" {
    expect_near [spice_read_snm [ideal_run ideal 1.4] 1.4] 0.525 0.0005 "read SNM"
}

case_error "a missing run folder fails" {no ngspice log} {
    spice_read_snm [file join $scratch absent] 1.4
}

case_error "a run without its log fails" {no ngspice log} {
    set folder [ideal_run no_log 1.4]
    file delete [file join $folder run.log]
    spice_read_snm $folder 1.4
}

case_error "a run whose log holds an error fails" {ngspice: Error: unknown subckt} {
    set folder [ideal_run log_error 1.4]
    file copy -force [file join $cases run_error.txt] [file join $folder run.log]
    spice_read_snm $folder 1.4
}

case_error "a run without its second read curve fails" {read_fqb.txt cannot be read} {
    set folder [ideal_run no_curve 1.4]
    file delete [file join $folder read_fqb.txt]
    spice_read_snm $folder 1.4
}

case_error "a read curve cut off in mid line fails" {does not hold four numbers} {
    set folder [ideal_run truncated 1.4]
    file copy -force [file join $cases read_fq_truncated.txt] [file join $folder read_fq.txt]
    spice_read_snm $folder 1.4
}

case_error "a run at another supply than the point fails" {swept at 1.8 V, not 1.4 V} {
    spice_read_snm [ideal_run other_supply 1.8] 1.4
}

# Hand against ngspice

# Sizes of the parameter file as the sizing script takes them
proc sizes_of {params} {
    array set param [sizing::read_array $params param]
    set sizes {}
    foreach name {pd pu ax} {
        foreach key [list ${name}_model ${name}_w ${name}_l] {
            dict set sizes $key $param($key)
        }
    }
    return $sizes
}

# The six devices of the schematic netlist must carry the sizes
proc netlist_has {netlist sizes} {
    set text [string map {"\n+" " "} [read_text $netlist]]
    foreach {device name} {MPD1 pd MPD2 pd MPU1 pu MPU2 pu MAX1 ax MAX2 ax} {
        set model [dict get $sizes ${name}_model]
        if {![regexp -line "^X$device \\S+ \\S+ \\S+ \\S+ sky130_fd_pr__$model L=(\\S+) W=(\\S+) " $text -> length width]} {
            error "X$device with model $model is not in $netlist"
        }
        if {abs($length - [dict get $sizes ${name}_l]) > 1e-9 || abs($width - [dict get $sizes ${name}_w]) > 1e-9} {
            error "X$device is W=$width L=$length, the parameters say W=[dict get $sizes ${name}_w] L=[dict get $sizes ${name}_l]"
        }
    }
}

# Cell and bench netlists from a frozen copy of the parameters, run at one point
proc butterfly_run {params corner vdd temp} {
    global scratch env
    set build [file join $scratch build]
    lassign [run_in_root make -s BUILD=$build BITCELL_PARAMS=$params \
        $build/schematic/bitcell_dvt.spice $build/benches/butterfly.spice] code output
    if {$code != 0} {
        error "make failed: $output"
    }
    netlist_has [file join $build schematic bitcell_dvt.spice] [sizes_of $params]
    set folder [file join $scratch run]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    write_text [file join $folder deck.sp] [join [list \
        "* butterfly at $corner, $temp C, $vdd V" \
        ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp $temp" \
        ".include [file join $build benches butterfly.spice]" \
        ".param vdd=$vdd" \
        ".end"] \n]\n
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1"} message]} {
        error "ngspice failed: $message"
    }
    return $folder
}

case "hand read SNM at sf, 1.4 V, 125 C lies 37 mV low to 18 mV high of the butterfly bench" {
    lassign $point corner vdd temp
    set params [file join $scratch params.tcl]
    file copy -force [file join $harness::root cells bitcell_dvt params.tcl] $params
    set hand [sizing::read_snm [sizes_of $params] $corner $vdd $temp]
    set spice [spice_read_snm [butterfly_run $params $corner $vdd $temp] $vdd]
    puts [format "  hand %.1f mV, ngspice %.1f mV" [expr {1000 * $hand}] [expr {1000 * $spice}]]
    read_gap $hand $spice
}

file delete -force $scratch
harness::report
