# Readers of the built cells in build/mag, shared by the layout tests of the row cells
source [file join $harness::root lib primitives tile.tcl]

set library [file join $harness::root build mag]

proc cell_of {name} {
    return [tile::read_cell [file join $::library $name.mag]]
}

# Box in internal units of the label text on layer, from a built cell
proc label_box {name text layer} {
    foreach label [dict get [cell_of $name] labels] {
        if {[lindex $label 0] eq $text && [lindex $label 1] eq $layer} {
            return [lrange $label 2 5]
        }
    }
    error "$name has no label $text on $layer"
}

proc size_of {name} {
    lassign [dict get [cell_of $name] outline] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc um {units} {
    return [prim::um $units]
}
