# Device primitive: sizes after extraction, refused sizes and arguments
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests device]
file mkdir $scratch

# Runs one Magic script body with the primitives loaded; returns {exit_code output}
proc in_magic {name body} {
    global scratch
    return [magic_run $scratch $name {device} $body]
}

# Extracted devices of a cell drawn by body: a list of {model w l}
proc extracted {name body} {
    global scratch
    lassign [in_magic $name "$body\nextract all\next2spice lvs\next2spice -o $name.spice"] code output
    if {$code} {
        error "magic failed: [string range $output end-400 end]"
    }
    set found {}
    set handle [open [file join $scratch $name.spice]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__(\S+) .*\mw=([0-9.]+) l=([0-9.]+)} $line -> model w l]} {
            lappend found [list $model $w $l]
        }
    }
    close $handle
    return $found
}

foreach {model w l} {nfet_01v8 0.84 0.15 nfet_01v8_lvt 0.42 0.15 pfet_01v8 0.42 0.15 nfet_01v8 0.63 0.5 pfet_01v8 1.005 0.15} {
    case "extracted size of $model W=$w L=$l" {
        set found [extracted d_[string map {. _} $model$w$l] "device $model $w $l"]
        expect {[llength $found] == 1} "one device, found $found"
        lassign [lindex $found 0] got_model got_w got_l
        expect {$got_model eq $model} "model $model, got $got_model"
        expect_near $got_w $w 1e-6 W
        expect_near $got_l $l 1e-6 L
    }
}

case "turned gate keeps its size" {
    set found [extracted d_turned "device nfet_01v8_lvt 0.42 0.15 -gate h -gatecontact low"]
    expect {[lindex $found 0] eq {nfet_01v8_lvt 0.42 0.15}} "nfet_01v8_lvt 0.42 0.15, got $found"
}

case "gate contact and both source-drain contacts are clean in full DRC" {
    lassign [in_magic d_drc {
        device nfet_01v8 0.84 0.15 -gatecontact high
        device pfet_01v8 0.42 0.15 -at {2 0} -gatecontact low
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
        foreach {why boxes} [drc listall why] {
            if {![string match "*LU.*" $why] && ![string match "*nwell.4*" $why]} {
                puts "RULE $why"
            }
        }
    }] code output
    expect {$code == 0} "magic ran: $output"
    expect {![regexp {RULE ([^\n]*)} $output -> rule]} "no rule broken, got '[expr {[info exists rule] ? $rule : ""}]'"
}

# Refused sizes and arguments
foreach {label arguments pattern} {
    "W just under the model's range" {nfet_01v8 0.415 0.15} {below the least}
    "lvt W just under the model's range" {nfet_01v8_lvt 0.415 0.15} {below the least}
    "off-grid W" {nfet_01v8 0.4225 0.15} {off the 5 nm grid}
    "off-grid L" {nfet_01v8 0.42 0.152} {off the 5 nm grid}
    "L under 0.15" {nfet_01v8 0.42 0.145} {below the least}
    "garbled W" {nfet_01v8 0.4x2 0.15} {not a number}
    "empty L" {nfet_01v8 0.42 {}} {not a number}
    "unknown model" {nokit_nfet 0.42 0.15} {no model}
    "unknown option" {nfet_01v8 0.42 0.15 -width 3} {unknown option}
    "odd option list" {nfet_01v8 0.42 0.15 -at} {pairs}
    "garbled place" {nfet_01v8 0.42 0.15 -at {a b}} {not a number}
    "source too short for its contact" {nfet_01v8 0.42 0.15 -source {0.2 1}} {below}
    "bad gate direction" {nfet_01v8 0.42 0.15 -gate d} {v or h}
} {
    case "refused: $label" {
        set name r_[regsub -all {[^A-Za-z0-9]+} $label _]
        lassign [in_magic $name "device $arguments"] code output
        expect {$code != 0} "a failing exit, got 0"
        expect {[regexp -nocase -- $pattern $output]} "'$pattern' in: [string range $output end-300 end]"
    }
}

case "W exactly at the model's least is accepted" {
    lassign [in_magic r_least "device nfet_01v8 0.42 0.15"] code output
    expect {$code == 0} "accepted: $output"
}

harness::report
