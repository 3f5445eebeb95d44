# Dummy rows and columns of bitcells, placed with tile (Magic Tcl, sky130A)

source [file join [file dirname [info script]] tile.tcl]

namespace eval dummy_row {
    # A dummy row ties only its own word line and passes the bitlines through, a dummy column
    # ties only its own bitlines and passes the word lines through. Tying the other way round
    # would short every live bitline to a rail or hold every word line low.
    variable cell_of
    array set cell_of {
        row bitcell_dummy_row
        column bitcell_dummy_col
        corner bitcell_dummy_corner
    }
}

# Cell names of a dummy row (left to right) or column (bottom to top), with a corner cell at
# the first and last places where a dummy row meets a dummy column
proc dummy_row::cells {kind count {first 0} {last 0}} {
    variable cell_of
    if {$kind ni {row column}} {
        error "dummy_row: kind '$kind' is neither row nor column"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "dummy_row: count '$count' is not a whole number of at least 1"
    }
    foreach end [list $first $last] {
        if {$end ni {0 1}} {
            error "dummy_row: a corner flag is 0 or 1, got '$end'"
        }
    }
    set names [lrepeat $count $cell_of($kind)]
    if {$first} {
        set names [linsert $names 0 $cell_of(corner)]
    }
    if {$last} {
        lappend names $cell_of(corner)
    }
    return $names
}

# Places a dummy row or column in the edit cell on the bitcell pitch (width and height in um).
# A column alternates plain and mirrored rows from -flip upwards; a row takes -flip whole.
proc dummy_row {kind count width height args} {
    set options [prim::options {-corners {0 0} -flip plain -at {0 0} -library build/mag -name dummy -scratch {}} $args dummy_row]
    if {[llength [dict get $options -corners]] != 2} {
        error "dummy_row: -corners needs two flags (first last), got '[dict get $options -corners]'"
    }
    set names [dummy_row::cells $kind $count {*}[dict get $options -corners]]
    set flip [dict get $options -flip]
    if {$flip ni {plain mirror}} {
        error "dummy_row: flip '$flip' is neither plain nor mirror"
    }
    set passed [list -at [dict get $options -at] -library [dict get $options -library] \
        -name [dict get $options -name] -scratch [dict get $options -scratch]]
    if {$kind eq "row"} {
        return [tile [list $names] $width $height -flips [list $flip] {*}$passed]
    }
    set flips {}
    set other [expr {$flip eq "plain" ? "mirror" : "plain"}]
    for {set r 0} {$r < [llength $names]} {incr r} {
        lappend flips [expr {$r % 2 ? $other : $flip}]
    }
    return [tile [lmap name $names {list $name}] $width $height -flips $flips {*}$passed]
}
