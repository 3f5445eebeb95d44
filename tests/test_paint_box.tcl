# Units of prim::paint_box: whole internal units (5 nm) only
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests paint_box]
file mkdir $scratch

proc in_magic {name body} {
    global scratch
    return [magic_run $scratch $name {common} $body]
}

# Outline of the cell and the layers inside it, in internal units
set read_back {
    snap internal
    select top cell
    puts "OUTLINE [box values]"
    select area
    puts "LAYERS [lindex [what -list] 0]"
}

proc outline_of {output} {
    if {![regexp {OUTLINE ([^\n]*)} $output -> outline]} {
        error "no outline read back: [string range $output end-300 end]"
    }
    return $outline
}

case "a box of 0.42 by 0.17 um in internal units paints at that size" {
    lassign [in_magic p_right "prim::paint_box metal1 0 0 \[prim::units 0.42 width\] \[prim::units 0.17 height\]\n$read_back"] code output
    expect {$code == 0} "magic ran: [string range $output end-300 end]"
    expect {[outline_of $output] eq {0 0 84 34}} "outline 0 0 84 34, got [outline_of $output]"
    expect {[regexp {LAYERS metal1\M} $output]} "metal1 under the box"
}

case "a box reaching the 200 um limit on both sides paints" {
    lassign [in_magic p_limit "prim::paint_box metal1 -40000 0 40000 34\n$read_back"] code output
    expect {$code == 0} "magic ran: [string range $output end-300 end]"
    expect {[outline_of $output] eq {-40000 0 40000 34}} "outline -40000 0 40000 34, got [outline_of $output]"
}

foreach {label box pattern} {
    "one step past the limit" {0 0 40001 34} {beyond 200 um}
    "one step past the limit below zero" {-40001 0 0 34} {beyond 200 um}
    "a box in um" {0 0 0.42 0.17} {not a whole number}
    "a box off the 5 nm grid" {0 0 84.5 34} {not a whole number}
    "the 16x16 array's outline in nm" {0 0 38605 62050} {beyond 200 um}
    "a bitcell's outline in nm" {0 0 1890 3350} {beyond 200 um}
    "a size with a unit suffix" {0 0 0.42um 0.17um} {not a whole number}
    "a size in nm with a unit suffix" {0 0 420n 170n} {not a whole number}
    "a garbled coordinate" {0 0 8x4 34} {not a whole number}
    "an empty coordinate" {0 0 {} 34} {not a whole number}
    "an empty box" {0 0 0 34} {empty box}
} {
    case "paint_box refuses $label" {
        set name r_[regsub -all {[^A-Za-z0-9]+} $label _]
        lassign [in_magic $name "prim::paint_box metal1 [list {*}$box]"] code output
        expect {$code != 0} "a failing exit, got 0"
        expect {[regexp -nocase -- $pattern $output]} "'$pattern' in: [string range $output end-300 end]"
    }
}

case "a refused box leaves the cell empty" {
    lassign [in_magic p_nothing "catch {prim::paint_box metal1 0 0 0.42 0.17}\n$read_back"] code output
    expect {$code == 0} "magic ran: [string range $output end-300 end]"
    expect {[outline_of $output] eq {0 0 1 1}} "the empty cell's outline 0 0 1 1, got [outline_of $output]"
    expect {![regexp {LAYERS \S} $output]} "no layer painted"
}

harness::report
