# Precharge row: column pitch, bitlines against the bitcell's, seams with its strap and the array
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root tests built_cells.tcl]

set scratch [file join $harness::root build tests precharge_layout]
set cells [file join $scratch cells]
file delete -force $scratch
file mkdir $cells

# A copy of a built cell under a new name, with each rect line of one section passed through change
# and the outline widened by grow internal units
proc changed_copy {name copy section change {grow 0}} {
    set lines {}
    set current ""
    foreach line [split [read_text [file join $::library $name.mag]] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> found]} {
            set current $found
        } elseif {$current eq $section && [regexp {^rect (.*)$} $line -> numbers]} {
            set line "rect [{*}$change {*}$numbers]"
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            set line "string FIXED_BBOX $x0 $y0 [expr {$x1 + $grow}] $y1"
        }
        lappend lines $line
    }
    write_text [file join $::cells $copy.mag] [join $lines \n]
}

# A tile call in Magic with the built cells and the test's own; raises the output when it fails
proc tiled {name grid columns rows args} {
    global library cells scratch
    set command [list tile $grid $columns $rows -library [list $cells $library] -scratch [file join $scratch extract $name] {*}$args]
    lassign [magic_run $scratch $name {tile} "snap internal\n[list set command $command]\nputs \"PLACED \[llength \[dict get \[{*}\$command\] instances\]\]\""] code output
    if {$code} {
        error $output
    }
    if {![regexp -line {^PLACED (\d+)$} $output -> count]} {
        error "no result in: [string range $output end-400 end]"
    }
    return $count
}

set column [um [lindex [size_of bitcell_dvt] 0]]
set strap [um [lindex [size_of bitcell_strap] 0]]
set array_row [um [lindex [size_of bitcell_dvt] 1]]
set row [um [lindex [size_of precharge] 1]]

# Pitch and bitlines
case "precharge is exactly one bitcell column wide, and its strap exactly the array's strap" {
    lassign [size_of precharge] width height
    lassign [size_of precharge_strap] strap_width strap_height
    expect {$width == [lindex [size_of bitcell_dvt] 0]} "width [um $width] um, bitcell column $column um"
    expect {$strap_width == [lindex [size_of bitcell_strap] 0]} "strap width [um $strap_width] um, array strap $strap um"
    expect {$strap_height == $height} "strap height [um $strap_height] um, precharge [um $height] um"
}

foreach net {BL BLB} {
    case "$net of the precharge lies at the x of the bitcell's $net on metal2 and reaches the bottom edge" {
        lassign [label_box precharge $net metal2] x0 y0 x1 y1
        lassign [label_box bitcell_dvt $net metal2] bx0 - bx1 -
        expect {$x0 == $bx0 && $x1 == $bx1} "x [um $x0]..[um $x1] um, bitcell [um $bx0]..[um $bx1] um"
        expect {$y0 == 0} "bottom at [um $y0] um"
    }
}

case "PREB, VDD and VSS run across both cells on metal1 at the same heights" {
    foreach net {PREB VDD VSS} {
        lassign [label_box precharge $net metal1] x0 y0 x1 y1
        lassign [label_box precharge_strap $net metal1] sx0 sy0 sx1 sy1
        expect {$x0 == 0 && $x1 == [lindex [size_of precharge] 0]} "$net across the precharge, got [um $x0]..[um $x1] um"
        expect {$sx0 == 0 && $sx1 == [lindex [size_of precharge_strap] 0]} "$net across the strap, got [um $sx0]..[um $sx1] um"
        expect {$y0 == $sy0 && $y1 == $sy1} "$net at y [um $y0]..[um $y1] um in both, strap [um $sy0]..[um $sy1] um"
    }
}

case "the site is half the column wide and as tall as the row" {
    set text [read_text [file join $harness::root build lef precharge_site.lef]]
    expect {[regexp {SITE precharge_site\s+CLASS CORE ;\s+SYMMETRY X Y ;\s+SIZE (\S+) BY (\S+) ;} $text -> site_width site_height]} "a SITE precharge_site with a SIZE"
    expect {$site_width == $strap && $site_height == $row} "$strap by $row um, got $site_width by $site_height"
}

case_error "the site writer refuses a frame without a height" {has no number for height} {
    set frame [write_text [file join $scratch no_height.tcl] "set frame(width) 1.890\n"]
    lassign [run_in_root tclsh tools/site.tcl $frame [file join $scratch no_height.lef] precharge_site] code output
    if {$code} {
        error $output
    }
}

# Seams in Magic
case "a precharge row abuts its straps in both column flips" {
    set count [tiled row {{precharge_strap precharge precharge precharge_strap}} [list $strap $column $column $strap] $row \
        -column_flips {plain plain mirror plain}]
    expect {$count == 4} "4 cells placed, got $count"
}

case "a precharge row over the array's mirrored top row abuts exactly" {
    set count [tiled over_array {{bitcell_strap bitcell_dummy_row bitcell_dummy_row bitcell_strap} {precharge_strap precharge precharge precharge_strap}} \
        [list $strap $column $column $strap] [list $array_row $row] -flips {mirror plain}]
    expect {$count == 8} "8 cells placed, got $count"
}

set wide [um [expr {[lindex [size_of precharge] 0] + 1}]]
case_error "a precharge one grid step too wide is refused by the seam check" \
    "nets broken at a seam:.*metal1 \\(VDD\\) of precharge_strap \\(row 0, column 2\\) at y [join [lmap index {1 3} {um [lindex [label_box precharge VDD metal1] $index]}] ..] um meets nothing on its left seam with precharge_wide" {
    changed_copy precharge precharge_wide "" {list} 1
    tiled too_wide {{precharge_strap precharge_wide precharge_strap}} [list $strap $wide $strap] $row
}

case_error "a precharge one grid step too wide on the column pitch is refused" "precharge_wide \\(row 0, column 1\\) is $wide x $row um on a pitch of $column x $row" {
    changed_copy precharge precharge_wide "" {list} 1
    tiled too_wide_pitch {{precharge_strap precharge_wide precharge_strap}} [list $strap $column $strap] $row
}

case_error "a precharge with BL one grid step right of the bitcell's is refused at the array's seam" \
    {metal2 \(BL\) of bitcell_dvt \(row 0, column 0\) at x 0.215..0.475 um meets x 0.220..0.480 um on its top seam with precharge_shifted \(row 1, column 0\), which is not an exact abutment} {
    set left [lindex [label_box precharge BL metal2] 0]
    changed_copy precharge precharge_shifted metal2 [list apply {{left x0 y0 x1 y1} {
        if {$x0 == $left} {
            incr x0
            incr x1
        }
        list $x0 $y0 $x1 $y1
    }} $left]
    tiled shifted {{bitcell_dvt} {precharge_shifted}} $column [list $array_row $row] -flips {mirror plain}
}

# The strap holds no device, so signoff's lvs cannot judge it, and Magic's extraction stands in
case "the strap extracts to its schematic: ports PREB VDD VSS and no device" {
    global scratch
    set gds [file join $harness::root build gds precharge_strap.gds]
    set netlist [file join $scratch precharge_strap.spice]
    lassign [magic_run $scratch strap_extract {} [join [list "gds read $gds" "load precharge_strap" "extract path $scratch" \
        "extract all" "ext2spice lvs" "ext2spice -o $netlist"] \n]] code output
    expect {$code == 0} "Magic extracted the strap: [string range $output end-300 end]"
    foreach path [list $netlist [file join $harness::root build schematic precharge_strap.spice]] {
        set text [read_text $path]
        expect {[regexp -line {^\.subckt precharge_strap (.*)$} $text -> ports]} ".subckt precharge_strap in $path"
        expect {[lsort [string trim $ports]] eq {PREB VDD VSS}} "ports PREB VDD VSS in $path, got $ports"
        set devices [regexp -all -line -inline {^[XxMmRrCcDdQq]\S*\s.*$} $text]
        expect {![llength $devices]} "no device in $path, got $devices"
    }
}

harness::report
