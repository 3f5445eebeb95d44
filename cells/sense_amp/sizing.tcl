#!/usr/bin/env tclsh
# Hand sizing of the sense amplifier on the device constants of the bitcell, the column mux and the
# amplifier: the data-line budget at each point of sense_droop and the load that holds it, the
# headroom, the 10 uA delay, where the quenchers conduct, and how deep the planted faults go
#
#   tclsh cells/sense_amp/sizing.tcl ?--mux-params FILE? ?--params FILE? ?--limits FILE? ?--write?
#
# --write writes the data-line loads' width into params.tcl. The other devices keep the sizes of the
# topology study (Sense amplifier topology study), which this script checks but does not choose.

source [file join [file dirname [file dirname [file normalize [info script]]]] column_mux sizing.tcl]

namespace eval sense_sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # The delay and mismatch rows' input difference, A (sense_delay and sense_mismatch)
    variable signal 10e-6

    # Threshold mismatch constants, V um: sw_mm_vth0_sky130_fd_pr__<model> of the kit's
    # continuous/models_global.spice. A device's sigma is this over sqrt(W L).
    variable pelgrom {nfet_01v8 3.356e-3 nfet_01v8_lvt 5.456e-3}

    # Standard deviations of input offset that the least signal must span for 40 samples without a
    # wrong read
    variable sigmas 4.0

    # Resolution of the budget's bisection, V
    variable resolution 1e-4

    variable read_w
    variable write_w
}

# The bitline's droop below VDD (V) with the data line held at line (V), through one selected mux gate
proc sense_sizing::droop {corner vdd celsius line} {
    variable read_w
    variable write_w
    return [mux_sizing::droop $corner $vdd $celsius $read_w $write_w "" "" $line]
}

# Largest drop of the data line below VDD (V) at which the hand droop plus the mux's margin stays
# within limit (V); fails when not even a data line at VDD does
proc sense_sizing::budget {corner vdd celsius limit} {
    variable resolution
    set margin $mux_sizing::droop_margin
    if {![string is double -strict $limit] || $limit <= $margin} {
        error "the droop limit '$limit' V leaves nothing beside the margin of $margin V"
    }
    if {[droop $corner $vdd $celsius $vdd] + $margin > $limit} {
        error "at $corner, $vdd V, $celsius C the droop with the data line at VDD is over [expr {$limit - $margin}] V"
    }
    set low 0.0
    set high [expr {min($limit, $vdd)}]
    while {$high - $low > $resolution} {
        set drop [expr {0.5 * ($low + $high)}]
        if {[droop $corner $vdd $celsius [expr {$vdd - $drop}]] + $margin <= $limit} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return $low
}

# The row of least value; rows are {label value}, and the first of equal values is kept
proc sense_sizing::least {rows} {
    if {[llength $rows] == 0} {
        error "no figures to pick the least from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {![string is double -strict [lindex $row 1]]} {
            error "figure '[lindex $row 1]' of [lindex $row 0] is not a number"
        }
        if {[lindex $row 1] < [lindex $best 1]} {
            set best $row
        }
    }
    return $best
}

# Gate area (um^2) of each device of a pair of the model whose difference has the standard deviation
# sigma (V)
proc sense_sizing::pair_area {model sigma} {
    variable pelgrom
    if {![dict exists $pelgrom $model]} {
        error "no mismatch constant for $model"
    }
    if {![string is double -strict $sigma] || $sigma <= 0} {
        error "the offset '$sigma' V is not a positive number"
    }
    return [expr {2.0 * ([dict get $pelgrom $model] / $sigma) ** 2}]
}

# ---- the amplifier's devices

namespace eval sense_sizing {
    # Gate oxide capacitance (fF/um^2): 3.9 e0 over toxe 4.148 nm of the kit's nfet_01v8; overlap per
    # side (fF/um, cgso), and junction capacitance of the drain per area (fF/um^2, cjs) and along the
    # gate edge (fF/um, cjswgs) of the kit's nfet_01v8 and pfet_01v8 models, at zero bias
    variable cox 8.33
    variable overlap 0.245
    variable junction {n {1.34 0.238} p {0.738 0.239}}
    variable diffusion 0.29

    # MIM capacitance of cap_mim_m3_1 (fF/um^2)
    variable mim 2.0

    # Finger of each device kind that the constants were measured on: model, length, finger width
    variable fingers {
        {nfet_01v8 0.15 1.0} {nfet_01v8 0.25 4.0} {nfet_01v8 0.5 4.0} {nfet_01v8 1.0 2.0} {nfet_01v8_lvt 0.15 0.42} {nfet_01v8_lvt 0.35 2.0}
        {pfet_01v8 0.15 2.0} {pfet_01v8 0.5 0.42} {pfet_01v8_lvt 0.35 1.75}
    }

    # Time from the 10 uA step to the strobe, and the strobe's edge (s), as the benches drive them
    variable strobe_delay 0.5e-9
    variable strobe_edge 20e-12

    # DOUT's load in the benches (fF)
    variable dout_load 5.0

    # Threshold current per square of the constants (A)
    variable threshold_current 1e-7

    variable devices
}

proc sense_sizing::load_devices {params_file} {
    variable devices
    array set sense [sizing::read_array $params_file sense]
    if {![info exists sense(devices)]} {
        error "$params_file has no sense(devices)"
    }
    set devices [dict create]
    foreach device $sense(devices) {
        if {[llength $device] != 8} {
            error "$params_file: device '$device' is not {name model W L drain gate source bulk}"
        }
        lassign $device name model width length
        foreach value [list $width $length] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$params_file: $name has a size '$value' that is not a positive number"
            }
        }
        dict set devices $name $device
    }
    foreach capacitor $sense(capacitors) {
        lassign $capacitor name model width length
        dict set devices $name [list $name $model $width $length]
    }
    return $devices
}

proc sense_sizing::size {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "no device $name in the amplifier"
    }
    return [lrange [dict get $devices $name] 1 3]
}

# A device of total width w as the current function wants it, from the measured finger of its kind,
# scaled to w: the finger's channel stands for every finger
proc sense_sizing::fet {model w l corner celsius} {
    variable fingers
    foreach finger $fingers {
        lassign $finger kind length width
        if {$kind eq $model && abs($length - $l) < 1e-9} {
            set device [sizing::sized $model $width $length $corner $celsius]
            lset device 3 [expr {[lindex $device 3] * $w / $width}]
            return $device
        }
    }
    error "no measured finger of $model at L $l um"
}

proc sense_sizing::named {name corner celsius} {
    lassign [size $name] model width length
    return [fet $model $width $length $corner $celsius]
}

# Gate-source voltage (V) at which a saturated device carries current (A)
proc sense_sizing::gate_voltage {device current vds vsb} {
    if {![string is double -strict $current] || $current <= 0} {
        error "the current '$current' A is not a positive number"
    }
    set low -0.5
    set high 3.0
    if {[sizing::current $device $high $vds $vsb] < $current} {
        error "no gate voltage up to $high V gives [expr {1e6 * $current}] uA"
    }
    for {set i 0} {$i < 60} {incr i} {
        set vgs [expr {0.5 * ($low + $high)}]
        if {[sizing::current $device $vgs $vds $vsb] < $current} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Drain-source voltage (V) at which a device at vgs carries current (A); fails past vmax
proc sense_sizing::drain_voltage {device vgs current vmax} {
    if {![string is double -strict $current] || $current <= 0} {
        error "the current '$current' A is not a positive number"
    }
    if {[sizing::current $device $vgs $vmax 0.0] < $current} {
        error "the device at Vgs $vgs V carries less than [expr {1e6 * $current}] uA at Vds $vmax V"
    }
    set low 0.0
    set high $vmax
    for {set i 0} {$i < 60} {incr i} {
        set vds [expr {0.5 * ($low + $high)}]
        if {[sizing::current $device $vgs $vds 0.0] < $current} {
            set low $vds
        } else {
            set high $vds
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Small-signal values by central differences: transconductance (S) and output conductance (S)
proc sense_sizing::gm {device vgs vds vsb} {
    set step 1e-3
    return [expr {([sizing::current $device [expr {$vgs + $step}] $vds $vsb] - [sizing::current $device [expr {$vgs - $step}] $vds $vsb]) / (2 * $step)}]
}

proc sense_sizing::gds {device vgs vds} {
    set step 1e-3
    set low [expr {max(0.0, $vds - $step)}]
    return [expr {([sizing::current $device $vgs [expr {$vds + $step}] 0.0] - [sizing::current $device $vgs $low 0.0]) / ($vds + $step - $low)}]
}

# Hand capacitances (fF): a gate that switches, with both overlaps, and a drain
proc sense_sizing::gate_cap {name} {
    variable cox
    variable overlap
    lassign [size $name] model width length
    return [expr {$cox * $width * $length + 2 * $overlap * $width}]
}

proc sense_sizing::drain_cap {name} {
    variable junction
    variable diffusion
    variable overlap
    lassign [size $name] model width length
    lassign [dict get $junction [string index $model 0]] area edge
    return [expr {$area * $width * $diffusion + $edge * $width + $overlap * $width}]
}

proc sense_sizing::sum {values} {
    return [tcl::mathop::+ 0.0 {*}$values]
}

# ---- bias and gain

# The reference current (A): the low-Vt pfet MPR, gate at VSS, into the diode MNB
proc sense_sizing::reference {corner vdd celsius} {
    set source [named MPR $corner $celsius]
    set diode [named MNB $corner $celsius]
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 60} {incr i} {
        set vnb [expr {0.5 * ($low + $high)}]
        if {[sizing::current $source $vdd [expr {$vdd - $vnb}] 0.0] > [sizing::current $diode $vnb $vnb 0.0]} {
            set low $vnb
        } else {
            set high $vnb
        }
    }
    set vnb [expr {0.5 * ($low + $high)}]
    return [list [sizing::current $diode $vnb $vnb 0.0] $vnb]
}

# One resistive stage: pair PAIR (inputs at vin) with low-Vt loads LOAD, gates at VSS, on the switch
# SWITCH and the tail TAIL, whose gate is at vnb. The tail may leave saturation, so the levels are
# solved through the whole stack. Returns {side current, output level, gain, load resistance, tail level}.
proc sense_sizing::stage {pair load switch tail corner vdd celsius vin vnb} {
    set loads [named $load $corner $celsius]
    set input [named $pair $corner $celsius]
    set switched [named $switch $corner $celsius]
    set sink [named $tail $corner $celsius]
    set low 0.0
    set high $vin
    for {set i 0} {$i < 50} {incr i} {
        set vs [expr {0.5 * ($low + $high)}]
        lassign [pair_point $loads $input $vdd $vin $vs] side output
        if {2 * $side > [tail_current $switched $sink $vdd $vnb $vs]} {
            set low $vs
        } else {
            set high $vs
        }
    }
    set vs [expr {0.5 * ($low + $high)}]
    lassign [pair_point $loads $input $vdd $vin $vs] side output
    set transconductance [gm $input [expr {$vin - $vs}] [expr {$output - $vs}] $vs]
    set resistance [expr {1.0 / [gds $loads $vdd [expr {$vdd - $output}]]}]
    return [list $side $output [expr {$transconductance * $resistance}] $resistance $vs]
}

# Side current and output level of the pair with its sources at vs
proc sense_sizing::pair_point {loads input vdd vin vs} {
    set low $vs
    set high $vdd
    for {set i 0} {$i < 50} {incr i} {
        set output [expr {0.5 * ($low + $high)}]
        if {[sizing::current $loads $vdd [expr {$vdd - $output}] 0.0] > [sizing::current $input [expr {$vin - $vs}] [expr {$output - $vs}] $vs]} {
            set low $output
        } else {
            set high $output
        }
    }
    set output [expr {0.5 * ($low + $high)}]
    return [list [sizing::current $loads $vdd [expr {$vdd - $output}] 0.0] $output]
}

# Current of the switch over the tail with the switch's drain at vs
proc sense_sizing::tail_current {switched sink vdd vnb vs} {
    set low 0.0
    set high $vs
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[sizing::current $sink $vnb $middle 0.0] < [sizing::current $switched [expr {$vdd - $middle}] [expr {$vs - $middle}] $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set middle [expr {0.5 * ($low + $high)}]
    return [sizing::current $sink $vnb $middle 0.0]
}

# The data-line load's small-signal resistance (ohm) at VDD
proc sense_sizing::line_resistance {corner vdd celsius} {
    set load [named ML1 $corner $celsius]
    return [expr {1.0 / [gds $load $vdd 0.001]}]
}

# ---- the 10 uA delay

# Hand delay (s) from the 10 uA step until DOUT crosses half VDD, and its parts as a dict
proc sense_sizing::delay {corner vdd celsius} {
    variable signal
    variable strobe_delay
    variable strobe_edge
    variable mim
    variable dout_load
    set half [expr {0.5 * $vdd}]

    # signal at the latch
    lassign [reference $corner $vdd $celsius] reference vnb
    set line_signal [expr {$signal * [line_resistance $corner $vdd $celsius]}]
    lassign [stage MI1 MR1 MS1 MT1 $corner $vdd $celsius $vdd $vnb] side1 level1 gain1
    lassign [stage MJ1 MR3 MS2 MT2 $corner $vdd $celsius $level1 $vnb] side2 level2 gain2
    lassign [size CC1] model cap_w cap_l
    set storage [expr {$mim * $cap_w * $cap_l}]
    set latch_gate [gate_cap MLI1]
    set latch_signal [expr {$line_signal * $gain1 * $gain2 * $storage / ($storage + $latch_gate)}]

    # the strobe pulls f to VSS; the gates u and ub start at VDD and take the kickback of f through
    # the input devices' gate-source capacitance, two thirds of the channel's
    set kick [expr {$vdd * (2.0 / 3.0) * $latch_gate / ($storage + $latch_gate)}]
    set gate [expr {$vdd - $kick}]
    set half_current [expr {min([sizing::current [named MLI1 $corner $celsius] $gate $half 0.0], \
        0.5 * [sizing::current [named MLT $corner $celsius] $vdd $half 0.0])}]

    # xa falls until MLN1 conducts, then xa and qa together until the latch's pfets conduct
    set cross_n [named MLN1 $corner $celsius]
    set cross_p [named MLP1 $corner $celsius]
    set vtn [lindex $cross_n 0]
    set vtp [lindex $cross_p 0]
    set c_x [sum [list [drain_cap MLI1] [drain_cap MLN1] [drain_cap MRS3]]]
    set c_q [sum [list [drain_cap MLN1] [drain_cap MLP1] [drain_cap MRS1] [gate_cap MLN2] [gate_cap MLP2] \
        [gate_cap MIAP] [gate_cap MIAN] [gate_cap MO1]]]
    set integrate [expr {1e-15 * ($c_x * $vtn + ($c_x + $c_q) * $vtp) / $half_current}]

    # regeneration from the imbalance that the signal makes in the two halves' currents
    set input [named MLI1 $corner $celsius]
    set imbalance [expr {[gm $input $gate $half 0.0] * $latch_signal / $half_current}]
    set start [expr {$vtp * $imbalance}]
    set mid [expr {0.5 * $vdd}]
    set loop [expr {[gm $cross_n $mid $mid 0.0] + [gm $cross_p $mid $mid 0.0]}]
    set tau [expr {1e-15 * $c_q / $loop}]
    set regenerate [expr {$tau * log($half / $start)}]

    # output: DOUT falls through the inverter on qb and MO2, against the keeper's pfet
    set c_inverter [sum [list [drain_cap MIBP] [drain_cap MIBN] [gate_cap MO2] [gate_cap MO4]]]
    set c_out [sum [list $dout_load [drain_cap MO1] [drain_cap MO2] [drain_cap MH1] [drain_cap MH3] [gate_cap MH2] [gate_cap MH4]]]
    set invert [expr {1e-15 * $c_inverter * $half / [sizing::current [named MIBP $corner $celsius] $vdd $half 0.0]}]
    set pull [expr {[sizing::current [named MO2 $corner $celsius] $vdd $half 0.0] - [sizing::current [named MH3 $corner $celsius] $half $half 0.0]}]
    if {$pull <= 0} {
        error "MO2 does not overcome the keeper at $corner, $vdd V, $celsius C"
    }
    set output [expr {1e-15 * $c_out * $half / $pull}]

    set after [expr {0.5 * $strobe_edge + $integrate + $regenerate + $invert + $output}]
    return [dict create total [expr {$strobe_delay + $after}] after_strobe $after line_mv [expr {1e3 * $line_signal}] \
        gains [list $gain1 $gain2] latch_mv [expr {1e3 * $latch_signal}] reference_ua [expr {1e6 * $reference}] \
        integrate $integrate regenerate $regenerate invert $invert output $output stage_levels [list $level1 $level2]]
}

# ---- headroom, loads, quenchers and faults

# Adds the amplifier's constants to those of the bitcell and the mux; the low-Vt pfets' file holds
# fewer corners, so those devices have no figures at the others
proc sense_sizing::load_constants {files} {
    array set merged [array get ::sizing::constants]
    foreach file $files {
        sizing::load_constants $file
        if {$merged(source) ne $::sizing::constants(source)} {
            error "$file comes from other models ($::sizing::constants(source) against $merged(source))"
        }
        set merged(devices) [concat $merged(devices) $::sizing::constants(devices)]
        foreach key [array names ::sizing::constants] {
            if {$key ni {corners temps devices source}} {
                set merged($key) $::sizing::constants($key)
            }
        }
    }
    array unset ::sizing::constants
    array set ::sizing::constants [array get merged]
}

# Stacks between the rails at a point, each {label thresholds saturation}: what is left of VDD (V)
# after the thresholds and the saturation voltages in series
proc sense_sizing::headroom {corner vdd celsius budget} {
    set vtp [lindex [sizing::device pfet_01v8 0.42 0.15 $corner $celsius] 1]
    set vtn [lindex [sizing::device nfet_01v8 0.42 0.15 $corner $celsius] 1]
    set vtl [lindex [sizing::device nfet_01v8_lvt 0.42 0.15 $corner $celsius] 1]
    lassign [reference $corner $vdd $celsius] reference vnb
    lassign [stage MI1 MR1 MS1 MT1 $corner $vdd $celsius [expr {$vdd - $budget}] $vnb] side output gain resistance tail
    set rows {}
    lappend rows [list "first stage: data line, input pair, switch and tail" $tail]
    lappend rows [list "a diode pfet load above the input pair" [expr {$vdd - $vtp - $vtn}]]
    lappend rows [list "a low-Vt nfet follower into the input pair" [expr {$vdd - $budget - $vtl - $vtn}]]
    return [list $vtp $vtn $vtl $rows]
}

# Least data-line load width (um) that carries the cell current within the budget (V); the budget
# already keeps the mux's margin for the hand's error and the extraction
proc sense_sizing::load_width {corner vdd celsius drop cell} {
    if {![string is double -strict $drop] || $drop <= 0} {
        error "the budget '$drop' V is not a positive number"
    }
    lassign [size ML1] model width length
    set per_um [sizing::current [fet $model 1.0 $length $corner $celsius] $vdd $drop 0.0]
    return [expr {$cell / $per_um}]
}

# Lower output's drop below VDD (V) at which a quencher, gate at VDD and source on that output,
# reaches the threshold current of its size
proc sense_sizing::quench_onset {corner vdd celsius} {
    variable threshold_current
    lassign [size MQ1] model width length
    set device [sizing::sized $model 0.42 0.15 $corner $celsius]
    set wanted [expr {$threshold_current * $width / $length}]
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 60} {incr i} {
        set drop [expr {0.5 * ($low + $high)}]
        set level [expr {$vdd - $drop}]
        if {[sizing::current $device $drop 0.1 $level] < $wanted} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Depth of the input-offset fault: the input pair's gate-voltage difference (V) with one side at
# width, and the input current (A) that would offset it across the data-line load
proc sense_sizing::offset_fault {corner vdd celsius width} {
    lassign [reference $corner $vdd $celsius] reference vnb
    lassign [stage MI1 MR1 MS1 MT1 $corner $vdd $celsius $vdd $vnb] side output gain resistance tail
    lassign [size MI1] model full length
    set vds [expr {$output - $tail}]
    set drawn [gate_voltage [fet $model $full $length $corner $celsius] $side $vds $tail]
    set small [gate_voltage [fet $model $width $length $corner $celsius] $side $vds $tail]
    set offset [expr {$small - $drawn}]
    return [list $offset [expr {$offset / [line_resistance $corner $vdd $celsius]}] [expr {$gain * $offset}] [expr {$vdd - $output}]]
}

# Rewrites the data-line loads' width in params.tcl
proc sense_sizing::write_width {params_file width} {
    set text [sizing::slurp $params_file]
    set count 0
    foreach name {ML1 ML2} {
        set pattern [format {(\{%s\s+pfet_01v8\s+)(\S+)} $name]
        incr count [regsub -line $pattern $text "\\1$width" text]
    }
    if {$count != 2} {
        error "$params_file: found $count of the loads ML1 and ML2"
    }
    set handle [open $params_file w]
    puts -nonewline $handle $text
    close $handle
}

proc sense_sizing::main {argv} {
    variable root
    variable read_w
    variable write_w
    variable signal
    variable sigmas
    set mux_params [file join $root cells column_mux params.tcl]
    set params_file [file join $root cells sense_amp params.tcl]
    set limits_file [file join $root signoff periphery.limits.toml]
    set constants_files [list [file join $root tests cases sense_amp_constants.tcl] [file join $root tests cases sense_amp_lvt_constants.tcl]]
    set write 0
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            --mux-params {set argv [lassign $argv mux_params]}
            --params {set argv [lassign $argv params_file]}
            --limits {set argv [lassign $argv limits_file]}
            --write {set write 1}
            default {error "unknown option $option"}
        }
    }
    array set mux [mux_sizing::load -params $mux_params]
    set read_w $mux(read_w)
    set write_w $mux(write_w)
    load_constants $constants_files
    load_devices $params_file
    set limits [sizing::read_limits $limits_file]
    set limit [expr {[sizing::spec_bound $limits sense_droop max] / 1000.0}]
    set points [lindex [sizing::spec_points $limits sense_droop] 2]
    set delay_limit [sizing::spec_bound $limits sense_delay max]

    puts "constants: $mux_sizing::source"
    puts [format "column_mux: read pfet %g um, write nfet %g um; sense_droop at most %g mV, margin %g mV" \
        $read_w $write_w [expr {1000 * $limit}] [expr {1000 * $mux_sizing::droop_margin}]]

    # data-line budget and load
    puts ""
    puts [format "%-18s %11s %12s %11s %12s %13s %11s" point "line at VDD" "budget (mV)" "cell (uA)" "load (ohm)" "10 uA (mV)" "load (um)"]
    set rows {}
    set widest {}
    foreach point $points {
        lassign $point corner vdd celsius
        set at_vdd [droop $corner $vdd $celsius $vdd]
        set drop [budget $corner $vdd $celsius $limit]
        set line [expr {$vdd - $drop}]
        set bitline [expr {$vdd - [droop $corner $vdd $celsius $line]}]
        set cell [mux_sizing::cell_current $corner $vdd $celsius $bitline]
        set load [expr {$drop / $cell}]
        set width [load_width $corner $vdd $celsius $drop $cell]
        lappend rows [list $point $drop $cell $load]
        lappend widest [list $point [expr {-$width}]]
        puts [format "%-18s %11.1f %12.1f %11.1f %12.0f %13.2f %11.2f" [mux_sizing::where $point] [expr {1000 * $at_vdd}] \
            [expr {1000 * $drop}] [expr {1e6 * $cell}] $load [expr {1000 * $load * $signal}] $width]
    }
    lassign [least [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]] drop_point drop_least
    lassign [least [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]] load_point load_least
    lassign [least $widest] width_point width_least
    set width_least [expr {-$width_least}]
    set finger 2.4
    set count [expr {int(ceil($width_least / $finger - 1e-9))}]
    set drawn [format %g [expr {$count * $finger}]]
    set least_signal [expr {$load_least * $signal}]
    set sigma [expr {$least_signal / $sigmas}]
    puts ""
    puts [format "least budget: %.1f mV below VDD at %s" [expr {1000 * $drop_least}] [mux_sizing::where $drop_point]]
    puts [format "a passive load that meets every budget: at most %.0f ohm (%s), so 10 uA gives %.2f mV there" \
        $load_least [mux_sizing::where $load_point] [expr {1000 * $least_signal}]]
    puts [format "an input pair that resolves it at %g sigma: %.2f mV of pair offset, %.1f um^2 of gate per nfet_01v8 or %.1f per nfet_01v8_lvt" \
        $sigmas [expr {1000 * $sigma}] [pair_area nfet_01v8 $sigma] [pair_area nfet_01v8_lvt $sigma]]
    lassign [size ML1] model params_width
    puts [format "data-line loads: at least %.2f um of pfet_01v8 at L 0.15 um (%s), drawn as %d fingers of %g um = %g um (params.tcl: %g um)" \
        $width_least [mux_sizing::where $width_point] $count $finger $drawn $params_width]
    if {$write} {
        write_width $params_file $drawn
        puts "wrote ML1 and ML2 = $drawn um into $params_file"
    }

    # headroom
    set corner ss
    set vdd 1.4
    set celsius -40
    lassign [headroom $corner $vdd $celsius $drop_least] vtp vtn vtl stacks
    puts ""
    puts [format "headroom at ss, 1.4 V, -40 C: thresholds %.2f V pfet_01v8, %.2f V nfet_01v8, %.2f V nfet_01v8_lvt" $vtp $vtn $vtl]
    foreach stack $stacks {
        lassign $stack label left
        puts [format "  %-55s %6.0f mV left" $label [expr {1e3 * $left}]]
    }

    # delay, quenchers
    puts ""
    puts [format "%-18s %9s %9s %10s %10s %10s %10s %12s %11s" point "ref (uA)" "10 uA (mV)" "gains" "latch (mV)" "onset (V)" "largest (V)" "after (ns)" "delay (ns)"]
    set slowest {}
    set quench_rows {}
    foreach point [lsort -unique [lmap point $points {lrange $point 0 2}]] {
        lassign $point corner vdd celsius
        if {[catch {delay $corner $vdd $celsius} parts]} {
            if {[string match "no constants*" $parts]} {
                continue
            }
            error $parts
        }
        set onset [quench_onset $corner $vdd $celsius]
        lassign [reference $corner $vdd $celsius] reference vnb
        lassign [stage MI1 MR1 MS1 MT1 $corner $vdd $celsius $vdd $vnb] side output gain resistance tail
        # with the whole tail in one side, the lower output falls until its load carries it, or to the tail
        if {[catch {drain_voltage [named MR1 $corner $celsius] $vdd [expr {2 * $side}] [expr {$vdd - $tail}]} swing]} {
            set swing [expr {$vdd - $tail}]
        }
        puts [format "%-18s %9.1f %9.2f %10s %10.1f %10.2f %10.2f %12.3f %11.3f" [mux_sizing::where $point] [dict get $parts reference_ua] \
            [dict get $parts line_mv] [join [lmap gain [dict get $parts gains] {format %.1f $gain}] x] [dict get $parts latch_mv] \
            $onset $swing [expr {1e9 * [dict get $parts after_strobe]}] [expr {1e9 * [dict get $parts total]}]]
        lappend slowest [list $point [expr {-[dict get $parts total]}] $parts]
        lappend quench_rows [list $point $onset $swing]
    }
    if {[llength $slowest] == 0} {
        error "no point of sense_droop has the constants of every device"
    }
    lassign [least [lmap row $slowest {lrange $row 0 1}]] slow_point
    set parts [lindex [lsearch -inline -index 0 -exact $slowest $slow_point] 2]
    puts [format "hand delay: %.3f ns at %s (sense_delay at most %g ns); after the strobe %.3f ns = edge %.0f + integration %.0f + regeneration %.0f + inverter %.0f + DOUT %.0f ps" \
        [expr {1e9 * [dict get $parts total]}] [mux_sizing::where $slow_point] $delay_limit [expr {1e9 * [dict get $parts after_strobe]}] \
        10.0 [expr {1e12 * [dict get $parts integrate]}] [expr {1e12 * [dict get $parts regenerate]}] [expr {1e12 * [dict get $parts invert]}] [expr {1e12 * [dict get $parts output]}]]
    set reached [lmap row $quench_rows {expr {[lindex $row 2] >= [lindex $row 1] ? [mux_sizing::where [lindex $row 0]] : [continue]}}]
    puts "quenchers: they conduct once the first stage's lower output falls past the onset below VDD; its largest fall, with the whole tail in one side, passes the onset at [expr {[llength $reached] ? [join $reached {; }] : {no point}}], and the 10 uA signal moves it by a few mV only"

    # faults
    puts ""
    lassign [offset_fault tt 1.4 125 8.0] offset current output_offset output_drop
    puts [format "fault sense_input_offset (MI1 drawn 8 um against 32 um): %.1f mV of input offset at tt, 1.4 V, 125 C, %.0f uA across the data-line load (10 uA is the signal); the first stage would hold %.0f mV of it at its output, more than the %.0f mV its outputs sit below VDD, so the stage saturates and the stored offset cannot cancel it" \
        [expr {1e3 * $offset}] [expr {1e6 * $current}] [expr {1e3 * $output_offset}] [expr {1e3 * $output_drop}]]
    puts "fault sense_inputs_crossed: DL and DLB exchanged at the input pair, so every read is inverted; LVS sees the swap, and the sense bench reads every case wrong"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sense_sizing::main $argv} message]} {
        puts stderr "sense_amp sizing: $message"
        exit 1
    }
}
