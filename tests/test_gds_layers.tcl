# No drawn cell carries the SRAM marker (areaid.sram, 81/2), which relaxes the kit's rules
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root tools gds_layers.tcl]

set scratch [file join $harness::root build tests gds]
file mkdir $scratch

# A minimal GDS of one rectangle on layer/datatype, without its ENDLIB when cut
proc rectangle_gds {path layer datatype {cut 0}} {
    set gds ""
    append gds [binary format SccS 6 0 2 600]
    append gds [binary format Scc 28 1 2][binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    append gds [binary format Scc 8 2 6]CELL
    append gds [binary format Scc 20 3 5][binary format W2 {0 0}]
    append gds [binary format Scc 28 5 2][binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    append gds [binary format Scc 8 6 6]MARK
    append gds [binary format Scc 4 8 0]
    append gds [binary format SccS 6 13 2 $layer]
    append gds [binary format SccS 6 14 2 $datatype]
    append gds [binary format Scc 44 16 3][binary format I10 {0 0 100 0 100 100 0 100 0 0}]
    append gds [binary format Scc 4 17 0]
    append gds [binary format Scc 4 7 0]
    if {!$cut} {
        append gds [binary format Scc 4 4 0]
    }
    set handle [open $path wb]
    puts -nonewline $handle $gds
    close $handle
}

set cells {bitcell_dvt bitcell_svt bitcell_strap bitcell_dummy_row bitcell_dummy_col bitcell_dummy_corner demo_pair demo_mirror demo_ring demo_tile}
foreach cell $cells {
    case "$cell draws no SRAM marker" {
        set found [gds::layers [file join $harness::root build gds $cell.gds]]
        expect {[llength $found] > 5} "shapes on several layers, got $found"
        expect {"81/2" ni $found} "no 81/2 in $found"
    }
}

case "a rectangle on 81/2 is seen" {
    rectangle_gds [file join $scratch marker.gds] 81 2
    expect {[gds::layers [file join $scratch marker.gds]] eq {81/2}} "81/2 alone"
}

case "a rectangle on 81/1 is not taken for the marker" {
    rectangle_gds [file join $scratch other.gds] 81 1
    expect {[gds::layers [file join $scratch other.gds]] eq {81/1}} "81/1 alone"
}

case_error "a GDS cut short fails" {ENDLIB|cut short|runs past} {
    rectangle_gds [file join $scratch cut.gds] 81 2 1
    gds::layers [file join $scratch cut.gds]
}

case_error "a file that is no GDS fails" {runs past|too short|cut short|ENDLIB} {
    set path [file join $scratch text.gds]
    set handle [open $path w]
    puts $handle "not a stream file"
    close $handle
    gds::layers $path
}

case_error "a missing GDS fails" {cannot be read} {
    gds::layers [file join $scratch none.gds]
}

harness::report
