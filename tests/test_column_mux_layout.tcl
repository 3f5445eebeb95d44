# Column mux row: group pitch, bitlines against the bitcell's, data-line exits, seams with its strap and the array
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root tests built_cells.tcl]

set scratch [file join $harness::root build tests column_mux_layout]
file delete -force $scratch
file mkdir $scratch

# Magic's full DRC of cells placed side by side in rows, each row a list of {cell x y}; returns the
# error count, and raises when Magic gives none
proc placed_drc {name placements} {
    global scratch library
    set lines [list "path search [list [concat $library [list [file join $harness::root build mag]]]]" "snap internal"]
    foreach placement $placements {
        lassign $placement cell x y
        lappend lines "box $x $y $x $y" "getcell $cell"
    }
    lappend lines "select top cell" "drc style drc(full)" "drc check" "drc catchup" "set total 0" \
        {foreach {why boxes} [drc listall why] {puts "DRC [llength $boxes] $why"; incr total [llength $boxes]}} \
        {puts "DRC TOTAL $total"}
    lassign [magic_run $scratch $name {} [join $lines \n]] code output
    if {$code || ![regexp -line {^DRC TOTAL (\d+)$} $output -> total]} {
        error "no DRC count: [string range $output end-400 end]"
    }
    return [list $total [join [regexp -all -inline -line {^DRC \d+ .*$} $output] \n]]
}

lassign [size_of bitcell_dvt] column array_row
lassign [size_of bitcell_strap] strap
lassign [size_of column_mux] group row

# Pitch and bitlines
case "column_mux is exactly four bitcell columns wide, and its strap exactly the array's strap" {
    lassign [size_of column_mux_strap] strap_width strap_height
    expect {$group == 4 * $column} "width [um $group] um, four columns [um [expr {4 * $column}]] um"
    expect {$strap_width == $strap} "strap width [um $strap_width] um, array strap [um $strap] um"
    expect {$strap_height == $row} "strap height [um $strap_height] um, mux [um $row] um"
}

foreach net {BL BLB} {
    case "each $net of the mux lies at the x of the bitcell's $net in its column on metal2 and reaches the top edge" {
        lassign [label_box bitcell_dvt $net metal2] bx0 - bx1 -
        for {set index 0} {$index < 4} {incr index} {
            lassign [label_box column_mux $net$index metal2] x0 y0 x1 y1
            set offset [expr {$index * $column}]
            expect {$x0 == $bx0 + $offset && $x1 == $bx1 + $offset} "$net$index at x [um $x0]..[um $x1] um, column [um [expr {$bx0 + $offset}]]..[um [expr {$bx1 + $offset}]] um"
            expect {$y1 == $row} "$net$index top at [um $y1] um"
        }
    }
}

case "the data lines leave at the bottom edge on metal3, mirrored about the group's middle" {
    lassign [label_box column_mux DL metal3] x0 y0 x1 y1
    lassign [label_box column_mux DLB metal3] bx0 by0 bx1 by1
    expect {$y0 == 0 && $by0 == 0} "bottoms at [um $y0] and [um $by0] um"
    expect {$x0 + $bx1 == $group && $x1 + $bx0 == $group} "DL [um $x0]..[um $x1], DLB [um $bx0]..[um $bx1] um in a group of [um $group] um"
}

case "selects and rails run across both cells on metal1 at the same heights" {
    foreach net {SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS} {
        lassign [label_box column_mux $net metal1] x0 y0 x1 y1
        lassign [label_box column_mux_strap $net metal1] sx0 sy0 sx1 sy1
        expect {$x0 == 0 && $x1 == $group} "$net across the mux, got [um $x0]..[um $x1] um"
        expect {$sx0 == 0 && $sx1 == $strap} "$net across the strap, got [um $sx0]..[um $sx1] um"
        expect {$y0 == $sy0 && $y1 == $sy1} "$net at y [um $y0]..[um $y1] um in both, strap [um $sy0]..[um $sy1] um"
    }
}

# Seams in Magic: the row as the bank places it (a strap at each end and one between groups 1 and 2),
# and a group under four cells of the array's bottom row with their strap
case "a mux row of four groups and three straps is clean in Magic's full DRC" {
    set x 0
    set placements {}
    foreach cell {column_mux_strap column_mux column_mux column_mux_strap column_mux column_mux column_mux_strap} {
        lappend placements [list $cell $x 0]
        incr x [expr {$cell eq "column_mux" ? $group : $strap}]
    }
    lassign [placed_drc row $placements] total errors
    expect {$total == 0} "no errors, got $total: $errors"
}

case "a mux group under the array's bottom row is clean in Magic's full DRC" {
    set placements [list [list column_mux_strap 0 0] [list column_mux $strap 0] [list bitcell_strap 0 $row]]
    for {set index 0} {$index < 4} {incr index} {
        lappend placements [list bitcell_dummy_row [expr {$strap + $index * $column}] $row]
    }
    lassign [placed_drc under_array $placements] total errors
    expect {$total == 0} "no errors, got $total: $errors"
}

case "a mux group overlapping the array by one grid step is caught by Magic's full DRC" {
    set placements [list [list column_mux_strap 0 0] [list column_mux $strap 0] [list bitcell_strap 0 [expr {$row - 1}]]]
    for {set index 0} {$index < 4} {incr index} {
        lappend placements [list bitcell_dummy_row [expr {$strap + $index * $column}] [expr {$row - 1}]]
    }
    lassign [placed_drc overlap $placements] total errors
    expect {$total > 0} "errors where the cells overlap, got none"
}

# The strap holds no device, so signoff's lvs cannot judge it, and Magic's extraction stands in
case "the strap extracts to its schematic: the selects and rails as ports and no device" {
    global scratch
    set gds [file join $harness::root build gds column_mux_strap.gds]
    set netlist [file join $scratch column_mux_strap.spice]
    lassign [magic_run $scratch strap_extract {} [join [list "gds read $gds" "load column_mux_strap" "extract path $scratch" \
        "extract all" "ext2spice lvs" "ext2spice -o $netlist"] \n]] code output
    expect {$code == 0} "Magic extracted the strap: [string range $output end-300 end]"
    foreach path [list $netlist [file join $harness::root build schematic column_mux_strap.spice]] {
        set text [read_text $path]
        expect {[regexp -line {^\.subckt column_mux_strap (.*)$} $text -> ports]} ".subckt column_mux_strap in $path"
        expect {[lsort [string trim $ports]] eq [lsort {SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD VSS}]} "the ten ports in $path, got $ports"
        set devices [regexp -all -line -inline {^[XxMmRrCcDdQq]\S*\s.*$} $text]
        expect {![llength $devices]} "no device in $path, got $devices"
    }
}

harness::report
