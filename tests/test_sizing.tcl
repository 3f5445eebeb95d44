# Tests of cells/bitcell_dvt/sizing.tcl and its device constants
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells bitcell_dvt sizing.tcl]
source [file join $harness::root cells bitcell_dvt device_constants.tcl]

set cases [file join $harness::root tests cases sizing]
set constants_file [file join $harness::root tests cases device_constants.tcl]
set params_file [file join $harness::root cells bitcell_dvt params.tcl]
set limits_file [file join $harness::root signoff bitcell.limits.toml]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_sizing_[pid]]
file delete -force $scratch
file mkdir $scratch


# A copy of the constants file with one edit, for the refusal cases
proc damaged {name from to} {
    global constants_file scratch
    set text [read_text $constants_file]
    if {[string first $from $text] < 0} {
        error "the constants file has no '$from' to damage"
    }
    return [write_text [file join $scratch $name] [string map [list $from $to] $text]]
}

proc cell_sizes {pd_w {ax_l 0.15}} {
    return [dict create pd_model nfet_01v8 pu_model pfet_01v8 ax_model nfet_01v8_lvt \
        pd_w $pd_w pd_l 0.15 pu_w 0.42 pu_l 0.15 ax_w 0.42 ax_l $ax_l]
}

# Two ideal inverters as a butterfly, switching at a and b (V), sampled every millivolt
proc step_curve {threshold vdd} {
    set curve {}
    for {set i 0} {$i <= 1000} {incr i} {
        set x [expr {$vdd * $i / 1000.0}]
        lappend curve $x [expr {$x < $threshold ? $vdd : ($x > $threshold + 0.001 ? 0.0 : $vdd * ($threshold + 0.001 - $x) / 0.001)}]
    }
    return $curve
}

sizing::load_constants $constants_file

# area
case "a 0.84 um pull-down gives about 7.2 um2 drawn" {
    expect_near [sizing::check_area 0.84 8] 7.2 0.05 "area at 0.84 um"
}

case "the rule stack alone at 0.84 um is about 5.2 um2" {
    expect_near [sizing::area_rules 0.84] 5.15 0.05 "rule-stack area at 0.84 um"
}

case_error "a 1.26 um pull-down breaks the 8 um2 limit" {over the 8 um2 limit} {
    sizing::check_area 1.26 8
}

case "1.170 um, the widest pull-down inside 8 um2, passes" {
    expect {[sizing::check_area 1.17 8] <= 8}
    expect {[sizing::widest 8] == 1.17} "the widest pull-down inside 8 um2 is 1.17 um, got [sizing::widest 8]"
}

case_error "1.175 um, one grid step wider, fails the area" {over the 8 um2 limit} {
    sizing::check_area 1.175 8
}

case "the widest pull-down follows the limit" {
    expect {[sizing::widest 7.2] == 0.84} "0.84 um at 7.2 um2, got [sizing::widest 7.2]"
}

# sizes
case "widths on the grid at or above 0.42 um are taken" {
    expect {[sizing::check_width 0.42] == 0.42}
    expect {[sizing::check_width 0.505] == 0.505}
    expect {[sizing::check_length 0.675] == 0.675}
}

case_error "an off-grid width is refused" {off the 0.005 um grid} {
    sizing::check_width 0.423
}

case_error "a width just below 0.42 um is refused" {below 0.42 um} {
    sizing::check_width 0.415
}

case_error "a 0.36 um width, which the models lack, is refused" {below 0.42 um} {
    sizing::check_width 0.36
}

case_error "a width that is not a number is refused" {not a number} {
    sizing::check_width 0.4x
}

case_error "a length below 0.15 um is refused" {below 0.15 um} {
    sizing::check_length 0.145
}

case_error "the area refuses an off-grid pull-down" {off the 0.005 um grid} {
    sizing::check_area 0.8401 8
}

# picking the worst and the least
case "the worst point is the lower value, either order" {
    expect {[lindex [sizing::worst {{a 0.20} {b 0.10}}] 0] eq "b"}
    expect {[lindex [sizing::worst {{b 0.10} {a 0.20}}] 0] eq "b"}
    expect {[lindex [sizing::worst {{a -0.05} {b 0.10} {c 0.30}}] 0] eq "a"}
}

case_error "a worst pick over a figure that is not a number fails" {not a number} {
    sizing::worst {{a 0.2} {b nan?}}
}

case_error "a worst pick over nothing fails" {no figures} {
    sizing::worst {}
}

proc at_least {threshold value} {
    expr {$value >= $threshold}
}

case "the least passing candidate, either order" {
    expect {[sizing::least {0.45 0.5 0.55 0.6} {at_least 0.55}] == 0.55}
    expect {[sizing::least {0.6 0.55 0.5 0.45} {at_least 0.55}] == 0.55}
    expect {[sizing::least {0.6 0.42} {at_least 0.5}] == 0.6}
}

case "no passing candidate gives an empty answer" {
    expect {[sizing::least {0.45 0.5} {at_least 0.7}] eq ""}
}

case "duplicate candidates count once" {
    expect {[sizing::least {0.5 0.55 0.5 0.55} {at_least 0.52}] == 0.55}
}

# noise margin measure
case "ideal inverters switching at mid-supply give half the supply" {
    set curve [step_curve 0.7 1.4]
    lassign [sizing::lobes $curve $curve] left right
    expect_near $left 0.7 0.005 "left lobe"
    expect_near $right 0.7 0.005 "right lobe"
}

case "unequal lobes are told apart, either order" {
    lassign [sizing::lobes [step_curve 0.6 1.0] [step_curve 0.5 1.0]] left right
    expect_near $left 0.5 0.005 "left lobe, A at 0.6 V"
    expect_near $right 0.4 0.005 "right lobe, A at 0.6 V"
    lassign [sizing::lobes [step_curve 0.5 1.0] [step_curve 0.6 1.0]] left right
    expect_near $left 0.4 0.005 "left lobe, A at 0.5 V"
    expect_near $right 0.5 0.005 "right lobe, A at 0.5 V"
}

case "a closed lobe reads zero or less" {
    set flat {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend flat [expr {$i / 100.0}] 0.3
    }
    set snm [tcl::mathfunc::min {*}[sizing::lobes [step_curve 0.5 1.0] $flat]]
    expect {$snm <= 0.0} "a closed lobe, got $snm"
}

# device constants
case "the constants cover every corner and temperature of the limits" {
    set limits [sizing::read_limits $limits_file]
    foreach point [lindex [sizing::spec_points $limits read_snm] 2] {
        lassign $point corner vdd celsius
        foreach model {nfet_01v8 nfet_01v8_lvt pfet_01v8} {
            sizing::device $model 0.42 0.15 $corner $celsius
        }
    }
}

case "a width between two measured ones is interpolated" {
    set low [dict get [sizing::device nfet_01v8 0.42 0.15 tt 27] pc]
    set high [dict get [sizing::device nfet_01v8 0.5 0.15 tt 27] pc]
    set middle [dict get [sizing::device nfet_01v8 0.46 0.15 tt 27] pc]
    expect_near $middle [expr {($low + $high) / 2}] [expr {abs($high - $low) * 0.01 + 1e-12}] "pc at 0.46 um"
}

case_error "a pull-down wider than the measured ones is refused" {outside the measured sizes} {
    sizing::device nfet_01v8 1.3 0.15 tt 27
}

case_error "an access longer than the measured ones is refused" {outside the measured sizes} {
    sizing::device nfet_01v8_lvt 0.42 1.2 tt 27
}

case "the Pelgrom sigma of the floor pull-down is the kit's 55 mV" {
    expect_near [sizing::sigma_vt nfet_01v8 0.42 0.15] 0.0554 0.0005 "sigma of nfet_01v8 0.42/0.15"
}

case_error "a missing constants file fails" {cannot read} {
    sizing::load_constants [file join $cases no_such_constants.tcl]
}

case_error "a garbled constants file fails" {constants_garbled.tcl} {
    sizing::load_constants [file join $cases constants_garbled.tcl]
}

case_error "a constants row without pc fails" {no number for pc} {
    sizing::load_constants [damaged no_pc.tcl " pc " " pcx "]
}

case_error "a constants row that is missing fails" {no constants\(pfet_01v8,0.42,0.15,fs,-40\)} {
    sizing::load_constants [damaged missing_row.tcl "set constants(pfet_01v8,0.42,0.15,fs,-40)" "set dropped"]
}

case_error "a value that is not a number fails" {no number for body} {
    sizing::load_constants [damaged bad_value.tcl " body 0." " body x0."]
}

case_error "a mismatch term that is not an expression fails" {sigma_vt} {
    sizing::load_constants [damaged bad_sigma.tcl {5.856e-03} {[exec true]}]
}

sizing::load_constants $constants_file

# measuring the constants
proc sweep_of {from to step function} {
    set sweep {}
    set current {}
    for {set i 0} {$from + $i * $step <= $to + 1e-9} {incr i} {
        set v [expr {$from + $i * $step}]
        lappend sweep $v
        lappend current [$function $v]
    }
    return [list $sweep $current]
}

# square law from 0.5 V up to 1 V, then a falling slope
proc bent {v} {
    if {$v < 0.5} {
        return 0.0
    }
    if {$v < 1.0} {
        return [expr {($v - 0.5) ** 2}]
    }
    return [expr {0.25 + ($v - 1.0) - 0.5 * ($v - 1.0) ** 2}]
}

proc rising {v} {
    expr {$v ** 3}
}

proc decades {v} {
    expr {1e-9 * 10 ** (($v - 0.3) / 0.1)}
}

case "the gm-peak threshold of a square law bent at 1 V is 0.75 V less half the drain bias" {
    lassign [sweep_of 0 1.95 0.005 bent] sweep current
    expect_near [constants::vt_max_gm $sweep $current 0.05] 0.725 0.003 "threshold"
}

case_error "a curve whose gm peaks at the sweep's end has no threshold" {no transconductance peak} {
    lassign [sweep_of 0 1.95 0.005 rising] sweep current
    constants::vt_max_gm $sweep $current 0.05
}

case "the constant-current threshold of a decade per 100 mV falls at the level" {
    lassign [sweep_of 0 1.0 0.005 decades] sweep current
    expect_near [constants::vt_constant_current $sweep $current 1e-7] 0.5 0.001 "threshold at 100 nA"
}

case_error "a current that never reaches the level fails" {never reaches} {
    lassign [sweep_of 0 0.4 0.005 decades] sweep current
    constants::vt_constant_current $sweep $current 1e-7
}

# Currents of the model itself, fitted back
proc model_current {pc ec pv vt dibl squares vgs vds} {
    set drive [expr {$vgs - $vt + $dibl * ($vds - 0.05)}]
    set saturated [expr {$pc * $squares * $drive ** 2 / (1.0 + $drive / $ec)}]
    set vdsat [expr {$pv * $drive * $ec / ($drive + $ec)}]
    if {$vds >= $vdsat} {
        return $saturated
    }
    return [expr {$saturated * (2.0 - $vds / $vdsat) * $vds / $vdsat}]
}

case "the fit recovers pc, ec and pv from currents of its own model" {
    set sweep {}
    set current {}
    for {set i 0} {$i <= 195} {incr i} {
        set v [expr {$i * 0.01}]
        lappend sweep $v
        lappend current [expr {$v > 0.7 ? [model_current 1.5e-4 0.5 2.2 0.7 0.05 2.8 $v $v] : 0.0}]
    }
    set ohmic [model_current 1.5e-4 0.5 2.2 0.7 0.05 2.8 1.8 0.1]
    lassign [constants::fit 2.8 0.7 0.05 $sweep $current $ohmic] pc ec pv low
    expect_near $pc 1.5e-4 1.5e-7 "pc"
    expect_near $ec 0.5 0.001 "ec"
    expect_near $pv 2.2 0.005 "pv"
    expect {$low == 1.0} "the lower fit point at 1.0 V, got $low"
}

case_error "currents that grow faster than the square law fail the fit" {do not fit} {
    set sweep {}
    set current {}
    for {set i 0} {$i <= 195} {incr i} {
        set v [expr {$i * 0.01}]
        lappend sweep $v
        lappend current [expr {$v > 0.7 ? 1e-4 * ($v - 0.7) ** 3 : 0.0}]
    }
    constants::fit 2.8 0.7 0.0 $sweep $current 1e-6
}

case "the knee puts the threshold current at vtcc" {
    set m [constants::knee 0.74 0.70 1.58e-4 0.53]
    set e [expr {$m * log(1.0 + exp(-0.04 / $m))}]
    expect_near [expr {1.58e-4 * $e * $e / (1.0 + $e / 0.53)}] 1e-7 1e-9 "current at vtcc"
}

case "the kit's mismatch term gives 55 mV for nfet_01v8 at 0.42/0.15 um" {
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    set expression [constants::sigma_expression nfet_01v8 [file join $combined models_fet.spice] [file join $combined models_global.spice]]
    set w 0.42
    set l 0.15
    expect_near [expr $expression] 0.0554 0.0005 "sigma"
}

case_error "a model the kit lacks has no mismatch term" {no subcircuit} {
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    constants::sigma_expression nfet_01v8_none [file join $combined models_fet.spice] [file join $combined models_global.spice]
}

case_error "a ragged ngspice table fails" {ragged row} {
    constants::read_table [file join $cases table_ragged.txt]
}

case_error "an ngspice table with text for a number fails" {not a number} {
    constants::read_table [file join $cases table_text.txt]
}

case_error "a missing ngspice table fails" {ngspice wrote no} {
    constants::read_table [file join $cases no_such_table.txt]
}

case "a fresh tt measurement repeats the committed constants" {
    set fresh [file join $scratch fresh.tcl]
    lassign [run_in_root tclsh cells/bitcell_dvt/device_constants.tcl -o $fresh -corners tt] code output
    expect {$code == 0} "exit 0, got $code: $output"
    set committed [read_text $constants_file]
    set rows 0
    foreach line [split [read_text $fresh] \n] {
        if {[string match {set constants(*,tt,*)*} $line] || [string match {set constants(*,sigma_vt)*} $line]} {
            expect {[string first $line $committed] >= 0} "'$line' in the committed file"
            incr rows
        }
    }
    expect {$rows == 28 * 3 + 3} "84 tt rows and 3 mismatch terms, got $rows"
}

case "the measurement stops on an unknown option" {
    lassign [run_in_root tclsh cells/bitcell_dvt/device_constants.tcl -x 1] code output
    expect {$code == 1 && [regexp {unknown option -x} $output]} "exit 1 naming -x, got $code: $output"
}

case "the measurement stops without PDK_ROOT" {
    lassign [run_in_root env -u PDK_ROOT tclsh cells/bitcell_dvt/device_constants.tcl -o [file join $scratch none.tcl]] code output
    expect {$code == 1 && [regexp {PDK_ROOT is not set} $output]} "exit 1 naming PDK_ROOT, got $code: $output"
    expect {![file exists [file join $scratch none.tcl]]} "no file written"
}

case "the measurement stops on a kit without models" {
    lassign [run_in_root env PDK_ROOT=$scratch tclsh cells/bitcell_dvt/device_constants.tcl -o [file join $scratch none.tcl]] code output
    expect {$code == 1 && [regexp {cannot read} $output]} "exit 1 naming the models, got $code: $output"
}

case "sizing.tcl stops on a missing constants file" {
    lassign [run_in_root tclsh cells/bitcell_dvt/sizing.tcl --constants [file join $cases no_such_constants.tcl]] code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {[regexp {cannot read} $output]} "a message naming the file: $output"
}

# limits and the parameter file
proc at_lists {limits} {
    set supplies {}
    set temps {}
    foreach row [dict get $limits spec] {
        if {[dict exists $row at vdd]} {
            lappend supplies {*}[dict get $row at vdd]
        }
        if {[dict exists $row at temp]} {
            lappend temps {*}[dict get $row at temp]
        }
    }
    return [list [lsort -real -unique $supplies] [lsort -real -unique $temps]]
}

case "params.tcl lists the supplies and temperatures of the limits" {
    lassign [at_lists [sizing::read_limits $limits_file]] supplies temps
    array set param [sizing::read_array $params_file param]
    expect {[llength $supplies] > 0 && [llength $temps] > 0} "at lists in the limits"
    expect {[lsort -real $param(vdd)] eq $supplies} "vdd $param(vdd) against $supplies"
    expect {[lsort -real $param(temp)] eq $temps} "temp $param(temp) against $temps"
}

case "the read rows hold at 60 points and the write rows at 10" {
    set limits [sizing::read_limits $limits_file]
    expect {[llength [lindex [sizing::spec_points $limits read_snm] 2]] == 60}
    expect {[llength [lindex [sizing::spec_points $limits write_trip] 2]] == 10}
    expect {[lindex [sizing::spec_points $limits read_snm_mc_mean] 2] eq {{tt 1.4 27}}}
    expect {[sizing::spec_bound $limits area max] == 8}
}

case_error "a missing limits file fails" {cannot read} {
    sizing::read_limits [file join $cases no_such_limits.toml]
}

case_error "a garbled inline table fails" {cannot read} {
    sizing::read_limits [file join $cases limits_garbled.toml]
}

case_error "a line without a key fails" {cannot read 'this line has no key'} {
    sizing::read_limits [file join $cases limits_stray_line.toml]
}

case_error "a limits file without rows fails" {no corner or no spec} {
    sizing::read_limits [file join $cases limits_no_spec.toml]
}

# hand equations against ngspice
set spice_folder [file join $scratch read_disturb]
file mkdir $spice_folder
write_text [file join $spice_folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
write_text [file join $spice_folder deck.sp] [string map [list @MODELS@ $models] [read_text [file join $harness::root tests cases read_disturb.sp]]]
set here [pwd]
cd $spice_folder
set spice_code [catch {exec ngspice -b deck.sp 2>@1} spice_log]
cd $here

# The hand value must land within 30 % of ngspice, which a factor of 2 either way would miss
proc disturb_matches {pd_w node} {
    global spice_code spice_log
    expect {$spice_code == 0} "ngspice ran: $spice_log"
    expect {[regexp -line "^$node = (\\S+)" $spice_log -> simulated]} "$node in the ngspice log"
    set predicted [sizing::read_disturb [cell_sizes $pd_w] tt 1.8 27]
    expect_near $predicted $simulated [expr {0.3 * $simulated}] "hand read disturb at $pd_w um"
    foreach wrong [list [expr {2.0 * $predicted}] [expr {0.5 * $predicted}]] {
        expect {abs($wrong - $simulated) > 0.3 * $simulated} "a tolerance that would pass $wrong V"
    }
}

case "read disturb at a 0.84 um pull-down, tt, 27 C, 1.8 V, matches ngspice" {
    disturb_matches 0.84 q_wide
}

case "read disturb at a 0.42 um pull-down, tt, 27 C, 1.8 V, matches ngspice" {
    disturb_matches 0.42 q_floor
}

case "the write trip falls as the access grows longer" {
    set short [sizing::write_trip [cell_sizes 0.5] fs 1.4 125]
    set long [sizing::write_trip [cell_sizes 0.5 0.6] fs 1.4 125]
    expect {$long < $short - 0.1} "trip $short V at 0.15 um, $long V at 0.6 um"
}

# the limits at the chosen sizes
set limits [sizing::read_limits $limits_file]
set read_points [lindex [sizing::spec_points $limits read_snm] 2]
set read_limit [expr {[sizing::spec_bound $limits read_snm min] / 1000.0}]
set write_limit [expr {[sizing::spec_bound $limits write_trip min] / 1000.0}]

case "a 0.500 um pull-down meets the read SNM with its margin, 0.495 um does not" {
    expect {[sizing::meets_read [cell_sizes 0.42] $read_points $read_limit {tt 1.4 27} 0.5]} "0.500 um meets"
    expect {![sizing::meets_read [cell_sizes 0.42] $read_points $read_limit {tt 1.4 27} 0.495]} "0.495 um misses"
}

case "a 0.650 um pull-down keeps the benches' state split with its margin, 0.645 um does not" {
    expect {[sizing::meets_split [cell_sizes 0.42] $read_points 0.65]} "0.650 um keeps the split"
    expect {![sizing::meets_split [cell_sizes 0.42] $read_points 0.645]} "0.645 um misses the split"
}

case "the least split is the lower of two points, in both orders" {
    set one [list [list {tt 1.4 27} 0.3] [list {ff 1.4 125} 0.2]]
    set two [lreverse $one]
    expect {[sizing::worst $one] eq [sizing::worst $two]} "same worst in both orders"
    expect {[lindex [sizing::worst $one] 1] == 0.2} "0.2 is the least"
}

case "the state split with the word line high matches ngspice at ff, 125 C, 1.4 V within 0.02 VDD" {
    # ngspice operating points of the six-device cell (WL, BL and BLB at VDD, Q = 0 by nodeset), run once outside the tests
    foreach {pd_w simulated} {0.5 0.7908 0.65 0.8332} {
        set predicted [expr {1.0 - [sizing::read_disturb [cell_sizes $pd_w] ff 1.4 125] / 1.4}]
        expect_near $predicted $simulated 0.02 "hand split at $pd_w um"
    }
}

case "the sizes pass both the read SNM and the split only from 0.650 um" {
    set sizes [cell_sizes 0.42]
    expect {[sizing::least [sizing::grid_range 0.42 1.17] [list sizing::meets_all $sizes $read_points $read_limit {tt 1.4 27}]] == 0.65} "least 0.650 um"
}

case "a 0.675 um access fails the write trip with its margin at fs, 125 C, 0.670 um does not" {
    expect {[sizing::fails_write [cell_sizes 0.5] {fs 1.4 125} $write_limit 0.675]} "0.675 um fails"
    expect {![sizing::fails_write [cell_sizes 0.5] {fs 1.4 125} $write_limit 0.67]} "0.670 um holds"
}

# writing the parameter file
case "write_params changes the six size lines and nothing else" {
    set copy [file join $scratch params.tcl]
    file copy -force $params_file $copy
    set sizes [dict create pd_w 0.5 pd_l 0.15 pu_w 0.42 pu_l 0.15 ax_w 0.42 ax_l 0.15]
    sizing::write_params $copy $sizes
    set before [split [read_text $params_file] \n]
    set after [split [read_text $copy] \n]
    expect {[llength $before] == [llength $after]} "the same number of lines"
    foreach old $before new $after {
        if {[regexp {^set param\((pd|pu|ax)_(w|l)\) } $old -> device side]} {
            expect {$new eq "set param(${device}_$side) [dict get $sizes ${device}_$side]"} "'$new'"
        } else {
            expect {$old eq $new} "'$old' kept, got '$new'"
        }
    }
}

case_error "write_params refuses an off-grid width" {off the 0.005 um grid} {
    set copy [file join $scratch params_grid.tcl]
    file copy -force $params_file $copy
    sizing::write_params $copy [dict create pd_w 0.502 pd_l 0.15 pu_w 0.42 pu_l 0.15 ax_w 0.42 ax_l 0.15]
}

case_error "write_params fails when a size line is missing" {0 lines setting param\(ax_l\)} {
    set copy [write_text [file join $scratch params_short.tcl] [regsub -line {^set param\(ax_l\).*$} [read_text $params_file] ""]]
    sizing::write_params $copy [dict create pd_w 0.5 pd_l 0.15 pu_w 0.42 pu_l 0.15 ax_w 0.42 ax_l 0.15]
}

case "sizing.tcl --write fills a copy of the parameter file and leaves the real one alone" {
    set copy [file join $scratch params_cli.tcl]
    file copy -force $params_file $copy
    set original [read_text $params_file]
    lassign [run_in_root tclsh cells/bitcell_dvt/sizing.tcl --params $copy --write] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^cell ratio ([0-9.]+), pull-up ratio ([0-9.]+)$} $output -> cr pr]} "the ratios in: $output"
    expect {$cr >= 1.0 && $cr <= 2.0} "a cell ratio between 1 and 2, got $cr"
    expect {[regexp -line {^read SNM \(mV\), worst +(\d+) +(\d+) } $output -> snm needed] && $snm >= $needed} "read SNM at its need: $output"
    array set param [sizing::read_array $copy param]
    expect {abs($param(pd_w) - 0.42 * $cr) < 0.003} "pd_w $param(pd_w) for a cell ratio of $cr"
    expect {[read_text $params_file] eq $original} "the real params.tcl unchanged"
}

file delete -force $scratch
harness::report
