# Tiling of built cells on a pitch, with the abutment checks (Magic Tcl, sky130A)

source [file join [file dirname [info script]] common.tcl]

namespace eval tile {
    # Layers that carry a net across a seam, by the Magic types that hold them in a .mag file
    variable carriers
    array set carriers {
        poly {poly}
        polycont {poly li}
        locali {li}
        ndiffc {li}
        pdiffc {li}
        nsubdiffcont {li}
        psubdiffcont {li}
        viali {li m1}
        metal1 {m1}
        via1 {m1 m2}
        metal2 {m2}
        via2 {m2 m3}
        metal3 {m3}
        via3 {m3 m4}
        metal4 {m4}
        via4 {m4 m5}
        metal5 {m5}
    }
    variable layer_names {poly poly li li1 m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5}

    # Parsed cells by file, so that each .mag is read once
    variable parsed
    array set parsed {}
}

# Reads a .mag file: its outline (FIXED_BBOX), the rectangles of each carrying layer and
# the labels, all in internal units (5 nm), with the cells below it flattened in
proc tile::read_cell {path} {
    variable parsed
    set path [file normalize $path]
    if {[info exists parsed($path)]} {
        return $parsed($path)
    }
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "tile: cell [file rootname [file tail $path]] is missing or unreadable ($path)"
    }
    set lines [split [read $handle] \n]
    close $handle
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "tile: $path is not a Magic layout"
    }

    set scale 2
    set section ""
    set outline {}
    set rects {}
    set labels {}
    set ended 0
    set number 0
    set use {}
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set key [lindex $words 0]
        set garbled "tile: $path line $number cannot be read: $line"
        switch -- $key {
            magic - tech - timestamp - port {}
            magscale {
                lassign [lrange $words 1 2] numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator] || $numerator <= 0 || $denominator <= 0} {
                    error $garbled
                }
                # Without magscale a .mag counts in lambda, two internal units
                set scale [expr {2.0 * $numerator / $denominator}]
            }
            << {
                if {![regexp {^<< (\S+) >>$} $line -> section]} {
                    error $garbled
                }
                if {$section eq "end"} {
                    set ended 1
                }
            }
            rect {
                set box [tile::numbers [lrange $words 1 end] 4 $scale $garbled]
                if {$section ne "checkpaint"} {
                    lappend rects $section $box
                }
            }
            rlabel - flabel {
                # rlabel TYPE ?s? x0 y0 x1 y1 POSITION TEXT, flabel adds font fields before TEXT
                set fields [lrange $words 2 end]
                if {[lindex $fields 0] eq "s"} {
                    set fields [lrange $fields 1 end]
                }
                set box [tile::numbers [lrange $fields 0 3] 4 $scale $garbled]
                set text [lindex $words end]
                if {[llength $fields] < 6} {
                    error $garbled
                }
                lappend labels [list $text [lindex $words 1] {*}$box]
            }
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    set outline [tile::numbers [lrange $words 2 end] 4 $scale $garbled]
                }
            }
            use {
                if {[llength $words] < 3} {
                    error $garbled
                }
                set folder [expr {[llength $words] > 3 ? [lindex $words 3] : [file dirname $path]}]
                if {[file pathtype $folder] ne "absolute"} {
                    set folder [file join [file dirname $path] $folder]
                }
                set use [list [file join $folder [lindex $words 1].mag]]
            }
            transform {
                if {$use eq ""} {
                    error $garbled
                }
                set matrix [tile::numbers [lrange $words 1 end] 6 1 $garbled]
                lassign $matrix a b c d e f
                set matrix [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
                set child [read_cell [lindex $use 0]]
                foreach {type box} [dict get $child rects] {
                    lappend rects $type [transform $matrix $box]
                }
                foreach label [dict get $child labels] {
                    lappend labels [list {*}[lrange $label 0 1] {*}[transform $matrix [lrange $label 2 5]]]
                }
                set use {}
            }
            box {}
            array {
                error "tile: $path places an arrayed subcell, which the seam check does not read"
            }
            parameters {}
            default {
                error $garbled
            }
        }
    }
    if {!$ended} {
        error "tile: $path is cut short (no '<< end >>')"
    }
    if {$outline eq ""} {
        error "tile: $path has no FIXED_BBOX, so its outline is unknown"
    }
    lassign $outline x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "tile: $path has an empty FIXED_BBOX"
    }
    set cell [dict create path $path outline $outline rects $rects labels $labels]
    set parsed($path) $cell
    return $cell
}

# Whole numbers from a .mag line, scaled to internal units
proc tile::numbers {words count scale message} {
    if {[llength $words] < $count} {
        error $message
    }
    set found {}
    foreach word [lrange $words 0 [expr {$count - 1}]] {
        if {![string is integer -strict $word]} {
            error $message
        }
        set value [expr {$word * $scale}]
        if {$value != round($value)} {
            error "$message (off the 5 nm grid)"
        }
        lappend found [expr {round($value)}]
    }
    return $found
}

# A box under a Magic transform {a b c d e f}
proc tile::transform {matrix box} {
    lassign $matrix a b c d e f
    lassign $box x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# A list of pitches in um: one value for every slot, or one for each
proc tile::pitches {values count what} {
    if {[llength $values] == 1 && $count > 1} {
        set values [lrepeat $count [lindex $values 0]]
    }
    if {[llength $values] != $count} {
        error "tile: expected one $what pitch for all or $count of them, got [llength $values] ($values)"
    }
    set found {}
    foreach value $values {
        set units [prim::units $value "tile: $what pitch"]
        if {$units <= 0} {
            error "tile: $what pitch $value um is not above zero"
        }
        lappend found $units
    }
    return $found
}

proc tile::flips {values count what} {
    if {$values eq ""} {
        set values [lrepeat $count plain]
    }
    if {[llength $values] != $count} {
        error "tile: expected $count $what flips (plain or mirror), got '$values'"
    }
    foreach value $values {
        if {$value ni {plain mirror}} {
            error "tile: $what flip '$value' is neither plain nor mirror"
        }
    }
    return $values
}

# The .mag of a cell, from the first folder that holds it
proc tile::find {name folders} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "tile: '$name' is not a cell name"
    }
    foreach folder $folders {
        set path [file join $folder $name.mag]
        if {[file exists $path]} {
            return $path
        }
    }
    error "tile: cell $name is missing (no $name.mag in [join $folders {, }])"
}

proc tile::um {units} {
    return [prim::um $units]
}

proc tile::where {slot} {
    return "[dict get $slot cell] (row [dict get $slot row], column [dict get $slot column])"
}

# Places built cells in the edit cell and checks their abutment. cells is a list of rows, bottom
# row first, each a list of cell names; columns and rows are the pitches in um, one for all or one
# for each. A row flip of mirror turns the row about x, a column flip of mirror turns it about y.
# Returns a dict: box (um), instances {name cell row column orientation x y} and labels
# {instance text layer x0 y0 x1 y1} of the placed cells in the edit cell's um.
proc tile {cells columns rows args} {
    set plan [tile::plan $cells $columns $rows {*}$args]
    set row_count [dict get $plan row_count]
    set column_count [dict get $plan column_count]

    tile::check_outlines [dict get $plan slots] $row_count $column_count
    tile::place [dict get $plan slots]

    # The seams and nets are judged where Magic holds the cells, not where we asked for them
    set slots [tile::check_placed $plan]
    tile::check_seams $slots $row_count $column_count
    set scratch [dict get $plan options -scratch]
    if {$scratch eq ""} {
        set scratch [file join [file dirname [lindex [dict get $plan folders] 0]] tile [tile::edit_cell]]
    }
    tile::check_nets $scratch

    # Result in um
    set instances {}
    set labels {}
    dict for {key slot} $slots {
        set name [dict get $slot instance]
        lassign [dict get $slot origin] origin_x origin_y
        lappend instances [list $name [dict get $slot cell] [dict get $slot row] [dict get $slot column] \
            [dict get $slot orientation] [tile::um $origin_x] [tile::um $origin_y]]
        set cell [tile::read_cell [dict get $slot path]]
        foreach label [dict get $cell labels] {
            set label_box [lmap value [tile::transform [dict get $slot matrix] [lrange $label 2 5]] {tile::um $value}]
            lappend labels [list $name {*}[lrange $label 0 1] {*}$label_box]
        }
    }
    return [dict create box [dict get $plan box] instances $instances labels $labels]
}

# The slots of a tile call, worked out from its arguments without touching Magic's cells. Takes
# the arguments of tile; returns a dict of slots (by row,column), row_count, column_count, box (um),
# folders and options.
proc tile::plan {cells columns rows args} {
    set options [prim::options {-at {0 0} -flips {} -column_flips {} -library build/mag -name tile -scratch {}} $args tile]
    set row_count [llength $cells]
    if {$row_count == 0} {
        error "tile: no rows of cells given"
    }
    set column_count [llength [lindex $cells 0]]
    set r 0
    foreach row $cells {
        if {[llength $row] != $column_count || $column_count == 0} {
            error "tile: every row must hold the same number of cells, but row 0 holds $column_count and row $r holds [llength $row]"
        }
        incr r
    }
    set column_pitch [pitches $columns $column_count column]
    set row_pitch [pitches $rows $row_count row]
    set row_flips [flips [dict get $options -flips] $row_count row]
    set column_flips [flips [dict get $options -column_flips] $column_count column]
    set at [dict get $options -at]
    if {[llength $at] != 2} {
        error "tile: -at needs x and y in um, got '$at'"
    }
    lassign $at at_x at_y
    set at_x [prim::units $at_x "tile: -at x"]
    set at_y [prim::units $at_y "tile: -at y"]
    set prefix [dict get $options -name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $prefix]} {
        error "tile: -name '$prefix' is not usable in an instance name"
    }
    set folders {}
    foreach folder [dict get $options -library] {
        lappend folders [file normalize $folder]
    }

    # Cells and their outlines
    set slots {}
    set y $at_y
    for {set r 0} {$r < $row_count} {incr r} {
        set x $at_x
        for {set c 0} {$c < $column_count} {incr c} {
            set name [lindex $cells $r $c]
            set cell [read_cell [find $name $folders]]
            set orientation [dict get {plain,plain 0 mirror,plain v plain,mirror h mirror,mirror 180} [lindex $row_flips $r],[lindex $column_flips $c]]
            set matrix [orientation_matrix $orientation]
            lassign [transform $matrix [dict get $cell outline]] x0 y0 x1 y1
            # The cell's own origin lands where its turned outline starts at the slot corner
            set origin [list [expr {$x - $x0}] [expr {$y - $y0}]]
            lset matrix 2 [lindex $origin 0]
            lset matrix 5 [lindex $origin 1]
            dict set slots $r,$c [dict create cell $name row $r column $c path [dict get $cell path] \
                orientation $orientation matrix $matrix origin $origin \
                outline [list $x $y [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]] \
                slot [list $x $y [expr {$x + [lindex $column_pitch $c]}] [expr {$y + [lindex $row_pitch $r]}]] \
                instance ${prefix}_${r}_${c}]
            incr x [lindex $column_pitch $c]
        }
        incr y [lindex $row_pitch $r]
    }
    set box [lmap value [list $at_x $at_y $x $y] {um $value}]
    return [dict create slots $slots row_count $row_count column_count $column_count box $box \
        folders $folders options $options]
}

# The Magic transform {a b 0 d e 0} of an orientation name: a rotation (0, 90, 180 or 270, clockwise)
# followed by an optional flip, h about the y axis or v about the x axis, as getcell takes them and
# as "instance list orientation" answers (that answers v as 180h)
proc tile::orientation_matrix {name} {
    if {![regexp {^(0|90|180|270)?([hv]?)$} $name -> turn flip] || $name eq ""} {
        error "tile: '$name' is not a Magic orientation"
    }
    if {$turn eq ""} {
        set turn 0
    }
    lassign [dict get {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}} $turn] a b d e
    if {$flip eq "h"} {
        lassign [list [expr {-$a}] [expr {-$b}]] a b
    } elseif {$flip eq "v"} {
        lassign [list [expr {-$d}] [expr {-$e}]] d e
    }
    return [list $a $b 0 $d $e 0]
}

# Every outline sits exactly on its pitch: no gap or overlap with a neighbour, and no slot left unfilled
proc tile::check_outlines {slots row_count column_count} {
    set faults {}
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $column_count} {incr c} {
            set here [dict get $slots $r,$c]
            lassign [dict get $here outline] x0 y0 x1 y1
            if {$c + 1 < $column_count} {
                set right [dict get $slots $r,[expr {$c + 1}]]
                set gap [expr {[lindex [dict get $right outline] 0] - $x1}]
                if {$gap > 0} {
                    lappend faults "gap of [um $gap] um between [where $here] and [where $right]"
                } elseif {$gap < 0} {
                    lappend faults "overlap of [um [expr {-$gap}]] um between [where $here] and [where $right]"
                }
            }
            if {$r + 1 < $row_count} {
                set above [dict get $slots [expr {$r + 1}],$c]
                set gap [expr {[lindex [dict get $above outline] 1] - $y1}]
                if {$gap > 0} {
                    lappend faults "gap of [um $gap] um between [where $here] and [where $above] above it"
                } elseif {$gap < 0} {
                    lappend faults "overlap of [um [expr {-$gap}]] um between [where $here] and [where $above] above it"
                }
            }
            if {[dict get $here outline] ne [dict get $here slot]} {
                lassign [dict get $here slot] - - slot_x1 slot_y1
                lappend faults "[where $here] is [um [expr {$x1 - $x0}]] x [um [expr {$y1 - $y0}]] um on a pitch of\
                    [um [expr {$slot_x1 - $x0}]] x [um [expr {$slot_y1 - $y0}]] um"
            }
        }
    }
    if {[llength $faults]} {
        error "tile: cells off their pitch:\n  [join [lsort -unique $faults] "\n  "]"
    }
}

# Pieces of one layer of a placed cell that cross a seam line, as intervals along it
proc tile::crossing {slot layer side line} {
    variable carriers
    set cell [read_cell [dict get $slot path]]
    set found {}
    foreach {type box} [dict get $cell rects] {
        if {![info exists carriers($type)] || $layer ni $carriers($type)} {
            continue
        }
        lassign [transform [dict get $slot matrix] $box] x0 y0 x1 y1
        switch -- $side {
            right {set hit [expr {$x0 < $line && $x1 >= $line}]; set span [list $y0 $y1]}
            left {set hit [expr {$x1 > $line && $x0 <= $line}]; set span [list $y0 $y1]}
            top {set hit [expr {$y0 < $line && $y1 >= $line}]; set span [list $x0 $x1]}
            bottom {set hit [expr {$y1 > $line && $y0 <= $line}]; set span [list $x0 $x1]}
        }
        if {$hit} {
            lappend found [list {*}$span [list $x0 $y0 $x1 $y1]]
        }
    }

    # Rectangles that touch along the seam are one piece
    set merged {}
    foreach piece [lsort -integer -index 0 $found] {
        lassign $piece low high box
        lassign [lindex $merged end] last_low last_high last_box
        if {[llength $merged] && $low <= $last_high} {
            lassign $box x0 y0 x1 y1
            lassign $last_box lx0 ly0 lx1 ly1
            lset merged end [list $last_low [expr {max($high, $last_high)}] \
                [list [expr {min($x0, $lx0)}] [expr {min($y0, $ly0)}] [expr {max($x1, $lx1)}] [expr {max($y1, $ly1)}]]]
        } else {
            lappend merged $piece
        }
    }
    return $merged
}

# The label of a placed cell on a layer over a box, or "" where there is none
proc tile::label_on {slot layer box} {
    variable carriers
    lassign $box x0 y0 x1 y1
    foreach label [dict get [read_cell [dict get $slot path]] labels] {
        lassign $label text type
        if {![info exists carriers($type)] || $layer ni $carriers($type)} {
            continue
        }
        lassign [transform [dict get $slot matrix] [lrange $label 2 5]] lx0 ly0 lx1 ly1
        if {$lx0 <= $x1 && $lx1 >= $x0 && $ly0 <= $y1 && $ly1 >= $y0} {
            return $text
        }
    }
    return ""
}

# Pieces of one side with no piece of exactly the same span on the other side; each comes with
# the other side's pieces that it overlaps over some length
proc tile::unmatched {pieces others} {
    set found {}
    foreach piece $pieces {
        lassign $piece low high
        set exact 0
        set partial {}
        foreach other $others {
            lassign $other other_low other_high
            if {$other_low == $low && $other_high == $high} {
                set exact 1
                break
            }
            if {min($high, $other_high) > max($low, $other_low)} {
                lappend partial $other
            }
        }
        if {!$exact} {
            lappend found [list $piece $partial]
        }
    }
    return $found
}

proc tile::seam_fault {slot other side layer name piece partial} {
    lassign $piece low high box
    set text [label_on $slot $layer $box]
    set net [expr {$text eq "" ? "" : " ($text)"}]
    set axis [expr {$side in {left right} ? "y" : "x"}]
    set start "$name$net of [where $slot] at $axis [um $low]..[um $high] um"
    if {![llength $partial]} {
        return "$start meets nothing on its $side seam with [where $other]"
    }
    set spans [lmap other_piece $partial {string cat [um [lindex $other_piece 0]] .. [um [lindex $other_piece 1]]}]
    return "$start meets $axis [join $spans {, }] um on its $side seam with [where $other], which is not an exact abutment"
}

# Each piece that crosses a seam must meet a piece of the same layer on the other side with exactly
# the same span along the seam. A partial overlap joins the nets but leaves a notch or a sliver that
# DRC and LVS find much later.
proc tile::check_seams {slots row_count column_count} {
    variable layer_names
    set faults {}
    for {set r 0} {$r < $row_count} {incr r} {
        for {set c 0} {$c < $column_count} {incr c} {
            set here [dict get $slots $r,$c]
            set pairs {}
            if {$c + 1 < $column_count} {
                lappend pairs [dict get $slots $r,[expr {$c + 1}]] right left [lindex [dict get $here outline] 2]
            }
            if {$r + 1 < $row_count} {
                lappend pairs [dict get $slots [expr {$r + 1}],$c] top bottom [lindex [dict get $here outline] 3]
            }
            foreach {there side other_side line} $pairs {
                foreach {layer name} $layer_names {
                    set mine [crossing $here $layer $side $line]
                    set theirs [crossing $there $layer $other_side $line]
                    foreach fault [unmatched $mine $theirs] {
                        lappend faults [seam_fault $here $there $side $layer $name {*}$fault]
                    }
                    foreach fault [unmatched $theirs $mine] {
                        lappend faults [seam_fault $there $here $other_side $layer $name {*}$fault]
                    }
                }
            }
        }
    }
    if {[llength $faults]} {
        error "tile: nets broken at a seam:\n  [join [lsort -unique $faults] "\n  "]"
    }
}

# Runs a script in the caller with Magic's units set to internal, and puts the caller's units back.
# getcell and "instance list abutment" both count in the current units, so a caller left in microns
# would otherwise have its cells placed 200 times too far out.
proc tile::in_internal_units {script} {
    set previous [units]
    units internal
    catch {uplevel 1 $script} result options
    units {*}$previous
    return -options $options $result
}

# The edit cell. "cellname list self" names the selected cell while anything is selected, so the
# selection is cleared first.
proc tile::edit_cell {} {
    select clear
    set top [cellname list self]
    if {$top eq ""} {
        error "tile: Magic has no edit cell"
    }
    return $top
}

proc tile::place {slots} {
    snap internal
    set top [edit_cell]
    set taken [cellname list childinst $top]
    dict for {key slot} $slots {
        if {[dict get $slot instance] in $taken} {
            error "tile: $top already holds an instance named [dict get $slot instance]"
        }
    }
    in_internal_units {
        dict for {key slot} $slots {
            set instance [dict get $slot instance]
            lassign [dict get $slot origin] x y
            set placed [getcell [file rootname [dict get $slot path]] child 0 0 parent $x $y [dict get $slot orientation]]
            if {$placed eq ""} {
                error "tile: Magic could not place [where $slot] from [dict get $slot path]"
            }
            select cell $placed
            identify $instance
            select clear
        }
    }
}

# Reads every instance of a plan back from Magic and holds it to its slot: the cell and the file
# Magic read it from, its orientation, and its abutment box (the cell's FIXED_BBOX as placed).
# Returns the plan's slots with the transforms and outlines that Magic holds.
proc tile::check_placed {plan} {
    if {[catch {
        foreach key {slots row_count column_count} {
            dict get $plan $key
        }
    }]} {
        error "tile: check_placed needs a plan from tile::plan, got '[string range $plan 0 80]'"
    }
    set top [edit_cell]
    set present {}
    foreach name [cellname list childinst $top] {
        dict set present $name 1
    }
    set faults {}
    set slots {}
    array set source {}
    in_internal_units {
        dict for {key slot} [dict get $plan slots] {
            set instance [dict get $slot instance]
            set name "[where $slot] as $instance"
            if {![dict exists $present $instance]} {
                lappend faults "[where $slot] is not in $top as $instance"
                continue
            }

            # Cell and file. getcell renames a cell whose name is already loaded from another file
            # (the edit cell included), and the renamed cell would reach LVS under the new name.
            set cell [instance list celldef $instance]
            if {$cell ne "" && ![info exists source($cell)]} {
                set source($cell) [file normalize [cellname list filepath $cell]]
            }
            if {$cell ne [dict get $slot cell]} {
                set from [expr {$cell eq "" ? "" : " read from $source($cell)"}]
                lappend faults "$name holds cell '$cell'$from, not [dict get $slot cell]"
                continue
            }
            set expected [file rootname [dict get $slot path]]
            if {[file rootname $source($cell)] ne $expected} {
                lappend faults "$name is read by Magic from '$source($cell)', not from $expected.mag"
                continue
            }

            # Orientation and abutment box
            set turned [instance list orientation $instance]
            set box [instance list abutment $instance]
            if {[catch {orientation_matrix $turned} matrix]} {
                lappend faults "$name has no orientation that can be read ('$turned')"
                continue
            }
            if {[llength $box] != 4 || [lsearch -not -regexp $box {^-?[0-9]+$}] >= 0} {
                lappend faults "$name has no abutment box that can be read ('$box')"
                continue
            }
            set asked [orientation_matrix [dict get $slot orientation]]
            if {$matrix ne $asked} {
                set magic_name [dict get {0 0 h 0h v 180h 180 180} [dict get $slot orientation]]
                lappend faults "$name is turned $turned where its slot asks for $magic_name"
                continue
            }
            set outline [dict get [read_cell [dict get $slot path]] outline]
            lassign [transform $matrix $outline] x0 y0 x1 y1
            lassign $box bx0 by0 bx1 by1
            if {$bx1 - $bx0 != $x1 - $x0 || $by1 - $by0 != $y1 - $y0} {
                lappend faults "$name has an abutment box of [um [expr {$bx1 - $bx0}]] x [um [expr {$by1 - $by0}]] um\
                    where its FIXED_BBOX is [um [expr {$x1 - $x0}]] x [um [expr {$y1 - $y0}]] um"
                continue
            }
            if {$box ne [dict get $slot slot]} {
                lappend faults [off_slot $name $box [dict get $slot slot]]
                continue
            }

            # The slot as Magic holds it
            set origin [list [expr {$bx0 - $x0}] [expr {$by0 - $y0}]]
            lset matrix 2 [lindex $origin 0]
            lset matrix 5 [lindex $origin 1]
            dict set slot matrix $matrix
            dict set slot origin $origin
            dict set slot outline $box
            dict set slots $key $slot
        }
    }
    if {[llength $faults]} {
        error "tile: cells off their pitch as read back from Magic:\n  [join [lsort -unique $faults] "\n  "]"
    }
    return $slots
}

# How far a placed box of the slot's size sits from its slot, or where it lies if the sizes differ
proc tile::off_slot {name box slot} {
    lassign $box bx0 by0 bx1 by1
    lassign $slot sx0 sy0 sx1 sy1
    set placed "x [um $bx0]..[um $bx1] y [um $by0]..[um $by1] um"
    set wanted "x [um $sx0]..[um $sx1] y [um $sy0]..[um $sy1] um"
    if {$bx1 - $bx0 != $sx1 - $sx0 || $by1 - $by0 != $sy1 - $sy0} {
        return "$name is placed at $placed, which does not fill its slot at $wanted"
    }
    set shifts {}
    set dx [expr {$bx0 - $sx0}]
    set dy [expr {$by0 - $sy0}]
    if {$dx} {
        lappend shifts "[um [expr {abs($dx)}]] um [expr {$dx > 0 ? "right of" : "left of"}]"
    }
    if {$dy} {
        lappend shifts "[um [expr {abs($dy)}]] um [expr {$dy > 0 ? "above" : "below"}]"
    }
    return "$name is placed at $placed, [join $shifts " and "] its slot at $wanted"
}

# Extracts the edit cell and fails where a bitline or word line shares a net with a supply
proc tile::check_nets {scratch} {
    set top [edit_cell]
    file mkdir $scratch
    foreach old [glob -nocomplain -directory $scratch *.ext *.spice] {
        file delete $old
    }
    set previous [extract path]
    extract path $scratch
    set failed [catch {extract all} message]
    extract path $previous
    if {$failed || ![file exists [file join $scratch $top.ext]]} {
        error "tile: Magic did not extract $top into $scratch: $message"
    }
    set here [pwd]
    cd $scratch
    set failed [catch {
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o $top.spice $top
    } message]
    cd $here
    set netlist [file join $scratch $top.spice]
    if {$failed || ![file exists $netlist]} {
        error "tile: ext2spice wrote no netlist of $top: $message"
    }

    # Nets as sets of hierarchical names, joined over every cell's .ext
    variable parent
    array unset parent
    array set parent {}
    set devices [nets_of $scratch $top ""]
    set handle [open $netlist]
    set written [regexp -all -line {^[XMxm]\S*\s} [read $handle]]
    close $handle
    if {$written != $devices} {
        error "tile: ext2spice wrote $written devices of $top where extraction found $devices"
    }

    set nets {}
    foreach name [array names parent] {
        dict lappend nets [root $name] $name
    }
    set faults {}
    dict for {net names} $nets {
        set signals {}
        set supplies {}
        foreach name $names {
            set leaf [lindex [split $name /] end]
            if {[regexp {^(BL|WL)} $leaf]} {
                lappend signals $name
            } elseif {[regexp {^(VDD|VSS|VPB|VNB)$} $leaf]} {
                lappend supplies $name
            }
        }
        if {[llength $signals] && [llength $supplies]} {
            set signals [lsort $signals]
            set shown [join [lrange $signals 0 7] ", "]
            if {[llength $signals] > 8} {
                append shown " and [expr {[llength $signals] - 8}] more"
            }
            lappend faults "$shown on the net of [lindex [lsort $supplies] 0]"
        }
    }
    if {[llength $faults]} {
        error "tile: bitline or word line merged with a supply after extraction:\n  [join [lsort $faults] "\n  "]"
    }
}

# Union-find over the names of one .ext file and those below it; returns the device count
proc tile::nets_of {folder cell prefix} {
    set path [file join $folder $cell.ext]
    if {![file readable $path]} {
        error "tile: no extraction of $cell at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices 0
    foreach line [split $text \n] {
        switch -regexp -matchvar match -- $line {
            {^use (\S+) (\S+) } {
                lassign $match - child instance
                if {[string match {*\[*} $instance]} {
                    error "tile: $path holds an arrayed use ($instance), which is not read"
                }
                incr devices [nets_of $folder $child $prefix$instance/]
            }
            {^(?:node|substrate) "([^"]+)"} {
                join_names $prefix[lindex $match 1] $prefix[lindex $match 1]
            }
            {^(?:equiv|merge) "([^"]+)" "([^"]+)"} {
                join_names $prefix[lindex $match 1] $prefix[lindex $match 2]
            }
            {^(?:device|fet) } {
                incr devices
            }
        }
    }
    return $devices
}

proc tile::root {name} {
    variable parent
    if {![info exists parent($name)]} {
        set parent($name) $name
    }
    while {$parent($name) ne $name} {
        set parent($name) $parent($parent($name))
        set name $parent($name)
    }
    return $name
}

proc tile::join_names {first second} {
    variable parent
    set a [root $first]
    set b [root $second]
    if {$a ne $b} {
        set parent($a) $b
    }
}
