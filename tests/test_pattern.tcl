# Pattern generator: committed benches and vectors, the march, and the solver lever on the bitcell
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests pattern]
file delete -force $scratch
file mkdir $scratch

proc generate {folder args} {
    lassign [run_in_root tclsh arrays/pattern.tcl -out $folder {*}$args] code output
    if {$code} {
        error $output
    }
    return $output
}

# Vector lines of one array: a list of {cycle op row bits sense}
proc vectors_of {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string match "#*" $line] || [string match "array *" $line]} {
            continue
        }
        lappend found $line
    }
    return $found
}

set fresh [file join $scratch fresh]
case "the committed pattern benches and vectors are what the generator writes" {
    global fresh
    generate $fresh
    foreach name {pattern_8x8.sch pattern_8x8.vec pattern_16x16.sch pattern_16x16.vec} {
        expect {[read_text [file join $fresh $name]] eq [read_text [file join $harness::root benches $name]]} "$name unchanged"
    }
}

foreach {array rows columns} {8x8 8 8 16x16 16 16} {
    case "pattern_$array has 8 to 32 cycles on the corner words only" {
        global fresh
        set lines [vectors_of [file join $fresh pattern_$array.vec]]
        expect {[llength $lines] >= 8 && [llength $lines] <= 32} "8 to 32 cycles, got [llength $lines]"
        foreach line $lines {
            expect {[lindex $line 2] in [list 0 [expr {$rows - 1}]]} "row 0 or [expr {$rows - 1}] in '$line'"
            expect {[string length [lindex $line 3]] == $columns} "$columns bits in '$line'"
        }
    }

    case "every bit of both corner words of pattern_$array is written and read at 0 and at 1" {
        global fresh
        set stored {}
        set read {}
        foreach line [vectors_of [file join $fresh pattern_$array.vec]] {
            lassign $line cycle op row bits
            for {set c 0} {$c < $columns} {incr c} {
                set bit [string index $bits $c]
                if {$op eq "write"} {
                    dict set stored $row,$c $bit
                } else {
                    expect {[dict exists $stored $row,$c] && [dict get $stored $row,$c] eq $bit} "cycle $cycle reads back what was written at row $row column $c"
                    dict lappend read $row,$c $bit
                }
            }
        }
        foreach row [list 0 [expr {$rows - 1}]] {
            for {set c 0} {$c < $columns} {incr c} {
                expect {[lsort -unique [dict get $read $row,$c]] eq {0 1}} "row $row column $c read at both values"
            }
        }
    }

    case "each read of pattern_$array sees its neighbours at the other value" {
        global fresh
        foreach line [vectors_of [file join $fresh pattern_$array.vec]] {
            lassign $line cycle op row bits
            if {$op eq "read"} {
                expect {[string first 00 $bits] < 0 && [string first 11 $bits] < 0} "a checkerboard in cycle $cycle ($bits)"
            }
        }
    }
}

case "the 8x8 deck samples every column of every read and uses no controlled source" {
    global fresh
    set text [read_text [file join $fresh pattern_8x8.sch]]
    expect {[regexp -all {meas tran bl_\d+_\d+ find v\(bl\d+\) at=} $text] == 4 * 8} "32 bitline samples"
    expect {[regexp -all {meas tran blb_\d+_\d+ find v\(blb\d+\) at=} $text] == 4 * 8} "32 complement samples"
    expect {![regexp -line {^e(?!cho)\S* } $text]} "no E source, which stops KLU"
}

# Missing and garbled inputs
case_error "an array the sizes file does not hold fails" {has no array array_4x4} {
    generate [file join $scratch unknown] array_4x4
}

case_error "a garbled column count fails" {whole numbers of at least 2} {
    set params [write_text [file join $scratch garbled.tcl] "set arrays(array_8x8) {8 eight}\n"]
    generate [file join $scratch garbled] -params $params
}

case_error "a missing sizes file fails" {cannot read the array sizes} {
    generate [file join $scratch missing] -params [file join $scratch no_such_params.tcl]
}

# KLU through signoff's [spice] options must leave the bitcell's figures where they are
case "KLU leaves the bitcell's read current and read SNM unchanged at tt, 1.4 V, 27 C" {
    global scratch
    set config [file join $scratch bitcell_klu.toml]
    set text [read_text [file join $harness::root signoff bitcell.toml]]
    write_text $config "$text\n\[spice\]\noptions = \"klu\"\n"
    set figures {}
    foreach {label file} [list default signoff/bitcell.toml klu $config] {
        lassign [run_in_root signoff sim $file butterfly read_current --corner tt --at vdd=1.4 --at temp=27 \
            --samples 0 -j 2 --out [file join $scratch sim_$label]] code output
        foreach name {read_snm_mv iread_ua} {
            if {![regexp "$name=(\[-0-9.e+\]+)" $output -> value]} {
                error "no $name in the $label run: [string range $output end-600 end]"
            }
            dict set figures $label $name $value
        }
    }
    foreach name {read_snm_mv iread_ua} {
        set default [dict get $figures default $name]
        set klu [dict get $figures klu $name]
        expect {abs($klu - $default) <= 1e-3 * abs($default)} "$name $klu with KLU against $default within 0.1 %"
    }
}

harness::report
