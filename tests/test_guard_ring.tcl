# Guard ring primitive: closed on every side, clean around a device, refused arguments
source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $harness::root build tests guard_ring]
file mkdir $scratch

# Runs one Magic script body with the primitives loaded; returns {exit_code output}
proc in_magic {name body} {
    global scratch
    return [magic_run $scratch $name {device guard_ring} $body]
}

# Labels on the metal1 ring at the middle of each side, then a band cut through every layer (n-well
# included) across the bottom side only (1) or across both sides (2), then extraction. Returns the
# labels grouped by net.
proc ring_nets {name type cuts} {
    global scratch
    file delete -force [file join $scratch $name.ext]
    lassign [in_magic $name [string map [list @TYPE@ $type @CUTS@ $cuts] {
        set ring [guard_ring @TYPE@ {0 0 2 1} 0.3]
        proc u {value} {prim::units $value test}
        lassign [dict get $ring metal] outer inner
        lassign [lmap value $outer {u $value}] x0 y0 x1 y1
        lassign [lmap value $inner {u $value}] i0 j0 i1 j1
        set xm [expr {($x0 + $x1) / 2}]
        set ym [expr {($y0 + $y1) / 2}]
        prim::label_box west metal1 $x0 $ym $i0 [expr {$ym + 2}]
        prim::label_box east metal1 $i1 $ym $x1 [expr {$ym + 2}]
        prim::label_box south metal1 $xm $y0 [expr {$xm + 2}] $j0
        prim::label_box north metal1 $xm $j1 [expr {$xm + 2}] $y1
        lassign [lmap value [dict get $ring box] {u $value}] b0 c0 b1 c1
        switch @CUTS@ {
            1 {
                box values [expr {$xm + 40}] [expr {$c0 - 10}] [expr {$xm + 140}] [expr {$j1 - 20}]
                erase *
            }
            2 {
                box values [expr {$xm + 40}] [expr {$c0 - 10}] [expr {$xm + 140}] [expr {$c1 + 10}]
                erase *
            }
        }
        extract all
    }]] code output
    if {$code} {
        error "magic failed: [string range $output end-400 end]"
    }
    set path [file join $scratch $name.ext]
    if {![file readable $path]} {
        error "no extraction at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Union of the labels that the extraction declares equivalent
    array set group {west west east east south south north north}
    foreach {- a b} [regexp -all -line -inline {^equiv "([^"]+)" "([^"]+)"} $text] {
        foreach label [array names group] {
            if {$group($label) eq $group($b)} {
                set group($label) $group($a)
            }
        }
    }
    set nets {}
    foreach label [lsort [array names group]] {
        dict lappend nets $group($label) $label
    }
    return [lsort [dict values $nets]]
}

# Rule names that full DRC reports for the cell drawn by body
proc drc_rules {name body} {
    lassign [in_magic $name "$body\n$harness::full_drc"] code output
    if {$code || ![string match *DRC_DONE* $output]} {
        error "magic failed: [string range $output end-400 end]"
    }
    return [regexp -all -line -inline {^RULE .*$} $output]
}

foreach type {p n} {
    case "$type ring is one net on every side" {
        set nets [ring_nets ring_$type $type 0]
        expect {[llength $nets] == 1} "one net, got $nets"
    }
    case "$type ring cut once is still one net" {
        set nets [ring_nets ring_${type}_cut $type 1]
        expect {[llength $nets] == 1} "one net, got $nets"
    }
}

# A p ring cut on both sides still extracts as one net, because both halves tap the one substrate,
# so the check that extraction sees an opening is made on the n ring, whose well is cut with it.
case "n ring cut twice falls apart" {
    set nets [ring_nets ring_n_cut2 n 2]
    expect {[llength $nets] == 2} "two nets, got $nets"
}

case "p ring around an nfet: clean in full DRC, body on the ring" {
    set rules [drc_rules ring_nfet {
        set fet [device nfet_01v8 0.84 0.15 -gatecontact high]
        lassign [dict get $fet box] x0 - x1 -
        guard_ring p [list $x0 -0.13 $x1 1.28] 0.3
    }]
    expect {$rules eq ""} "no rule broken, got $rules"
}

case "n ring around a pfet: clean in full DRC" {
    set rules [drc_rules ring_pfet {
        set fet [device pfet_01v8 0.84 0.15 -gatecontact low]
        lassign [dict get $fet box] x0 - x1 -
        guard_ring n [list $x0 -0.33 $x1 0.97] 0.3
    }]
    expect {$rules eq ""} "no rule broken, got $rules"
}

case "p ring at the least clearance: clean in full DRC" {
    set rules [drc_rules ring_least {
        set fet [device nfet_01v8 0.42 0.15]
        guard_ring p [list -0.285 -0.13 0.435 0.55] 0.27
    }]
    expect {$rules eq ""} "no rule broken, got $rules"
}

case "a device without its ring is not clean, so the DRC case can fail" {
    set rules [drc_rules ring_none {
        device nfet_01v8 0.84 0.15 -gatecontact high
    }]
    expect {[llength $rules] > 0} "tap rules broken without the ring"
}

case "device body extracts onto the ring's net" {
    set name ring_body
    lassign [in_magic $name {
        set fet [device nfet_01v8 0.84 0.15]
        set ring [guard_ring p {-0.285 -0.13 0.435 0.97} 0.3]
        prim::label_box RING metal1 {*}[lmap value [dict get $ring label] {prim::units $value test}]
        extract all
        ext2spice lvs
        ext2spice -o ring_body.spice
    }] code output
    expect {$code == 0} "magic ran: $output"
    set handle [open [file join $scratch $name.spice]]
    set devices [regexp -all -line -inline {^X\S+ .*$} [read $handle]]
    close $handle
    expect {[llength $devices] == 1} "one device, got $devices"
    expect {[lindex [lindex $devices 0] 4] eq "RING"} "body on RING: $devices"
}

# Refused arguments
foreach {label arguments pattern} {
    "unknown tap type" {x {0 0 1 1} 0.3} {p or n}
    "box of three numbers" {p {0 0 1} 0.3} {wants}
    "inverted box" {p {1 0 0 1} 0.3} {empty or inverted}
    "empty box" {p {0 0 1 0} 0.3} {empty or inverted}
    "garbled box" {p {0 0 1 1.x} 0.3} {not a number}
    "off-grid box" {p {0 0 1 1.0025} 0.3} {off the 5 nm grid}
    "off-grid clearance" {n {0 0 1 1} 0.3025} {off the 5 nm grid}
    "clearance just under the least" {p {0 0 1 1} 0.265} {below the least}
    "garbled clearance" {p {0 0 1 1} 0.3um} {not a number}
    "missing clearance" {p {0 0 1 1}} {wrong # args}
} {
    case "refused: $label" {
        set name r_[regsub -all {[^A-Za-z0-9]+} $label _]
        lassign [in_magic $name "guard_ring $arguments"] code output
        expect {$code != 0} "a failing exit, got 0"
        expect {[regexp -nocase -- $pattern $output]} "'$pattern' in: [string range $output end-300 end]"
    }
}

harness::report
