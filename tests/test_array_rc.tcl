# Tests of arrays/array_rc.tcl: the resistor network, the picks, the bar, the hand geometry and bad inputs
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root arrays array_rc.tcl]

set cases [file join $harness::root tests cases array_rc]
set scratch [file join $harness::root build tests array_rc]
file delete -force $scratch
file mkdir $scratch
set tech [array_rc::read_tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]

proc netlist {name} {
    global cases
    return [array_rc::read_netlist [file join $cases $name.spice]]
}

proc far_resistance {name} {
    set netlist [netlist $name]
    set word [array_rc::pieces $netlist WL0]
    set gates [lmap device [array_rc::devices_on $netlist $word g] {lindex $device 1 1}]
    return [array_rc::greatest [array_rc::resistance [dict get $netlist resistors] WL0 $gates $word]]
}

# Resistor network

case "a series chain adds up" {
    lassign [far_resistance chain] node ohms
    expect {$node eq "WL0__c"} "the far gate on WL0__c, got $node"
    expect_near $ohms 600.0 1e-6 "chain"
}

case "Magic's triangle and an unbalanced bridge give their known answers" {
    set netlist [netlist mesh]
    set triangle [array_rc::resistance [dict get $netlist resistors] WL0 {WL0__a WL0__b}]
    expect_near [dict get $triangle WL0__a] [expr {508.027 * (508.027 + 507.553) / (2 * 508.027 + 507.553)}] 1e-6 "triangle"
    expect_near [dict get $triangle WL0__b] [dict get $triangle WL0__a] 1e-9 "the other corner"
    set bridge [array_rc::resistance [dict get $netlist resistors] WL1 {WL1__t}]
    expect_near [dict get $bridge WL1__t] 1400.0 1e-6 "bridge"
}

case "the farthest gate is found when it comes first in the file" {
    lassign [far_resistance far_first] node ohms
    expect {$node eq "WL0__far"} "WL0__far, got $node"
    expect_near $ohms 1500.0 1e-6 "far gate"
}

case_error "a gate piece with no resistor to the port fails" {WL0__far is not connected} {
    far_resistance disconnected
}

case_error "a port that no resistor reaches fails" {no resistor reaches} {
    array_rc::resistance {{a b 10}} WL0 {a}
}

# Picks and the bar

case "the greatest is picked in either order" {
    expect {[array_rc::greatest {a 1.0 b 2.0}] eq {b 2.0}}
    expect {[array_rc::greatest {b 2.0 a 1.0}] eq {b 2.0}}
    expect {[array_rc::greatest {a 3.0 b 2.0 c 1.0}] eq {a 3.0}}
}

case_error "a pick from nothing fails" {nothing to pick} {
    array_rc::greatest {}
}

case "0.66 and 1.34 of the hand figure pass" {
    expect {[array_rc::judge test 100.0 66.0 ohm extracted] == 1}
    expect {[array_rc::judge test 100.0 134.0 ohm extracted] == 1}
}

case "0.64 and 1.36 of the hand figure fail" {
    expect {[array_rc::judge test 100.0 64.0 ohm extracted] == 0}
    expect {[array_rc::judge test 100.0 136.0 ohm extracted] == 0}
}

case_error "a zero figure fails instead of passing" {must both be positive} {
    array_rc::judge test 100.0 0.0 fF extracted
}

# Capacitance on a net's pieces

case "capacitors on WL0 are summed once, with the part to VSS apart" {
    set netlist [netlist capacitance]
    lassign [array_rc::net_capacitance $netlist [array_rc::pieces $netlist WL0]] total grounded
    expect_near [expr {$total * 1e15}] 3.0 1e-9 "total"
    expect_near [expr {$grounded * 1e15}] 1.0 1e-9 "to VSS"
}

# Bad netlists

case_error "a missing netlist fails" {cannot read} {
    array_rc::read_netlist [file join $cases missing.spice]
}

case_error "an empty netlist fails" {is empty} {
    netlist empty
}

case_error "a value that is not a number fails" {garbled value} {
    netlist garbled_value
}

case_error "a line cut short fails" {garbled line} {
    netlist garbled_fields
}

case_error "a device parameter without a value fails" {garbled parameter} {
    netlist garbled_parameter
}

case_error "the tool fails when its netlist is missing" {missing input} {
    lassign [run_in_root tclsh arrays/array_rc.tcl -build [file join $scratch nothing]] code output
    expect {$code != 0} "a non-zero exit"
    error $output
}

case_error "the tool fails on a netlist without WL0 pieces" {no WL0 pieces} {
    set build [file join $scratch no_word_line]
    file mkdir [file join $build extracted] [file join $build mag]
    file copy -force [file join $cases no_word_line.spice] [file join $build extracted array_16x16.spice]
    write_text [file join $build mag array_16x16.mag] "magic\ntech sky130A\nmagscale 1 2\n"
    lassign [run_in_root tclsh arrays/array_rc.tcl -build $build] code output
    expect {$code != 0} "a non-zero exit"
    error $output
}

case_error "the built 8x8 with its word-line resistors doubled fails the resistance figure" {wl_resistance_ratio = 2.000 FAIL} {
    global scratch
    set build [file join $scratch doubled]
    file mkdir [file join $build extracted]
    file link -symbolic [file join $build mag] [file join $harness::root build mag]
    set lines {}
    foreach line [split [read_text [file join $harness::root build extracted array_8x8.spice]] \n] {
        if {[regexp {^(R\S+\s+WL0(?:__\S+)?\s+WL0(?:__\S+)?\s+)(\S+)$} $line -> head ohms]} {
            set line "$head[expr {2 * $ohms}]"
        }
        lappend lines $line
    }
    write_text [file join $build extracted array_8x8.spice] [join $lines \n]
    lassign [run_in_root tclsh arrays/array_rc.tcl -array array_8x8 -build $build] code output
    expect {$code == 1} "exit 1, got $code"
    expect {[regexp -line {^array_rc: FAIL, 1 of 4 figures} $output]} "one figure off the bar in: $output"
    error $output
}

# Hand geometry on a raster, in 5 nm units: a 10 um line of poly 0.15 um wide

proc poly_line {extra} {
    set grid_rects [concat {{poly 0 0 2000 30}} $extra]
    array_rc::raster grid $grid_rects {-10 -10 2010 400}
    array_rc::flood grid poly {0 0 2000 30}
    return [array get grid]
}

case "a lone poly line has its area, edge and squares" {
    global tech
    array set grid [poly_line {}]
    set terms [array_rc::plane_terms grid $tech poly 0.005]
    expect_near [dict get $terms area] [expr {106.13 * 10 * 0.15}] 1e-6 "area"
    expect_near [dict get $terms edge] [expr {55.27 * (2 * 10 + 2 * 0.15)}] 1e-6 "edge"
    expect {[dict get $terms sidewall] == 0} "no sidewall"
    expect_near [array_rc::poly_squares grid 0 2000] [expr {2000 / 30.0}] 1e-9 "squares"
}

case "a second line 0.5 um away couples by the sidewall rule" {
    global tech
    array set grid [poly_line {{poly 0 130 2000 160}}]
    set terms [array_rc::plane_terms grid $tech poly 0.005]
    expect_near [dict get $terms sidewall] [expr {16.0 * 10 / 0.5}] 1e-6 "sidewall"
}

case "a gate counts as wire, or not with -gates 0, and carries no area" {
    global tech
    array set grid [poly_line {{nmoslvt 900 0 1000 30}}]
    expect_near [array_rc::poly_squares grid 0 2000 1] [expr {2000 / 30.0}] 1e-9 "with the gate"
    expect_near [array_rc::poly_squares grid 0 2000 0] [expr {1900 / 30.0}] 1e-9 "without it"
    set terms [array_rc::plane_terms grid $tech poly 0.005]
    expect_near [dict get $terms area] [expr {106.13 * 9.5 * 0.15}] 1e-6 "area without the gate"
}

case_error "a word line with a gap fails" {broken} {
    array_rc::raster grid {{poly 0 0 900 30} {poly 1000 0 2000 30}} {-10 -10 2010 400}
    array_rc::flood grid poly {-10 -10 2010 400}
    array_rc::poly_squares grid 0 2000
}

case_error "an unknown layer fails" {not handled} {
    array_rc::raster grid {{poly 0 0 900 30} {metal9 0 0 10 10}} {-10 -10 2010 400}
}

case_error "a garbled rect in a layout fails" {garbled rect} {
    global scratch
    array_rc::read_mag [write_text [file join $scratch garbled.mag] "magic\ntech sky130A\nmagscale 1 2\n<< poly >>\nrect 0 0 ten 30\n"]
}

# Tech file and models

case_error "a tech file without an extract section fails" {no .* values} {
    global scratch
    array_rc::read_tech [write_text [file join $scratch plain.tech] "tech\n  sky130A\nend\ncifoutput\nstyle gdsii\n scalefactor 10 nanometers\nend\n"]
}

case_error "an unknown model parameter fails" {unknown parameter nowhere} {
    array_rc::evaluate {2e-10/nowhere} {corner_factor 1}
}

case "gate and junction capacitance follow the hand formulas" {
    set fet {toxe 4e-9 epsrox 3.9 cgso 2e-10 cgdo 2e-10 cf 0 dlc 0 dwc 0 cjs 1e-3 cjsws 1e-10 cjswgs 2e-10 permod 1}
    lassign [array_rc::gate_capacitance $fet 1.0 1.0] channel overlap cox
    expect_near $cox [expr {3.9 * 8.8541878128e-12 / 4e-9}] 1e-12 "Cox"
    expect_near [expr {$channel * 1e15}] [expr {$cox * 1e3}] 1e-9 "channel"
    expect_near [expr {$overlap * 1e15}] 0.4 1e-9 "overlap"
    expect_near [expr {[array_rc::junction_capacitance $fet 1.0 1.0 4.0] * 1e15}] 1.5 1e-9 "junction"
}

harness::report
