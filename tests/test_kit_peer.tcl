# The kit cell's peer runs (cells/bitcell_dvt/kit_peer.tcl)

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells bitcell_dvt kit_peer.tcl]

set cases [file join $harness::root tests cases kit_peer]
set build [file join $harness::root build]
set scratch [file join /tmp test_kit_peer_[pid]]
file delete -force $scratch
file mkdir $scratch

# A finished run folder made of a case's run.txt and post.txt
proc case_run {name bench names {point {tt 1.4 27}}} {
    global cases scratch
    set folder [file join $scratch runs $name]
    file mkdir $folder
    foreach {part log} {run run.log post post.log} {
        set path [file join $cases $name.$part.txt]
        if {[file exists $path]} {
            file copy -force $path [file join $folder $log]
        }
    }
    set post [expr {$bench eq "leakage" ? "" : "tclsh tools/snm.tcl butterfly \$SIGNOFF_DIR"}]
    return [dict create cell bitcell_dvt bench $bench point $point folder $folder post $post names $names]
}

# Worst of a row

set min_low {{{tt 1.4 -40} 250.0} {{sf 1.4 125} 119.35}}
set max_low {{{ff 1.95 125} 1.7} {{tt 1.95 125} 15.6}}

case "a min row keeps the lower value, lower one last" {
    expect {[peer::worst min $min_low] eq {{sf 1.4 125} 119.35}} "sf at 119.35, got [peer::worst min $min_low]"
}

case "a min row keeps the lower value, lower one first" {
    set pairs [lreverse $min_low]
    expect {[peer::worst min $pairs] eq {{sf 1.4 125} 119.35}} "sf at 119.35, got [peer::worst min $pairs]"
}

case "a max row keeps the greater value, greater one last" {
    expect {[peer::worst max $max_low] eq {{tt 1.95 125} 15.6}} "tt at 15.6, got [peer::worst max $max_low]"
}

case "a max row keeps the greater value, greater one first" {
    set pairs [lreverse $max_low]
    expect {[peer::worst max $pairs] eq {{tt 1.95 125} 15.6}} "tt at 15.6, got [peer::worst max $pairs]"
}

case "of equal values the first point is kept" {
    set pairs {{{tt 1.4 -40} 100.0} {{ss 1.4 -40} 100.0}}
    expect {[lindex [peer::worst min $pairs] 0] eq {tt 1.4 -40}} "tt, got [peer::worst min $pairs]"
}

case_error "a row that is neither min nor max fails" {min or max} {
    peer::worst least $min_low
}

case_error "a row with no value fails" {no value} {
    peer::worst min {}
}

# Figures of a run

case "a clean butterfly run gives both figures" {
    set figures [peer::run_figures [case_run clean butterfly {hold_snm_mv read_snm_mv}]]
    expect {$figures eq {hold_snm_mv 599.509 read_snm_mv 320.533}} "both figures, got $figures"
}

case "a clean leakage run gives its figure from the ngspice log" {
    set figures [peer::run_figures [case_run leakage_clean leakage ileak_na {ff 1.95 125}]]
    expect {$figures eq {ileak_na 15.6503}} "ileak_na 15.6503, got $figures"
}

case_error "a run that prints no figure fails" {prints no hold_snm_mv} {
    peer::run_figures [case_run no_figure butterfly {hold_snm_mv read_snm_mv}]
}

case_error "a garbled figure fails" {hold_snm_mv = '599.5.09', which is not a finite number} {
    peer::run_figures [case_run garbled butterfly {hold_snm_mv read_snm_mv}]
}

case_error "a figure of nan fails" {ileak_na = 'nan', which is not a finite number} {
    peer::run_figures [case_run leakage_garbled leakage ileak_na {ff 1.95 125}]
}

case_error "a figure printed twice fails" {prints hold_snm_mv 2 times} {
    peer::run_figures [case_run twice butterfly {hold_snm_mv read_snm_mv}]
}

case_error "a write trip of a state that was not held fails" {did not hold its state} {
    peer::run_figures [case_run unheld write_trip trip_mv {fs 1.4 27}]
}

case_error "an error in the ngspice log fails the run though figures were printed" {unknown subckt} {
    peer::run_figures [case_run error_log butterfly {hold_snm_mv read_snm_mv}]
}

case_error "a log with no analysis fails" {ran no analysis} {
    peer::run_figures [case_run no_analysis butterfly {hold_snm_mv read_snm_mv}]
}

case_error "an analysis at another temperature fails" {ran at 125.000000 C, not 27 C} {
    peer::run_figures [case_run wrong_temp butterfly {hold_snm_mv read_snm_mv}]
}

case_error "a run folder without its log fails" {cannot read} {
    peer::run_figures [case_run nothing_here butterfly {hold_snm_mv read_snm_mv}]
}

case_error "a figure empty after the equals sign fails" {which is not a finite number} {
    peer::figure "hold_snm_mv = \n" hold_snm_mv post.log
}

# Points of an analysis

case "an analysis of exactly 1000 points passes" {
    peer::check_log [file join $cases points_1000.run.txt] 27
}

case_error "an analysis of 1001 points fails" {ran 1001 points, where a run may take 1000} {
    peer::check_log [file join $cases points_1001.run.txt] 27
}

case_error "a garbled count of points fails" {ran x points} {
    peer::check_log [file join $cases points_garbled.run.txt] 27
}

# Kit netlist, decks and outlines

case "the kit netlist gets our port order and the latch pfet's own name" {
    set text [peer::kit_netlist [peer::kit_path $env(PDK_ROOT) .spice]]
    expect {[regexp -line {^\.subckt sram_sp_cell_opt1_peer BL BR WL VPWR VGND Q Q_bar VPB VNB$} $text]} "the peer's port line, got $text"
    expect {![regexp -line {^X.*special_pfet_pass} $text]} "no special_pfet_pass device left"
    expect {[llength [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__special_pfet_latch } $text]] == 2} "two pull-ups named special_pfet_latch"
    expect {[llength [regexp -all -inline -line {^X} $text]] == 6} "six devices"
}

foreach {name file pattern} {
    "a kit netlist without the inner net Q_bar fails" kit_no_inner_net.spice {reaches the net Q_bar}
    "a kit netlist with other ports fails" kit_other_ports.spice {has the ports}
    "a kit netlist that is never closed fails" kit_no_ends.spice {no .ends}
    "a netlist without the kit cell fails" kit_other_cell.spice {defines no subcircuit}
    "a missing kit netlist fails" no_such_kit.spice {cannot read}
} {
    case_error $name $pattern [list peer::kit_netlist [file join $cases $file]]
}

case "a deck's xdut is bound to the peer cell and our own copies are dropped" {
    set body [peer::deck_body [file join $build benches butterfly.spice] sram_sp_cell_opt1_peer]
    expect {[regexp -line {^xdut .* sram_sp_cell_opt1_peer$} $body]} "xdut of the peer cell"
    expect {![regexp -nocase {\.subckt} $body]} "no subcircuit left in the body"
    expect {![regexp -line {^\.end$} $body]} "no .end left in the body"
}

foreach {name file pattern} {
    "a deck without xdut fails" deck_no_dut.spice {0 instances named xdut}
    "a deck whose xdut is another cell fails" deck_other_dut.spice {instance of bitcell_svt}
    "a deck that sets vdd fails" deck_own_vdd.spice {sets vdd itself}
    "a deck that runs a transient fails" deck_tran.spice {runs 'tran', whose steps no iteration count bounds}
    "a deck whose control block loops fails" deck_loop.spice {runs 'while', whose steps no iteration count bounds}
} {
    case_error $name $pattern [list peer::deck_body [file join $cases $file] bitcell_svt]
}

case "the kit cell's outline is its LEF SIZE" {
    set size [peer::lef_size [peer::kit_path $env(PDK_ROOT) .magic.lef] $peer::kit]
    expect {$size eq {1.310 1.580}} "1.310 by 1.580, got $size"
}

case_error "a LEF without the macro fails" {holds no macro} {
    peer::lef_size [peer::kit_path $env(PDK_ROOT) .magic.lef] nokit
}

case "the rows repeat the specification's points" {
    set counts {}
    foreach row [peer::spec_rows [file join $harness::root signoff bitcell.limits.toml]] {
        lappend counts [dict get $row row] [dict get $row kind] [llength [dict get $row points]]
    }
    expect {$counts eq {hold_snm min 10 read_snm min 60 write_trip min 10 read_current min 1 leakage max 1}} "the five rows, got $counts"
}

# Whole tool

case "a missing kit file fails the tool and leaves no table" {
    set out [file join $scratch nokit_out]
    file mkdir $out
    write_text [file join $out peer.csv] "stale\n"
    lassign [run_in_root env PDK_ROOT=[file join $scratch nokit] tclsh cells/bitcell_dvt/kit_peer.tcl -out $out] code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {[regexp {the kit cell's file .*nokit.* cannot be read} $output]} "the missing file named, got '$output'"
    expect {![file exists [file join $out peer.csv]]} "no peer.csv left"
}

case "an unknown option fails the tool" {
    lassign [run_in_root tclsh cells/bitcell_dvt/kit_peer.tcl -cells 3] code output
    expect {$code == 1 && [regexp {usage} $output]} "exit 1 with the usage, got $code: $output"
}

# Live runs at one point

set context [peer::prepare $build [file join $scratch live] $env(PDK_ROOT)]

case "the kit netlist with the alias stops ngspice and its run fails" {
    set netlist [file join $scratch live kit_cell.spice]
    write_text $netlist [string map {special_pfet_latch special_pfet_pass} [read_text $netlist]]
    set run [peer::make_run $context $peer::kit butterfly {tt 1.4 27} {hold_snm_mv read_snm_mv}]
    set failed [peer::run_all [list $run] 1]
    expect {[llength $failed] == 1} "one failed run, got $failed"
    set message ""
    catch {peer::run_figures $run} message
    expect {[regexp {unknown subckt} $message]} "the unknown subcircuit named, got '$message'"
}

set context [peer::prepare $build [file join $scratch live] $env(PDK_ROOT)]

case "a butterfly of bitcell_dvt agrees with signoff sim at sf, 1.4 V, 125 C" {
    set run [peer::make_run $context bitcell_dvt butterfly {sf 1.4 125} {hold_snm_mv read_snm_mv}]
    expect {[peer::run_all [list $run] 1] eq ""} "the peer run to pass"
    set ours [peer::run_figures $run]
    set folder [file join $scratch signoff]
    lassign [run_in_root signoff sim signoff/bitcell.toml butterfly --schematic --samples 0 --corner sf \
        --at vdd=1.4 --at temp=125 -j 1 --out $folder] code output
    set values [read_text [file join $folder spec values.csv]]
    foreach {row name} {hold_snm hold_snm_mv read_snm read_snm_mv} {
        expect {[regexp -line "^$row,sf temp=125.0 vdd=1.4,(\\S+),mV,schematic$" $values -> theirs]} "signoff's $row, got $values"
        expect_near [dict get $ours $name] $theirs 0.001 "$name against signoff's $theirs mV"
    }
}

case "the kit cell holds and reads at tt, 1.4 V, 27 C" {
    set run [peer::make_run $context $peer::kit butterfly {tt 1.4 27} {hold_snm_mv read_snm_mv}]
    expect {[peer::run_all [list $run] 1] eq ""} "the kit run to pass"
    set figures [peer::run_figures $run]
    expect {[dict get $figures hold_snm_mv] > 0 && [dict get $figures read_snm_mv] > 0} "both lobes open, got $figures"
}

# Iteration counts

case "a deck with no operating point stops at the iteration counts and fails" {
    set folder [file join $scratch live runs no_solution]
    file mkdir $folder
    set lines [split [string trim [read_text [file join $cases no_solution.sp]]] \n]
    write_text [file join $folder run.sp] [join [linsert $lines 1 [peer::option_line] ".temp 27"] \n]\n.end\n
    set run [dict create cell bitcell_dvt bench op point {tt 1.4 27} folder $folder post "" names figure]
    set failed [peer::run_all [list $run] 1]
    expect {[llength $failed] == 1 && [lindex $failed 0 1] eq "ngspice failed"} "ngspice failed, got $failed"
    set log [read_text [file join $folder run.log]]
    foreach note {{spice3 gmin stepping failed} {source stepping failed}} {
        expect {[string match "*$note*" $log]} "'$note' in the log"
    }
    expect {![regexp {dynamic gmin|Transient op} $log]} "neither adaptive gmin stepping nor the transient operating point"
    set message ""
    expect {[catch {peer::run_figures $run} message]} "no figure from the run"
    expect {[regexp {simulation\(s\) aborted|Error} $message]} "the log's error named, got '$message'"
}

case "the kit cell's write trip at ss, 1.4 V, -40 C passes within the counts" {
    set run [peer::make_run $context $peer::kit write_trip {ss 1.4 -40} trip_mv]
    expect {[peer::run_all [list $run] 1] eq ""} "the run to pass"
    expect {[string is double -strict [dict get [peer::run_figures $run] trip_mv]]} "a trip figure"
    set log [read_text [file join [dict get $run folder] run.log]]
    expect {[string match "*spice3 gmin stepping completed*" $log]} "the fixed gmin ladder used and completed"
}

file delete -force $scratch
harness::report
