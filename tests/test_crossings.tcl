# Corner-crossing study: the tables of tools/crossings.tcl and the wiring scaling of arrays/wiring_corner.tcl

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root arrays wiring_corner.tcl]
source [file join $harness::root arrays pattern_check.tcl]

set scratch [file join /tmp test_crossings_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A run folder: command.txt and spec/values.csv from {row where value unit} lines
proc make_run {name command lines} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    write_text [file join $folder command.txt] "$command\n"
    set text "row,where,value,unit,netlist\n"
    foreach line $lines {
        lassign $line row where value unit
        append text "$row,$where,$value,$unit,layout\n"
    }
    write_text [file join $folder spec values.csv] $text
    return $folder
}

# tools/crossings.tcl on the folders; returns {code text}, the text being the tables or the error
proc tables {args} {
    global scratch
    set out [file join $scratch tables.rst]
    file delete -force $out
    lassign [run_in_root tclsh tools/crossings.tcl -out $out {*}$args] code output
    if {$code} {
        return [list $code $output]
    }
    set handle [open $out]
    set text [read $handle]
    close $handle
    return [list 0 $text]
}

# The line of a block table for a row at a point, as a list of its cells
proc table_line {text row point} {
    foreach line [split $text \n] {
        if {[string match "$row  *" $line] && [string first $point $line] >= 0} {
            return [regexp -all -inline {\S+(?: \S+)*} $line]
        }
    }
    error "no line of $row at $point in:\n$text"
}

proc refused {pattern args} {
    lassign [tables {*}$args] code output
    expect {$code != 0} "a non-zero exit, got $code"
    expect {[regexp -- $pattern $output]} "'$pattern' in '$output'"
}

set points {{-40.0 1.4} {125.0 1.4} {-40.0 1.95} {125.0 1.95}}
set grid "--at vdd=1.4,1.95 --at temp=-40,125"

# A bitcell run of read_current and leakage at one corner: read current and leakage at each point
proc bitcell_run {name corner currents leakages} {
    global points grid
    set lines {}
    foreach point $points current $currents leak $leakages {
        lassign $point temp vdd
        set where "$corner temp=$temp vdd=$vdd"
        lappend lines [list read_current $where $current uA] [list leakage $where $leak nA] \
            [list leakage_all_corners $where $leak nA]
    }
    return [make_run $name "signoff sim signoff/bitcell.toml read_current leakage --corner $corner $grid --samples 0" $lines]
}

set ss [bitcell_run bitcell_ss ss {60 52.7 150 116} {0.007 0.45 0.01 0.6}]
set ff [bitcell_run bitcell_ff ff {110 88 229 178} {0.007 10.2 0.012 15.6}]

case "a read current and leakage of two corners give their margins, with the sign-off points marked" {
    lassign [tables $ss $ff] code text
    expect {$code == 0} "exit 0: $text"
    set line [table_line $text read_current "ss, 125 °C, 1.4 V"]
    expect {[lindex $line 2] eq "52.7 uA" && [lindex $line 3] eq "+42.7 uA" && [lindex $line 4] eq "yes"} "ss 125 C 1.4 V: $line"
    set line [table_line $text read_current "ss, -40 °C, 1.4 V"]
    expect {[lindex $line 4] eq "no"} "ss -40 C is not a point of the read-current row: $line"
    set line [table_line $text leakage "ff, 125 °C, 1.95 V"]
    expect {[lindex $line 3] eq "+184.4 nA" && [lindex $line 4] eq "yes"} "ff 125 C 1.95 V: $line"
    set line [table_line $text leakage "ss, 125 °C, 1.95 V"]
    expect {[lindex $line 4] eq "no"} "ss is not a corner of the leakage row: $line"
    set line [table_line $text leakage_all_corners "ss, 125 °C, 1.95 V"]
    expect {[lindex $line 4] eq "yes"} "the own row runs at every corner: $line"
}

case "a read current just under its lower limit has a negative margin, just over it a positive one" {
    set low [bitcell_run low ss {60 9.9 150 116} {0.007 0.45 0.01 0.6}]
    lassign [tables $low] code text
    expect {$code == 0} "exit 0: $text"
    expect {[lindex [table_line $text read_current "ss, 125 °C, 1.4 V"] 3] eq "-0.1 uA"} "margin -0.1 uA"
    set high [bitcell_run high ss {60 10.1 150 116} {0.007 0.45 0.01 0.6}]
    lassign [tables $high] code text
    expect {[lindex [table_line $text read_current "ss, 125 °C, 1.4 V"] 3] eq "+0.1 uA"} "margin +0.1 uA"
}

case "a leakage just over its upper limit has a negative margin" {
    set over [bitcell_run over ff {110 88 229 178} {0.007 10.2 0.012 200.1}]
    lassign [tables $over] code text
    expect {$code == 0} "exit 0: $text"
    expect {[lindex [table_line $text leakage "ff, 125 °C, 1.95 V"] 3] eq "-0.1 nA"} "margin -0.1 nA"
}

case "the worst point of a row is the same with the runs given in either order" {
    set worst {}
    foreach order [list [list $ss $ff] [list $ff $ss]] {
        lassign [tables {*}$order] code text
        expect {$code == 0} "exit 0: $text"
        foreach line [split $text \n] {
            if {[string match "bitcell_dvt  leakage  *" $line]} {
                lappend worst [string trim $line]
            }
        }
    }
    expect {[llength $worst] == 2 && [lindex $worst 0] eq [lindex $worst 1]} "one worst line twice: $worst"
    expect {[string first "ff, 125 °C, 1.95 V" [lindex $worst 0]] >= 0} "the worst leakage is ff, 125 C, 1.95 V: $worst"
}

case "a mirror ratio just over its upper limit misses, judged against the primitives' rows" {
    global points grid
    set lines {}
    foreach point $points ratio {3.95 4.0 4.1 4.21} {
        lassign $point temp vdd
        lappend lines [list mirror_ratio "sf temp=$temp vdd=$vdd" $ratio ""] [list mirror_iout "sf temp=$temp vdd=$vdd" [expr {10 * $ratio}] uA]
    }
    set run [make_run mirror_sf "signoff sim signoff/crossings_primitives.toml mirror --corner sf $grid" $lines]
    lassign [tables $run] code text
    expect {$code == 0} "exit 0: $text"
    set line [table_line $text mirror_ratio "sf, 125 °C, 1.95 V"]
    expect {[lindex $line 3] eq "-0.01" && [lindex $line 4] eq "no"} "margin -0.01, not a sign-off point: $line"
    expect {[string first mirror_iout $text] < 0} "the stretch row is left out"
}

case "a run at a corner's own supply is no sign-off point of a row held at other supplies" {
    set run [make_run own_vdd "signoff sim signoff/bitcell.toml read_current leakage --corner ss --at temp=125" \
        [list [list read_current "ss temp=125.0" 50 uA] [list leakage "ss temp=125.0" 1 nA] [list leakage_all_corners "ss temp=125.0" 1 nA]]]
    lassign [tables $run] code text
    expect {$code == 0} "exit 0: $text"
    set line [table_line $text read_current "ss, 125 °C"]
    expect {[lindex $line 4] eq "no"} "ss at 1.8 V is not a point of the 1.4 V row: $line"
}

# Mismatch: a butterfly run at one point with its sample folders
proc mismatch_run {name values} {
    set count [llength $values]
    set where "sf temp=125.0 vdd=1.4"
    set folder [make_run $name "signoff sim signoff/bitcell.toml butterfly --samples $count --corner sf --at vdd=1.4 --at temp=125 --seed 0" \
        [list [list hold_snm $where 540 mV] [list read_snm $where 200 mV]]]
    set index 0
    foreach value $values {
        incr index
        write_text [file join $folder spec butterfly sf_temp_125.0_vdd_1.4_sample_$index post.log] \
            "hold_snm_mv = 530.000\nread_snm_mv = $value\n"
    }
    return $folder
}

case "mismatch samples give mean, sigma, mean less four sigma and the least sample, in either order" {
    foreach values {{150 120 180} {180 150 120}} {
        lassign [tables [mismatch_run mc $values]] code text
        expect {$code == 0} "exit 0: $text"
        set line [table_line $text read_snm "sf, 125 °C, 1.4 V"]
        # mean 150, sigma 30, four sigma 30
        expect {[lrange $line 2 7] eq {3 200 150.0 30.00 {30.0 (-)} 120.0}} "statistics of $values: $line"
        expect {[lindex $line 8] eq "-70 mV" && [lindex $line 9] eq "+20 mV"} "margins of $values: $line"
    }
}

case "a missing sample fails" {
    set folder [mismatch_run gap {150 120 180}]
    file delete -force [file join $folder spec butterfly sf_temp_125.0_vdd_1.4_sample_2]
    refused {sample 2} $folder
}

case "a sample that does not print its figure fails" {
    set folder [mismatch_run bare {150 120 180}]
    write_text [file join $folder spec butterfly sf_temp_125.0_vdd_1.4_sample_3 post.log] "hold_snm_mv = 530.000\n"
    refused {does not give read_snm_mv} $folder
}

# Pattern: bitlines of every read of the 8x8 vectors with one split for every bit
proc pattern_run {name split errors} {
    global grid
    set vectors [pattern_check::read_vectors [file join $harness::root benches pattern_8x8.vec]]
    set where "tt temp=-40.0 vdd=1.4"
    set lines {}
    foreach point {{-40.0 1.4} {125.0 1.4} {-40.0 1.95} {125.0 1.95}} {
        lassign $point temp vdd
        lappend lines [list pattern_8x8_errors "tt temp=$temp vdd=$vdd" [expr {$temp == -40.0 && $vdd == 1.4 ? $errors : 0}] ""] \
            [list pattern_8x8_cycles "tt temp=$temp vdd=$vdd" 8 ""]
    }
    set folder [make_run $name "signoff sim signoff/crossings_array.toml pattern_8x8 --corner tt $grid" $lines]
    foreach point {{-40.0 1.4} {125.0 1.4} {-40.0 1.95} {125.0 1.95}} {
        lassign $point temp vdd
        set text "pattern 8 8\n"
        set k 0
        foreach cycle [dict get $vectors lines] {
            if {[lindex $cycle 0] eq "read"} {
                set bits [lindex $cycle 2]
                for {set c 0} {$c < 8} {incr c} {
                    set low 0.5
                    set high [expr {$low + ($temp == -40.0 && $vdd == 1.4 ? $split : 0.5)}]
                    set bit [string index $bits $c]
                    append text "bitlines $k $c [expr {$bit ? $high : $low}] [expr {$bit ? $low : $high}]\n"
                }
            }
            incr k
        }
        write_text [file join $folder spec pattern_8x8 "tt_temp_${temp}_vdd_$vdd" bitlines.txt] $text
    }
    return $folder
}

case "a pattern run adds its least split against the 100 mV sense rule" {
    lassign [tables [pattern_run split 0.101 0]] code text
    expect {$code == 0} "exit 0: $text"
    set line [table_line $text pattern_8x8_least_split "tt, -40 °C, 1.4 V"]
    expect {[lindex $line 2] eq "101 mV" && [lindex $line 3] eq "+1 mV"} "101 mV, +1 mV: $line"
}

case "bitlines that give errors where values.csv gives none fail" {
    refused {gives 32 errors, values.csv 0} [pattern_run short 0.099 0]
}

case "a missing command file fails" {
    file delete [file join $ss command.txt]
    refused {command file} $ss
    set ::ss [bitcell_run bitcell_ss ss {60 52.7 150 116} {0.007 0.45 0.01 0.6}]
}

case "a command other than signoff sim fails" {
    set run [bitcell_run garbled ss {60 52.7 150 116} {0.007 0.45 0.01 0.6}]
    write_text [file join $run command.txt] "signoff run signoff/bitcell.toml\n"
    refused {does not start with} $run
}

case "a schematic run fails" {
    set run [bitcell_run schematic ss {60 52.7 150 116} {0.007 0.45 0.01 0.6}]
    write_text [file join $run command.txt] "signoff sim signoff/bitcell.toml read_current leakage --corner ss $grid --schematic\n"
    refused {extracted netlists} $run
}

case "a run with fewer points than its command asks for fails" {
    set run [bitcell_run few ss {60 52.7 150 116} {0.007 0.45 0.01 0.6}]
    write_text [file join $run command.txt] "signoff sim signoff/bitcell.toml read_current leakage --corner ss --at vdd=1.4,1.95,1.6 --at temp=-40,125\n"
    refused {where the command asks for 6} $run
}

case "a point at another corner than the command's fails" {
    set run [bitcell_run other ss {60 52.7 150 116} {0.007 0.45 0.01 0.6}]
    write_text [file join $run command.txt] "signoff sim signoff/bitcell.toml read_current leakage --corner ff $grid\n"
    refused {asks for the corner ff} $run
}

case "a garbled figure fails" {
    set run [bitcell_run nan ss {60 nan 150 116} {0.007 0.45 0.01 0.6}]
    refused {not a finite number} $run
}

case "a missing values.csv fails" {
    set run [bitcell_run novalues ss {60 52.7 150 116} {0.007 0.45 0.01 0.6}]
    file delete [file join $run spec values.csv]
    refused {cannot be read} $run
}

# Wiring scaling

set netlist ".subckt array A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A__1 100
C0 A__1 VSS 2e-15
C1 A B 1e-16
.ends
"

case "every R is multiplied by wire_r and every C by wire_c, with unequal factors" {
    lassign [wiring::scale $netlist 2.0 0.5] text resistors capacitors
    expect {$resistors == 1 && $capacitors == 2} "1 R and 2 C, got $resistors and $capacitors"
    expect {[string first "R0 A A__1 200\n" $text] >= 0} "R0 doubled: $text"
    expect {[string first "C0 A__1 VSS 1e-15\n" $text] >= 0 && [string first "C1 A B 5e-17\n" $text] >= 0} "C halved: $text"
    expect {[string first "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" $text] >= 0} "the device untouched"
}

case_error "an R with a unit suffix fails" {cannot be scaled} {
    wiring::scale [string map {"R0 A A__1 100" "R0 A A__1 100k"} $netlist] 2 2
}

case_error "an R with a fifth field fails" {cannot be scaled} {
    wiring::scale [string map {"R0 A A__1 100" "R0 A A__1 100 tc=1"} $netlist] 2 2
}

case_error "a C outside a subcircuit fails" {outside a subcircuit} {
    wiring::scale "$netlist\nC9 A VSS 1e-15\n" 2 2
}

case_error "a netlist without resistors fails" {0 resistors} {
    wiring::scale [string map {"R0 A A__1 100\n" ""} $netlist] 2 2
}

case_error "a missing wire_r fails" {SIGNOFF_WIRE_R is not set} {
    unset -nocomplain ::env(SIGNOFF_WIRE_R)
    wiring::factor SIGNOFF_WIRE_R
}

case_error "a wire_r of 0 fails" {not a factor} {
    set ::env(SIGNOFF_WIRE_R) 0
    wiring::factor SIGNOFF_WIRE_R
}

case_error "a garbled wire_c fails" {not a factor} {
    set ::env(SIGNOFF_WIRE_C) 1.2x
    wiring::factor SIGNOFF_WIRE_C
}

case "the bench body keeps the sources and control and drops its own cells" {
    set body [wiring::bench_body "* title\nxarray a b array\nv1 a 0 1\n.subckt array a b\nR1 a b 1\n.ends\n.control\ntran 1n 2n\n.endc\n.end\n"]
    expect {[string first ".subckt" $body] < 0 && [string first "R1" $body] < 0} "no subcircuit: $body"
    expect {[string first "v1 a 0 1" $body] >= 0 && [string first "tran 1n 2n" $body] >= 0} "sources and control kept: $body"
    expect {![regexp -line {^\.end$} $body]} "no .end: $body"
}

case_error "a bench that loads its own models fails" {loads its own} {
    wiring::bench_body "xarray a b array\n.lib /x/models.lib tt\n"
}

case_error "a bench that places the array twice fails" {2 times} {
    wiring::bench_body "xarray a b array\nxarray c d array\n"
}

case "the deck's own figure lines are kept and ngspice's measure lines left out" {
    set figures [wiring::deck_figures "t_far               =  2.397941e-09\nsense_margin_ps = 306.223\nwl_near_ps = 4.571\nnote = x\n"]
    expect {$figures eq {{sense_margin_ps = 306.223} {wl_near_ps = 4.571}}} "two figures, got $figures"
}

case_error "a deck log without a figure line fails" {no 'name = number'} {
    wiring::deck_figures "t_far               =  2.397941e-09\nDone\n"
}

case "at factors of 1 every R and C of the extracted 8x8 keeps its value" {
    set path [file join $harness::root build extracted array_8x8.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    lassign [wiring::scale $text 1 1] scaled resistors capacitors
    set before [regexp -all -inline -line {^[RC]\S* \S+ \S+ \S+$} $text]
    set after [regexp -all -inline -line {^[RC]\S* \S+ \S+ \S+$} $scaled]
    expect {[llength $before] == $resistors + $capacitors && [llength $after] == [llength $before]} \
        "[llength $before] elements, scaled $resistors + $capacitors"
    expect {$resistors > 1000} "the 8x8 holds its wiring resistors, got $resistors"
    foreach old $before new $after {
        set a [lindex $old 3]
        set b [lindex $new 3]
        if {[lrange $old 0 2] ne [lrange $new 0 2] || abs($a - $b) > 1e-6 * abs($a)} {
            error "'$old' became '$new'"
        }
    }
}

file delete -force $scratch
harness::report
