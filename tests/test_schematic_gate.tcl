# Tests of tools/schematic_gate.tcl
source [file join [file dirname [info script]] harness.tcl]

set cases tests/cases/schematic_gate

proc gate {config table pending {name bitcell}} {
    global cases
    set table_path [expr {[string match tests/* $table] ? $table : "$cases/$table"}]
    set pending_path [expr {[string match signoff/* $pending] ? $pending : "$cases/$pending"}]
    return [run_in_root tclsh tools/schematic_gate.tcl --config $cases/$config $name $table_path $pending_path]
}

proc passes {result} {
    lassign $result code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -line {^schematic gate PASS} $output]} "a PASS line in: $output"
}

proc fails {result pattern} {
    lassign $result code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {[regexp -line {^schematic gate FAIL} $output]} "a FAIL line in: $output"
    expect {[regexp -line -- $pattern $output]} "'$pattern' in: $output"
}

# benches not written yet
case "rows with no bench yet pass with a note" {
    set result [gate butterfly.toml butterfly_met.md pending_none]
    passes $result
    set output [lindex $result 1]
    foreach row {write_trip read_current leakage} {
        expect {[regexp -line "^note +$row +no bench yet" $output]} "a no-bench note for $row"
    }
    expect {[regexp -line {^note +area +a size of the layout} $output]}
    expect {[regexp -line {^met +hold_snm +499.12 mV \(at least 300\)} $output]}
}

case "a row whose bench is not configured passes when signoff reports it not measured" {
    passes [gate demo.toml tests/fixtures/schematic_gate/signoff_sim_table.md pending_demo_all demo]
}

# pending rows
case "a pending row that misses passes and is printed" {
    set result [gate butterfly.toml butterfly_read_missed.md pending_read_snm]
    passes $result
    expect {[regexp -line {^open +read_snm +missed on the schematic: 95.31 mV .*pending as bitcell:spec:read_snm\*} [lindex $result 1]]}
}

case "the same row not pending fails" {
    fails [gate butterfly.toml butterfly_read_missed.md pending_none] {^FAIL +read_snm +missed on the schematic}
}

case "a pending item with * covers the row" {
    passes [gate butterfly.toml butterfly_read_missed.md pending_star_item]
}

case "a pending name with * covers the row" {
    passes [gate butterfly.toml butterfly_read_missed.md pending_star_name]
}

case "a pending key without an item covers the row" {
    passes [gate butterfly.toml butterfly_read_missed.md pending_whole_check]
}

case "a pending pattern for another row does not cover it" {
    fails [gate butterfly.toml butterfly_read_missed.md pending_other_row] {^FAIL +read_snm}
}

case "a pending key for the extracted item alone does not cover the schematic item" {
    fails [gate butterfly.toml butterfly_read_missed.md pending_exact] {^FAIL +read_snm}
}

case "a pending row of another configuration does not cover it" {
    fails [gate butterfly.toml butterfly_read_missed.md pending_other_config] {^FAIL +read_snm}
}

case "a pending row over a met row changes nothing" {
    set result [gate butterfly.toml butterfly_met.md pending_read_snm]
    passes $result
    expect {[regexp -line {^met +read_snm} [lindex $result 1]]}
}

case "the project's pending list reads" {
    passes [gate butterfly.toml butterfly_met.md signoff/pending]
}

# limits
case "hold SNM exactly at its least passes" {
    passes [gate butterfly.toml hold_at_limit.md pending_none]
}

case "hold SNM just under its least fails" {
    fails [gate butterfly.toml hold_past_limit.md pending_none] {^FAIL +hold_snm +missed on the schematic: 299.99 mV}
}

case "hold SNM missed though it rounds to its least fails as missed" {
    fails [gate butterfly.toml hold_rounded_miss.md pending_none] {^FAIL +hold_snm +missed on the schematic: 300 mV}
}

case "hold SNM just under its least passes when pending" {
    passes [gate butterfly.toml hold_past_limit.md pending_hold]
}

case "leakage exactly at its most passes" {
    passes [gate benches.toml leakage_at_limit.md pending_none]
}

case "leakage just over its most fails" {
    fails [gate benches.toml leakage_past_limit.md pending_none] {^FAIL +leakage +missed on the schematic: 200.01 nA}
}

case "figures rounded to five digits agree with limits of more digits" {
    set result [gate fine.toml fine_rounded.md pending_fine fine]
    passes $result
    expect {[regexp -line {^met +fine_met +100.01 mV \(at least 100.014\)} [lindex $result 1]]}
    expect {[regexp -line {^open +fine_missed} [lindex $result 1]]}
}

case "a met figure further under its limit than rounding allows fails" {
    fails [gate fine.toml fine_past_rounding.md pending_fine fine] {the row is met, yet 100 is outside at least 100.014}
}

# several rows, both orders
case "every row met passes, with the stretch row printed" {
    set result [gate benches.toml all_met.md pending_none]
    passes $result
    expect {[regexp -line {^stretch +read_current_gain +missed on the schematic} [lindex $result 1]]}
    expect {[regexp -line {^stretch +drv +no bench yet} [lindex $result 1]]}
    expect {[regexp -line {^stretch +read_snm_mc_mean +a mismatch row, left out} [lindex $result 1]]}
}

case "a missed row ahead of met rows fails" {
    fails [gate benches.toml write_missed_first.md pending_none] {^FAIL +write_trip}
}

case "a missed row after met rows fails" {
    fails [gate benches.toml write_missed_last.md pending_none] {^FAIL +write_trip}
}

case "a pending miss ahead of an unlisted miss fails" {
    set result [gate benches.toml two_missed_read_first.md pending_read_snm]
    fails $result {^FAIL +write_trip}
    expect {[regexp -line {^open +read_snm} [lindex $result 1]]}
}

case "an unlisted miss ahead of a pending miss fails" {
    set result [gate benches.toml two_missed_write_first.md pending_read_snm]
    fails $result {^FAIL +write_trip}
    expect {[regexp -line {^open +read_snm} [lindex $result 1]]}
}

case "two pending misses pass, read row first" {
    passes [gate benches.toml two_missed_read_first.md pending_both]
}

case "two pending misses pass, write row first" {
    passes [gate benches.toml two_missed_write_first.md pending_both]
}

case "a table that signoff wrote is read, with its unlisted misses failing" {
    set result [gate demo.toml tests/fixtures/schematic_gate/signoff_sim_table.md pending_demo demo]
    fails $result {^FAIL +bad_row +not measured}
    set output [lindex $result 1]
    expect {[regexp -line {^FAIL +at_row +missed on the schematic: 1950 mV \(at most 1500\)} $output]}
    expect {[regexp -line {^met +out_high} $output]}
    expect {[regexp -line {^met +out_band} $output]}
    expect {[regexp -line {^open +out_low} $output]}
    expect {[regexp -line {^note +other +no bench yet} $output]}
}

# rows that did not run
case "a row whose bench gave no value fails" {
    fails [gate butterfly.toml read_not_measured.md pending_none] {^FAIL +read_snm +not measured}
}

case "a row whose bench gave no value passes when pending" {
    passes [gate butterfly.toml read_not_measured.md pending_read_snm]
}

case "a row whose bench exists but is left out of the table fails" {
    fails [gate benches.toml write_trip_left_out.md pending_none] {^FAIL +write_trip +bench write_trip exists}
}

case "a figure of the extracted netlist fails" {
    fails [gate butterfly.toml extracted.md pending_read_snm] {^FAIL +read_snm +met: .*not a figure of the schematic}
}

# garbled or missing input
case "a missing table fails" {
    fails [gate butterfly.toml no_such_table.md pending_none] {does not exist}
}

case "an empty table fails" {
    fails [gate butterfly.toml empty.md pending_none] {empty or lacks its header}
}

case "a table with only its header fails" {
    fails [gate butterfly.toml header_only.md pending_none] {holds no row}
}

case "a table with another header fails" {
    fails [gate butterfly.toml bad_header.md pending_none] {does not start with the header}
}

case "a line with seven cells fails" {
    fails [gate butterfly.toml seven_cells.md pending_none] {:4: the line has 7 cells}
}

case "a line that is not closed fails" {
    fails [gate butterfly.toml open_line.md pending_none] {:4: cannot read the line}
}

case "an unknown status fails" {
    fails [gate butterfly.toml bad_status.md pending_none] {cannot read the status}
}

case "a garbled figure fails" {
    fails [gate butterfly.toml bad_number.md pending_none] {'2x35' is not a number}
}

case "an unknown limit fails" {
    fails [gate butterfly.toml bad_limit.md pending_none] {limit 'at best 100' cannot be read}
}

case "a met row with its worst outside the limit fails" {
    fails [gate butterfly.toml met_outside.md pending_hold] {the row is met, yet 299.99}
}

case "a met row with its least outside the limit fails" {
    fails [gate butterfly.toml least_outside.md pending_read_snm] {the row is met, yet 80.5 is outside at least 100}
}

case "a worst figure outside its least and greatest fails" {
    fails [gate butterfly.toml worst_outside_spread.md pending_read_snm] {the worst figure 235.07 lies outside 240.1 to 402.9}
}

case "a missed row with its worst inside the limit fails" {
    fails [gate butterfly.toml missed_inside.md pending_hold] {missed, yet its worst figure 300.02}
}

case "a row not measured that shows figures fails" {
    fails [gate butterfly.toml not_measured_figures.md pending_read_snm] {not measured shows figures}
}

case "a row of another configuration fails" {
    fails [gate butterfly.toml unknown_row.md pending_none] {'hold noise margin' is no \[\[spec\]\] row}
}

case "a row given twice fails" {
    fails [gate butterfly.toml twice.md pending_none] {the row hold_snm appears twice}
}

case "a stretch row not marked stretch fails" {
    fails [gate benches.toml stretch_unmarked.md pending_none] {read_current_gain is marked stretch in only one}
}

case "a missing pending list fails" {
    fails [gate butterfly.toml butterfly_met.md no_such_pending] {pending list .* does not exist}
}

case "a pending line without a reason fails" {
    fails [gate butterfly.toml butterfly_met.md pending_no_reason] {pending_no_reason:1: cannot read the line}
}

case "a pending key without a check fails" {
    fails [gate butterfly.toml butterfly_met.md pending_bad_key] {pending_bad_key:1: cannot read the line}
}

case "a pending reason under three words fails" {
    fails [gate butterfly.toml butterfly_met.md pending_short_reason] {needs its reason, in three words}
}

case "a missing configuration fails" {
    fails [gate no_such.toml butterfly_met.md pending_none] {configuration .* does not exist}
}

case "a garbled configuration fails" {
    fails [gate garbled.toml butterfly_met.md pending_none] {garbled.toml:4: cannot read the value of name}
}

case "a configuration that includes itself fails" {
    fails [gate self.toml butterfly_met.md pending_none] {includes itself}
}

case "a wrong number of arguments fails" {
    lassign [run_in_root tclsh tools/schematic_gate.tcl bitcell $cases/butterfly_met.md] code output
    expect {$code == 1} "exit 1, got $code"
    expect {[string match *usage* $output]}
}

harness::report
