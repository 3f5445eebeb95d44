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

proc result_of {output} {
    if {![regexp -line {^RESULT_DICT (.*)$} $output -> found]} {
        error "no result in: [string range $output end-400 end]"
    }
    return $found
}

# Test cells, drawn once: a strap-sized cell whose VSS rail stops short of both ends, one with no
# word-line poly, a bitcell-sized cell whose bitlines stop short of both ends, and a dummy row cell
# whose bitlines are tied to VDD
source [file join $library bitcell_dvt_frame.tcl]
set strap [format %.3f [expr {$frame(width) / 2.0}]]
file copy -force [file join $library bitcell_dummy_row.mag] [file join $cells tied_dummy_row.mag]
set setup [subst -nocommands {
    proc u {value} { return [prim::units \$value test] }
    proc draw {name width rails poly bitlines} {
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
                prim::paint_box m2 [u \$low] [u \$bitlines] [u \$high] [expr {[u $frame(height)] - [u \$bitlines]}]
                prim::label_box \$net metal2 [u \$low] [u \$bitlines] [u \$high] [expr {[u $frame(height)] - [u \$bitlines]}]
            }
        }
        property FIXED_BBOX "0 0 [u \$width] [u $frame(height)]"
        save [file join $cells \$name]
    }
    draw rail_cut $strap 0.1 1 ""
    draw no_poly $strap 0 0 ""
    draw short_bitlines $frame(width) 0 1 0.1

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

# Seams
set vss_span [join $frame(vss) ..]
case_error "a rail stopping short of the seam fails, cut cell on the right" "metal1 \\(VSS\\) of bitcell_dvt \\(row 0, column 0\\) at y $vss_span um meets nothing on its right seam with rail_cut" {
    tiled rail_right {{bitcell_dvt rail_cut}} [list $frame(width) $strap] $frame(height)
}

case_error "a rail stopping short of the seam fails, cut cell on the left" "metal1 \\(VSS\\) of bitcell_dvt \\(row 0, column 1\\) at y $vss_span um meets nothing on its left seam with rail_cut" {
    tiled rail_left {{rail_cut bitcell_dvt}} [list $strap $frame(width)] $frame(height)
}

case_error "a word line with no poly beyond the seam fails" {poly of bitcell_dvt \(row 0, column 0\) at y 0.420..0.570 um meets nothing on its right seam with no_poly} {
    tiled no_poly {{bitcell_dvt no_poly}} [list $frame(width) $strap] $frame(height)
}

case_error "bitlines stopping short of the seam above fail" {metal2 \(BL\) of bitcell_dvt \(row 0, column 0\) at x 0.215..0.475 um meets nothing on its top seam with short_bitlines} {
    tiled bitlines_above {{bitcell_dvt} {short_bitlines}} $frame(width) $frame(height)
}

case_error "bitlines stopping short of the seam below fail" {metal2 \(BLB\) of bitcell_dvt \(row 1, column 0\) at x 1.415..1.675 um meets nothing on its bottom seam with short_bitlines} {
    tiled bitlines_below {{short_bitlines} {bitcell_dvt}} $frame(width) $frame(height) -flips {plain mirror}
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
