# Leakage and drv benches on the schematic netlist, the drv post script and the no-nodeset fault

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells bitcell_dvt drv.tcl]

set cases [file join $harness::root tests cases drv]
set scratch [file join /tmp test_benches_leak_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Netlists

# Bench and cell netlists at the start sizes, made by the Makefile rules in a
# build folder of our own
proc build {} {
    global scratch built
    if {![info exists built]} {
        set folder [file join $scratch build]
        set params [file join $scratch params.tcl]
        file copy -force [file join $harness::root cells bitcell_dvt params.tcl] $params
        set handle [open $params a]
        set start [open [file join $harness::root tests cases snm start_sizes.tcl]]
        puts $handle [read $start]
        close $start
        close $handle
        set targets {}
        foreach name {benches/leakage benches/drv benches/butterfly schematic/bitcell_dvt} {
            lappend targets $folder/$name.spice
        }
        set built [list [catch {
            lassign [run_in_root make -s BUILD=$folder BITCELL_PARAMS=$params {*}$targets] code output
            if {$code != 0} {
                error "make failed: $output"
            }
        } message] $message $folder]
    }
    lassign $built failed message folder
    if {$failed} {
        error $message
    }
    return $folder
}

# Copy of a netlist with one device widened to width um
proc widened {name device width} {
    global scratch
    set text [read_text [file join [build] benches $name.spice]]
    set pattern "(\nX$device \[^\n\]* W=)\[0-9.\]+ "
    if {![regsub $pattern $text "\\1$width " text]} {
        error "X$device has no W= in the $name netlist"
    }
    set path [file join $scratch ${name}_[string tolower $device]_$width.spice]
    write_text $path $text
    return $path
}

# Simulation

# Runs lines at a corner in a folder of its own with one thread; returns the folder
proc simulate {label lines corner temp vdd} {
    global scratch env
    set folder [file join $scratch $label]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    set deck "* $label at $corner, $temp C, $vdd V\n"
    append deck ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner\n"
    append deck ".temp $temp\n"
    append deck [join $lines \n]\n
    append deck ".param vdd=$vdd\n.end\n"
    write_text [file join $folder deck.sp] $deck
    if {[catch {exec sh -c "cd '$folder' && ngspice -b deck.sp >run.log 2>&1"} message]} {
        error "ngspice failed: $message"
    }
    set log [read_text [file join $folder run.log]]
    if {[regexp -line {^\s*(Error|error:|Fatal).*} $log line]} {
        error "ngspice: $line"
    }
    return $folder
}

# The lines 'name = number' of a run log, each name once
proc figures {folder} {
    set found {}
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc leakage {label netlist} {
    global leakage_runs
    if {[info exists leakage_runs($label)]} {
        return $leakage_runs($label)
    }
    set folder [simulate $label [list ".include $netlist"] ff 125 1.95]
    set result [figures $folder]
    foreach name {ileak_q1_na ileak_q0_na ileak_na} {
        expect {[dict exists $result $name]} "$name in the output of $label"
        expect {[string is double -strict [dict get $result $name]]} "$name a number"
    }
    puts "  $label: $result"
    set leakage_runs($label) $result
    return $result
}

# Leakage bench

case "leakage at ff, 1.95 V, 125 C prints both states, the worse and about 16 nA" {
    set result [leakage start [file join [build] benches leakage.spice]]
    dict with result {}
    expect {$ileak_na == max($ileak_q1_na, $ileak_q0_na)} "the worse state in ileak_na"
    expect_near $ileak_na 16 2 "ileak_na against the review's figure"
}

# The off pull-up carries most of the leakage, so a wider one moves it most
case "leakage picks the Q = 0 state when it leaks more" {
    set result [leakage wide_mpu1 [widened leakage MPU1 0.84]]
    dict with result {}
    expect {$ileak_q0_na > 1.2 * $ileak_q1_na} "Q = 0 leaking clearly more"
    expect {$ileak_na == $ileak_q0_na} "ileak_na from the Q = 0 state"
}

case "leakage picks the Q = 1 state when it leaks more" {
    set result [leakage wide_mpu2 [widened leakage MPU2 0.84]]
    dict with result {}
    expect {$ileak_q1_na > 1.2 * $ileak_q0_na} "Q = 1 leaking clearly more"
    expect {$ileak_na == $ileak_q1_na} "ileak_na from the Q = 1 state"
}

# Copy of the leakage netlist whose cell is two dividers that hold Q at 0.9 VDD and
# QB at 0.9 VDD less split, in either stored state
proc divider_cell {split} {
    global scratch
    set text [read_text [file join [build] benches leakage.spice]]
    set low [expr {0.9 - $split}]
    set stand_in [join [list \
        ".subckt bitcell_dvt BL BLB WL VDD VSS Q QB VPB VNB" \
        "rq_top VDD Q 10k" "rq_bottom Q VSS 90k" \
        "rqb_top VDD QB [expr {100.0 * (1 - $low)}]k" "rqb_bottom QB VSS [expr {100.0 * $low}]k" \
        ".ends"] \n]
    if {![regsub {\n\.subckt bitcell_dvt .*?\n\.ends} $text "\n$stand_in" text]} {
        error "no bitcell_dvt subcircuit in the leakage netlist"
    }
    set path [file join $scratch leakage_split_$split.spice]
    write_text $path $text
    return $path
}

case "Q and QB 0.79 VDD apart give the failing 1e9 nA" {
    set result [leakage split_079 [divider_cell 0.79]]
    foreach name {ileak_q1_na ileak_q0_na ileak_na} {
        expect {[dict get $result $name] == 1e9} "$name = 1e9"
    }
}

case "Q 0.81 VDD above QB gives the divider current with Q = 1 asked, and 1e9 nA with Q = 0 asked" {
    set result [leakage split_081 [divider_cell 0.81]]
    # two 100 kohm dividers across 1.95 V; the stand-in holds Q high whatever is asked
    expect_near [dict get $result ileak_q1_na] 39000 1 ileak_q1_na
    expect {[dict get $result ileak_q0_na] == 1e9} "ileak_q0_na = 1e9, the state held the wrong way round"
    expect {[dict get $result ileak_na] == 1e9} "ileak_na = 1e9"
}

# With Q = 1 stored, MPD1, MPU2 and MAX2 are off with VDD across them, and MAX1
# and MPU1 have no voltage across them. Each off device gets its own supply here,
# in the instance line of the schematic netlist.
case "leakage at ff, 1.95 V, 125 C is the sum of the off devices within 2 %" {
    set text [string map {"\n+" " "} [read_text [file join [build] schematic bitcell_dvt.spice]]]
    set lines {}
    foreach {device nodes} {MPD1 {supply_pd 0 0 0} MPU2 {0 supply_pu supply_pu supply_pu} MAX2 {supply_ax 0 0 0}} {
        if {![regexp -line "^X$device \\S+ \\S+ \\S+ \\S+ (sky130_fd_pr__\\S+ .*)\$" $text -> rest]} {
            error "X$device is not in the cell netlist"
        }
        set supply [lindex [lsearch -inline -glob $nodes supply_*] 0]
        lappend lines "v$supply $supply 0 \{vdd\}" "X$device $nodes $rest"
    }
    lappend lines ".control" "op"
    foreach part {pd pu ax} {
        lappend lines "let ${part}_na = -1e9 * i(vsupply_$part)" "print ${part}_na"
    }
    lappend lines ".endc"
    set folder [simulate devices $lines ff 125 1.95]
    set log [read_text [file join $folder run.log]]
    set sum 0.0
    foreach part {pd pu ax} {
        if {![regexp -line "^${part}_na = (\\S+)\$" $log -> current]} {
            error "no current of the $part device in $folder/run.log"
        }
        puts "  off $part device: $current nA"
        set sum [expr {$sum + $current}]
    }
    set cell [dict get [leakage start [file join [build] benches leakage.spice]] ileak_q1_na]
    puts "  off devices: $sum nA, cell: $cell nA"
    expect_near $cell $sum [expr {0.02 * $sum}] "ileak_q1_na against the off devices"
}

# Fault patch

case "leakage without its nodesets fails its check" {
    build
    set copy [file join $scratch no_nodesets]
    file mkdir [file join $copy benches] [file join $copy cells]
    file copy [file join $harness::root Makefile] $copy
    foreach bench {leakage write_trip read_current} {
        file copy [file join $harness::root benches $bench.sch] [file join $copy benches]
    }
    file copy [file join $harness::root cells bitcell_dvt] [file join $copy cells]
    file copy -force [file join $scratch params.tcl] [file join $copy cells bitcell_dvt params.tcl]
    set patch [file join $harness::root tests faults no_nodesets.patch]
    if {[catch {exec sh -c "cd '$copy' && patch -p1 --forward < '$patch'" 2>@1} message]} {
        error "patch failed: $message"
    }
    if {[catch {exec sh -c "cd '$copy' && make -s BUILD=build build/benches/leakage.spice" 2>@1} message]} {
        error "make failed in the copy: $message"
    }
    set netlist [file join $copy build benches leakage.spice]
    expect {![regexp -line {^\.nodeset} [read_text $netlist]]} "no .nodeset in the patched netlist"
    expect {[regexp -line {^\.nodeset} [read_text [file join [build] benches leakage.spice]]]} "a .nodeset in the clean netlist"
    set result [leakage no_nodesets $netlist]
    expect {[dict get $result ileak_na] > 200} "ileak_na above 200 nA"
    set log [read_text [file join $scratch no_nodesets run.log]]
    expect {[regexp {Q and QB are \S+ V apart} $log]} "the separation message"
}

# DRV post script on written curves

# Curve file of a piecewise-linear inverter of gain -gain through (threshold, vdd/2),
# held between low and vdd, in the form of wrdata with wr_singlescale and wr_vecnames
proc write_inverter {path vdd gain threshold {low 0.0} {forced q} {read qb}} {
    set handle [open $path w]
    puts $handle " v-sweep v($forced) v($read) v(vdd)"
    set step [expr {$vdd / 200.0}]
    for {set index -1} {$index <= 201} {incr index} {
        set x [expr {$index * $step}]
        set y [expr {min(max($vdd / 2.0 - $gain * ($x - $threshold), $low), $vdd)}]
        puts $handle [format " %.8e %.8e %.8e %.8e" $x $x $y $vdd]
    }
    close $handle
}

# Writes a run folder with one step for each {millivolts gain} pair
proc write_steps {name steps} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach {millivolts gain} $steps {
        set vdd [expr {$millivolts / 1000.0}]
        write_inverter [file join $folder drv_${millivolts}_fq.txt] $vdd $gain [expr {$vdd / 2}] 0.0 q qb
        write_inverter [file join $folder drv_${millivolts}_fqb.txt] $vdd $gain [expr {$vdd / 2}] 0.0 qb q
    }
    return $folder
}

proc post {folder} {
    return [run_in_root tclsh cells/bitcell_dvt/drv.tcl $folder]
}

proc post_fails {folder pattern} {
    lassign [post $folder] code output
    expect {$code != 0} "a non-zero exit, got $code: $output"
    expect {![regexp {drv_mv =} $output]} "no figure, got '$output'"
    expect {[regexp -- $pattern $output]} "'$pattern' in '$output'"
}

case "drv is the step above the first closed one" {
    set folder [write_steps walk {300 4 290 2 280 1.05 270 0.95 260 2}]
    lassign [post $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^drv_mv = 280$} $output]} "drv_mv = 280, got '$output'"
}

case "a step just closed ends the walk, one just open does not" {
    set open [drv::butterfly [write_steps just_open {300 1.001}] 300]
    set closed [drv::butterfly [write_steps just_closed {300 0.999}] 300]
    expect {[dict get $open snm] > 0} "gain 1.001 open, got [dict get $open snm]"
    expect {[dict get $closed snm] <= 0} "gain 0.999 closed, got [dict get $closed snm]"
    lassign [drv::walk [write_steps edge {300 4 290 0.999 280 4}]] status millivolts
    expect {$status eq "retained" && $millivolts == 300} "retained at 300 mV, got $status at $millivolts mV"
}

case "a lobe closed on the Q = 0 side alone closes the step" {
    set folder [write_steps q0_closed {300 4 290 4}]
    write_inverter [file join $folder drv_290_fq.txt] 0.29 4 0.0725 0.0 q qb
    write_inverter [file join $folder drv_290_fqb.txt] 0.29 4 0.145 0.08 qb q
    set lobes [drv::butterfly $folder 290]
    expect {[dict get $lobes q0] <= 0 && [dict get $lobes q1] > 0} "only the Q = 0 lobe closed, got $lobes"
    expect {[lindex [drv::walk $folder] 1] == 300} "drv at 300 mV"
}

case "a lobe closed on the Q = 1 side alone closes the step" {
    set folder [write_steps q1_closed {300 4 290 4}]
    write_inverter [file join $folder drv_290_fq.txt] 0.29 4 0.145 0.08 q qb
    write_inverter [file join $folder drv_290_fqb.txt] 0.29 4 0.0725 0.0 qb q
    set lobes [drv::butterfly $folder 290]
    expect {[dict get $lobes q1] <= 0 && [dict get $lobes q0] > 0} "only the Q = 1 lobe closed, got $lobes"
    expect {[lindex [drv::walk $folder] 1] == 300} "drv at 300 mV"
}

case "no closed step prints the lowest step and says so" {
    lassign [post [write_steps all_open {30 4 20 4 10 4}]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^drv_mv = 10$} $output]} "drv_mv = 10, got '$output'"
    expect {[regexp {still open at the lowest step} $output]} "the note"
}

case "a closed top step prints a failing figure" {
    lassign [post [write_steps top_closed {1000 0.9 990 4}]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^drv_mv = 1e9$} $output]} "drv_mv = 1e9, got '$output'"
}

case "a garbled curve fails the post script" {
    set folder [write_steps garbled {300 4 290 4 280 0.5}]
    file copy -force [file join $cases garbled.txt] [file join $folder drv_290_fqb.txt]
    post_fails $folder {not a finite number}
}

case "a missing curve of a pair fails the post script" {
    set folder [write_steps half {300 4 290 4 280 0.5}]
    file delete [file join $folder drv_290_fqb.txt]
    post_fails $folder {drv_290_fqb.txt is missing}
}

case "a missing step fails the post script" {
    set folder [write_steps gap {300 4 290 4 280 0.5}]
    file delete [file join $folder drv_290_fq.txt] [file join $folder drv_290_fqb.txt]
    post_fails $folder {jump from 300 mV to 280 mV}
}

case "a folder with no curves fails the post script" {
    set folder [file join $scratch empty]
    file mkdir $folder
    post_fails $folder {no drv_MV_fq.txt}
}

case "a missing folder fails the post script" {
    post_fails [file join $scratch absent] {does not exist}
}

case "a curve swept at another supply than its name fails" {
    set folder [write_steps renamed {300 4 290 4}]
    file rename -force [file join $folder drv_290_fq.txt] [file join $folder drv_300_fq.txt]
    file rename -force [file join $folder drv_290_fqb.txt] [file join $folder drv_300_fqb.txt]
    post_fails $folder {swept at 290}
}

case "a stray file named like a curve fails" {
    set folder [write_steps stray {300 4 290 4}]
    write_text [file join $folder drv_29x_fq.txt] ""
    post_fails $folder {not named drv_MV}
}

# Interpolated crossing

case "the crossing is interpolated between the last open step and the first closed one" {
    expect_near [drv::crossing {{180 6.0} {170 2.0} {160 -2.0} {150 -5.0}}] 165.0 1e-9 "crossing"
    expect_near [drv::crossing {{170 0.2} {160 -4.2}}] [expr {170 - 10 * 0.2 / 4.4}] 1e-9 "crossing near the open step"
}

case "the crossing does not depend on the order of the steps" {
    set steps {{180 6.0} {170 1.0} {160 -3.0}}
    expect_near [drv::crossing $steps] 167.5 1e-9 "crossing, highest first"
    expect_near [drv::crossing [lreverse $steps]] 167.5 1e-9 "crossing, lowest first"
    expect_near [drv::crossing {{160 -3.0} {180 6.0} {170 1.0}}] 167.5 1e-9 "crossing, mixed"
}

case "a step at exactly zero is the crossing" {
    expect_near [drv::crossing {{170 2.0} {160 0.0}}] 160.0 1e-9 "crossing"
}

case "the walk prints the interpolated crossing between drv_mv and the step below" {
    set folder [write_steps walk_zero {300 4 290 2 280 1.05 270 0.95 260 2}]
    set open [expr {1000 * [dict get [drv::butterfly $folder 280] snm]}]
    set closed [expr {1000 * [dict get [drv::butterfly $folder 270] snm]}]
    lassign [post $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^drv_zero_mv = (\S+)$} $output -> zero]} "a drv_zero_mv line, got '$output'"
    expect_near $zero [expr {280 - 10 * $open / ($open - $closed)}] 0.01 "drv_zero_mv"
}

case_error "a crossing with no closed step fails" {still open at the lowest step \(160 mV\)} {
    drv::crossing {{170 2.0} {160 0.5}}
}

case_error "a crossing closed at the top step fails" {already closed at the top step \(170 mV\)} {
    drv::crossing {{170 -0.1} {160 -2.0}}
}

case_error "a crossing over a missing step fails" {jump from 170 mV to 150 mV} {
    drv::crossing {{170 2.0} {150 -2.0}}
}

case_error "a crossing over a repeated step fails" {jump from 170 mV to 170 mV} {
    drv::crossing {{170 2.0} {170 1.0} {160 -2.0}}
}

case_error "a garbled hold SNM fails the crossing" {not a finite number} {
    drv::crossing {{170 2.0x} {160 -2.0}}
}

case_error "a NaN hold SNM fails the crossing" {not a finite number} {
    drv::crossing {{170 2.0} {160 nan}}
}

case_error "a step without its hold SNM fails the crossing" {not a supply and a hold SNM} {
    drv::crossing {{170 2.0} {160}}
}

# DRV bench against the butterfly bench

# The two crossings in mV must lie within one supply step of each other
proc crossings_agree {drv_zero butterfly_zero} {
    foreach value [list $drv_zero $butterfly_zero] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
            error "crossing '$value' is not a finite number"
        }
    }
    set apart [expr {abs($drv_zero - $butterfly_zero)}]
    if {$apart > $drv::step} {
        error [format "the drv crossing %.2f mV and the butterfly crossing %.2f mV are %.2f mV apart, more than one %d mV step" \
            $drv_zero $butterfly_zero $apart $drv::step]
    }
    return $apart
}

case "crossings 9.9 mV apart agree, either order" {
    crossings_agree 170.0 160.1
    crossings_agree 160.1 170.0
}

case_error "crossings 10.1 mV apart fail with the drv crossing above" {10.10 mV apart} {
    crossings_agree 170.0 159.9
}

case_error "crossings 10.1 mV apart fail with the drv crossing below" {10.10 mV apart} {
    crossings_agree 159.9 170.0
}

case_error "a garbled crossing fails the comparison" {not a finite number} {
    crossings_agree 169.5 {}
}

proc hold_snm {label millivolts} {
    set vdd [expr {$millivolts / 1000.0}]
    set folder [simulate $label [list ".include [file join [build] benches butterfly.spice]"] tt 27 $vdd]
    set hold [dict get [snm::butterfly $folder] hold]
    puts "  butterfly at $millivolts mV: [dict get $hold q0] V and [dict get $hold q1] V"
    return [expr {1000.0 * [dict get $hold snm]}]
}

# Butterfly runs one step apart from drv_mv down, with up to two more steps above
# or below while no open step sits above a closed one; returns the crossing in mV.
# measure is called with a label and a supply in mV and gives the hold SNM in mV.
proc butterfly_crossing {millivolts {measure hold_snm}} {
    set steps {}
    foreach supply [list $millivolts [expr {$millivolts - $drv::step}]] {
        lappend steps [list $supply [{*}$measure butterfly_$supply $supply]]
    }
    for {set extra 0} {$extra < 2} {incr extra} {
        set steps [lsort -real -decreasing -index 0 $steps]
        if {[lindex $steps 0 1] <= 0} {
            set supply [expr {[lindex $steps 0 0] + $drv::step}]
        } elseif {[lindex $steps end 1] > 0} {
            set supply [expr {[lindex $steps end 0] - $drv::step}]
        } else {
            break
        }
        lappend steps [list $supply [{*}$measure butterfly_$supply $supply]]
    }
    return [drv::crossing $steps]
}

# Hold SNM in mV of a straight line through zero at the given supply
proc straight {zero label millivolts} {
    return [expr {0.4 * ($millivolts - $zero)}]
}

case "the butterfly steps reach a crossing up to two steps from the first pair" {
    foreach zero {163.0 175.0 185.0 145.0} {
        expect_near [butterfly_crossing 170 [list straight $zero]] $zero 1e-9 "crossing at $zero mV"
    }
}

case_error "a butterfly crossing three steps above drv_mv fails" {already closed at the top step \(190 mV\)} {
    butterfly_crossing 170 {straight 195.0}
}

case_error "a butterfly crossing three steps below the first pair fails" {still open at the lowest step \(140 mV\)} {
    butterfly_crossing 170 {straight 135.0}
}

case "the drv crossing at tt, 27 C agrees with the hold butterfly's within one step" {
    set folder [simulate drv [list ".include [file join [build] benches drv.spice]"] tt 27 1.8]
    lassign [post $folder] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^drv_mv = ([0-9]+)$} $output -> millivolts]} "a drv_mv line, got '$output'"
    expect {[regexp -line {^drv_snm_mv = (\S+)$} $output -> snm]} "a drv_snm_mv line, got '$output'"
    expect {[regexp -line {^drv_zero_mv = (\S+)$} $output -> drv_zero]} "a drv_zero_mv line, got '$output'"
    puts "  drv_mv = $millivolts, drv_snm_mv = $snm, drv_zero_mv = $drv_zero"
    set butterfly_zero [butterfly_crossing $millivolts]
    puts [format "  butterfly crossing %.2f mV, %.2f mV from the drv crossing" $butterfly_zero [crossings_agree $drv_zero $butterfly_zero]]
}

file delete -force $scratch
harness::report
