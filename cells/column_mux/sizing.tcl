#!/usr/bin/env tclsh
# Read pfet width of column_mux from hand equations on the measured device constants
#
#   tclsh cells/column_mux/sizing.tcl ?--write? ?--constants FILE? ?--params FILE? ?--limits FILE?

source [file join [file dirname [file dirname [file normalize [info script]]]] bitcell_dvt sizing.tcl]

namespace eval mux_sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable grid 0.1
    variable fingers 2
    variable columns 4
    variable narrowest 4.0
    variable widest 12.0

    # Line levels of the resistance rows are this far inside the rails, V
    variable line_offset 0.1

    # Drain step of the small-signal resistance, and drain bias of the measured off current, V
    variable step 0.001
    variable off_bias 1.8

    # Magic's extraction of the kit puts this on each diffusion contact cut (ohm), and a strip of a
    # finger, inset 0.04 um from the diffusion's ends, holds a 0.17 um cut every 0.34 um. The shared
    # bitline strip carries both fingers and the two data-line strips one each, so a device has 1.5
    # cuts' worth of its strip in series. Set contacts to 0 for the schematic's figures.
    variable cut_resistance {pfet_01v8 585.0 nfet_01v8 185.0}
    variable cut 0.17
    variable cut_pitch 0.34
    variable cut_inset 0.04
    variable contacts 1

    # Hand figures without contacts against ngspice DC runs of the same two-finger devices and of the
    # read stack of cells/bitcell_dvt/params.tcl, at all 20 points of the rows. Over read widths of 7
    # to 10 um the hand droop came out 7.2 mV low (sf, 1.95 V, -40 C) to 5.9 mV high (fs, 1.4 V,
    # -40 C) of ngspice's, and at the sizing point (sf, 1.4 V, -40 C) 3.5 mV low to 3.5 mV high.
    # The hand resistance came out 0.975 to 1.243 times ngspice's and the leakage 0.76 to 1.15 times
    # at 125 C, and both checks divide by the low end. At -40 C ngspice's leakage is its gmin floor of
    # a few pA. tests/test_column_mux_sizing.tcl keeps one droop point and one resistance point.
    variable droop_error_low -0.0075
    variable droop_error_high 0.0065

    # The extracted droop bench reads over the hand with its contacts. At 9.6 um (signoff run
    # signoff/periphery.toml) it read 149.4 mV at sf, 1.4 V, -40 C against 133.4 mV by hand (123.5 mV
    # on the schematic), because Magic's extraction put about 208 ohm between the data line and each
    # finger's outer contact. On copies of the tree at other widths (signoff extract and signoff sim)
    # it put about 57 ohm there at 10.4 and 10.6 um, and 208 ohm again at 7.2, 10.0 and 10.8 um, and we
    # have not found what picks one or the other. The margin holds the hand's largest shortfall (10 mV)
    # and the larger excess (16 mV).
    variable droop_margin 0.026
    variable ron_ratio_low 0.97
    variable ron_ratio_high 1.25
    variable leakage_ratio_low 0.75

    variable cell_sizes
    variable lengths
    variable source
}

# ---- inputs

# Both constants files in one table: the bitcell's devices and the mux's. Each file is checked on
# its own by sizing::load_constants, which replaces the table, so the first is kept aside.
proc mux_sizing::load {args} {
    variable root
    variable cell_sizes
    variable lengths
    variable source
    set options [dict create \
        -constants [file join $root tests cases column_mux_constants.tcl] \
        -cell-constants [file join $root tests cases device_constants.tcl] \
        -params [file join $root cells column_mux params.tcl] \
        -cell-params [file join $root cells bitcell_dvt params.tcl]]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    lassign [dict values $options] mux_file cell_file params_file cell_params_file

    sizing::load_constants $cell_file
    array set cell [array get ::sizing::constants]
    sizing::load_constants $mux_file
    if {$cell(source) ne $::sizing::constants(source)} {
        error "the constants files come from different models ($cell(source) against $::sizing::constants(source))"
    }
    foreach key {corners temps} {
        set shared {}
        foreach item $::sizing::constants($key) {
            if {$item in $cell($key)} {
                lappend shared $item
            }
        }
        set cell($key) $shared
    }
    set cell(devices) [concat $cell(devices) $::sizing::constants(devices)]
    foreach key [array names ::sizing::constants] {
        if {$key ni {corners temps devices source}} {
            set cell($key) $::sizing::constants($key)
        }
    }
    array unset ::sizing::constants
    array set ::sizing::constants [array get cell]
    set source $cell(source)

    array set param [sizing::read_array $cell_params_file param]
    set cell_sizes {}
    foreach name {pd pu ax} {
        foreach key [list ${name}_model ${name}_w ${name}_l] {
            if {![info exists param($key)]} {
                error "$cell_params_file has no param($key)"
            }
            dict set cell_sizes $key $param($key)
        }
    }
    set mux [read_params $params_file]
    set lengths [list [dict get $mux read_l] [dict get $mux write_l]]
    return $mux
}

# Widths of the read stack in place of those of the bitcell's parameters, as a bench may draw them
proc mux_sizing::read_stack {access_w pulldown_w} {
    variable cell_sizes
    foreach {name value} [list access $access_w pull-down $pulldown_w] {
        if {![string is double -strict $value] || $value <= 0} {
            error "the $name width '$value' is not a positive number"
        }
    }
    dict set cell_sizes ax_w $access_w
    dict set cell_sizes pd_w $pulldown_w
}

# The mux array of a parameter file, its sizes checked as numbers
proc mux_sizing::read_params {file} {
    array set mux [sizing::read_array $file mux]
    foreach key {read_w read_l write_w write_l droop_share} {
        if {![info exists mux($key)] || ![string is double -strict $mux($key)] || $mux($key) <= 0} {
            error "$file has no positive number for mux($key)"
        }
    }
    return [array get mux]
}

# A point must lie in the constants: its corner and temperature measured, its supply a number.
# Returns the temperature as the constants spell it (125.0 is looked up as 125).
proc mux_sizing::check_point {corner vdd celsius} {
    if {$corner ni $::sizing::constants(corners)} {
        error "no constants for the corner '$corner'"
    }
    if {![string is double -strict $celsius] || [set index [lsearch -exact -real $::sizing::constants(temps) $celsius]] < 0} {
        error "no constants at '$celsius' C"
    }
    if {![string is double -strict $vdd] || $vdd <= 0 || $vdd > 2.0} {
        error "the supply '$vdd' V is not a number between 0 and 2"
    }
    return [lindex $::sizing::constants(temps) $index]
}

# ---- devices

# A device of two fingers as the current function wants it, or "" for a width of 0 (a device removed)
proc mux_sizing::device {model w l corner celsius} {
    variable fingers
    if {![string is double -strict $w] || $w < 0} {
        error "the $model width '$w' is not a number of 0 or more"
    }
    if {$w == 0} {
        return ""
    }
    set device [sizing::sized $model [expr {$w / double($fingers)}] $l $corner $celsius]
    lset device 3 [expr {[lindex $device 3] * $fingers}]
    return $device
}

proc mux_sizing::gate {corner celsius read_w write_w read_l write_l} {
    variable lengths
    if {$read_l eq ""} {
        set read_l [lindex $lengths 0]
    }
    if {$write_l eq ""} {
        set write_l [lindex $lengths 1]
    }
    return [list [device pfet_01v8 $read_w $read_l $corner $celsius] [device nfet_01v8 $write_w $write_l $corner $celsius]]
}

# Series resistance (ohm) of the contacts of a two-finger device of total width w
proc mux_sizing::series {model w} {
    variable contacts
    variable cut_resistance
    variable cut
    variable cut_pitch
    variable cut_inset
    variable fingers
    if {!$contacts || $w == 0} {
        return 0.0
    }
    set strip [expr {$w / $fingers - 2 * $cut_inset}]
    set cuts [expr {max(1, int(floor(($strip - $cut) / $cut_pitch + 1e-9)) + 1)}]
    return [expr {1.5 * [dict get $cut_resistance $model] / $cuts}]
}

proc mux_sizing::conduct {device vgs vds vsb} {
    if {$device eq ""} {
        return 0.0
    }
    return [sizing::current $device $vgs $vds $vsb]
}

# Current from a data line at VDD (or at the level line, V) into a selected bitline at vbl, each
# device through its contacts (series, ohm), which stand on the bitline side: the pfet's gate is at 0
# and its bulk at VDD, the nfet's gate at VDD and its bulk at VSS
proc mux_sizing::gate_current {gate vdd vbl {series {0.0 0.0}} {line ""}} {
    lassign $gate pfet nfet
    lassign $series pfet_series nfet_series
    if {$line eq ""} {
        set line $vdd
    }
    set total 0.0
    foreach device [list $pfet $nfet] resistance [list $pfet_series $nfet_series] kind {p n} {
        set low 0.0
        set high [expr {$line <= $vbl ? 0.0 : ($kind eq "p" ? [conduct $device $line [expr {$line - $vbl}] [expr {$vdd - $line}]] : [conduct $device [expr {$vdd - $vbl}] [expr {$line - $vbl}] $vbl])}]
        if {$resistance > 0} {
            for {set i 0} {$i < 40} {incr i} {
                set current [expr {0.5 * ($low + $high)}]
                set inner [expr {$vbl + $current * $resistance}]
                set drop [expr {$line - $inner}]
                set carried [expr {$drop <= 0 ? 0.0 : ($kind eq "p" ? [conduct $device $line $drop [expr {$vdd - $line}]] : [conduct $device [expr {$vdd - $inner}] $drop $inner])}]
                if {$carried > $current} {
                    set low $current
                } else {
                    set high $current
                }
            }
        }
        set total [expr {$total + $high}]
    }
    return $total
}

# ---- figures

# Read current of the cell (A) into its bitline at vbl, QB high and the word line at VDD
proc mux_sizing::cell_current {corner vdd celsius vbl} {
    variable cell_sizes
    set half [lindex [sizing::cell $cell_sizes $corner $celsius] 0]
    set q [sizing::output $half $vdd $vdd $vbl $vdd]
    if {$vbl <= $q} {
        return 0.0
    }
    return [sizing::current [lindex $half 2] [expr {$vdd - $q}] [expr {$vbl - $q}] $q]
}

# Bitline level (V) where the cell's current equals the gate's from a data line held at VDD, or at
# the level line (V) where the sense amplifier holds it
proc mux_sizing::bitline {corner vdd celsius read_w write_w {read_l ""} {write_l ""} {line ""}} {
    set celsius [check_point $corner $vdd $celsius]
    if {$line eq ""} {
        set line $vdd
    }
    if {![string is double -strict $line] || $line <= 0 || $line > $vdd} {
        error "the data-line level '$line' V is not above 0 and at most $vdd V"
    }
    set gate [gate $corner $celsius $read_w $write_w $read_l $write_l]
    set series [list [series pfet_01v8 $read_w] [series nfet_01v8 $write_w]]
    set low 0.0
    set high $line
    for {set i 0} {$i < 40} {incr i} {
        set vbl [expr {0.5 * ($low + $high)}]
        if {[gate_current $gate $vdd $vbl $series $line] > [cell_current $corner $vdd $celsius $vbl]} {
            set low $vbl
        } else {
            set high $vbl
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc mux_sizing::droop {corner vdd celsius read_w write_w {read_l ""} {write_l ""} {line ""}} {
    return [expr {$vdd - [bitline $corner $vdd $celsius $read_w $write_w $read_l $write_l $line]}]
}

# Small-signal resistance (ohm) of a selected gate with both its ends at the line level
proc mux_sizing::ron {corner vdd celsius level read_w write_w {read_l ""} {write_l ""}} {
    variable step
    set celsius [check_point $corner $vdd $celsius]
    if {![string is double -strict $level] || $level < 0 || $level > $vdd} {
        error "the line level '$level' V is not between 0 and $vdd V"
    }
    lassign [gate $corner $celsius $read_w $write_w $read_l $write_l] pfet nfet
    set conductance 0.0
    foreach current [list [conduct $pfet $level $step [expr {$vdd - $level}]] [conduct $nfet [expr {$vdd - $level}] $step $level]] \
            resistance [list [series pfet_01v8 $read_w] [series nfet_01v8 $write_w]] {
        if {$current > 0} {
            set conductance [expr {$conductance + 1.0 / ($step / $current + $resistance)}]
        }
    }
    if {$conductance <= 0} {
        error "the gate conducts nothing at $level V"
    }
    return [expr {1.0 / $conductance}]
}

# Off current (A) of one finger at Vgs 0, from the measured value at the constants' drain bias and
# moved to vds along the model's subthreshold slope. The smooth drive of the current function
# falls too steeply this far below threshold (8 to 22 times low at 125 C), so it is not used here.
proc mux_sizing::off_current {model w l corner celsius vds} {
    variable off_bias
    set rows {}
    foreach device $::sizing::constants(devices) {
        lassign $device name width length
        if {$name eq $model && abs($length - $l) < 1e-9} {
            lappend rows $width
            set spelled $length
        }
    }
    set rows [lsort -real $rows]
    set low ""
    foreach width $rows {
        if {$width <= $w + 1e-9} {
            set low $width
        }
        if {$width >= $w - 1e-9} {
            set high $width
            break
        }
    }
    if {$low eq "" || ![info exists high]} {
        error "$model at W $w, L $l um is outside the measured sizes"
    }
    set values {}
    foreach width [list $low $high] {
        set key $model,$width,$spelled,$corner,$celsius
        if {![info exists ::sizing::constants($key)] || ![dict exists $::sizing::constants($key) ioff]} {
            error "no off current for $key"
        }
        set ioff [dict get $::sizing::constants($key) ioff]
        if {![string is double -strict $ioff] || $ioff <= 0} {
            error "the off current of $key is '$ioff', not a positive number"
        }
        lappend values $ioff
    }
    lassign $values first second
    set share [expr {$high > $low ? ($w - $low) / ($high - $low) : 0.0}]
    set measured [expr {$first + $share * ($second - $first)}]
    set row [sizing::device $model $w $l $corner $celsius]
    return [expr {$measured * exp(2.0 * [dict get $row dibl] * ($vds - $off_bias) / [dict get $row m])}]
}

# Current (A) into a data line at VDD from the unselected columns, their bitlines at VSS
proc mux_sizing::leakage {corner vdd celsius read_w write_w {read_l ""} {write_l ""}} {
    variable columns
    variable fingers
    variable lengths
    set celsius [check_point $corner $vdd $celsius]
    if {$read_l eq ""} {
        set read_l [lindex $lengths 0]
    }
    if {$write_l eq ""} {
        set write_l [lindex $lengths 1]
    }
    set total 0.0
    foreach model {pfet_01v8 nfet_01v8} w [list $read_w $write_w] l [list $read_l $write_l] {
        if {![string is double -strict $w] || $w < 0} {
            error "the $model width '$w' is not a number of 0 or more"
        }
        if {$w > 0} {
            set total [expr {$total + $fingers * [off_current $model [expr {$w / double($fingers)}] $l $corner $celsius $vdd]}]
        }
    }
    return [expr {($columns - 1) * $total}]
}

# ---- choices

# The row of greatest value; rows are {label value}, and the first of equal values is kept
proc mux_sizing::greatest {rows} {
    if {[llength $rows] == 0} {
        error "no figures to pick the greatest from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {![string is double -strict [lindex $row 1]]} {
            error "figure '[lindex $row 1]' of [lindex $row 0] is not a number"
        }
        if {[lindex $row 1] > [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# Greatest value of a figure over the points; figure is a command that takes corner, supply and
# temperature
proc mux_sizing::worst {points figure} {
    set rows {}
    foreach point $points {
        lappend rows [list $point [{*}$figure {*}$point]]
    }
    return [greatest $rows]
}

proc mux_sizing::meets_droop {points share write_w read_w} {
    variable droop_margin
    set worst [lindex [worst $points [list mux_sizing::droop_at $read_w $write_w]] 1]
    return [expr {$worst + $droop_margin <= $share + 1e-12}]
}

proc mux_sizing::droop_at {read_w write_w corner vdd celsius} {
    return [droop $corner $vdd $celsius $read_w $write_w]
}

proc mux_sizing::ron_at {side read_w write_w corner vdd celsius} {
    variable line_offset
    set level [expr {$side eq "low" ? $line_offset : $vdd - $line_offset}]
    return [ron $corner $vdd $celsius $level $read_w $write_w]
}

proc mux_sizing::leakage_at {read_w write_w corner vdd celsius} {
    return [leakage $corner $vdd $celsius $read_w $write_w]
}

proc mux_sizing::candidates {} {
    variable grid
    variable narrowest
    variable widest
    set values {}
    for {set i [expr {round($narrowest / $grid)}]} {$i * $grid <= $widest + 1e-9} {incr i} {
        lappend values [format %.1f [expr {$i * $grid}]]
    }
    return $values
}

# Replaces the mux(read_w) line of a parameter file and keeps every other line
proc mux_sizing::write_params {file read_w} {
    set found 0
    set lines [lmap line [split [sizing::slurp $file] \n] {
        if {[regexp {^set mux\(read_w\)\s} $line]} {
            incr found
            set line "set mux(read_w) [format %g $read_w]"
        }
        set line
    }]
    if {$found != 1} {
        error "$file has $found lines setting mux(read_w), expected one"
    }
    set handle [open $file w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

# ---- report

proc mux_sizing::where {point} {
    lassign $point corner vdd celsius
    return "$corner, $vdd V, $celsius C"
}

proc mux_sizing::main {argv} {
    variable root
    variable droop_margin
    variable line_offset
    variable source
    variable ron_ratio_low
    variable leakage_ratio_low
    variable fingers

    set write 0
    set options {}
    set params_file [file join $root cells column_mux params.tcl]
    set limits_file [file join $root signoff periphery.limits.toml]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            --write {set write 1}
            --constants {set argv [lassign $argv file]; lappend options -constants $file}
            --params {set argv [lassign $argv params_file]}
            --limits {set argv [lassign $argv limits_file]}
            default {error "unknown option $option"}
        }
    }
    array set mux [load {*}$options -params $params_file]
    set write_w $mux(write_w)
    set share [expr {$mux(droop_share) / 1000.0}]

    set limits [sizing::read_limits $limits_file]
    set droop_limit [expr {[sizing::spec_bound $limits sense_droop max] / 1000.0}]
    if {$share >= $droop_limit} {
        error "the mux's share of [format %g $mux(droop_share)] mV is not below the $droop_limit V of sense_droop"
    }
    set ron_limit [expr {[sizing::spec_bound $limits mux_ron max] * 1e3}]
    set leakage_limit [expr {[sizing::spec_bound $limits mux_leakage max] * 1e-9}]
    set droop_points [lindex [sizing::spec_points $limits sense_droop] 2]
    set ron_points [lindex [sizing::spec_points $limits mux_ron] 2]
    set leakage_points [lindex [sizing::spec_points $limits mux_leakage] 2]

    set read_w [sizing::least [candidates] [list mux_sizing::meets_droop $droop_points $share $write_w]]
    if {$read_w eq ""} {
        error "no read width up to [lindex [candidates] end] um keeps the droop [format %.0f [expr {1000 * $droop_margin}]] mV inside the share"
    }
    set narrower [lindex [candidates] [lsearch -exact [candidates] $read_w]-1]

    lassign [worst $droop_points [list mux_sizing::droop_at $read_w $write_w]] droop_point droop_value
    if {$narrower ne ""} {
        lassign [worst $droop_points [list mux_sizing::droop_at $narrower $write_w]] narrower_point narrower_value
    }
    lassign $droop_point corner vdd celsius
    set full [cell_current $corner $vdd $celsius $vdd]
    set drooped [cell_current $corner $vdd $celsius [expr {$vdd - $droop_value}]]
    lassign [worst $ron_points [list mux_sizing::ron_at low $read_w $write_w]] low_point low_value
    lassign [worst $ron_points [list mux_sizing::ron_at high $read_w $write_w]] high_point high_value
    lassign [worst $leakage_points [list mux_sizing::leakage_at $read_w $write_w]] leakage_point leakage_value
    foreach {figure value ratio limit} [list mux_ron [expr {max($low_value, $high_value)}] $ron_ratio_low $ron_limit \
            mux_leakage $leakage_value $leakage_ratio_low $leakage_limit] {
        if {$value / $ratio > $limit} {
            error [format "%s is %.4g at %s um, which with the hand's error of x%.2f is over its limit of %g" $figure $value $read_w $ratio $limit]
        }
    }

    # Depth of the planted faults: one column's read pfet, or its write nfet, removed, at the
    # point where each is least
    lassign [sizing::worst [lmap point $ron_points {list $point [ron_at high 0 $write_w {*}$point]}]] no_pfet_point no_pfet_value
    lassign [sizing::worst [lmap point $ron_points {list $point [ron_at low $read_w 0 {*}$point]}]] no_nfet_point no_nfet_value

    puts "constants: $source"
    puts ""
    puts [format "%-8s %-10s %7s %7s %8s" device model W L fingers]
    puts [format "%-8s %-10s %7.1f %7.2f %8d" read pfet_01v8 $read_w $mux(read_l) $fingers]
    puts [format "%-8s %-10s %7.1f %7.2f %8d" write nfet_01v8 $write_w $mux(write_l) $fingers]
    puts ""
    puts [format "least read width %.1f um: worst hand droop %.1f mV plus a %.0f mV margin within the %g mV share" \
        $read_w [expr {1000 * $droop_value}] [expr {1000 * $droop_margin}] $mux(droop_share)]
    if {$narrower ne ""} {
        puts [format "at %.1f um the worst hand droop is %.1f mV (%s)" $narrower [expr {1000 * $narrower_value}] [where $narrower_point]]
    }
    if {abs($read_w - $mux(read_w)) > 1e-9} {
        puts "params.tcl holds mux(read_w) $mux(read_w) um"
    }
    puts ""
    puts [format "%-34s %10s %8s  %s" figure predicted limit at]
    puts [format "%-34s %10.1f %8s  %s" "mux droop (mV), worst" [expr {1000 * $droop_value}] [format %g $mux(droop_share)] [where $droop_point]]
    puts [format "%-34s %10.1f %8s  %s" "cell current, bitline at VDD (uA)" [expr {1e6 * $full}] "" [where $droop_point]]
    puts [format "%-34s %10.1f %8s  %s" "cell current, drooped (uA)" [expr {1e6 * $drooped}] "" [where $droop_point]]
    puts [format "%-34s %10.3f %8g  %s" "ron at $line_offset V (kohm), worst" [expr {$low_value / 1e3}] [expr {$ron_limit / 1e3}] [where $low_point]]
    puts [format "%-34s %10.3f %8g  %s" "ron at VDD - $line_offset V (kohm), worst" [expr {$high_value / 1e3}] [expr {$ron_limit / 1e3}] [where $high_point]]
    puts [format "%-34s %10.2f %8g  %s" "leakage, three columns (nA), worst" [expr {$leakage_value * 1e9}] [expr {$leakage_limit * 1e9}] [where $leakage_point]]
    puts ""
    puts "fault depth, least over the points (limit [format %g [expr {$ron_limit / 1e3}]] kohm)"
    puts [format "  read pfet removed: ron at VDD - %g V is the nfet alone, %.3g kohm at %s" \
        $line_offset [expr {$no_pfet_value / 1e3}] [where $no_pfet_point]]
    puts [format "  write nfet removed: ron at %g V is the pfet alone, %.3g kohm at %s" \
        $line_offset [expr {$no_nfet_value / 1e3}] [where $no_nfet_point]]

    if {$write} {
        write_params $params_file $read_w
        puts ""
        puts "wrote mux(read_w) $read_w into $params_file"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mux_sizing::main $argv} message]} {
        puts stderr "mux sizing: $message"
        exit 1
    }
}
