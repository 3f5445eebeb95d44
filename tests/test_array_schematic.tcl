# Array schematics and symbols: generator output, xschem netlists and refused parameters
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests array_schematic]
set cases [file join $harness::root tests cases array_schematic]
file delete -force $scratch
file mkdir $scratch
file mkdir [file join $::env(HOME) .xschem]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

proc generate {args} {
    lassign [run_in_root tclsh arrays/schematic.tcl {*}$args] code output
    if {$code} {
        error $output
    }
    return $output
}

# Netlist of a schematic as the Makefile writes it, with xschem's continuation lines joined
proc netlist {schematic name {preinit "set top_is_subckt 1; "}} {
    global scratch pdk_root
    set folder [file join $scratch netlists]
    file mkdir $folder
    file delete -force [file join $folder $name.spice]
    lassign [run_in_root xschem -n -s -q -x --rcfile [file join $pdk_root sky130A libs.tech xschem xschemrc] \
        --tcl {set undo_type memory} --preinit "${preinit}source cells/bitcell_dvt/params.tcl" \
        -o $folder -N $name.spice $schematic] code output
    set path [file join $folder $name.spice]
    if {$code || ![file exists $path]} {
        error "xschem failed on $schematic: $output"
    }
    set text [read_text $path]
    if {[string first ? $text] >= 0} {
        error "'?' in the netlist of $schematic"
    }
    return [string map [list "\n+" ""] $text]
}

proc ports_of {rows columns} {
    set ports {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend ports WL$r
    }
    for {set c 0} {$c < $columns} {incr c} {
        lappend ports BL$c BLB$c
    }
    return [concat $ports VDD VSS]
}

# Instances of the array's own subcircuit as a dict of name to {cell nodes}
proc instances_of {text name} {
    set inside 0
    set instances {}
    foreach line [split $text \n] {
        if {[string match ".subckt $name *" $line]} {
            set inside 1
        } elseif {[string match .ends* $line]} {
            set inside 0
        } elseif {$inside && [regexp {^[xX](\S+)\s+(.*\S)\s+(\S+)$} $line -> instance nodes cell]} {
            if {[regexp -nocase {\mm\s*=} $line]} {
                error "m= on $line"
            }
            dict set instances $instance [list $cell $nodes]
        }
    }
    if {![dict size $instances]} {
        error "no instance in .subckt $name"
    }
    return $instances
}

proc expect_nodes {instances instance cell nodes} {
    if {![dict exists $instances $instance]} {
        error "no instance $instance"
    }
    set found [dict get $instances $instance]
    if {$found ne [list $cell $nodes]} {
        error "$instance is '$found', expected '$cell $nodes'"
    }
}

# Every connection of an array of rows x columns with a strap column after every strap_every
proc check_netlist {text name rows columns strap_every} {
    set subckt ".subckt $name [join [ports_of $rows $columns]]"
    if {![regexp -line "^[string map {. \\.} $subckt]\$" $text]} {
        regexp -line "^\\.subckt $name .*\$" $text found
        error "expected '$subckt', found '[expr {[info exists found] ? $found : {}}]'"
    }
    set instances [instances_of $text $name]

    # Counts
    set bitcells [llength [lsearch -all -index 0 [dict values $instances] bitcell_dvt]]
    set straps [llength [lsearch -all -index 0 [dict values $instances] bitcell_strap]]
    set strap_columns [expr {2 + ($columns - 1) / $strap_every}]
    expect {$bitcells == ($rows + 2) * ($columns + 2)} "[expr {($rows + 2) * ($columns + 2)}] bitcells, got $bitcells"
    expect {$straps == ($rows + 2) * $strap_columns} "[expr {($rows + 2) * $strap_columns}] straps, got $straps"
    expect {[dict size $instances] == $bitcells + $straps} "only bitcells and straps"

    # Live cells
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set cell cell_r${r}_c$c
            set nodes [lindex [dict get $instances $cell] 1]
            foreach node [lrange $nodes 0 2] {
                if {$node in {VDD VSS}} {
                    error "$cell ties [lindex {BL BLB WL} [lsearch $nodes $node]] to $node"
                }
            }
            expect_nodes $instances $cell bitcell_dvt "BL$c BLB$c WL$r VDD VSS ${cell}_q ${cell}_qb VDD VSS"
        }
    }

    # Dummy rows, dummy columns and corners
    foreach side {bottom top} {
        for {set c 0} {$c < $columns} {incr c} {
            set cell dummy_${side}_c$c
            expect_nodes $instances $cell bitcell_dvt "BL$c BLB$c VSS VDD VSS ${cell}_q ${cell}_qb VDD VSS"
        }
    }
    foreach side {left right} {
        for {set r 0} {$r < $rows} {incr r} {
            set cell dummy_${side}_r$r
            expect_nodes $instances $cell bitcell_dvt "VDD VDD WL$r VDD VSS ${cell}_q ${cell}_qb VDD VSS"
        }
    }
    foreach side {bottom_left bottom_right top_left top_right} {
        expect_nodes $instances corner_$side bitcell_dvt "VDD VDD VSS VDD VSS corner_${side}_q corner_${side}_qb VDD VSS"
    }

    # Straps
    set strap_rows {bottom top}
    for {set r 0} {$r < $rows} {incr r} {
        lappend strap_rows r$r
    }
    for {set s 0} {$s < $strap_columns} {incr s} {
        foreach row $strap_rows {
            expect_nodes $instances strap_${row}_s$s bitcell_strap "VDD VSS"
        }
    }

    # Each port net on its own row or column, and each storage node on one cell only
    set uses {}
    dict for {instance row} $instances {
        foreach node [lindex $row 1] {
            dict incr uses $node
        }
    }
    foreach port [ports_of $rows $columns] {
        if {$port in {VDD VSS}} {
            continue
        }
        set expected [expr {[string match WL* $port] ? $columns + 2 : $rows + 2}]
        set count [expr {[dict exists $uses $port] ? [dict get $uses $port] : 0}]
        expect {$count == $expected} "$port on $expected cells, got $count"
    }
    dict for {node count} $uses {
        if {[string match *_q $node] || [string match *_qb $node]} {
            expect {$count == 1} "$node on one cell, got $count"
        }
    }
    return [list $bitcells $straps]
}

# Generator output
case "the committed array schematics and symbols are what the generator writes" {
    global scratch
    generate -out [file join $scratch fresh]
    foreach name {array_8x8 array_16x16} {
        foreach extension {sch sym} {
            set committed [read_text [file join $harness::root arrays $name.$extension]]
            set fresh [read_text [file join $scratch fresh $name.$extension]]
            expect {$committed eq $fresh} "arrays/$name.$extension to equal a fresh run"
            lassign [split $committed \n] first second
            expect {[string match "v ?xschem version=*" $first]
                && $second eq "* Generated by arrays/schematic.tcl from arrays/params.tcl. Do not edit."} \
                "arrays/$name.$extension to say in its first lines that it is generated"
        }
    }
}

case "one array can be written alone" {
    global scratch
    set folder [file join $scratch alone]
    generate -out $folder array_8x8
    expect {[lsort [glob -tails -directory $folder *]] eq {array_8x8.sch array_8x8.sym}} "only array_8x8.sch and .sym"
}

# Netlists of the committed arrays
foreach {name rows columns bitcells straps} {array_8x8 8 8 100 20 array_16x16 16 16 324 54} {
    case "$name netlists to $bitcells bitcells and $straps straps, every one on its own nets" {
        set text [netlist arrays/$name.sch $name]
        set counts [check_netlist $text $name $rows $columns 8]
        expect {$counts eq [list $bitcells $straps]} "$bitcells bitcells and $straps straps, got $counts"
    }

    # The symbol placed in a schematic with a label on each pin gives the ports in order. The word
    # lines get input pins, because xschem fails a netlist with an undriven input.
    case "the $name symbol's pins are the ports in order" {
        global scratch
        set elements [list "C {arrays/$name.sym} 0 0 0 0 {name=xarray}"]
        foreach line [split [read_text [file join $harness::root arrays $name.sym]] \n] {
            if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)\}} $line -> x1 y1 x2 y2 pin direction]} {
                set label [expr {$direction eq "in" ? "ipin.sym" : "lab_pin.sym"}]
                lappend elements "C {$label} [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] 0 0 {name=l[incr count] lab=$pin}"
            }
        }
        set wrapper [write_text [file join $scratch wrapper_$name.sch] \
            "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n[join $elements \n]\n"]
        set text [netlist $wrapper wrapper_$name ""]
        set expected "xarray [join [ports_of $rows $columns]] $name"
        expect {[regexp -line "^$expected\$" $text]} "the line '$expected'"
    }
}

# Other sizes and strap spacings
case "small arrays with a strap after every second column netlist correctly" {
    global scratch cases
    set folder [file join $scratch small]
    generate -out $folder -params [file join $cases small.tcl]
    expect {[check_netlist [netlist [file join $folder array_1x1.sch] array_1x1] array_1x1 1 1 2] eq {9 6}} "9 bitcells and 6 straps"
    expect {[check_netlist [netlist [file join $folder array_2x5.sch] array_2x5] array_2x5 2 5 2] eq {28 16}} "28 bitcells and 16 straps"
}

# The netlist check itself, on a correct 1x1 netlist with one fault put in
foreach {label from to pattern} {
    "a live bitline tied to VDD" {xcell_r0_c0 BL0} {xcell_r0_c0 VDD} {cell_r0_c0 ties BL to VDD}
    "a dummy row word line left live" {xdummy_top_c0 BL0 BLB0 VSS} {xdummy_top_c0 BL0 BLB0 WL0} {dummy_top_c0 is}
    "a dummy column bitline left live" {xdummy_left_r0 VDD} {xdummy_left_r0 BL0} {dummy_left_r0 is}
    "a multiplied instance" {xcell_r0_c0 BL0 BLB0 WL0 VDD VSS cell_r0_c0_q cell_r0_c0_qb VDD VSS bitcell_dvt} {xcell_r0_c0 BL0 BLB0 WL0 VDD VSS cell_r0_c0_q cell_r0_c0_qb VDD VSS bitcell_dvt m=2} {m= on}
    "a missing strap" "xstrap_top_s1 VDD VSS bitcell_strap\n" "" {6 straps, got 5}
    "ports out of order" {.subckt array_1x1 WL0 BL0 BLB0} {.subckt array_1x1 BL0 BLB0 WL0} {expected '.subckt array_1x1 WL0}
} {
    case_error "the netlist check refuses $label" $pattern {
        global scratch cases
        set path [file join $scratch small netlists_check.spice]
        if {![file exists [file join $scratch small array_1x1.sch]]} {
            generate -out [file join $scratch small] -params [file join $cases small.tcl]
        }
        set text [netlist [file join $scratch small array_1x1.sch] array_1x1]
        set faulty [string map [list $from $to] $text]
        if {$faulty eq $text} {
            error "the fault was not put in"
        }
        check_netlist $faulty array_1x1 1 1 2
    }
}

# Refused parameters
foreach {label file pattern} {
    "a garbled row count" garbled_rows.tcl {rows and columns of array_8x8 must be whole numbers of at least 1, got 'eight 8'}
    "a column count of zero" zero_columns.tcl {rows and columns of array_8x8 must be whole numbers of at least 1, got '8 0'}
    "a size with one count" short_size.tcl {arrays\(array_8x8\) must be \{ROWS COLUMNS\}}
    "a garbled strap spacing" garbled_strap.tcl {strap_every .* must be a whole number of at least 1, got 'eight'}
    "parameters without arrays" no_arrays.tcl {sets no arrays}
    "parameters that are not Tcl" broken_tcl.tcl {cannot be read}
    "a missing parameters file" no_such_params.tcl {cannot read the parameters}
} {
    case_error "the generator refuses $label" $pattern {
        global scratch cases
        generate -out [file join $scratch refused] -params [file join $cases $file]
    }
}

case_error "the generator refuses an array the parameters do not have" {has no array array_4x4} {
    global scratch
    generate -out [file join $scratch refused] array_4x4
}

harness::report
