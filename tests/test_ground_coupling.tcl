# Simulation netlist of the 16x16: small couplings grounded at both ends (arrays/ground_coupling.tcl)

source [file join [file dirname [info script]] harness.tcl]

set cases [file join $harness::root tests cases ground_coupling]
set scratch [file join /tmp test_ground_coupling_[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs the script as make does and returns {exit output}
proc reduce {input {options {}}} {
    global scratch
    set output [file join $scratch [file rootname [file tail $input]]_out.spice]
    file delete -force $output
    return [run_in_root tclsh arrays/ground_coupling.tcl -in $input -out $output {*}$options]
}

# Elements of a written netlist: dict of name -> {a b value}, and the device lines
proc elements {path} {
    set found [dict create]
    set devices {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            R* - C* { dict set found [lindex $words 0] [lrange $words 1 3] }
            X* { lappend devices $line }
        }
    }
    return [list $found $devices]
}

proc to_farads {text} {
    return [expr {[string match *f $text] ? [string range $text 0 end-1] * 1e-15 : double($text)}]
}

# Total capacitance of each node, from every capacitor that touches it
proc node_totals {path} {
    lassign [elements $path] found
    set totals [dict create]
    dict for {name element} $found {
        if {![string match C* $name]} {
            continue
        }
        lassign $element a b value
        foreach node [list $a $b] {
            dict set totals $node [expr {([dict exists $totals $node] ? [dict get $totals $node] : 0.0) + [to_farads $value]}]
        }
    }
    return $totals
}

# Pairs of nets joined by some element, as "A B" with A before B
proc joined_nets {path} {
    lassign [elements $path] found
    set pairs {}
    dict for {name element} $found {
        lassign $element a b
        set nets [lsort [list [lindex [split [string map {__ \x01} $a] \x01] 0] [lindex [split [string map {__ \x01} $b] \x01] 0]]]
        if {[lindex $nets 0] ne [lindex $nets 1]} {
            lappend pairs [join $nets]
        }
    }
    return [lsort -unique $pairs]
}

set small [file join $cases small.spice]
set small_out [file join $scratch small_out.spice]

case "the small netlist is written" {
    lassign [reduce $small] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[string match "*3 devices, 6 resistors, 5 capacitors kept, 2 grounded as 3 capacitors to VSS*" $output]} "the summary line, got '$output'"
}

case "a resistor chain keeps its series value" {
    lassign [elements $small_out] found
    set series 0.0
    foreach name {Rw0 Rw1 Rw2} {
        set series [expr {$series + [lindex [dict get $found $name] 2]}]
    }
    expect_near $series 600.0 1e-9 "WL0 chain"
    expect {[dict get $found Rw1] eq {WL0__label2xn1 WL0__label2xt1 200}} "Rw1 as read, got '[dict get $found Rw1]'"
}

case "devices and their terminal nodes stay" {
    lassign [elements $small_out] found devices
    expect {[llength $devices] == 3} "three devices"
    expect {[string match "X0 BL0__label1xt1 WL0__label2xt1 cell_q__a VSS__label3xt1 *" [lindex $devices 0]]} "X0 unchanged, got '[lindex $devices 0]'"
}

case "a coupling just under the threshold is grounded, one at it is kept" {
    lassign [elements $small_out] found
    expect {![dict exists $found Cw1]} "Cw1 (9.99e-17 F) grounded"
    expect {[dict exists $found Cw2]} "Cw2 (1e-16 F) kept"
}

case "couplings that touch a bitline or a supply stay" {
    lassign [elements $small_out] found
    foreach name {Cw3 Cw4 Cw5 Cw6} {
        expect {[dict exists $found $name]} "$name kept"
    }
    expect_near [to_farads [lindex [dict get $found Cw6] 2]] 1.5e-15 1e-24 "Cw6 read with its suffix"
}

case "grounding joins no two nets" {
    set before [joined_nets $small]
    set after [joined_nets $small_out]
    foreach pair $after {
        expect {$pair in $before || "VSS" in $pair} "no new join but to the ground net, got '$pair'"
    }
    expect {"WL0 cell_q" ni $after} "cell_q and WL0 no longer coupled"
    expect {"cell_q cell_qb" ni $after} "cell_q and cell_qb no longer coupled"
}

case "every node keeps its total capacitance" {
    set before [node_totals $small]
    set after [node_totals $small_out]
    dict for {node farads} $before {
        if {$node eq "VSS"} {
            continue
        }
        expect_near [dict get $after $node] $farads 1e-24 "total of $node"
    }
    expect_near [dict get $after cell_q__a] 1.319e-16 1e-24 "cell_q__a"
}

case "the 16x16 keeps every node's capacitance" {
    set magic [file join $harness::root build extracted array_16x16.spice]
    set ours [file join $scratch array_16x16.spice]
    lassign [run_in_root tclsh arrays/ground_coupling.tcl -in $magic -out $ours] code output
    expect {$code == 0} "exit 0, got $code: $output"
    set before [node_totals $magic]
    set after [node_totals $ours]
    expect {[dict size $before] == [dict size $after]} "the same nodes"
    dict for {node farads} $before {
        if {$node ne "VSS"} {
            expect_near [dict get $after $node] $farads [expr {1e-5 * $farads + 1e-24}] "total of $node"
        }
    }
    lassign [elements $magic] magic_elements magic_devices
    lassign [elements $ours] our_elements our_devices
    expect {$magic_devices eq $our_devices} "the devices as extracted"
}

foreach {name file pattern} {
    "a missing netlist fails" missing.spice {cannot read}
    "an empty netlist fails" empty.spice {holds no .subckt}
    "a netlist without .ends fails" no_ends.spice {has no .ends}
    "a garbled value fails" garbled_value.spice {capacitor line}
    "an unknown element fails" unknown_element.spice {cannot read 'L0}
    "a resistor without a value fails" short_resistor.spice {resistor line}
    "a netlist without devices fails" no_device.spice {holds no device}
    "a subcircuit without the ground port fails" no_ground.spice {ground net VSS is not a port}
} {
    case $name [list apply {{file pattern} {
        global cases scratch
        lassign [reduce [file join $cases $file]] code output
        expect {$code == 1} "exit 1, got $code: $output"
        expect {[regexp -- $pattern $output]} "a message matching '$pattern', got '$output'"
        expect {![file exists [file join $scratch [file rootname $file]_out.spice]]} "no netlist written"
    }} $file $pattern]
}

case "a threshold that is not a capacitance fails" {
    lassign [reduce $small {-below 0.1x}] code output
    expect {$code == 1 && [string match "*-below takes a capacitance*" $output]} "refused, got $code: $output"
}

file delete -force $scratch
harness::report
