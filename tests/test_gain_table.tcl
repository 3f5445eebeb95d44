# Read-current gain table from a run's values.csv
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root cells bitcell_dvt gain_table.tcl]

set fixture [file join $harness::root tests fixtures gain values.csv]
set scratch [file join $harness::root build tests gain]
file mkdir $scratch

proc write_case {name lines} {
    global scratch
    set path [file join $scratch $name.csv]
    set handle [open $path w]
    puts $handle [join [concat [list row,where,value,unit,netlist] $lines] \n]
    close $handle
    return $path
}

set good {
    {read_current_all,tt temp=27 vdd=1.4,78.74,uA,layout}
    {twin_read_current,tt temp=27 vdd=1.4,63.12,uA,layout}
    {read_current_gain,tt temp=27 vdd=1.4,24.747,%,layout}
}

case "a sign-off run's values give 30 points with the gain worked again from the currents" {
    set lines [gain::format_table [gain::read_values $fixture]]
    expect {[llength $lines] == 31} "30 points and a header, got [llength $lines]"
    expect {[string match "tt *-40 *1.4 *" [lindex $lines 1]]} "tt, -40 C, 1.4 V first: [lindex $lines 1]"
}

case "the gain at tt, 27 C, 1.4 V is 100 (78.74 / 63.12 - 1) = 24.75 %" {
    set table [gain::read_values [write_case one $good]]
    expect {[dict get $table {tt 27 1.4} gain] == 24.747} "24.747 read back"
    expect {[llength [gain::format_table $table]] == 2} "one line and the header"
}

case "points come out tt before ss whichever comes first in the file" {
    set lines [list {*}$good {read_current_all,ss temp=27 vdd=1.4,59.32,uA,layout} \
        {twin_read_current,ss temp=27 vdd=1.4,46.73,uA,layout} {read_current_gain,ss temp=27 vdd=1.4,26.942,%,layout}]
    foreach {name order} [list forward $lines reverse [lreverse $lines]] {
        set table [gain::format_table [gain::read_values [write_case order_$name $order]]]
        expect {[string match "tt *" [lindex $table 1]] && [string match "ss *" [lindex $table 2]]} "$name: tt then ss"
    }
}

case_error "currents swapped between the cell and its twin fail" {two currents give} {
    set swapped [list {read_current_all,tt temp=27 vdd=1.4,63.12,uA,layout} \
        {twin_read_current,tt temp=27 vdd=1.4,78.74,uA,layout} {read_current_gain,tt temp=27 vdd=1.4,24.747,%,layout}]
    gain::format_table [gain::read_values [write_case swapped $swapped]]
}

case_error "a gain 0.1 % off its currents fails" {two currents give} {
    set off [lreplace $good 2 2 {read_current_gain,tt temp=27 vdd=1.4,24.847,%,layout}]
    gain::format_table [gain::read_values [write_case off $off]]
}

case_error "a missing file fails" {cannot be read} {
    gain::read_values [file join $scratch none.csv]
}

case_error "a wrong header fails" {header} {
    set path [file join $scratch header.csv]
    set handle [open $path w]
    puts $handle "row,value\nread_current_all,tt temp=27 vdd=1.4,78.74,uA,layout"
    close $handle
    gain::read_values $path
}

case_error "a garbled value fails" {no number} {
    gain::read_values [write_case garbled [lreplace $good 0 0 {read_current_all,tt temp=27 vdd=1.4,7x8,uA,layout}]]
}

case_error "a nan value fails" {no number} {
    gain::read_values [write_case nan [lreplace $good 0 0 {read_current_all,tt temp=27 vdd=1.4,nan,uA,layout}]]
}

case_error "a point without the twin fails" {lacks iread_svt} {
    gain::read_values [write_case no_twin [lreplace $good 1 1]]
}

case_error "a repeated row fails" {repeats} {
    gain::read_values [write_case repeated [concat $good [lrange $good 0 0]]]
}

case_error "an unreadable point fails" {cannot be read} {
    gain::read_values [write_case point [lreplace $good 0 0 {read_current_all,tt hot,78.74,uA,layout}]]
}

case_error "a file with none of the rows fails" {holds none} {
    gain::read_values [write_case empty {{hold_snm,tt temp=27 vdd=1.4,600,mV,layout}}]
}

case_error "a short line fails" {five fields} {
    gain::read_values [write_case short [lreplace $good 0 0 {read_current_all,tt temp=27 vdd=1.4,78.74}]]
}

harness::report
