#!/usr/bin/env tclsh
# Measures the hand-equation constants of the transistors of a deck, the bitcell's by default, and writes them as a Tcl file
#
#   tclsh cells/bitcell_dvt/device_constants.tcl ?-o FILE? ?-corners LIST? ?-deck FILE? ?-params FILE? ?-ioff 0|1?
# The defaults are the bitcell's deck and parameters, written to tests/cases/device_constants.tcl.
# With -ioff 1 each row also holds the off current.

namespace eval constants {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Bias points of the deck, in V, and the threshold current per square, in A
    variable vds_linear 0.05
    variable vds_saturation 1.8
    variable vds_output 0.1
    variable vsb_body 0.4
    variable vgs_low 1.0
    variable vgs_high 1.8
    variable current_level 1e-7
}

proc constants::slurp {file} {
    if {[catch {open $file} handle]} {
        error "cannot read $file"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Columns of one wrdata file by vector name, as magnitudes
proc constants::read_table {file} {
    if {![file readable $file]} {
        error "ngspice wrote no $file"
    }
    set lines [split [string trim [slurp $file]] \n]
    set names [lindex $lines 0]
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$file: ragged row"
        }
        # The sweep comes first and again among all vectors, so the first column of a name wins
        set seen {}
        foreach name $names value $line {
            if {$name ni $seen} {
                if {![string is double -strict $value]} {
                    error "$file: '$value' is not a number"
                }
                dict lappend table $name [expr {abs($value)}]
                lappend seen $name
            }
        }
    }
    if {[dict size $table] == 0} {
        error "$file holds no data"
    }
    return $table
}

proc constants::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name"
    }
    return [dict get $table $name]
}

# Threshold by extrapolation of the linear region at its steepest point
proc constants::vt_max_gm {sweep current vds} {
    set best 0.0
    for {set i 1} {$i < [llength $sweep] - 1} {incr i} {
        set gm [expr {([lindex $current $i+1] - [lindex $current $i-1]) / ([lindex $sweep $i+1] - [lindex $sweep $i-1])}]
        if {$gm > $best} {
            set best $gm
            set at $i
        }
    }
    if {$best <= 0 || $at >= [llength $sweep] - 2} {
        error "no transconductance peak inside the sweep"
    }
    return [expr {[lindex $sweep $at] - [lindex $current $at] / $best - $vds / 2.0}]
}

# Gate voltage where the current first reaches a level, interpolated on a log scale
proc constants::vt_constant_current {sweep current level} {
    for {set i 1} {$i < [llength $sweep]} {incr i} {
        set low [lindex $current $i-1]
        set high [lindex $current $i]
        if {$low > 0 && $low < $level && $high >= $level} {
            set share [expr {log($level / $low) / log($high / $low)}]
            return [expr {[lindex $sweep $i-1] + $share * ([lindex $sweep $i] - [lindex $sweep $i-1])}]
        }
    }
    error "the current never reaches $level A"
}

proc constants::value_at {sweep current target} {
    foreach x $sweep y $current {
        if {abs($x - $target) < 1e-6} {
            return $y
        }
    }
    error "the sweep has no point at $target"
}

# Velocity-saturated square law through two drain-on-gate points, then the saturation voltage
# from the linear current at a small drain bias. The lower point moves up to 0.3 V above a
# high threshold (the pull-up at sf and -40 C is near 1 V).
proc constants::fit {squares vt dibl sweep current i_output} {
    variable vgs_low
    variable vgs_high
    variable vds_linear
    variable vds_output
    set low [expr {max($vgs_low, ceil(($vt + 0.3) * 100.0) / 100.0)}]
    if {$low > $vgs_high - 0.3} {
        error "threshold $vt leaves no room for the saturation fit"
    }
    set i_low [value_at $sweep $current $low]
    set i_high [value_at $sweep $current $vgs_high]
    set drive_low [expr {$low - $vt + $dibl * ($low - $vds_linear)}]
    set drive_high [expr {$vgs_high - $vt + $dibl * ($vgs_high - $vds_linear)}]

    # W/L d^2 / Id is a straight line in d, of intercept 1/pc and slope 1/(pc ec)
    set y_low [expr {$squares * $drive_low ** 2 / $i_low}]
    set y_high [expr {$squares * $drive_high ** 2 / $i_high}]
    set slope [expr {($y_high - $y_low) / ($drive_high - $drive_low)}]
    set intercept [expr {$y_low - $slope * $drive_low}]
    if {$slope <= 0 || $intercept <= 0} {
        error "the saturation currents do not fit a velocity-saturated square law"
    }
    set pc [expr {1.0 / $intercept}]
    set ec [expr {$intercept / $slope}]

    set drive [expr {$vgs_high - $vt + $dibl * ($vds_output - $vds_linear)}]
    set ratio [expr {$i_output / ($pc * $squares * $drive ** 2 / (1.0 + $drive / $ec))}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "linear current $i_output is not below the saturation current"
    }
    set vdsat [expr {$vds_output / (1.0 - sqrt(1.0 - $ratio))}]
    set pv [expr {$vdsat * ($drive + $ec) / ($drive * $ec)}]
    return [list $pc $ec $pv $low]
}

# Width of the smooth drive, found so that the current at the constant-current threshold is
# the threshold current
proc constants::knee {vt vtcc pc ec} {
    variable current_level
    set drive [expr {$vtcc - $vt}]
    set low 1e-3
    set high 0.5
    for {set i 0} {$i < 50} {incr i} {
        set m [expr {sqrt($low * $high)}]
        set e [expr {$m * log(1.0 + exp($drive / $m))}]
        if {$pc * $e * $e / (1.0 + $e / $ec) > $current_level} {
            set high $m
        } else {
            set low $m
        }
    }
    if {$high > 0.49 || $low < 1.1e-3} {
        error "no knee width fits the threshold current (vt $vt, vtcc $vtcc)"
    }
    return $m
}

# Pelgrom sigma of the threshold from the kit's own mismatch term, as an expression in $w and $l (um)
proc constants::sigma_expression {model models_fet models_global} {
    # A regexp across the whole model file runs for minutes, so the subcircuit is cut out first
    set fet [slurp $models_fet]
    set start -1
    foreach line [regexp -all -inline -indices -line {^\.subckt\s+\S+} $fet] {
        if {[lindex [string range $fet {*}$line] 1] eq "sky130_fd_pr__$model"} {
            set start [lindex $line 0]
            break
        }
    }
    set end [string first "\n.model" $fet $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit sky130_fd_pr__$model in $models_fet"
    }
    set body [string range $fet $start $end]
    if {![regexp {delvto\s*=\s*\{([^\}]*)\}} $body -> delvto]} {
        error "no delvto in sky130_fd_pr__$model"
    }
    if {[regexp {swx_vth\s*=\s*\{([^\}]*)\}} $body -> swx_vth]} {
        set delvto [string map [list swx_vth "($swx_vth)"] $delvto]
    }
    set name sw_mm_vth0_sky130_fd_pr__$model
    if {![regexp "\\+\\s*$name\\s*=\\s*(\[0-9.eE+-\]+)" [slurp $models_global] -> matching]} {
        error "no $name in $models_global"
    }

    # Corner and process shifts to zero, one sigma of the draw
    set shifts [list sw_vth0_sky130_fd_pr__${model}_mc 0 sw_vth0_sky130_fd_pr__$model 0]
    set expression [string map $shifts [string map [list $name $matching] $delvto]]
    set expression [string map {AGAUSS(0,1.0,1) 1 MC_MM_SWITCH 1 mismatch_factor 1 mult 1} $expression]
    set expression [regsub -all {\ml\M} $expression {$l}]
    set expression [regsub -all {\mw\M} $expression {$w}]
    if {[regexp {[A-Za-z_]{2,}} [string map {sqrt( ( $l l $w w} $expression] stray]} {
        error "sky130_fd_pr__$model: cannot reduce delvto to its mismatch term ($stray left in $expression)"
    }
    set l 0.15
    set w 0.42
    if {[catch {expr $expression} sigma] || $sigma <= 0 || $sigma > 0.2} {
        error "sky130_fd_pr__$model: mismatch term $expression gives $sigma"
    }
    return $expression
}

# Constants of one device from the five sweeps of one corner and temperature
proc constants::measure {tables branch width length {off 0}} {
    variable vds_linear
    variable vds_saturation
    variable vds_output
    variable vsb_body
    variable vgs_high
    variable current_level
    dict with tables {}
    set squares [expr {$width / $length}]
    set level [expr {$current_level * $squares}]

    set vt [vt_max_gm [column $linear v-sweep] [column $linear $branch] $vds_linear]
    set vt_body [vt_max_gm [column $body v-sweep] [column $body $branch] $vds_linear]
    set vtcc [vt_constant_current [column $linear v-sweep] [column $linear $branch] $level]
    set vtcc_high [vt_constant_current [column $saturation v-sweep] [column $saturation $branch] $level]
    set dibl [expr {($vtcc - $vtcc_high) / ($vds_saturation - $vds_linear)}]
    set i_output [value_at [column $output v-sweep] [column $output $branch] $vds_output]
    lassign [fit $squares $vt $dibl [column $diode v-sweep] [column $diode $branch] $i_output] pc ec pv low
    set m [knee $vt $vtcc $pc $ec]
    set i_high [value_at [column $diode v-sweep] [column $diode $branch] $vgs_high]

    set row [list vt [format %.4f $vt] vtcc [format %.4f $vtcc] body [format %.4f [expr {($vt_body - $vt) / $vsb_body}]] \
        dibl [format %.4f $dibl] pc [format %.5e $pc] ec [format %.4f $ec] pv [format %.4f $pv] \
        m [format %.5f $m] fit_low $low idsat [format %.4e $i_high]]
    if {$off} {
        lappend row ioff [format %.4e [value_at [column $saturation v-sweep] [column $saturation $branch] 0.0]]
    }
    return $row
}

# Temperature list of a parameter file: the temp entry of the one array that has it
proc constants::cell_temps {file} {
    set probe [interp create -safe]
    set code [catch {
        $probe eval [slurp $file]
        set found {}
        foreach name [$probe eval info vars] {
            if {[$probe eval [list array exists $name]] && [$probe eval [list info exists ${name}(temp)]]} {
                lappend found [$probe eval [list set ${name}(temp)]]
            }
        }
        set found
    } temps]
    interp delete $probe
    if {$code} {
        error "cannot read the temperature list of $file: $temps"
    }
    if {[llength $temps] != 1} {
        error "$file sets [llength $temps] temperature lists, expected one"
    }
    set temps [lindex $temps 0]
    if {[llength $temps] == 0 || [lsearch -not -regexp $temps {^-?[0-9]+(\.[0-9]*)?$}] >= 0} {
        error "the temperature list of $file is not a list of numbers: $temps"
    }
    return $temps
}

# Path below the project's root as written in the header, or the whole path
proc constants::relative {path} {
    variable root
    set parts [file split $path]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

proc constants::main {argv} {
    variable root
    variable vds_linear
    variable vds_saturation
    variable vds_output
    variable vsb_body
    variable vgs_high
    variable current_level

    set deck_file [file join $root cells bitcell_dvt device_constants.sp]
    set param_file [file join $root cells bitcell_dvt params.tcl]
    set constants_file [file join $root tests cases device_constants.tcl]
    set corners {tt ss ff sf fs}
    set off 0
    foreach {option value} $argv {
        switch -- $option {
            -o {set constants_file [file normalize $value]}
            -corners {set corners $value}
            -deck {set deck_file [file normalize $value]}
            -params {set param_file [file normalize $value]}
            -ioff {
                if {![string is boolean -strict $value]} {
                    error "-ioff takes 0 or 1, not '$value'"
                }
                set off [string is true $value]
            }
            default {error "unknown option $option"}
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set models [file join $combined sky130.lib.spice]
    set models_fet [file join $combined continuous models_fet.spice]
    set models_global [file join $combined continuous models_global.spice]
    foreach file [list $models $models_fet $models_global $deck_file] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }
    if {[catch {exec ngspice -v} version] || ![regexp {ngspice-\S+} $version version]} {
        error "ngspice does not run: $version"
    }

    # The deck must cover every temperature of the cell, and its own list is the one measured
    set cell_temps [cell_temps $param_file]
    set deck [slurp $deck_file]
    if {![regexp {foreach celsius ([-0-9 ]+)\n} $deck -> temps]} {
        error "$deck_file has no temperature loop"
    }
    set temps [list {*}$temps]
    foreach celsius $cell_temps {
        if {[lsearch -exact -real $temps $celsius] < 0} {
            error "the deck's temperatures ($temps) do not cover those of $param_file ($cell_temps)"
        }
    }

    # Devices of the deck, each with its ammeter v<tag> in the drain
    set devices {}
    foreach line [split $deck \n] {
        if {[regexp {^x(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)\s*$} $line -> tag model width length]} {
            lappend devices [list $tag $model $width $length]
        }
    }
    if {[llength $devices] == 0} {
        error "no device found in $deck_file"
    }

    # One run of the deck for each corner
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] device_constants_[pid]]
    file delete -force $work
    foreach corner $corners {
        set folder [file join $work $corner]
        file mkdir $folder
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $handle
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle [string map [list @MODELS@ $models @CORNER@ $corner] $deck]
        close $handle

        set here [pwd]
        cd $folder
        set code [catch {exec ngspice -b deck.sp >& log.txt}]
        cd $here
        set log [slurp [file join $folder log.txt]]
        if {$code || [regexp -line {^.*(Error|error:|aborted|could not).*$} $log problem]} {
            error "ngspice failed at $corner: [expr {[info exists problem] ? $problem : "exit code"}] (see $folder)"
        }

        foreach celsius $temps {
            set tables [dict create]
            foreach sweep {linear body diode saturation output} {
                dict set tables $sweep [read_table [file join $folder ${sweep}_$celsius]]
            }
            foreach device $devices {
                lassign $device tag model width length
                if {[catch {measure $tables v$tag#branch $width $length $off} row]} {
                    error "$model W $width L $length at $corner, $celsius C: $row"
                }
                set result($model,$width,$length,$corner,$celsius) $row
            }
        }
    }
    file delete -force $work

    # Output
    set lines {}
    lappend lines "# Generated by cells/bitcell_dvt/device_constants.tcl from [relative $deck_file]; rerun it to change this file"
    lappend lines "set constants(source) [list "$version, [file tail $models], sky130A"]"
    lappend lines "set constants(corners) [list $corners]"
    lappend lines "set constants(temps) [list $temps]"
    lappend lines ""
    lappend lines "# vt: threshold by extrapolation at the gm peak, |Vds| $vds_linear V"
    lappend lines "# vtcc: threshold at [format %g [expr {$current_level * 1e9}]] nA per square, |Vds| $vds_linear V"
    lappend lines "# body: threshold rise per volt of source-to-bulk bias, from $vsb_body V"
    lappend lines "# dibl: threshold fall per volt of drain bias, from vtcc at $vds_linear and $vds_saturation V"
    lappend lines "# Model: d = |Vgs| - vt - body |Vsb| + dibl (|Vds| - $vds_linear), e = m ln(1 + exp(d/m)),"
    lappend lines "#   Idsat = pc W/L e^2 / (1 + e/ec), Vdsat = pv e ec / (e + ec), Id = Idsat (2 - x) x below Vdsat, x = |Vds|/Vdsat"
    lappend lines "# pc (A/V2) and ec (V) through the drain-on-gate currents at fit_low and $vgs_high V, pv from Id at"
    lappend lines "#   |Vgs| $vgs_high V and |Vds| $vds_output V, m (V) so that Id at vtcc is the threshold current"
    lappend lines "# idsat: |Id| at |Vgs| = |Vds| = $vgs_high V (A)"
    if {$off} {
        lappend lines "# ioff: |Id| at Vgs 0 and |Vds| $vds_saturation V, channel and drain junction together (A)"
    }
    lappend lines "set constants(devices) [list [lmap device $devices {lrange $device 1 end}]]"
    foreach device $devices {
        lassign $device tag model width length
        foreach corner $corners {
            foreach celsius $temps {
                lappend lines "set constants($model,$width,$length,$corner,$celsius) [list $result($model,$width,$length,$corner,$celsius)]"
            }
        }
    }
    lappend lines ""
    lappend lines "# Pelgrom sigma of the threshold (V) from the kit's mismatch term, W and L in um"
    foreach model [lsort -unique [lmap device $devices {lindex $device 1}]] {
        lappend lines "set constants($model,sigma_vt) [list [sigma_expression $model $models_fet $models_global]]"
    }

    file mkdir [file dirname $constants_file]
    set handle [open $constants_file w]
    puts $handle [join $lines \n]
    close $handle
    puts "wrote $constants_file ([llength $devices] devices, [llength $corners] corners, [llength $temps] temperatures)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {constants::main $argv} message]} {
        puts stderr "device_constants: $message"
        exit 1
    }
}
