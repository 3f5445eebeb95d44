#!/usr/bin/env tclsh
# Budget deck of bank_16x16 before its periphery exists: the extracted 16x16 behind ideal stand-ins
#   tclsh bank/standin_bench.tcl OUTPUT
#
# Precharge, column mux and sense amplifier are ideal switches, resistors and one behavioural
# comparator a bit, with the bank's 5 ns cycle: PREB low for 1 ns with the data lines precharged too,
# the select and SAE together at its end, the word line 0.2 ns later for 2 ns, then select and SAE low.
# It only times one bank-sized run on one core. No ideal element here ever reaches a signed-off block.

set output [lindex $argv 0]
if {$argc != 1 || $output eq ""} {
    puts stderr "usage: standin_bench.tcl OUTPUT"
    exit 1
}

set period 5.0
set edge 0.05
set preb_end 1.0
set wl_rise 1.2
set wl_fall 3.2
set select_end 3.4
set sample 2.9
set step 0.2

# Corner words through the mux: row 0 at select 0 (columns 0, 4, 8, 12) and row 15 at select 3
# (columns 3, 7, 11, 15), each read twice in a row; a word is 4 bits, bit b on data-line pair b
set cycles {
    {write 0 0 0101} {write 15 3 1010} {read 0 0} {read 0 0} {write 0 0 1010} {read 15 3}
    {read 15 3} {write 15 3 0101} {read 15 3} {read 0 0} {read 0 0} {read 15 3}
}

source [file join [file dirname [file dirname [file normalize [info script]]]] arrays xschem_bench.tcl]

proc ns {value} {
    return [xschem_bench::ns $value]
}

proc pwl {changes high} {
    global edge
    return [xschem_bench::pwl $changes $edge $high]
}

set lines [list "* bank_16x16 budget run: extracted 16x16 behind ideal periphery stand-ins" ".option rshunt=1e12"]
set ports {}
for {set r 0} {$r < 16} {incr r} {
    lappend ports wl$r
}
for {set c 0} {$c < 16} {incr c} {
    lappend ports bl$c blb$c
}
lappend lines "xarray [join $ports] vdd 0 array_16x16" "vsupply vdd 0 \{vdd\}"
lappend lines ".model standin_switch sw vt=0.5 vh=0.1 ron=1000 roff=1e12"
lappend lines ".model write_switch sw vt=0.5 vh=0.1 ron=200 roff=1e12"

# Control waveforms
set preb {{0 1}}
set sae {{0 0}}
set write {{0 0}}
foreach select {0 1 2 3} {
    set selects($select) {{0 0}}
}
for {set r 0} {$r < 16} {incr r} {
    set wordlines($r) {{0 0}}
}
set k 0
foreach cycle $cycles {
    lassign $cycle op row select bits
    set start [expr {$k * $period}]
    lappend preb [list $start 0] [list [expr {$start + $preb_end}] 1]
    lappend selects($select) [list [expr {$start + $preb_end}] 1] [list [expr {$start + $select_end}] 0]
    lappend wordlines($row) [list [expr {$start + $wl_rise}] 1] [list [expr {$start + $wl_fall}] 0]
    if {$op eq "read"} {
        lappend sae [list [expr {$start + $preb_end}] 1] [list [expr {$start + $select_end}] 0]
    } else {
        lappend write [list [expr {$start + $preb_end}] 1] [list [expr {$start + $select_end}] 0]
    }
    incr k
}
lappend lines "vpre pre 0 [pwl $preb 1]" "vsae sae 0 [pwl $sae 1]" "vwrite write 0 [pwl $write 1]"
foreach select {0 1 2 3} {
    lappend lines "vsel$select sel$select 0 [pwl $selects($select) 1]"
}
for {set r 0} {$r < 16} {incr r} {
    if {[llength $wordlines($r)] == 1} {
        lappend lines "vwl$r wl${r}_drive 0 0"
    } else {
        lappend lines "vwl$r wl${r}_drive 0 [pwl $wordlines($r) \{vdd\}]"
    }
    lappend lines "rwl$r wl${r}_drive wl$r 100"
}

# Precharge and equalizer (on while PREB is low, so while pre is 0), and the mux
lappend lines "bpreb preb_on 0 v=1-v(pre)"
for {set c 0} {$c < 16} {incr c} {
    set bit [expr {$c / 4}]
    set select [expr {$c % 4}]
    lappend lines "spre_bl$c vdd bl$c preb_on 0 standin_switch" "spre_blb$c vdd blb$c preb_on 0 standin_switch"
    lappend lines "seq$c bl$c blb$c preb_on 0 standin_switch"
    lappend lines "smux_bl$c bl$c dl$bit sel$select 0 standin_switch" "smux_blb$c blb$c dlb$bit sel$select 0 standin_switch"
}

# Data lines: precharge, sense load, write drivers and the comparator
for {set bit 0} {$bit < 4} {incr bit} {
    lappend lines "spre_dl$bit vdd dl$bit preb_on 0 standin_switch" "spre_dlb$bit vdd dlb$bit preb_on 0 standin_switch"
    lappend lines "sload_dl$bit vdd dl$bit sae 0 standin_switch" "sload_dlb$bit vdd dlb$bit sae 0 standin_switch"
    lappend lines "cdl$bit dl$bit 0 5f" "cdlb$bit dlb$bit 0 5f"
    foreach side {dl dlb} {
        set changes {{0 0}}
        set k 0
        foreach cycle $cycles {
            lassign $cycle op row select bits
            if {$op eq "write"} {
                set value [string index $bits $bit]
                set low [expr {($side eq "dl") == ($value == 0)}]
                set start [expr {$k * $period}]
                lappend changes [list [expr {$start + $preb_end}] $low] [list [expr {$start + $select_end}] 0]
            }
            incr k
        }
        lappend lines "vdrive_$side$bit drive_$side$bit 0 [pwl $changes 1]"
        lappend lines "swrite_$side$bit $side$bit 0 drive_$side$bit 0 write_switch"
    }
    lappend lines "bdout$bit dout$bit 0 v=\{vdd\}*0.5*(1+tanh(40*(v(dlb$bit)-v(dl$bit))))"
}

set stop [expr {[llength $cycles] * $period}]
lappend lines ".control" "set num_threads=1" "save dout0 dout1 dout2 dout3 dl3 dlb3 bl15 blb15"
lappend lines "tran [ns $step] [ns $stop] 0 [ns $step]" "rusage all"
set k 0
foreach cycle $cycles {
    if {[lindex $cycle 0] eq "read"} {
        set at [ns [expr {$k * $period + $sample}]]
        lappend lines "meas tran dout3_$k find v(dout3) at=$at"
    }
    incr k
}
lappend lines "echo cycles = [llength $cycles]" ".endc" ".end"

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
