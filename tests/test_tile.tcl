# Tile and dummy_row primitives: pitch, seams and extracted nets, in Magic batch
source [file join [file dirname [info script]] harness.tcl]

set library [file join $harness::root build mag]
set scratch [file join $harness::root build tests tile]
set cells [file join $scratch cells]
file delete -force $scratch
file mkdir $cells

# Runs one Magic script body with the primitives loaded, in a top cell of its own; returns the
# output, or raises an error holding it when the script fails
proc in_magic {name body} {
    global scratch
    lassign [magic_run $scratch $name {dummy_row} "snap internal\n$body"] code output
    if {$code} {
        error $output
    }
    return $output
}

# One command run in Magic, its result printed for result_of
proc in_magic_result {name command} {
    return [in_magic $name "[list set command $command]\nputs \"RESULT_DICT \[{*}\$command\]\""]
}

# A tile call in Magic with the built cells and the test's own cells
proc tiled {name grid columns rows args} {
    global library cells scratch
    return [in_magic_result $name [list tile $grid $columns $rows -library [list $cells $library] -scratch [file join $scratch extract $name] {*}$args]]
}

# A tile call in Magic, then a change to the placed cells and the read-back check run again
proc changed_after {name grid columns rows flips change} {
    global library cells scratch
    set arguments [list $grid $columns $rows -flips $flips -library [list $cells $library] -scratch [file join $scratch extract $name]]
    return [in_magic $name "[list set arguments $arguments]
        tile {*}\$arguments
        units internal
        $change
        tile::check_placed \[tile::plan {*}\$arguments\]"]
}

proc result_of {output} {
    if {![regexp -line {^RESULT_DICT (.*)$} $output -> found]} {
        error "no result in: [string range $output end-400 end]"
    }
    return $found
}

# Test cells, drawn once: a strap-sized cell whose VSS rail stops short of both ends, one with no
# word-line poly, bitcell-sized cells whose bitlines stop short of both ends or run their full height
# shifted along x, and a dummy row cell whose bitlines are tied to VDD
source [file join $library bitcell_dvt_frame.tcl]
set strap [format %.3f [expr {$frame(width) / 2.0}]]
file copy -force [file join $library bitcell_dummy_row.mag] [file join $cells tied_dummy_row.mag]
set setup [subst -nocommands {
    proc u {value} { return [prim::units \$value test] }
    proc draw {name width rails poly bitlines {shift 0}} {
        load \$name -silent
        snap internal
        lassign [list $frame(vdd)] vdd_low vdd_high
        lassign [list $frame(vss)] vss_low vss_high
        foreach {net low high inset} [list VDD \$vdd_low \$vdd_high 0 VSS \$vss_low \$vss_high \$rails] {
            prim::paint_box m1 [u \$inset] [u \$low] [expr {[u \$width] - [u \$inset]}] [u \$high]
            prim::label_box \$net metal1 [u \$inset] [u \$low] [expr {[u \$width] - [u \$inset]}] [u \$high]
        }
        if {\$poly} {
            prim::paint_box poly 0 [u [lindex [list $frame(wl)] 0]] [u \$width] [u [lindex [list $frame(wl)] 1]]
        }
        if {\$bitlines ne ""} {
            foreach {low high} [list $frame(bitlines)] net {BL BLB} {
                set x0 [expr {[u \$low] + [u \$shift]}]
                set x1 [expr {[u \$high] + [u \$shift]}]
                prim::paint_box m2 \$x0 [u \$bitlines] \$x1 [expr {[u $frame(height)] - [u \$bitlines]}]
                prim::label_box \$net metal2 \$x0 [u \$bitlines] \$x1 [expr {[u $frame(height)] - [u \$bitlines]}]
            }
        }
        property FIXED_BBOX "0 0 [u \$width] [u $frame(height)]"
        save [file join $cells \$name]
    }
    draw rail_cut $strap 0.1 1 ""
    draw no_poly $strap 0 0 ""
    draw short_bitlines $frame(width) 0 1 0.1
    draw right_bitlines $frame(width) 0 1 0 0.005
    draw left_bitlines $frame(width) 0 1 0 -0.005
    draw edge_bitlines $frame(width) 0 1 0 0.255

    load [file join $cells tied_dummy_row]
    snap internal
    foreach {low high} [list $frame(bitlines)] {
        box values [u \$low] [u [lindex [list $frame(vdd)] 0]] [u \$high] [expr {[u [lindex [list $frame(vdd)] 0]] + [u 0.26]}]
        paint via1
    }
    save [file join $cells tied_dummy_row]
}]
if {[catch {in_magic setup $setup} message]} {
    puts "setup of the test cells failed: [string range $message end-600 end]"
}

# Garbled cells
foreach path [glob [file join $harness::root tests cases tile *.mag]] {
    file copy -force $path $cells
}

# Exact abutment
case "exact abutment passes: strap then bitcell, bitcell then strap, mirrored rows" {
    set result [result_of [tiled exact {{bitcell_strap bitcell_dvt bitcell_dvt bitcell_strap} {bitcell_strap bitcell_dvt bitcell_dvt bitcell_strap}} \
        [list $strap $frame(width) $frame(width) $strap] $frame(height) -flips {plain mirror}]]
    expect {[dict get $result box] eq [list 0.000 0.000 [format %.3f [expr {2 * $strap + 2 * $frame(width)}]] [format %.3f [expr {2 * $frame(height)}]]]} "box of the tile, got [dict get $result box]"
    expect {[llength [dict get $result instances]] == 8} "8 instances"
    set mirrored [lsearch -inline -index 0 [dict get $result instances] tile_1_1]
    expect {$mirrored eq [list tile_1_1 bitcell_dvt 1 1 v $strap [format %.3f [expr {2 * $frame(height)}]]]} "tile_1_1 mirrored at the row top, got $mirrored"
}

case "exact abutment passes with mirrored columns" {
    tiled columns {{bitcell_dvt bitcell_dvt}} $frame(width) $frame(height) -column_flips {plain mirror}
}

# Gaps and overlaps of one grid step, in both orders of two unequal cells
foreach {label grid pitches pattern} [list \
    "gap, strap then bitcell" {{bitcell_strap bitcell_dvt}} [list [expr {$strap + 0.005}] $frame(width)] {gap of 0.005 um between bitcell_strap \(row 0, column 0\) and bitcell_dvt} \
    "gap, bitcell then strap" {{bitcell_dvt bitcell_strap}} [list [expr {$frame(width) + 0.005}] $strap] {gap of 0.005 um between bitcell_dvt \(row 0, column 0\) and bitcell_strap} \
    "overlap, strap then bitcell" {{bitcell_strap bitcell_dvt}} [list [expr {$strap - 0.005}] $frame(width)] {overlap of 0.005 um between bitcell_strap} \
    "overlap, bitcell then strap" {{bitcell_dvt bitcell_strap}} [list [expr {$frame(width) - 0.005}] $strap] {overlap of 0.005 um between bitcell_dvt} \
] {
    case_error "one grid step of $label fails" $pattern {
        tiled step_[incr step] $grid $pitches $frame(height)
    }
}

foreach {label grid rows pattern} [list \
    "gap, dummy row under bitcell" {bitcell_dummy_row bitcell_dvt} [list [expr {$frame(height) + 0.005}] $frame(height)] {gap of 0.005 um between bitcell_dummy_row \(row 0, column 0\) and bitcell_dvt \(row 1, column 0\) above} \
    "gap, bitcell under dummy row" {bitcell_dvt bitcell_dummy_row} [list [expr {$frame(height) + 0.005}] $frame(height)] {gap of 0.005 um between bitcell_dvt \(row 0, column 0\) and bitcell_dummy_row} \
    "overlap, dummy row under bitcell" {bitcell_dummy_row bitcell_dvt} [list [expr {$frame(height) - 0.005}] $frame(height)] {overlap of 0.005 um between bitcell_dummy_row} \
    "overlap, bitcell under dummy row" {bitcell_dvt bitcell_dummy_row} [list [expr {$frame(height) - 0.005}] $frame(height)] {overlap of 0.005 um between bitcell_dvt} \
] {
    case_error "one grid step of $label fails" $pattern {
        tiled step_[incr step] [lmap name $grid {list $name}] $frame(width) $rows -flips {plain mirror}
    }
}

set tall [format %.3f $frame(height)]
case_error "a last column one grid step wider than its cell fails" "bitcell_strap \\(row 0, column 1\\) is 0.945 x $tall um on a pitch of 0.950 x $tall" {
    tiled last_column {{bitcell_dvt bitcell_strap}} [list $frame(width) [expr {$strap + 0.005}]] $frame(height)
}

# Missing, unreadable and garbled cells
foreach {label name pattern} {
    "a missing cell" no_such_cell {cell no_such_cell is missing}
    "a file that is not a Magic layout" not_magic {not a Magic layout}
    "a layout cut short" cut_short {cut short}
    "a layout without FIXED_BBOX" no_outline {no FIXED_BBOX}
    "a garbled rect line" bad_rect {line 5 cannot be read}
    "an unknown line" odd_line {line 6 cannot be read}
} {
    case_error "$label fails" $pattern {
        tiled cell_[incr step] [list [list bitcell_dvt $name]] $frame(width) $frame(height)
    }
}

case_error "a cell that cannot be read fails" {missing or unreadable} {
    set path [file join $cells unreadable.mag]
    file copy -force [file join $library bitcell_dvt.mag] $path
    file attributes $path -permissions 000
    # Root reads a file without permissions, so a folder of that name stands in for it
    if {[file readable $path]} {
        file delete $path
        file mkdir $path
    }
    tiled unreadable {{bitcell_dvt unreadable}} $frame(width) $frame(height)
}

# Garbled, off-grid and missing arguments
foreach {label columns rows flips pattern} [list \
    "a garbled pitch" 1.89x $frame(height) plain {is not a number} \
    "an off-grid pitch" 1.8925 $frame(height) plain {off the 5 nm grid} \
    "a zero pitch" 0 $frame(height) plain {not above zero} \
    "a missing row pitch" $frame(width) {} plain {expected one row pitch for all or 1 of them, got 0} \
    "too many column pitches" [list $frame(width) $frame(width)] $frame(height) plain {expected one column pitch for all or 1 of them, got 2} \
    "a garbled flip" $frame(width) $frame(height) sideways {neither plain nor mirror} \
    "a missing flip" $frame(width) $frame(height) {plain plain} {expected 1 row flips} \
] {
    case_error "$label fails" $pattern {
        tiled argument_[incr step] {{bitcell_dvt}} $columns $rows -flips $flips
    }
}

case_error "an off-grid place fails" {off the 5 nm grid} {
    tiled off_grid_place {{bitcell_dvt}} $frame(width) $frame(height) -at {0.0025 0}
}

case_error "a second tile under the same name fails" {already holds an instance named tile_0_0} {
    global library cells scratch
    in_magic same_name [string map [list @L [list [list $cells $library]] @S [file join $scratch extract same_name] @W $frame(width) @H $frame(height)] {
        tile {{bitcell_dvt}} @W @H -library @L -scratch @S
        tile {{bitcell_dvt}} @W @H -library @L -scratch @S -at {0 10}
    }]
}

# Placed cells read back from Magic
set bitcells {{bitcell_dvt bitcell_dvt} {bitcell_dvt bitcell_dvt}}
case "an untouched tile passes the read-back called again" {
    global bitcells
    changed_after untouched $bitcells $frame(width) $frame(height) {plain mirror} {}
}

foreach {label instance move pattern} {
    "right" tile_0_1 {move right 1} {bitcell_dvt \(row 0, column 1\) as tile_0_1 is placed at x 1.895..3.785 y 0.000..3.350 um, 0.005 um right of its slot at x 1.890..3.780 y 0.000..3.350 um}
    "left" tile_0_1 {move left 1} {tile_0_1 is placed at x 1.885..3.775 y 0.000..3.350 um, 0.005 um left of its slot}
    "up, mirrored row" tile_1_0 {move up 1} {bitcell_dvt \(row 1, column 0\) as tile_1_0 is placed at x 0.000..1.890 y 3.355..6.705 um, 0.005 um above its slot at x 0.000..1.890 y 3.350..6.700 um}
    "down, mirrored row" tile_1_0 {move down 1} {tile_1_0 is placed at x 0.000..1.890 y 3.345..6.695 um, 0.005 um below its slot}
} {
    case_error "a cell moved one grid step $label after placement fails the read-back" "cells off their pitch as read back from Magic:.*$pattern" {
        global bitcells
        changed_after moved_[incr step] $bitcells $frame(width) $frame(height) {plain mirror} "select cell $instance\n$move"
    }
}

case_error "a cell flipped in place after placement fails the read-back" {tile_0_1 is turned 0h where its slot asks for 0} {
    global bitcells
    changed_after sideways $bitcells $frame(width) $frame(height) {plain mirror} "select cell tile_0_1\nsideways"
}

case_error "a mirrored cell turned upright after placement fails the read-back" {tile_1_1 is turned 0 where its slot asks for 180h} {
    global bitcells
    changed_after upright $bitcells $frame(width) $frame(height) {plain mirror} "select cell tile_1_1\nupsidedown"
}

case_error "a cell deleted after placement fails the read-back" {bitcell_dvt \(row 0, column 0\) is not in deleted as tile_0_0} {
    global bitcells
    changed_after deleted $bitcells $frame(width) $frame(height) {plain mirror} "select cell tile_0_0\ndelete"
}

case_error "a cell that Magic renames on placement fails the read-back" {no_poly \(row 0, column 1\) as tile_0_1 holds cell 'no_poly_a' read from .*/no_poly, not no_poly} {
    # The edit cell carries the name of a tiled cell, so getcell loads the tiled one under another name
    tiled no_poly {{bitcell_dvt no_poly}} [list $frame(width) $strap] $frame(height)
}

case_error "the read-back with a garbled plan fails" {check_placed needs a plan from tile::plan} {
    in_magic garbled_plan {tile::check_placed {slots}}
}

case_error "the read-back with a plan for another tile fails" {bitcell_dvt \(row 0, column 0\) is not in other_plan as other_0_0} {
    global library
    in_magic other_plan [string map [list @L [list $library] @W $frame(width) @H $frame(height)] {
        tile {{bitcell_dvt}} @W @H -library @L -scratch extract/other_plan
        tile::check_placed [tile::plan {{bitcell_dvt}} @W @H -library @L -name other]
    }]
}

case "a tile call made in microns is placed on its slots and leaves the units in microns" {
    global library scratch
    set output [in_magic microns [string map [list @L [list $library] @S [file join $scratch extract microns] @W $frame(width) @H $frame(height)] {
        units microns
        set placed [tile {{bitcell_dvt bitcell_dvt}} @W @H -library @L -scratch @S]
        puts "UNITS [units]"
        units internal
        puts "ABUTMENT [instance list abutment tile_0_1]"
        puts "RESULT_DICT $placed"
    }]]
    set found [lsearch -inline -index 0 [dict get [result_of $output] instances] tile_0_1]
    expect {$found eq [list tile_0_1 bitcell_dvt 0 1 0 $frame(width) 0.000]} "tile_0_1 at x $frame(width), got $found"
    set width [expr {round($frame(width) / 0.005)}]
    set height [expr {round($frame(height) / 0.005)}]
    expect {[regexp -line "^ABUTMENT $width 0 [expr {2 * $width}] $height\$" $output]} "tile_0_1 in Magic at $width 0 in 5 nm steps: [string range $output end-300 end]"
    expect {[regexp -line {^UNITS microns} $output]} "units left in microns"
}

# Seams
set vss_span [join $frame(vss) ..]
case_error "a rail stopping short of the seam fails, cut cell on the right" "metal1 \\(VSS\\) of bitcell_dvt \\(row 0, column 0\\) at y $vss_span um meets nothing on its right seam with rail_cut" {
    tiled rail_right {{bitcell_dvt rail_cut}} [list $frame(width) $strap] $frame(height)
}

case_error "a rail stopping short of the seam fails, cut cell on the left" "metal1 \\(VSS\\) of bitcell_dvt \\(row 0, column 1\\) at y $vss_span um meets nothing on its left seam with rail_cut" {
    tiled rail_left {{rail_cut bitcell_dvt}} [list $strap $frame(width)] $frame(height)
}

case_error "a word line with no poly beyond the seam fails" {poly of bitcell_dvt \(row 0, column 0\) at y 0.420..0.570 um meets nothing on its right seam with no_poly} {
    tiled no_poly_seam {{bitcell_dvt no_poly}} [list $frame(width) $strap] $frame(height)
}

case_error "bitlines stopping short of the seam above fail" {metal2 \(BL\) of bitcell_dvt \(row 0, column 0\) at x 0.215..0.475 um meets nothing on its top seam with short_bitlines} {
    tiled bitlines_above {{bitcell_dvt} {short_bitlines}} $frame(width) $frame(height)
}

case_error "bitlines stopping short of the seam below fail" {metal2 \(BLB\) of bitcell_dvt \(row 1, column 0\) at x 1.415..1.675 um meets nothing on its bottom seam with short_bitlines} {
    tiled bitlines_below {{short_bitlines} {bitcell_dvt}} $frame(width) $frame(height) -flips {plain mirror}
}

# Exact abutment of carrying layers
foreach {label grid flips pattern} {
    "shifted right above a bitcell" {{bitcell_dvt} {right_bitlines}} {plain plain}
        {metal2 \(BL\) of bitcell_dvt \(row 0, column 0\) at x 0.215..0.475 um meets x 0.220..0.480 um on its top seam with right_bitlines \(row 1, column 0\), which is not an exact abutment}
    "shifted right below a bitcell" {{right_bitlines} {bitcell_dvt}} {plain mirror}
        {metal2 \(BLB\) of bitcell_dvt \(row 1, column 0\) at x 1.415..1.675 um meets x 1.420..1.680 um on its bottom seam with right_bitlines \(row 0, column 0\), which is not an exact abutment}
    "shifted left above a bitcell" {{bitcell_dvt} {left_bitlines}} {plain plain}
        {metal2 \(BL\) of left_bitlines \(row 1, column 0\) at x 0.210..0.470 um meets x 0.215..0.475 um on its bottom seam with bitcell_dvt}
    "shifted left below a bitcell" {{left_bitlines} {bitcell_dvt}} {plain mirror}
        {metal2 \(BLB\) of left_bitlines \(row 0, column 0\) at x 1.410..1.670 um meets x 1.415..1.675 um on its top seam with bitcell_dvt}
    "overlapping a bitcell's bitline by 5 nm at its edge" {{bitcell_dvt} {edge_bitlines}} {plain plain}
        {metal2 \(BL\) of bitcell_dvt \(row 0, column 0\) at x 0.215..0.475 um meets x 0.470..0.730 um on its top seam with edge_bitlines}
} {
    case_error "bitlines $label fail the exact abutment" $pattern {
        tiled seam_[incr step] $grid $frame(width) $frame(height) -flips $flips
    }
}

# Nets after extraction
case_error "a dummy row with its bitlines tied to VDD fails the supply check" {merged with a supply.*tile_1_0/BL, tile_1_0/BLB on the net of tile_0_0/VDD} {
    tiled tied {{tied_dummy_row} {bitcell_dvt}} $frame(width) $frame(height) -flips {plain mirror}
}

case_error "a dummy row cell in a live row holds the word line on VSS and fails" {merged with a supply.*tile_0_0/WL on the net of} {
    tiled wl_tied {{bitcell_dvt bitcell_dummy_row}} $frame(width) $frame(height)
}

case_error "a dummy column cell in a live column ties the bitlines to VDD and fails" {merged with a supply.*tile_1_0/BL, tile_1_0/BLB on the net of tile_0_0/VDD} {
    tiled bl_tied {{bitcell_dummy_col} {bitcell_dvt}} $frame(width) $frame(height) -flips {plain mirror}
}

case_error "a missing extraction fails" {no extraction of nothing_here} {
    in_magic missing_ext [list tile::nets_of $scratch nothing_here ""]
}

# dummy_row
case "dummy_row row with corners places corner, dummies, corner" {
    global library scratch
    set output [in_magic_result dummy_row_row [list dummy_row row 2 $frame(width) $frame(height) -corners {1 1} -library $library -scratch [file join $scratch extract dummy_row_row]]]
    set cells_found [lmap instance [dict get [result_of $output] instances] {lindex $instance 1}]
    expect {$cells_found eq {bitcell_dummy_corner bitcell_dummy_row bitcell_dummy_row bitcell_dummy_corner}} "corner row corner, got $cells_found"
}

case "dummy_row column alternates its flips from the first" {
    global library scratch
    set output [in_magic_result dummy_row_column [list dummy_row column 3 $frame(width) $frame(height) -flip mirror -library $library -scratch [file join $scratch extract dummy_row_column]]]
    set found [lmap instance [dict get [result_of $output] instances] {list [lindex $instance 1] [lindex $instance 4]}]
    expect {$found eq {{bitcell_dummy_col v} {bitcell_dummy_col 0} {bitcell_dummy_col v}}} "three dummy columns, mirrored first, got $found"
}

foreach {label arguments pattern} {
    "a garbled kind" {diagonal 2} {neither row nor column}
    "a count of zero" {row 0} {at least 1}
    "a garbled corner flag" {row 2 yes 0} {corner flag is 0 or 1}
} {
    case_error "dummy_row::cells with $label fails" $pattern {
        in_magic dummy_[incr step] "dummy_row::cells $arguments"
    }
}

case_error "dummy_row with a garbled flip fails" {neither plain nor mirror} {
    in_magic dummy_flip "dummy_row row 1 $frame(width) $frame(height) -flip upside -library $library"
}

# Dummy rows in the same tile call as strapped live rows
set live {bitcell_strap bitcell_dummy_col bitcell_dvt bitcell_dvt bitcell_dummy_col bitcell_strap}
set live_pitches [list $strap $frame(width) $frame(width) $frame(width) $frame(width) $strap]
set ring {bitcell_strap bitcell_dummy_corner bitcell_dummy_row bitcell_dummy_row bitcell_dummy_corner bitcell_strap}

case "dummy rows carrying the strap slots pass above and below a live row" {
    global ring live live_pitches
    tiled strapped_ring [list $ring $live $ring] $live_pitches $frame(height) -flips {plain mirror plain}
}

case "the 16x16 grid of 378 cells with its dummy ring passes, read back in under 5 s" {
    global library scratch strap
    set grid {}
    set flips {}
    for {set r 0} {$r < 18} {incr r} {
        if {$r == 0 || $r == 17} {
            lassign {bitcell_dummy_row bitcell_dummy_corner} middle side
        } else {
            lassign {bitcell_dvt bitcell_dummy_col} middle side
        }
        set eight [lrepeat 8 $middle]
        lappend grid [list bitcell_strap $side {*}$eight bitcell_strap {*}$eight $side bitcell_strap]
        lappend flips [expr {$r % 2 ? "mirror" : "plain"}]
    }
    set pitches [list $strap $frame(width) {*}[lrepeat 8 $frame(width)] $strap {*}[lrepeat 8 $frame(width)] $frame(width) $strap]
    set arguments [list $grid $pitches $frame(height) -flips $flips -library $library -name cell -scratch [file join $scratch extract array_16x16]]
    set output [in_magic array_16x16 "[list set arguments $arguments]
        set placed \[tile {*}\$arguments\]
        puts \"COUNT \[llength \[dict get \$placed instances\]\]\"
        puts \"READBACK \[time {tile::check_placed \[tile::plan {*}\$arguments\]}\]\""]
    expect {[regexp -line {^COUNT 378$} $output]} "378 instances: [string range $output end-300 end]"
    expect {[regexp -line {^READBACK (\d+) microseconds} $output -> took] && $took < 5e6} "a read-back under 5 s: [string range $output end-300 end]"
}

foreach {label grid pattern} [list \
    "at the bottom" [list [lrange $ring 1 end] $live] {every row must hold the same number of cells, but row 0 holds 5 and row 1 holds 6} \
    "at the top" [list $live [lrange $ring 0 end-1]] {every row must hold the same number of cells, but row 0 holds 6 and row 1 holds 5} \
] {
    case_error "a dummy row one strap slot short $label fails" $pattern {
        tiled short_ring_[incr step] $grid $live_pitches $frame(height) -flips {plain mirror}
    }
}

foreach {label grid pattern} [list \
    "first" [list [lreplace $ring 0 0 bitcell_dummy_row] $live] \
        "bitcell_dummy_row \\(row 0, column 0\\) is 1.890 x $tall um on a pitch of 0.945 x $tall um" \
    "last" [list $live [lreplace $ring end end bitcell_dummy_row]] \
        "bitcell_dummy_row \\(row 1, column 5\\) is 1.890 x $tall um on a pitch of 0.945 x $tall um" \
] {
    case_error "a dummy row with a dummy cell in its $label strap slot fails" "cells off their pitch.*$pattern" {
        tiled dummy_in_strap_[incr step] $grid $live_pitches $frame(height) -flips {plain mirror}
    }
}

# Demonstration block
case "demo_tile is built and passes the tile checks" {
    global scratch library
    set here [pwd]
    cd $harness::root
    set code [catch {exec env SCRIPT=cells/demo_tile/layout.tcl BUILD=[file join $scratch demo] LIBRARY=$library \
        magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] tools/batch.tcl < /dev/null 2>@1} output]
    cd $here
    expect {$code == 0} "the layout script ran: [string range $output end-600 end]"
    set block_height [format %.3f [expr {4 * $frame(height)}]]
    expect {[string match "*demo_tile: 24 cells in 0.000 0.000 9.450 $block_height um*" $output]} "24 cells in 9.45 x $block_height um: [string range $output end-300 end]"
    expect {[file exists [file join $scratch demo gds demo_tile.gds]]} "a GDS"
}

case "the committed demo_tile netlist is what its generator writes" {
    global scratch
    set fresh [file join $scratch demo_tile.spice]
    lassign [run_in_root tclsh cells/demo_tile/schematic.tcl $fresh] code output
    expect {$code == 0} "the generator ran: $output"
    set texts {}
    foreach path [list $fresh [file join $harness::root cells demo_tile demo_tile.spice]] {
        set handle [open $path]
        lappend texts [read $handle]
        close $handle
    }
    expect {[lindex $texts 0] eq [lindex $texts 1]} "the same text"
    expect {[regexp -all -line {^X\S+ .* bitcell_dvt$} [lindex $texts 0]] == 16} "16 bitcell instances"
    expect {![regexp -nocase {\sm\s*=} [lindex $texts 0]]} "no m= on an instance"
}

case_error "the netlist generator refuses a garbled row count" {whole numbers of at least 1} {
    global scratch
    set params [file join $scratch garbled_params.tcl]
    set handle [open $params w]
    puts $handle "set demo(rows) two\nset demo(columns) 2"
    close $handle
    lassign [run_in_root tclsh cells/demo_tile/schematic.tcl [file join $scratch garbled.spice] $params] code output
    if {$code} {
        error $output
    }
}

harness::report
