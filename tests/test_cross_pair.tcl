# Cross-coupled pair and tap strap primitives
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests cross_pair]
file mkdir $scratch

# Runs one Magic script body with the primitives loaded; returns {exit_code output}
proc in_magic {name body} {
    global scratch
    return [magic_run $scratch $name {cross_pair tap_strap} $body]
}

# Device lines of an extracted cell as {drain gate source model w l}, sorted
proc devices_of {name} {
    global scratch
    set handle [open [file join $scratch $name.spice]]
    set found {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(\S+) .*\mw=([0-9.]+) l=([0-9.]+)} $line -> drain gate source model w l]} {
            # Source and drain are interchangeable
            lappend found [list [lsort [list $drain $source]] $gate $model $w $l]
        }
    }
    close $handle
    return [lsort $found]
}

set extract "extract all\next2spice lvs\next2spice -o NAME.spice"

case "pair extracts as two cross-coupled inverters of the asked sizes" {
    lassign [in_magic pair_plain "
        set pair \[cross_pair nfet_01v8 0.63 pfet_01v8 0.42 0.15\]
        prim::label_box Q locali {*}\[lmap v \[dict get \$pair q\] {prim::units \$v q}\]
        prim::label_box QB locali {*}\[lmap v \[dict get \$pair qb\] {prim::units \$v q}\]
        set vss \[lmap v \[dict get \$pair vss\] {prim::units \$v s}\]
        set vdd \[lmap v \[dict get \$pair vdd\] {prim::units \$v s}\]
        prim::label_box VSS locali {*}\$vss {*}\$vss
        prim::label_box VDD locali {*}\$vdd {*}\$vdd
        [string map {NAME pair_plain} $extract]"] code output
    expect {$code == 0} "magic ran: [string range $output end-300 end]"
    set found [devices_of pair_plain]
    set wanted [lsort [list \
        [list {Q VSS} QB nfet_01v8 0.63 0.15] [list {QB VSS} Q nfet_01v8 0.63 0.15] \
        [list {Q VDD} QB pfet_01v8 0.42 0.15] [list {QB VDD} Q pfet_01v8 0.42 0.15]]]
    expect {$found eq $wanted} "$wanted, got $found"
}

case "pair with its own well is clean in full DRC but for taps" {
    lassign [in_magic pair_drc {
        cross_pair nfet_01v8 0.84 pfet_01v8 0.42 0.15
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            if {![regexp {LU\.|nwell\.4} $why]} {
                puts "RULE $why"
            }
        }
    }] code output
    expect {$code == 0} "magic ran"
    expect {![string match "*RULE *" $output]} "no rule broken: [regexp -all -inline {RULE [^\n]*} $output]"
}

foreach {label arguments pattern} {
    "pull-down W just under the models' range" {nfet_01v8 0.415 pfet_01v8 0.42 0.15} {below the least}
    "off-grid pull-up W" {nfet_01v8 0.84 pfet_01v8 0.4225 0.15} {off the 5 nm grid}
    "garbled L" {nfet_01v8 0.84 pfet_01v8 0.42 0.l5} {not a number}
    "swapped models" {pfet_01v8 0.84 nfet_01v8 0.42 0.15} {is no nfet}
    "reach one grid step short" {nfet_01v8 0.84 pfet_01v8 0.42 0.15 -reach 0.405} {no room}
} {
    case "pair refused: $label" {
        lassign [in_magic r_[regsub -all {[^A-Za-z0-9]+} $label _] "cross_pair $arguments"] code output
        expect {$code != 0} "a failing exit"
        expect {[regexp -nocase -- $pattern $output]} "'$pattern' in [string range $output end-300 end]"
    }
}

case "pair at its least reach is accepted" {
    lassign [in_magic least_reach "cross_pair nfet_01v8 0.84 pfet_01v8 0.42 0.15 -reach 0.41"] code output
    expect {$code == 0} "accepted: [string range $output end-300 end]"
}

case "strap alone is clean in full DRC" {
    lassign [in_magic strap_plain "
        set strap \[tap_strap 0.945 3.54 -vss {1.2 1.49} -vdd {2.95 3.24} -well {2.7 3.54} -poly {{0.42 0.57}}\]
        prim::label_box VSS metal1 {*}\[lmap v \[dict get \$strap vss\] {prim::units \$v s}\]
        prim::label_box VDD metal1 {*}\[lmap v \[dict get \$strap vdd\] {prim::units \$v s}\]
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
        puts \"DRC \[drc list count total\]\"
        [string map {NAME strap_plain} $extract]"] code output
    expect {$code == 0} "magic ran"
    expect {[regexp {DRC 0\M} $output]} "no DRC error: [regexp -all -inline {DRC [0-9]+} $output]"
}

foreach {label arguments pattern} {
    "strap narrower than a tap and its spacing" {0.5 3.54 -vss {1.2 1.49} -vdd {2.95 3.24} -well {2.7 3.54}} {below}
    "strap with a rail outside its height" {0.945 3.54 -vss {1.2 1.49} -vdd {2.95 3.6} -well {2.7 3.54}} {outside}
    "strap with VDD outside the well" {0.945 3.54 -vss {1.2 1.49} -vdd {2.6 2.9} -well {2.7 3.54}} {inside the well}
    "strap missing a band" {0.945 3.54 -vss {1.2 1.49} -well {2.7 3.54}} {wants}
    "strap with an off-grid width" {0.9451 3.54 -vss {1.2 1.49} -vdd {2.95 3.24} -well {2.7 3.54}} {off the 5 nm grid}
} {
    case "strap refused: $label" {
        lassign [in_magic s_[regsub -all {[^A-Za-z0-9]+} $label _] "tap_strap $arguments"] code output
        expect {$code != 0} "a failing exit"
        expect {[regexp -nocase -- $pattern $output]} "'$pattern' in [string range $output end-300 end]"
    }
}

harness::report
