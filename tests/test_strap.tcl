# Strap: Magic's extraction against the schematic, standing in for signoff's LVS of a cell with no device
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests strap]
file mkdir $scratch

# Ports and device lines of the first .subckt in a SPICE file
proc subckt_of {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$} $text -> name ports]} {
        error "no .subckt line in $path"
    }
    set devices [regexp -all -line -inline {^[XxMmRrCcDdQq]\S*\s.*$} $text]
    return [list $name [lsort [string trim $ports]] $devices]
}

proc extract_strap {gds} {
    global scratch
    if {![file readable $gds]} {
        error "no layout at $gds"
    }
    set script [file join $scratch extract.tcl]
    set handle [open $script w]
    puts $handle "gds read $gds"
    puts $handle "load bitcell_strap"
    puts $handle "extract path $scratch"
    puts $handle "extract all"
    puts $handle "ext2spice lvs"
    puts $handle "ext2spice -o [file join $scratch bitcell_strap.spice]"
    close $handle
    file delete -force [file join $scratch bitcell_strap.spice]
    set here [pwd]
    cd $scratch
    set code [catch {exec env SCRIPT=$script magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] [file join $harness::root tools batch.tcl] < /dev/null 2>@1} output]
    cd $here
    if {$code} {
        error "magic failed: [string range $output end-300 end]"
    }
    return [subckt_of [file join $scratch bitcell_strap.spice]]
}

case "strap extraction matches its schematic: ports VDD VSS and no device" {
    lassign [extract_strap [file join $harness::root build gds bitcell_strap.gds]] name ports devices
    lassign [subckt_of [file join $harness::root build schematic bitcell_strap.spice]] wanted_name wanted_ports wanted_devices
    expect {$name eq "bitcell_strap" && $wanted_name eq "bitcell_strap"} "both named bitcell_strap: $name, $wanted_name"
    expect {$ports eq $wanted_ports} "ports $wanted_ports, extracted $ports"
    expect {$ports eq {VDD VSS}} "ports VDD VSS, got $ports"
    expect {[llength $devices] == 0 && [llength $wanted_devices] == 0} "no device, got $devices / $wanted_devices"
}

case_error "a missing strap layout fails" {no layout} {
    extract_strap [file join $scratch missing.gds]
}

case_error "a netlist without a .subckt line fails" {no .subckt} {
    set path [file join $scratch garbled.spice]
    set handle [open $path w]
    puts $handle "* garbled\nX1 a b c"
    close $handle
    subckt_of $path
}

case "a strap netlist with a device is seen" {
    set path [file join $scratch with_device.spice]
    set handle [open $path w]
    puts $handle ".subckt bitcell_strap VDD VSS\nX0 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    close $handle
    lassign [subckt_of $path] name ports devices
    expect {[llength $devices] == 1} "one device line, got $devices"
}

harness::report
