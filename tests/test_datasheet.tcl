# Datasheet generator (tools/datasheet.tcl)
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root tools datasheet.tcl]

set cases [file join $harness::root tests cases datasheet]
set tree [file join $cases tree]
set peer [file join $cases peer.csv]
set scratch [file join $harness::root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

set bitcell [datasheet::read_config $tree bitcell]
set array [datasheet::read_config $tree array]
set periphery [datasheet::read_config $tree periphery]

proc config_of {name} {
    foreach config [list $::bitcell $::array $::periphery] {
        if {$name in [lmap row [dict get $config rows] {dict get $row name}]} {
            return $config
        }
    }
    error "no configuration holds $name"
}

proc row_named {config name} {
    foreach row [dict get $config rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc write_values {path lines} {
    file mkdir [file dirname $path]
    write_text $path "row,where,value,unit,netlist\n[join $lines \n]\n"
}

# Synthetic runs

# A decreasing transfer curve from the supply to low, switching at middle
proc transfer {x vdd low middle} {
    return [expr {$low + ($vdd - $low) / (1.0 + exp(25.0 * ($x - $middle)))}]
}

proc write_table {path names rows} {
    file mkdir [file dirname $path]
    set lines [list " [join $names {  }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    write_text $path "[join $lines \n]\n"
}

# Read butterfly with unequal lobes, as the bench writes it
proc write_butterfly {folder vdd} {
    set forward {}
    set backward {}
    for {set index -1} {$index <= 281} {incr index} {
        set x [expr {0.005 * $index}]
        lappend forward [list $x $x [transfer $x $vdd 0.2 0.60] $vdd]
        lappend backward [list $x $x [transfer $x $vdd 0.25 0.66] $vdd]
    }
    write_table [file join $folder read_fq.txt] {v-sweep v(q) v(qb) v(vdd)} $forward
    write_table [file join $folder read_fqb.txt] {v-sweep v(qb) v(q) v(vdd)} $backward
    lassign [snm::read_pair [file join $folder read_fq.txt] [file join $folder read_fqb.txt]] forward backward vdd
    return [expr {1000 * [dict get [snm::rotated $forward $backward $vdd] snm]}]
}

# N-curve with stable points at 0.2 V and VDD and the metastable point at 0.6 V
proc write_ncurve {folder vdd} {
    set rows {}
    for {set index -1} {$index <= 281} {incr index} {
        set v [expr {0.005 * $index}]
        lappend rows [list $v $v [expr {5e-4 * ($v - 0.2) * ($v - 0.6) * ($v - $vdd)}] $vdd]
    }
    write_table [file join $folder ncurve.txt] {v-sweep v(q) iq v(vdd)} $rows
    return [expr {1000 * [dict get [figures::ncurve $folder] svnm]}]
}

# Both write sweeps, flipping at 0.45 V and 0.47 V
proc write_sweeps {folder vdd} {
    foreach side {a b} line {v(bl) v(blb)} trip {0.45 0.47} {
        set rows {}
        for {set index 280} {$index >= 0} {incr index -1} {
            set level [expr {0.005 * $index}]
            set high [expr {$level > $trip ? $vdd - 0.01 * ($vdd - $level) : 0.1 * $level}]
            set low [expr {$vdd - $high}]
            lappend rows [expr {$side eq "a" ? [list $level $level $high $low $vdd] : [list $level $level $low $high $vdd]}]
        }
        write_table [file join $folder write_$side.txt] [list v-sweep $line v(q) v(qb) v(vdd)] $rows
    }
    return [expr {1000 * [dict get [figures::write_trip $folder] trip]}]
}

# Bitlines of every read cycle, 300 mV apart the right way, except one smaller split
proc write_bitlines {folder vectors least} {
    set lines [list "pattern [llength [dict get $vectors lines]] [dict get $vectors columns]"]
    set cycle 0
    foreach line [dict get $vectors lines] {
        lassign $line op row bits
        if {$op eq "read"} {
            for {set column 0} {$column < [dict get $vectors columns]} {incr column} {
                set split [expr {$cycle == 3 && $column == 2 ? $least : 0.300}]
                set low [format %.3f [expr {1.4 - $split}]]
                lappend lines [expr {[string index $bits $column] ? "bitlines $cycle $column 1.4 $low" : "bitlines $cycle $column $low 1.4"}]
            }
        }
        incr cycle
    }
    file mkdir $folder
    write_text [file join $folder bitlines.txt] "[join $lines \n]\n"
}

proc json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# report.json with the given figures, spec items and LEF sizes; the items named in pending carry a reason
proc write_report {folder name figures items sizes {pending {}}} {
    set figure_text [join [lmap {key value} $figures {string cat [json_string $key] ": " $value}] ", "]
    set item_text [join [lmap {key status} $items {
        set reason [expr {$key in $pending ? ", \"pending\": \"a made-up reason for the test\"" : ""}]
        string cat "\{\"name\": [json_string $key], \"status\": \"$status\", \"text\": \"\"$reason\}"}] ", "]
    set size_text [join [lmap {cell size} $sizes {string cat "\{\"name\": [json_string $cell/size], \"status\": \"pass\", \"text\": [json_string "$size um"]\}"}] ", "]
    file mkdir $folder
    write_text [file join $folder report.json] "\{\"version\": \"1.6c\", \"name\": \"$name\", \"top\": null, \"verdict\": \"PASS\",
 \"release\": false, \"not_run\": \[\], \"figures\": \{$figure_text\},
 \"checks\": \{\"spec\": \{\"status\": \"pass\", \"seconds\": 1.0, \"items\": \[$item_text\], \"figures\": \{\}, \"notes\": \[\]\},
  \"lef\": \{\"status\": \"pass\", \"seconds\": 1.0, \"items\": \[$size_text\], \"figures\": \{\}, \"notes\": \[\]\}\},
 \"inputs\": \{\}\}\n"
}

# A complete build folder of the case tree's runs; returns the worst values by row
proc make_build {build} {
    global tree
    file delete -force $build
    set vdd 1.4
    set run [file join $build signoff bitcell]

    set read_snm [write_butterfly [file join $run spec butterfly ss_temp_125_vdd_1.4] $vdd]
    set svnm [write_ncurve [file join $run spec ncurve tt_temp_27_vdd_1.4] $vdd]
    set trip [write_sweeps [file join $run spec write_trip tt_vdd_1.4] $vdd]
    set samples {231.5 244.25 250.0 262.75}
    set index 0
    foreach sample $samples {
        set folder [file join $run spec butterfly tt_vdd_1.4_sample_[incr index]]
        file mkdir $folder
        write_text [file join $folder post.log] "hold_snm_mv = 500.000\nread_snm_mv = $sample\n"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / 4.0}]
    set sigma [expr {sqrt([tcl::mathop::+ {*}[lmap sample $samples {expr {($sample - $mean) ** 2}}]] / 3.0)}]

    set lines [list \
        "read_snm,tt temp=-40 vdd=1.4,[expr {$read_snm + 40}],mV,layout" \
        "read_snm,tt temp=125 vdd=1.4,[expr {$read_snm + 20}],mV,layout" \
        "read_snm,ss temp=-40 vdd=1.4,[expr {$read_snm + 30}],mV,layout" \
        "read_snm,ss temp=125 vdd=1.4,$read_snm,mV,layout" \
        "write_trip,tt vdd=1.4,$trip,mV,layout" \
        "area,the bounding box of bitcell_dvt,6.633,um2,layout" \
        "read_snm_mc_mean,\"tt vdd=1.4, mean of 4 samples\",$mean,mV,layout" \
        "read_snm_mc_sigma,\"tt vdd=1.4, sigma of 4 samples\",$sigma,mV,layout" \
        "read_current_gain,tt temp=27 vdd=1.4,25.0,%,layout" \
        "read_current_gain,ss temp=27 vdd=1.4,20.0,%,layout" \
        "ncurve_svnm,tt temp=27 vdd=1.4,$svnm,mV,layout" \
        "read_current_all,tt temp=27 vdd=1.4,75.0,uA,layout" \
        "read_current_all,ss temp=27 vdd=1.4,60.0,uA,layout" \
        "twin_read_current,tt temp=27 vdd=1.4,60.0,uA,layout" \
        "twin_read_current,ss temp=27 vdd=1.4,50.0,uA,layout"]
    write_values [file join $run spec values.csv] $lines
    set worst [dict create read_snm $read_snm write_trip $trip area 6.633 read_snm_mc_mean $mean read_snm_mc_sigma $sigma \
        read_current_gain 20.0 ncurve_svnm $svnm read_current_all 60.0 twin_read_current 50.0]
    set figures {}
    dict for {name value} $worst {
        lappend figures spec.$name $value
    }
    lappend figures read_snm_mc_4sigma [expr {$mean - 4 * $sigma}]
    write_report $run bitcell $figures {read_snm pass write_trip pass area pass} {bitcell_dvt {1.89 by 3.35}}

    # schematic run: the bench rows, a little below the extracted ones
    set schematic {}
    foreach line $lines {
        lassign [csv::split $line] name where value unit
        if {$name ni {area read_snm_mc_mean read_snm_mc_sigma}} {
            lappend schematic [csv::join [list $name $where [expr {$value - 1.5}] $unit schematic]]
        }
    }
    write_values [file join $build signoff bitcell_schematic spec values.csv] $schematic
    write_text [file join $build signoff bitcell_schematic spec table.md] "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| read SNM | at least 100 | 1 | mV | x | 1 | 1 | met on the schematic |
| write trip | at least 250 | 1 | mV | x | 1 | 1 | met on the schematic |
| gain | at least 25 | 1 | % | x | 1 | 1 | missed on the schematic (stretch) |
"

    # array run
    set run [file join $build signoff array]
    set vectors [pattern_check::read_vectors [file join $tree benches pattern_4x4.vec]]
    write_bitlines [file join $run spec pattern_4x4 tt_vdd_1.4] $vectors 0.180
    write_bitlines [file join $run spec pattern_4x4 tt_vdd_1.95] $vectors 0.250
    set folder [file join $run spec wl_delay_4x4 tt_temp_27_vdd_1.8]
    file mkdir $folder
    set log {}
    foreach name [concat $wl_delay_check::wanted wl_far90_ps t100_far_ps] {
        lappend log "$name = [expr {[string length $name] + 0.5}]"
    }
    write_text [file join $folder run.log] "[join $log \n]\n"
    write_values [file join $run spec values.csv] [list \
        "pattern_4x4_errors,tt vdd=1.4,0.0,,layout" "pattern_4x4_errors,tt vdd=1.95,0.0,,layout" \
        "pattern_4x4_cycles,tt vdd=1.4,6.0,,layout" "pattern_4x4_cycles,tt vdd=1.95,6.0,,layout" \
        "wl_sense_margin,tt temp=27 vdd=1.8,300.0,ps,layout"]
    dict set worst pattern_4x4_errors 0.0
    dict set worst pattern_4x4_cycles 6.0
    dict set worst wl_sense_margin 300.0
    write_report $run array {spec.pattern_4x4_errors 0.0 spec.pattern_4x4_cycles 6.0 spec.wl_sense_margin 300.0} \
        {pattern_4x4_errors pass pattern_4x4_cycles pass wl_sense_margin pass} {array_4x4 {8.0 by 12.0}}
    write_report [file join $build signoff primitives] primitives {} {} {}

    # periphery runs: the precharge rows, and the rows of cells not drawn yet without values
    set run [file join $build signoff periphery]
    set precharge {{tt temp=-40 vdd=1.4} 0.72 {tt temp=-40 vdd=1.95} 0.42 {ss temp=-40 vdd=1.4} 0.91 {ss temp=-40 vdd=1.95} 0.47}
    set lines {}
    set schematic {}
    foreach {where value} $precharge {
        lappend lines "precharge_ns,$where,$value,ns,layout"
        lappend schematic "precharge_ns,$where,[expr {$value - 0.06}],ns,schematic"
    }
    write_values [file join $run spec values.csv] [concat $lines {"precharge_hand_ratio,ss temp=-40 vdd=1.4,1.28,,layout"}]
    dict set worst precharge_ns 0.91
    dict set worst precharge_hand_ratio 1.28
    write_report $run periphery {spec.precharge_ns 0.91 spec.precharge_hand_ratio 1.28} \
        {precharge_ns pass mux_ron fail sense_mismatch fail precharge_hand_ratio pass} {} {mux_ron sense_mismatch}
    set run [file join $build signoff periphery_schematic]
    write_values [file join $run spec values.csv] [concat $schematic {"precharge_hand_ratio,ss temp=-40 vdd=1.4,1.17,,schematic"}]
    write_text [file join $run spec table.md] "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| precharge time | at most 1 | 0.85 | ns | x | 0.36 | 0.85 | met on the schematic |
| hand ratio | at least 0.65, at most 1.35 | 1.17 |  | x | 1.17 | 1.17 | met on the schematic |
"

    # views
    file mkdir [file join $build lef] [file join $build gds]
    write_text [file join $build lef bitcell_dvt.lef] "MACRO bitcell_dvt\n  SIZE 1.890 BY 3.350 ;\nEND bitcell_dvt\n"
    write_text [file join $build lef array_4x4.lef] "MACRO array_4x4\n  SIZE 8.000 BY 12.000 ;\nEND array_4x4\n"
    file copy [file join $harness::root build gds bitcell_dvt.gds] [file join $build gds bitcell_dvt.gds]
    return $worst
}

proc generate {build out {peer_path ""}} {
    global tree peer
    if {$peer_path eq ""} {
        set peer_path $peer
    }
    return [run_in_root tclsh tools/datasheet.tcl -build $build -tree $tree -out $out -peer $peer_path]
}

proc expect_refused {build pattern {peer_path ""}} {
    global scratch
    set out [file join $scratch refused datasheet.rst]
    file delete -force [file dirname $out]
    lassign [generate $build $out $peer_path] code output
    expect {$code == 1} "exit 1, got $code: $output"
    expect {[regexp -- $pattern $output]} "a message matching '$pattern', got '$output'"
    expect {![file exists $out]} "no datasheet written"
}

# Configurations

case "the case tree's rows come with the locked ones first" {
    set names [lmap row [dict get $bitcell rows] {dict get $row name}]
    expect {$names eq {read_snm write_trip area read_snm_mc_mean read_snm_mc_sigma read_current_gain ncurve_svnm read_current_all twin_read_current}} "the rows in order, got $names"
    expect {[dict get $bitcell corners] eq {tt ss}} "two corners"
}

case "a row expects one value per corner and point, a drawn or sampled row one" {
    expect {[datasheet::expected_count $bitcell [row_named $bitcell read_snm]] == 4}
    expect {[datasheet::expected_count $bitcell [row_named $bitcell write_trip]] == 1}
    expect {[datasheet::expected_count $bitcell [row_named $bitcell area]] == 1}
    expect {[datasheet::expected_count $bitcell [row_named $bitcell read_snm_mc_mean]] == 1}
    expect {[datasheet::expected_count $array [row_named $array pattern_4x4_errors]] == 2}
    expect {[datasheet::expected_count $periphery [row_named $periphery precharge_ns]] == 4}
    expect {[datasheet::expected_count $periphery [row_named $periphery precharge_hand_ratio]] == 1}
}

case "a mismatch row without a statistic holds a value for every sample of every point, with one a value a point" {
    set config [dict create benches {sense_mc} corners {tt ss ff}]
    set row [dict create figure sense_mc.errors samples 40 corners {tt} at [dict create vdd {1.4} temp {-40 125}]]
    expect {[datasheet::expected_count $config $row] == 80} [datasheet::expected_count $config $row]
    dict set row statistic {"mean"}
    expect {[datasheet::expected_count $config $row] == 1} [datasheet::expected_count $config $row]
}

case "a row whose figure names no bench or cell of its configuration is not built" {
    foreach {config name built} [list $bitcell read_snm 1 $bitcell area 1 $periphery precharge_ns 1 $periphery precharge_hand_ratio 1 \
            $periphery mux_ron 0 $periphery sense_mismatch 0 $periphery quench_saving 0] {
        expect {[datasheet::built_row $config [row_named $config $name]] == $built} "$name built $built"
    }
}

case "the periphery values need only the built rows" {
    set path [write_values [file join $scratch values periphery.csv] {
        "precharge_ns,tt temp=-40 vdd=1.4,0.72,ns,layout" "precharge_ns,tt temp=-40 vdd=1.95,0.42,ns,layout"
        "precharge_ns,ss temp=-40 vdd=1.4,0.91,ns,layout" "precharge_ns,ss temp=-40 vdd=1.95,0.47,ns,layout"
        "precharge_hand_ratio,ss temp=-40 vdd=1.4,1.28,,layout"}]
    datasheet::require_rows $path $periphery [datasheet::read_values $path $periphery layout]
}

case_error "a value of a row that is not built fails" {holds values of mux_ron, whose figure column_mux.ron_kohm has no bench or cell} {
    set path [write_values [file join $scratch values unbuilt.csv] {
        "precharge_ns,tt temp=-40 vdd=1.4,0.72,ns,layout" "precharge_ns,tt temp=-40 vdd=1.95,0.42,ns,layout"
        "precharge_ns,ss temp=-40 vdd=1.4,0.91,ns,layout" "precharge_ns,ss temp=-40 vdd=1.95,0.47,ns,layout"
        "precharge_hand_ratio,ss temp=-40 vdd=1.4,1.28,,layout" "mux_ron,tt temp=-40 vdd=1.4,0.0,kohm,layout"}]
    datasheet::require_rows $path $periphery [datasheet::read_values $path $periphery layout]
}

case_error "a configuration line that is not key = value fails" {line 3 is not a table header} {
    set folder [file join $scratch bad_tree signoff]
    file mkdir $folder
    write_text [file join $folder bitcell.toml] "\[\[spec\]\]\nname = \"x\"\nmin 100\n"
    datasheet::read_config [file dirname $folder] bitcell
}

case_error "a value spread over two lines fails" {does not close on its line} {
    set folder [file join $scratch bad_tree signoff]
    file mkdir $folder
    write_text [file join $folder bitcell.toml] "\[\[spec\]\]\nname = \"x\"\nfigure = \"a.b\"\nat = {vdd = \[1.4,\n 1.8\]}\n"
    datasheet::read_config [file dirname $folder] bitcell
}

# values.csv

set good_lines {
    "read_snm,tt temp=-40 vdd=1.4,250.0,mV,layout"
    "read_snm,tt temp=125 vdd=1.4,210.0,mV,layout"
}

case "values are read by row and point" {
    set path [write_values [file join $scratch values good.csv] $good_lines]
    set values [datasheet::read_values $path $bitcell layout]
    expect {[dict get $values read_snm {tt temp=125 vdd=1.4}] == 210.0}
}

foreach {name line pattern} {
    "a garbled value fails" "read_snm,tt temp=27 vdd=1.4,2O0.0,mV,layout" {'2O0.0' for read_snm, which is not a finite number}
    "a nan value fails" "read_snm,tt temp=27 vdd=1.4,nan,mV,layout" {'nan' for read_snm}
    "an empty value fails" "read_snm,tt temp=27 vdd=1.4,,mV,layout" {'' for read_snm}
    "a line of four fields fails" "read_snm,tt temp=27 vdd=1.4,200.0,mV" {line 3 does not hold five fields}
    "a line of six fields fails" "read_snm,tt temp=27 vdd=1.4,200.0,mV,layout,x" {line 3 does not hold five fields}
    "a line that is no CSV row fails" "this is not a value line" {line 3 does not hold five fields}
    "a blank line fails" "" {line 3 is empty}
    "a row of no configuration fails" "read_snm_typo,tt temp=27 vdd=1.4,200.0,mV,layout" {'read_snm_typo', which}
    "a value in another unit fails" "read_snm,tt temp=27 vdd=1.4,0.2,V,layout" {in 'V', where the row is in 'mV'}
    "a value of the other netlist fails" "read_snm,tt temp=27 vdd=1.4,200.0,mV,schematic" {from the schematic netlist}
    "a point given twice fails" "read_snm,tt temp=125 vdd=1.4,211.0,mV,layout" {gives read_snm at tt temp=125 vdd=1.4 a second time}
} {
    case_error $name $pattern [list apply {{line} {
        set path [write_values [file join $::scratch values case.csv] [linsert $::good_lines 1 $line]]
        datasheet::read_values $path $::bitcell layout
    }} $line]
}

case_error "a wrong header fails" {does not start with the header} {
    set path [file join $scratch values header.csv]
    write_text $path "row,where,value,unit\nread_snm,tt temp=27 vdd=1.4,200.0,mV\n"
    datasheet::read_values $path $bitcell layout
}

case_error "a missing values.csv fails" {values .* cannot be read} {
    datasheet::read_values [file join $scratch values none.csv] $bitcell layout
}

case_error "a row of the limits with no value fails" {holds no value of the row write_trip} {
    set path [write_values [file join $scratch values missing.csv] [concat $good_lines {
        "read_snm,ss temp=-40 vdd=1.4,250.0,mV,layout" "read_snm,ss temp=125 vdd=1.4,210.0,mV,layout"}]]
    datasheet::require_rows $path $bitcell [datasheet::read_values $path $bitcell layout]
}

case_error "a row short of its points fails" {holds 2 values of read_snm where 4 are expected} {
    set path [write_values [file join $scratch values short.csv] $good_lines]
    datasheet::require_rows $path $bitcell [datasheet::read_values $path $bitcell layout]
}

# Worst value

foreach {name row points worst status} {
    "the least of two values is the worst of an at-least row, in both orders" read_snm
        {{tt temp=-40 vdd=1.4} 250.0 {tt temp=125 vdd=1.4} 210.0} {tt temp=125 vdd=1.4} met
    "the greatest of two values is the worst of an at-most row, in both orders" area
        {{a} 6.0 {b} 7.5} b met
    "the value nearer a limit is the worst of a row with both, in both orders" pattern_4x4_cycles
        {{tt vdd=1.4} 30.0 {tt vdd=1.95} 5.0} {tt vdd=1.95} met
    "a value past the upper limit is the worst of a row with both, in both orders" pattern_4x4_cycles
        {{tt vdd=1.4} 33.0 {tt vdd=1.95} 5.0} {tt vdd=1.4} missed
    "on a tie the first point in sorted order is the worst, in both orders" read_snm
        {{ss temp=-40 vdd=1.4} 210.0 {ss temp=125 vdd=1.4} 210.0} {ss temp=-40 vdd=1.4} met
    "the longer of two precharge times is the worst, in both orders" precharge_ns
        {{ss temp=-40 vdd=1.95} 0.47 {tt temp=-40 vdd=1.4} 0.72} {tt temp=-40 vdd=1.4} met
    "a precharge time past its limit is the worst, in both orders" precharge_ns
        {{ss temp=-40 vdd=1.4} 1.0085 {tt temp=-40 vdd=1.4} 0.72} {ss temp=-40 vdd=1.4} missed
} {
    case $name [list apply {{row points worst status} {
        set config [config_of $row]
        set forward [datasheet::worst [row_named $config $row] [dict create {*}$points]]
        set reversed {}
        foreach {where value} $points {
            set reversed [linsert $reversed 0 $where $value]
        }
        set backward [datasheet::worst [row_named $config $row] [dict create {*}$reversed]]
        expect {$forward eq $backward} "the same worst in both orders, got '$forward' and '$backward'"
        expect {[dict get $forward where] eq $worst} "the worst at $worst, got [dict get $forward where]"
        expect {[dict get $forward status] eq $status} "$status, got [dict get $forward status]"
    }} $row $points $worst $status]
}

foreach {name row value status margin} {
    "99.999 mV against at least 100 mV is missed" read_snm 99.999 missed -0.001
    "100 mV against at least 100 mV is met" read_snm 100.0 met 0.0
    "8.001 um2 against at most 8 um2 is missed" area 8.001 missed -0.001
    "32 cycles against 4 to 32 is met" pattern_4x4_cycles 32.0 met 0.0
    "33 cycles against 4 to 32 is missed" pattern_4x4_cycles 33.0 missed -1.0
    "3 cycles against 4 to 32 is missed" pattern_4x4_cycles 3.0 missed -1.0
} {
    case $name [list apply {{row value status margin} {
        set config [config_of $row]
        set found [datasheet::worst [row_named $config $row] [dict create x $value]]
        expect {[dict get $found status] eq $status} "$status, got [dict get $found status]"
        expect_near [dict get $found margin] $margin 1e-9 margin
    }} $row $value $status $margin]
}

case_error "a margin of a row without a limit fails" {has no limit} {
    datasheet::margin [dict create name no_limit unit mV] 5.0
}

case "a worst that every point shares is shown as all points" {
    set found [datasheet::worst [row_named $array pattern_4x4_errors] [dict create {tt vdd=1.95} 0.0 {tt vdd=1.4} 0.0]]
    expect {[datasheet::worst_point $found] eq "all 2 points"} "all 2 points, got [datasheet::worst_point $found]"
    set found [datasheet::worst [row_named $array pattern_4x4_errors] [dict create {tt vdd=1.95} 0.0 {tt vdd=1.4} 1.0]]
    expect {[datasheet::worst_point $found] eq "tt, 1.4 V"} "tt, 1.4 V, got [datasheet::worst_point $found]"
}

case_error "a row without a limit and two values fails" {no limit and 2 values} {
    datasheet::worst [row_named $bitcell read_snm_mc_mean] [dict create a 1.0 b 2.0]
}

# Reports

case_error "a missing report.json fails" {report .*report.json cannot be read} {
    datasheet::read_report [file join $scratch no_run]
}

case_error "a garbled report.json fails" {is not JSON} {
    file mkdir [file join $scratch garbled_run]
    write_text [file join $scratch garbled_run report.json] "\{\"name\": \"bitcell\", \"verdict\": \n"
    datasheet::read_report [file join $scratch garbled_run]
}

# Quench table

# post.log of one quench point: supply currents in uA without and with the quenchers
proc write_quench {folder saving noq quenched} {
    file mkdir $folder
    set lines [list "turns = 0" "saving_pct = $saving" "charge_ratio = 1.0" "charge_noq_ratio = 1.0" "turns_difference = 0"]
    foreach part {avg min max} value $quenched {
        lappend lines "supply_${part}_ua = $value"
    }
    foreach part {avg min max} value $noq {
        lappend lines "supply_noq_${part}_ua = $value"
    }
    lappend lines "quencher charge 1.000 fC, without quenchers 1.000 fC"
    write_text [file join $folder post.log] "[join $lines \n]\n"
}

# Four quench points with their savings in table order; returns them last first, point and saving
proc quench_run {run savings} {
    set points {}
    foreach where {{tt temp=-40 vdd=1.4} {tt temp=-40 vdd=1.95} {tt temp=125 vdd=1.95} {sf temp=-40 vdd=1.4}} saving $savings {
        write_quench [file join $run spec quench [string map {" " _ = _} $where]] $saving {812.4 805.0 830.9} {790.2 785.1 801.7}
        set points [linsert $points 0 $where $saving]
    }
    return $points
}

proc quench_rows {table} {
    set lines [split $table \n]
    return [lmap line [lrange $lines 5 end-1] {regexp -all -inline {\S+} $line}]
}

set quench_config [dict replace $periphery benches [concat [dict get $periphery benches] quench]]

case "the quench table is left out while its row is not built" {
    expect {[datasheet::quench_section [file join $scratch no_quench] $periphery [dict create]] eq ""}
}

case "the quench rows follow the corner order, then temperature, then supply" {
    set run [file join $scratch quench order]
    set points [quench_run $run {2.0 3.5 1.25 4.0}]
    set found [datasheet::quench_section $run $quench_config [dict create quench_saving $points]]
    set keys [lmap line [quench_rows [dict get $found table]] {lrange $line 0 2}]
    expect {$keys eq {{tt -40 1.4} {tt -40 1.95} {tt 125 1.95} {sf -40 1.4}}} "the rows in order, got $keys"
}

case "the quench power is the supply current times the point's supply" {
    set run [file join $scratch quench power]
    set points [quench_run $run {2.0 3.5 1.25 4.0}]
    set found [datasheet::quench_section $run $quench_config [dict create quench_saving $points]]
    set line [lindex [quench_rows [dict get $found table]] 1]
    # 812.4 uA x 1.95 V = 1584.18 uW and 790.2 uA x 1.95 V = 1540.89 uW
    expect {$line eq {tt -40 1.95 1584.2 1569.8 1620.3 1540.9 1530.9 1563.3 3.5}} "the tt -40 C 1.95 V row, got '$line'"
    set paper [quench_rows [dict get $found paper]]
    expect {[lindex $paper 1] eq {SS 75 2.2 35.84 0.803 209 35.33 0.803 214 1.42}} "the paper's SS row, got '[lindex $paper 1]'"
}

foreach {name savings where} {
    "the least quench saving is found among the middle rows, in both orders" {2.0 3.5 1.25 4.0} {tt temp=125 vdd=1.95}
    "the least quench saving is found in the last row, in both orders" {2.0 3.5 1.25 -0.5} {sf temp=-40 vdd=1.4}
} {
    case $name [list apply {{savings where} {
        set run [file join $::scratch quench least]
        file delete -force $run
        set points [quench_run $run $savings]
        set forward [datasheet::quench_section $run $::quench_config [dict create quench_saving $points]]
        set reversed {}
        foreach {point saving} $points {
            set reversed [linsert $reversed 0 $point $saving]
        }
        set backward [datasheet::quench_section $run $::quench_config [dict create quench_saving $reversed]]
        expect {$forward eq $backward} "the same section in both orders"
        expect {[lindex [dict get $forward least] 1] eq $where} "the least at $where, got '[dict get $forward least]'"
        expect {[lindex [dict get $forward least] 0] == [tcl::mathfunc::min {*}$savings]}
    }} $savings $where]
}

case_error "a missing quench post.log fails" {post log of quench .*tt_temp_125_vdd_1.95/post.log cannot be read} {
    set run [file join $scratch quench missing_log]
    set points [quench_run $run {2.0 3.5 1.25 4.0}]
    file delete [file join $run spec quench tt_temp_125_vdd_1.95 post.log]
    datasheet::quench_section $run $quench_config [dict create quench_saving $points]
}

case_error "a quench post.log without supply_max_ua fails" {sf_temp_-40_vdd_1.4/post.log does not give supply_max_ua once as a number} {
    set run [file join $scratch quench missing_line]
    set points [quench_run $run {2.0 3.5 1.25 4.0}]
    set path [file join $run spec quench sf_temp_-40_vdd_1.4 post.log]
    write_text $path [regsub -line {^supply_max_ua = .*\n} [read_text $path] ""]
    datasheet::quench_section $run $quench_config [dict create quench_saving $points]
}

case_error "a quench saving other than values.csv's fails" {gives a saving of 4.0 %, values.csv 4.5 %} {
    set run [file join $scratch quench other_saving]
    set points [quench_run $run {2.0 3.5 1.25 4.0}]
    dict set points {sf temp=-40 vdd=1.4} 4.5
    datasheet::quench_section $run $quench_config [dict create quench_saving $points]
}

# Whole datasheet on synthetic runs

set build [file join $scratch build]
set out [file join $scratch doc datasheet.rst]
set worst [make_build $build]

case "a complete build gives the datasheet and its five pictures" {
    lassign [generate $build $out] code output
    expect {$code == 0} "exit 0, got $code: $output"
    set text [read_text $out]
    expect {[string match ".. Generated by tools/datasheet.tcl *" $text]} "the first line says it is generated"
    foreach picture {butterfly ncurve write_trip mismatch bitcell_layout} {
        set path [file join $scratch doc plots $picture.png]
        expect {[file isfile $path] && [file size $path] > 1000} "a picture $path"
    }
    set line [lindex [regexp -all -inline -line {^read_snm  .*$} $text] 0]
    expect {[regexp [format {%s mV +ss, 125 °C, 1.4 V} [datasheet::show [dict get $worst read_snm]]] $line]} "the read SNM worst at ss 125 C, got '$line'"
    expect {[regexp -line {^area_dense} $text] == 0}
    expect {[regexp -line {^pattern_4x4_cycles +4 to 32 +not run +6 +all 2 points +\+2 +met +array$} $text]} "the cycles row"
    expect {[regexp -line {^array_4x4 +2 +6 +0.50 +0 +180.0 mV +tt, 1.4 V +2 +3$} $text]} "the least split at 1.4 V, column 2, cycle 3"
    expect {[regexp -line {^ss +20.0$} $text]} "the gain table's ss line"
    expect {[regexp -line {^peer_cell +2.5 um2} $text] || [regexp -line {^area +peer_cell +2.5 um2} $text]} "the peer rows"
    expect {[regexp -line {^``part:view/made_up_view`` +not written yet$} $text]} "the pending rows"
}

case "the periphery runs and rows appear with their figures" {
    set text [read_text $out]
    expect {[regexp -line {^periphery +signoff run signoff/periphery.toml +\S+.* +SIGNOFF PASS periphery: 2 passed$} $text]} \
        "the periphery run, got '[regexp -all -inline -line {^periphery .*$} $text]'"
    expect {[regexp -line {^periphery_schematic +signoff sim signoff/periphery.toml ... --schematic --samples 0 .* 2 rows met and 0 missed on the schematic$} $text]} \
        "the periphery schematic run, got '[regexp -all -inline -line {^periphery_schematic .*$} $text]'"
    set line [lindex [regexp -all -inline -line {^precharge_ns .*$} $text] 0]
    expect {[regexp {^precharge_ns +at most 1 ns +0.85 ns +ss, -40 °C, 1.4 V +0.91 ns +ss, -40 °C, 1.4 V +\+0.09 ns +met +periphery$} $line]} \
        "the precharge row, got '$line'"
    set line [lindex [regexp -all -inline -line {^precharge_hand_ratio .*$} $text] 0]
    expect {[regexp {^precharge_hand_ratio +0.65 to 1.35 +1.17 +ss, -40 °C, 1.4 V +1.28 +ss, -40 °C, 1.4 V +\+0.07 +met +periphery$} $line]} \
        "the hand-ratio row, got '$line'"
}

case "a row that is not built is printed as not built" {
    set text [read_text $out]
    foreach {name limit status} {
        mux_ron {at most 5 kohm} {not built, pending}
        sense_mismatch {at most 0} {not built, pending}
        quench_saving {at least 1.42 %} {not built}
    } {
        set found [regexp -all -inline -line "^$name .*\$" $text]
        expect {[llength $found] == 1} "one line of $name, got '$found'"
        expect {[regexp "^$name +$limit +not built +not built +$status +periphery\$" [lindex $found 0]]} \
            "$name not built, got '[lindex $found 0]'"
    }
    set stretch [string range $text [string first "Stretch rows\n" $text] end]
    expect {[regexp -line {^quench_saving } $stretch] && ![regexp -line {^mux_ron } $stretch]} "quench_saving among the stretch rows only"
}

case "the datasheet is valid reStructuredText" {
    set check {import sys, docutils.core
docutils.core.publish_doctree(open(sys.argv[1], encoding="utf-8").read(),
    settings_overrides={"halt_level": 2, "report_level": 2})}
    lassign [run_in_root python3 -c $check $out] code output
    expect {$code == 0} "docutils reads it without a warning, got $code: $output"
}

case "the same runs give the same datasheet again" {
    set first [read_text $out]
    set again [file join $scratch again datasheet.rst]
    lassign [generate $build $again] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[read_text $again] eq $first} "the same text"
    foreach picture [glob -directory [file join $scratch doc plots] *.png] {
        set other [file join $scratch again plots [file tail $picture]]
        expect {[read_text $picture] eq [read_text $other]} "the same picture [file tail $picture]"
    }
}

case "a failed run leaves the datasheet that was there" {
    set before [read_text $out]
    file rename [file join $build signoff array report.json] [file join $build signoff array report.moved]
    lassign [generate $build $out] code output
    file rename [file join $build signoff array report.moved] [file join $build signoff array report.json]
    expect {$code == 1 && [regexp {array/report.json cannot be read} $output]} "exit 1 on the missing report, got $code: $output"
    expect {[read_text $out] eq $before} "the old datasheet kept"
}

case "a missing kit-cell comparison fails" {
    expect_refused $build {kit-cell comparison .*peer.csv cannot be read} [file join $build kit_peer peer.csv]
}

case "a garbled kit-cell comparison fails" {
    set path [write_text [file join $scratch peer_garbled.csv] "cell,figure,worst,unit,where,points\npeer_cell,area,2.5x,um2,drawn,1\n"]
    expect_refused $build {'2.5x' for area, which is not a finite number} $path
}

foreach {name path pattern} {
    "a missing report.json of the bitcell run fails" {signoff bitcell report.json} {bitcell/report.json cannot be read}
    "a missing report.json of the primitives run fails" {signoff primitives report.json} {primitives/report.json cannot be read}
    "a missing schematic run fails" {signoff bitcell_schematic spec table.md} {table .*table.md cannot be read}
    "a missing periphery run fails" {signoff periphery} {periphery/report.json cannot be read}
    "a missing periphery values.csv fails" {signoff periphery spec values.csv} {values .*periphery/spec/values.csv cannot be read}
    "a missing periphery schematic run fails" {signoff periphery_schematic} {table .*periphery_schematic/spec/table.md cannot be read}
    "a missing periphery schematic values.csv fails" {signoff periphery_schematic spec values.csv} {values .*periphery_schematic/spec/values.csv cannot be read}
    "a missing run folder at the worst read SNM fails" {signoff bitcell spec butterfly ss_temp_125_vdd_1.4} {run folder .* of butterfly at ss temp=125 vdd=1.4 is missing}
    "a missing curve file fails" {signoff bitcell spec ncurve tt_temp_27_vdd_1.4 ncurve.txt} {ncurve.txt cannot be read}
    "a missing sample run fails" {signoff bitcell spec butterfly tt_vdd_1.4_sample_3} {post log of sample 3 .* cannot be read}
    "a missing bitlines file fails" {signoff array spec pattern_4x4 tt_vdd_1.95 bitlines.txt} {bitlines file .* cannot be read}
    "a missing word-line delay log fails" {signoff array spec wl_delay_4x4 tt_temp_27_vdd_1.8 run.log} {run.log}
    "a missing LEF view fails" {lef array_4x4.lef} {LEF .*array_4x4.lef cannot be read}
    "a missing layout fails" {gds bitcell_dvt.gds} {bitcell_dvt.gds cannot be read}
} {
    case $name [list apply {{path pattern} {
        set source [file join $::build {*}$path]
        file rename $source $source.moved
        catch {expect_refused $::build $pattern} message
        file rename $source.moved $source
        if {$message ne ""} {
            error $message
        }
    }} $path $pattern]
}

# Inputs that disagree with each other

proc with_changed {path text body} {
    set saved [read_text $path]
    write_text $path $text
    set code [catch {uplevel 1 $body} message]
    write_text $path $saved
    if {$code} {
        error $message
    }
}

case "a values.csv without a row of the limits fails the whole datasheet" {
    set path [file join $build signoff bitcell spec values.csv]
    set lines [lsearch -all -inline -not [split [string trim [read_text $path]] \n] write_trip,*]
    with_changed $path "[join $lines \n]\n" {
        expect_refused $::build {holds no value of the row write_trip}
    }
}

case "a schematic run without a bench row fails" {
    set path [file join $build signoff bitcell_schematic spec values.csv]
    set lines [lsearch -all -inline -not [split [string trim [read_text $path]] \n] ncurve_svnm,*]
    with_changed $path "[join $lines \n]\n" {
        expect_refused $::build {bitcell_schematic/spec/values.csv holds no value of the row ncurve_svnm}
    }
}

case "a periphery values.csv without the precharge row fails" {
    set path [file join $build signoff periphery spec values.csv]
    set lines [lsearch -all -inline -not [split [string trim [read_text $path]] \n] precharge_ns,*]
    with_changed $path "[join $lines \n]\n" {
        expect_refused $::build {periphery/spec/values.csv holds no value of the row precharge_ns}
    }
}

case "a periphery values.csv short of a precharge point fails" {
    set path [file join $build signoff periphery spec values.csv]
    set lines [lsearch -all -inline -not [split [string trim [read_text $path]] \n] {precharge_ns,tt temp=-40 vdd=1.95,*}]
    with_changed $path "[join $lines \n]\n" {
        expect_refused $::build {periphery/spec/values.csv holds 3 values of precharge_ns where 4 are expected}
    }
}

case "a periphery schematic run without the precharge row fails" {
    set path [file join $build signoff periphery_schematic spec values.csv]
    set lines [lsearch -all -inline -not [split [string trim [read_text $path]] \n] precharge_ns,*]
    with_changed $path "[join $lines \n]\n" {
        expect_refused $::build {periphery_schematic/spec/values.csv holds no value of the row precharge_ns}
    }
}

case "a row that is not built but passes in report.json fails" {
    set report [file join $build signoff periphery report.json]
    with_changed $report [string map {"\"name\": \"mux_ron\", \"status\": \"fail\"" "\"name\": \"mux_ron\", \"status\": \"pass\""} [read_text $report]] {
        expect_refused $::build {mux_ron has no bench or cell here but passes in report.json of periphery}
    }
}

case "a binding row that is not built and has no item in report.json fails" {
    set report [file join $build signoff periphery report.json]
    with_changed $report [string map {"\"name\": \"mux_ron\"" "\"name\": \"mux_ron_other\""} [read_text $report]] {
        expect_refused $::build {report.json of periphery has no item of the row mux_ron}
    }
}

case "a row that is not built but has a figure in report.json fails" {
    set report [file join $build signoff periphery report.json]
    with_changed $report [string map {"\"spec.precharge_ns\": 0.91" "\"spec.precharge_ns\": 0.91, \"spec.quench_saving\": 0.0"} [read_text $report]] {
        expect_refused $::build {report.json of periphery has a figure spec.quench_saving, but the row has no bench or cell}
    }
}

case "a precharge row that misses is printed as missed" {
    set path [file join $build signoff periphery spec values.csv]
    set report [file join $build signoff periphery report.json]
    set missed [file join $scratch missed_precharge datasheet.rst]
    with_changed $path [string map {"ss temp=-40 vdd=1.4,0.91," "ss temp=-40 vdd=1.4,1.0085,"} [read_text $path]] {
        with_changed $report [string map {"\"spec.precharge_ns\": 0.91" "\"spec.precharge_ns\": 1.0085"
                "\"name\": \"precharge_ns\", \"status\": \"pass\"" "\"name\": \"precharge_ns\", \"status\": \"fail\""} [read_text $report]] {
            lassign [generate $::build $missed] code output
            expect {$code == 0} "exit 0, got $code: $output"
            set line [lindex [regexp -all -inline -line {^precharge_ns .*$} [read_text $missed]] 0]
            expect {[regexp {^precharge_ns +at most 1 ns +0.85 ns +ss, -40 °C, 1.4 V +1.0085 ns +ss, -40 °C, 1.4 V +-0.0085 ns +missed +periphery$} $line]} \
                "the precharge row missed, got '$line'"
        }
    }
}

case "a worst that report.json does not hold fails" {
    set path [file join $build signoff array spec values.csv]
    set text [string map {"wl_sense_margin,tt temp=27 vdd=1.8,300.0" "wl_sense_margin,tt temp=27 vdd=1.8,299.0"} [read_text $path]]
    with_changed $path $text {
        expect_refused $::build {the worst of wl_sense_margin is 299.0 here but 300.0 in report.json}
    }
}

case "a read SNM that the curves do not give fails" {
    set path [file join $build signoff bitcell spec values.csv]
    set report [file join $build signoff bitcell report.json]
    set value [dict get $worst read_snm]
    set lower [expr {$value - 1.0}]
    with_changed $path [string map [list "ss temp=125 vdd=1.4,$value," "ss temp=125 vdd=1.4,$lower,"] [read_text $path]] {
        with_changed $report [string map [list "\"spec.read_snm\": $value" "\"spec.read_snm\": $lower"] [read_text $report]] {
            expect_refused $::build {gives a read SNM of .* mV, values.csv}
        }
    }
}

case "bitlines that give an error where values.csv gives none fail" {
    set path [file join $build signoff array spec pattern_4x4 tt_vdd_1.4 bitlines.txt]
    with_changed $path [string map {"bitlines 3 2 1.4 1.220" "bitlines 3 2 1.4 1.350"} [read_text $path]] {
        expect_refused $::build {gives 1 errors, values.csv 0.0}
    }
}

case "a mismatch mean that the samples do not give fails" {
    set path [file join $build signoff bitcell spec butterfly tt_vdd_1.4_sample_2 post.log]
    with_changed $path "hold_snm_mv = 500.000\nread_snm_mv = 254.25\n" {
        expect_refused $::build {the 4 sample runs give a mean}
    }
}

case "a binding row whose status differs from report.json fails" {
    set report [file join $build signoff bitcell report.json]
    with_changed $report [string map {"\"name\": \"write_trip\", \"status\": \"pass\"" "\"name\": \"write_trip\", \"status\": \"fail\""} [read_text $report]] {
        expect_refused $::build {write_trip is met here but 'fail' in report.json}
    }
}

case "a binding row that misses and is pending is marked so" {
    set path [file join $build signoff bitcell spec values.csv]
    set report [file join $build signoff bitcell report.json]
    set missed [file join $scratch missed datasheet.rst]
    with_changed $path [string map {"bitcell_dvt,6.633," "bitcell_dvt,8.5,"} [read_text $path]] {
        with_changed $report [string map {"\"spec.area\": 6.633" "\"spec.area\": 8.5"
                "\"name\": \"area\", \"status\": \"pass\", \"text\": \"\"" "\"name\": \"area\", \"status\": \"fail\", \"text\": \"\", \"pending\": \"a reason\""} \
                [read_text $report]] {
            lassign [generate $::build $missed] code output
            expect {$code == 0} "exit 0, got $code: $output"
            set text [read_text $missed]
            expect {[regexp -line {^area +at most 8 um2 +not run +8.5 um2 +drawn \(bitcell_dvt\) +-0.5 um2 +missed, pending +bitcell$} $text]} \
                "the area row missed and pending, got '[regexp -all -inline -line {^area .*$} $text]'"
        }
    }
}

case "a LEF size other than signoff's fails" {
    set path [file join $build lef array_4x4.lef]
    with_changed $path "MACRO array_4x4\n  SIZE 8.000 BY 12.500 ;\nEND array_4x4\n" {
        expect_refused $::build {gives 8.000 by 12.500 um, report.json of array '8.0 by 12.0 um'}
    }
}

case "a built quench bench puts the quench table after the gain table" {
    set quench_tree [file join $scratch quench_tree]
    file delete -force $quench_tree
    file copy $tree $quench_tree
    set toml [file join $quench_tree signoff periphery.toml]
    write_text $toml "[read_text $toml]\n\[\[bench\]\]\nname = \"quench\"\ndeck = \"build/benches/quench.spice\"\n"
    set run [file join $build signoff periphery]
    set savings {{tt temp=-40 vdd=1.4} 2.5 {tt temp=-40 vdd=1.95} 1.75 {ss temp=-40 vdd=1.4} 3.0 {ss temp=-40 vdd=1.95} 2.25}
    set lines {}
    set schematic {}
    foreach {where saving} $savings {
        write_quench [file join $run spec quench [string map {" " _ = _} $where]] $saving {812.4 805.0 830.9} {790.2 785.1 801.7}
        lappend lines "quench_saving,$where,$saving,%,layout"
        lappend schematic "quench_saving,$where,$saving,%,schematic"
    }
    set values [file join $run spec values.csv]
    set schematic_values [file join $build signoff periphery_schematic spec values.csv]
    set report [file join $run report.json]
    set quenched [file join $scratch quench_doc datasheet.rst]
    with_changed $values "[read_text $values][join $lines \n]\n" {
        with_changed $schematic_values "[read_text $schematic_values][join $schematic \n]\n" {
            with_changed $report [string map {"\"spec.precharge_ns\": 0.91" "\"spec.precharge_ns\": 0.91, \"spec.quench_saving\": 1.75"} [read_text $report]] {
                lassign [run_in_root tclsh tools/datasheet.tcl -build $::build -tree $quench_tree -out $quenched -peer $::peer] code output
            }
        }
    }
    file delete -force [file join $run spec quench]
    expect {$code == 0} "exit 0, got $code: $output"
    set text [read_text $quenched]
    set gain [string first "\nRead-current gain over the standard-Vt twin\n" $text]
    set quench [string first "\nQuenchers\n" $text]
    set mismatch [string first "\nRead SNM under mismatch\n" $text]
    expect {$gain >= 0 && $gain < $quench && $quench < $mismatch} "the quench section between the gain and the mismatch, got $gain $quench $mismatch"
    expect {[regexp -line {^tt +-40 +1.95 +1584.2 +1569.8 +1620.3 +1540.9 +1530.9 +1563.3 +1.75$} $text]} "the tt -40 C 1.95 V row"
    expect {[string first "The least reduction is 1.75 % at tt, -40 °C, 1.95 V." $text] >= 0} "the least reduction"
    expect {[regexp -line {^TT +25 +2.5 +73.76 +1.710 +11496 +1.06 +1.710 +304 +17.22$} $text]} "the paper's TT row"
    set check {import sys, docutils.core
docutils.core.publish_doctree(open(sys.argv[1], encoding="utf-8").read(),
    settings_overrides={"halt_level": 2, "report_level": 2})}
    lassign [run_in_root python3 -c $check $quenched] code output
    expect {$code == 0} "docutils reads it without a warning, got $code: $output"
}

file delete -force $scratch
harness::report
