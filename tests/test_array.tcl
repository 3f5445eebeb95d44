# Array layouts: the tiling script, its outline, and the tap faults planted in copies
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests array]
file delete -force $scratch
file mkdir $scratch
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# A copy of the sources that the tiling script reads, with the built cells, optionally patched
proc copy_tree {name {patch ""}} {
    global scratch
    set top [file join $scratch $name]
    file mkdir [file join $top build] [file join $top tools]
    foreach folder {arrays lib} {
        file copy [file join $harness::root $folder] $top
    }
    file copy [file join $harness::root tools batch.tcl] [file join $top tools]
    file copy [file join $harness::root build mag] [file join $top build]
    if {$patch ne ""} {
        set here [pwd]
        cd $top
        set code [catch {exec patch -p1 -s -i [file join $harness::root $patch] 2>@1} output]
        cd $here
        if {$code} {
            error "patch $patch did not apply: $output"
        }
    }
    return $top
}

# Runs the tiling script for one array in a tree; returns {exit_code output}
proc build_array {top array} {
    global rc
    set here [pwd]
    cd $top
    set code [catch {exec env ARRAY=$array BUILD=[file join $top build] SCRIPT=arrays/build.tcl \
        magic -dnull -noconsole -rcfile $rc tools/batch.tcl < /dev/null 2>@1} output]
    cd $here
    return [list $code $output]
}

# Broken rules of Magic's full style on a written GDS, as a dict of rule and count
proc full_drc {top array} {
    set output [lindex [magic_run $top drc_$array {} [string map [list @GDS [file join $top build gds $array.gds] @CELL $array] {
        gds read @GDS
        load @CELL
        select top cell
        expand
        drc style drc(full)
        drc on
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            puts "RULE [llength $boxes] $why"
        }
        puts DRC_DONE
    }]] 1]
    if {![string match *DRC_DONE* $output]} {
        error "Magic's DRC did not finish: [string range $output end-600 end]"
    }
    set rules {}
    foreach {- count why} [regexp -all -inline -line {^RULE (\d+) (.*)$} $output] {
        dict set rules $why $count
    }
    return $rules
}

# Outlines
set clean [copy_tree clean]
foreach {array outline cells} {
    array_8x8 {22.540 x 35.250} 120
    array_16x16 {38.605 x 62.050} 378
} {
    case "$array is tiled into a $outline um block of $cells cells" {
        lassign [build_array $clean $array] code output
        expect {$code == 0} "the tiling script ran: [string range $output end-600 end]"
        expect {[regexp "$array: $cells cells in" $output]} "$cells cells placed"
        expect {[regexp "$array: block 0.000 0.000 \[0-9.\]+ \[0-9.\]+ um, $outline um" $output]} "an outline of $outline um"
    }
}

case "the clean 8x8 breaks no rule of Magic's full style" {
    set rules [full_drc $clean array_8x8]
    expect {[dict size $rules] == 0} "no broken rule, got $rules"
}

# Tap faults: each must fire its own latch-up rule and nothing else
foreach {patch array rule} {
    tests/faults/strap_ntap_removed.patch array_8x8 {P-diff distance to N-tap must be < 15.0um (LU.3)}
    tests/faults/strap_ptap_removed.patch array_16x16 {N-diff distance to P-tap must be < 15.0um (LU.2)}
} {
    case "[file rootname [file tail $patch]] breaks only [lindex $rule end] in $array" {
        set top [copy_tree [file rootname [file tail $patch]] $patch]
        lassign [build_array $top $array] code output
        expect {$code == 0} "the patched tiling script ran: [string range $output end-600 end]"
        set rules [full_drc $top $array]
        expect {[dict keys $rules] eq [list $rule]} "only '$rule', got $rules"
    }
}

# Missing and garbled inputs
case_error "an unknown array name fails" {ARRAY must name one of array_16x16 array_8x8} {
    lassign [build_array $clean array_4x4] code output
    if {$code} {
        error $output
    }
}

case_error "a garbled column count fails" {counts of array_8x8 must be whole numbers} {
    set top [copy_tree garbled]
    write_text [file join $top arrays params.tcl] "set arrays(array_8x8) {8 eight}\nset strap_every 8\n"
    lassign [build_array $top array_8x8] code output
    if {$code} {
        error $output
    }
}

case_error "a missing row frame fails" {bitcell_dvt_frame.tcl} {
    set top [copy_tree no_frame]
    file delete [file join $top build mag bitcell_dvt_frame.tcl]
    lassign [build_array $top array_8x8] code output
    if {$code} {
        error $output
    }
}

harness::report
