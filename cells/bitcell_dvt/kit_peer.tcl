#!/usr/bin/env tclsh
# The kit's SRAM cell beside bitcell_dvt and bitcell_svt on our own DC benches, printed only
#
#   tclsh cells/bitcell_dvt/kit_peer.tcl ?-jobs N? ?-build DIR? ?-out DIR?

# reader of the limits files, and slurp
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval peer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable usage "usage: tclsh cells/bitcell_dvt/kit_peer.tcl ?-jobs N? ?-build DIR? ?-out DIR?"

    variable kit sky130_fd_bd_sram__sram_sp_cell_opt1
    variable kit_folder {sky130_fd_bd_sram cells sram_sp_cell_opt1}
    variable kit_subckt sram_sp_cell_opt1_peer
    variable kit_ports {BL BR VGND VPWR VPB VNB WL}

    # Our port order, with the kit's net that takes each place. Q and Q_bar are inner nets
    # of the kit cell, which the benches must drive and read, so they become ports here.
    variable port_map {BL BL BLB BR WL WL VDD VPWR VSS VGND Q Q QB Q_bar VPB VPB VNB VNB}

    variable ours {bitcell_dvt bitcell_svt}
    variable our_ports {BL BLB WL VDD VSS Q QB VPB VNB}

    # Rows of the specification that the peer repeats, and the name of each in peer.csv
    variable rows {
        hold_snm hold_snm_mv
        read_snm read_snm_mv
        write_trip write_trip_mv
        read_current read_current_ua
        leakage leakage_na
    }

    # Layers that make Magic write areaid.core (81/2) around a cell (COREID in the tech file)
    variable core_layers {coreli corelocali coreli1 npd npass ppu corenvar corepvar}

    # Start-up lines as signoff writes them for its own ngspice runs
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }

    # What the post scripts and the leakage bench print for a state that was not held
    variable unheld {trip_mv -1.000 iread_ua 0 ileak_na 1e9}

    # Newton iterations at an operating point (itl1) and at a sweep point or ladder step (itl2), and
    # the steps of gmin and source stepping. ngspice's own stepping adapts its step with no bound on
    # the count, and so does its transient operating point, so both ladders are fixed (more than one
    # step) and the transient is switched off. A run that needs more fails with an error in its log.
    # At ngspice's 100 and 50 iterations the fixed ladders leave the kit cell's write trip at ss,
    # 1.4 V, -40 C without a solution past its flip, hence 200.
    variable iterations {itl1 200 itl2 200 gminsteps 10 srcsteps 10}

    # Points of any one analysis; the benches sweep 281 to 393
    variable most_points 1000

    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Files

proc peer::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# SPICE lines with continuations joined, comments and blank lines dropped
proc peer::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Iteration counts

proc peer::option_line {} {
    variable iterations
    return ".options [join [lmap {name count} $iterations {string cat $name = $count}]]"
}

# The start-up command that sets the stepping ladders for every circuit and switches the
# transient operating point off (a step of 0). Its first 1 keeps the direct Newton iteration.
proc peer::optran_line {} {
    variable iterations
    return "optran 1 [dict get $iterations gminsteps] [dict get $iterations srcsteps] 0 10u 0"
}

proc peer::kit_path {pdk_root suffix} {
    variable kit
    variable kit_folder
    return [file join $pdk_root {*}$kit_folder $kit$suffix]
}

# Kit cell

# The kit's schematic netlist as a subcircuit with our ports. The device lines are kept as
# they are, save one model name, and the ports are the kit's own nets in our order.
proc peer::kit_netlist {path} {
    variable kit
    variable kit_subckt
    variable kit_ports
    variable port_map

    set lines [spice_lines [sizing::slurp $path]]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$kit\\s"]
    if {$start < 0} {
        error "$path defines no subcircuit $kit"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    if {[lsort $ports] ne [lsort $kit_ports]} {
        error "$path: $kit has the ports $ports, not $kit_ports"
    }

    set devices {}
    set nets {}
    set renamed 0
    set closed 0
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\.ends} $line]} {
            set closed 1
            break
        }
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || [llength $words] < 6} {
            error "$path: '$line' is not a device line of four nodes and a model"
        }
        lappend nets {*}[lrange $words 1 4]

        # The kit names the latch pfet by its old alias, sky130_fd_pr__special_pfet_pass. The
        # alias subcircuit in the models puts its parameters before the subcircuit name, which
        # ngspice reads as an unknown subcircuit, so the name it stands for is used instead.
        if {[lindex $words 5] eq "sky130_fd_pr__special_pfet_pass"} {
            set line [join [lreplace $words 5 5 sky130_fd_pr__special_pfet_latch]]
            incr renamed
        }
        lappend devices $line
    }
    if {!$closed} {
        error "$path: $kit has no .ends"
    }
    if {[llength $devices] != 6} {
        error "$path: $kit holds [llength $devices] devices, where a 6T cell has 6"
    }
    foreach {ours theirs} $port_map {
        if {$theirs ni $nets} {
            error "$path: no device of $kit reaches the net $theirs, which stands for our $ours"
        }
    }

    set text "* Generated by cells/bitcell_dvt/kit_peer.tcl from $path\n"
    append text "* with sky130_fd_pr__special_pfet_pass named sky130_fd_pr__special_pfet_latch ($renamed devices)\n"
    append text ".subckt $kit_subckt [join [dict values $port_map]]\n"
    append text [join $devices \n]\n
    append text ".ends $kit_subckt\n"
    return $text
}

# Width and height of a macro from its LEF SIZE, in um
proc peer::lef_size {path macro} {
    set text [sizing::slurp $path]
    if {![regexp "MACRO\\s+$macro\\s(.*?)END\\s+$macro\\M" $text -> body]} {
        error "$path holds no macro $macro"
    }
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
        error "$path: the macro $macro has no readable SIZE"
    }
    return [list $width $height]
}

# The layers of a .mag file among those that make Magic mark a memory core
proc peer::core_marks {path} {
    variable core_layers
    set found {}
    foreach {line layer} [regexp -all -line -inline {^<< (\S+) >>$} [sizing::slurp $path]] {
        if {$layer in $core_layers} {
            lappend found $layer
        }
    }
    return $found
}

# Benches

# deck and post command of each named bench of a signoff configuration
proc peer::benches {config names build} {
    set text [sizing::slurp $config]
    set found [dict create]
    foreach block [lrange [split [string map [list {[[} \x01] $text] \x01] 1 end] {
        if {![regexp {^bench\]\]} $block]} {
            continue
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] || $name ni $names} {
            continue
        }
        if {![regexp -line {^deck\s*=\s*"([^"]+)"} $block -> deck]} {
            error "$config: bench $name has no deck"
        }
        set deck [string map {$form ""} $deck]
        if {[string match build/* $deck]} {
            set deck [file join $build [string range $deck 6 end]]
        }
        set post ""
        regexp -line {^post\s*=\s*"([^"]+)"} $block -> post
        dict set found $name [dict create deck $deck post $post]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$config has no bench $name"
        }
    }
    return $found
}

# A bench deck's body as signoff runs it: no title, comments, .end or own copies of our cells,
# and the instance xdut bound to cell
proc peer::deck_body {path cell} {
    variable ours
    set text [sizing::slurp $path]
    set lines [spice_lines [join [lrange [split $text \n] 1 end] \n]]
    set body {}
    set inside 0
    set bound 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] in $ours} {
            set inside 1
            continue
        }
        if {$inside} {
            if {$first eq ".ends"} {
                set inside 0
            }
            continue
        }
        if {$first eq ".end"} {
            continue
        }
        if {$first in {tran .tran while repeat dowhile goto}} {
            error "$path runs '$first', whose steps no iteration count bounds"
        }
        if {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            error "$path sets vdd itself, which the point must set"
        }
        if {$first eq "xdut"} {
            if {[lindex $words end] ne "bitcell_dvt"} {
                error "$path: xdut is an instance of [lindex $words end], not bitcell_dvt"
            }
            set line [join [lreplace $words end end $cell]]
            incr bound
        }
        lappend body $line
    }
    if {$inside} {
        error "$path: a subcircuit of the deck has no .ends"
    }
    if {$bound != 1} {
        error "$path holds $bound instances named xdut, where one is expected"
    }
    return [join $body \n]
}

# The cards of a section of the kit's model library with whole paths, the sections that it
# calls written out. signoff writes its header so, and ngspice reads it about ten times faster
# than the same section through .lib.
proc peer::model_lines {path section} {
    set text [sizing::slurp $path]
    if {![regexp -line -- "^\\.lib $section\[ \t\]*$" $text]} {
        error "$path has no section $section"
    }
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {!$inside} {
            set inside [regexp -- "^\\.lib $section\[ \t\]*$" $line]
            continue
        }
        if {[string match .endl* $line]} {
            return $lines
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[string match ".lib *" $line]} {
            lappend lines {*}[model_lines [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    error "$path: the section $section has no .endl"
}

# Points

# {row kind points unit bench printed} of each row that the peer repeats
proc peer::spec_rows {limits_path} {
    variable rows
    set limits [sizing::read_limits $limits_path]
    set found {}
    foreach {name column} $rows {
        lassign [sizing::spec_points $limits $name] kind bound points
        if {$kind ni {min max}} {
            error "$limits_path: row $name has neither min nor max"
        }
        if {![llength $points]} {
            error "$limits_path: row $name has no point"
        }
        set figure ""
        set unit ""
        foreach spec [dict get $limits spec] {
            if {[dict exists $spec name] && [dict get $spec name] eq $name} {
                foreach key {figure unit} {
                    if {![dict exists $spec $key]} {
                        error "$limits_path: row $name has no $key"
                    }
                    set $key [dict get $spec $key]
                }
            }
        }
        if {![regexp {^(\w+)\.(\w+)$} $figure -> bench printed]} {
            error "$limits_path: row $name has the figure '$figure', not BENCH.NAME"
        }
        lappend found [dict create row $name column $column kind $kind points $points unit $unit bench $bench printed $printed]
    }
    return $found
}

proc peer::point_label {point} {
    lassign $point process vdd temp
    return "$process vdd=$vdd temp=$temp"
}

proc peer::point_folder {point} {
    lassign $point process vdd temp
    return ${process}_vdd${vdd}_temp${temp}
}

# Logs and figures

# Lines of an ngspice log that make its run worthless, as signoff reads them
proc peer::log_errors {text} {
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|^Warning(: (upper|lower) limit| from checkvalid| : IC on non-existent node)|could not find a valid modelname}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Fails unless the log ran an analysis, every one at the point's temperature and within the
# points a run may take, with no error
proc peer::check_log {path temp} {
    variable most_points
    set text [sizing::slurp $path]
    set errors [log_errors $text]
    if {[llength $errors]} {
        error "$path: [join [lrange $errors 0 1] {; }]"
    }
    set temperatures [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {![llength $temperatures]} {
        error "$path: ngspice ran no analysis"
    }
    foreach {line value} $temperatures {
        if {![string is double -strict $value] || abs($value - $temp) > 0.01} {
            error "$path: an analysis ran at $value C, not $temp C"
        }
    }
    foreach {line points} [regexp -all -inline {No\. of Data Rows : (\S+)} $text] {
        if {![string is integer -strict $points] || $points > $most_points} {
            error "$path: an analysis ran $points points, where a run may take $most_points"
        }
    }
    return $text
}

# The one value printed as 'name = number' in text. A missing, repeated or garbled figure fails.
proc peer::figure {text name source} {
    variable number
    set values {}
    foreach {line value} [regexp -all -line -inline "^\\s*$name\\s*=\\s*(.*?)\\s*$" $text] {
        lappend values $value
    }
    if {![llength $values]} {
        error "$source prints no $name"
    }
    if {[llength $values] > 1} {
        error "$source prints $name [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp $number $value] || abs($value) > 1e12} {
        error "$source prints $name = '$value', which is not a finite number"
    }
    return $value
}

# Worst of {point value} pairs: the least for a min row, the greatest for a max row. The first
# of equal values is kept.
proc peer::worst {kind pairs} {
    if {$kind ni {min max}} {
        error "a row is min or max, not '$kind'"
    }
    if {![llength $pairs]} {
        error "no value to pick the worst of"
    }
    lassign [lindex $pairs 0] best_point best
    foreach pair [lrange $pairs 1 end] {
        lassign $pair point value
        if {($kind eq "min" && $value < $best) || ($kind eq "max" && $value > $best)} {
            set best $value
            set best_point $point
        }
    }
    return [list $best_point $best]
}

# Runs

# A run is a dict: cell, bench, point, folder, post. Up to jobs run at once.
proc peer::run_all {runs jobs} {
    variable state
    array unset state
    set state(queue) $runs
    set state(running) 0
    set state(failed) {}
    while {[llength $state(queue)] && $state(running) < $jobs} {
        start_next
    }
    if {$state(running)} {
        vwait peer::state(done)
    }
    return $state(failed)
}

proc peer::start_next {} {
    variable state
    variable root
    set state(queue) [lassign $state(queue) run]
    set folder [dict get $run folder]
    set script "cd [shell_quote $folder] && stdbuf -oL ngspice -b run.sp >run.log 2>&1 || exit 3"
    if {[dict get $run post] ne ""} {
        append script "\ncd [shell_quote $root] && SIGNOFF_DIR=[shell_quote $folder] bash -e -o pipefail -c [shell_quote [dict get $run post]] >[shell_quote $folder/post.log] 2>&1 || exit 4"
    }
    set pipe [open |[list sh -c $script 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list peer::finished $pipe $run]
    incr state(running)
}

proc peer::finished {pipe run} {
    variable state
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
        set what $message
        if {$code eq "3"} {
            set what "ngspice failed"
        } elseif {$code eq "4"} {
            set what "the post script failed"
        }
        lappend state(failed) [list $run $what]
    }
    incr state(running) -1
    if {[llength $state(queue)]} {
        start_next
    } elseif {!$state(running)} {
        set state(done) 1
    }
}

proc peer::shell_quote {text} {
    return '[string map {' '\\''} $text]'
}

# Figures of one finished run folder: the checked log, then each name printed once. A value
# that a post script gives for a state that was not held fails as well.
proc peer::run_figures {run} {
    variable unheld
    set folder [dict get $run folder]
    lassign [dict get $run point] process vdd temp
    set log [check_log [file join $folder run.log] $temp]
    if {[dict get $run post] eq ""} {
        set text $log
        set source [file join $folder run.log]
    } else {
        set source [file join $folder post.log]
        set text [sizing::slurp $source]
    }
    set figures [dict create]
    foreach name [dict get $run names] {
        set value [figure $text $name $source]
        if {[dict exists $unheld $name] && $value == [dict get $unheld $name]} {
            error "$source prints $name = $value, the bench's figure for a cell that did not hold its state"
        }
        dict set figures $name $value
    }
    return $figures
}

# Set-up

# Checks every input and writes the cells, the start-up file and the model headers; returns
# the context that plan, collect and report work from
proc peer::prepare {build out pdk_root} {
    variable root
    variable kit
    variable kit_subckt
    variable ours
    variable our_ports
    variable spiceinit

    foreach suffix {.spice .magic.lef .mag} {
        set path [kit_path $pdk_root $suffix]
        if {![file isfile $path] || ![file readable $path]} {
            error "the kit cell's file $path cannot be read"
        }
    }
    set models [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "the model library $models cannot be read"
    }
    file mkdir $out
    set kit_cells [write_text [file join $out kit_cell.spice] [kit_netlist [kit_path $pdk_root .spice]]]
    set kit_marks [core_marks [kit_path $pdk_root .mag]]
    if {![llength $kit_marks]} {
        error "[kit_path $pdk_root .mag] holds none of the layers that mark a memory core"
    }

    # our cells: schematic netlists, drawn outlines and no core layer
    set includes {}
    set sizes [dict create]
    foreach cell $ours {
        set path [file join $build schematic $cell.spice]
        set pattern "(?i)^\\.subckt\\s+$cell\\s+[join $our_ports {\s+}]\\s*$"
        if {[lsearch -regexp [spice_lines [sizing::slurp $path]] $pattern] < 0} {
            error "$path does not define $cell with the ports $our_ports"
        }
        lappend includes ".include $path"
        set marks [core_marks [file join $build mag $cell.mag]]
        if {[llength $marks]} {
            error "$cell draws $marks, which would mark it as a memory core"
        }
        dict set sizes $cell [lef_size [file join $build lef $cell.lef] $cell]
    }
    lappend includes ".include $kit_cells"
    dict set sizes $kit [lef_size [kit_path $pdk_root .magic.lef] $kit]
    set cells_file [write_text [file join $out cells.spice] "* Generated by cells/bitcell_dvt/kit_peer.tcl: the cells of every peer run\n[join $includes \n]\n"]
    set lines [lmap line [split [string trim $spiceinit] \n] {string trim $line}]
    lappend lines [optran_line]
    write_text [file join $out spice .spiceinit] [join $lines \n]\n
    set ::env(SPICE_USERINIT_DIR) [file join $out spice]

    set rows [spec_rows [file join $root signoff bitcell.limits.toml]]
    set bench_names [lsort -unique [lmap row $rows {dict get $row bench}]]
    set headers [dict create]
    foreach row $rows {
        foreach point [dict get $row points] {
            set process [lindex $point 0]
            if {![dict exists $headers $process]} {
                dict set headers $process [model_lines $models $process]
            }
        }
    }
    return [dict create out $out build $build cells_file $cells_file rows $rows headers $headers \
        benches [benches [file join $root signoff bitcell.toml] $bench_names $build] \
        subckts [dict create bitcell_dvt bitcell_dvt bitcell_svt bitcell_svt $kit $kit_subckt] \
        sizes $sizes kit_marks $kit_marks]
}

# One run folder with its deck; names are the figures wanted from it
proc peer::make_run {context cell bench point names} {
    lassign $point process vdd temp
    set folder [file join [dict get $context out] runs $cell $bench [point_folder $point]]
    file delete -force $folder
    set body [deck_body [dict get $context benches $bench deck] [dict get $context subckts $cell]]
    set deck "* kit peer: $bench of $cell at $process, $vdd V, $temp C\n"
    append deck [join [dict get $context headers $process] \n]\n
    append deck ".option seed=1\n[option_line]\n.temp $temp\n.param vdd=$vdd\n"
    append deck ".include [dict get $context cells_file]\n$body\n.end\n"
    write_text [file join $folder run.sp] $deck
    return [dict create cell $cell bench $bench point $point folder $folder \
        post [dict get $context benches $bench post] names $names]
}

# Every cell at every point of every row, one run for each bench and point
proc peer::plan {context} {
    set wanted [dict create]
    foreach row [dict get $context rows] {
        foreach point [dict get $row points] {
            dict lappend wanted [list [dict get $row bench] $point] [dict get $row printed]
        }
    }
    set runs {}
    foreach cell [dict keys [dict get $context subckts]] {
        dict for {key names} $wanted {
            lassign $key bench point
            lappend runs [make_run $context $cell $bench $point [lsort -unique $names]]
        }
    }
    return $runs
}

# {cell bench name point} -> value over every run
proc peer::collect {runs} {
    set values [dict create]
    foreach run $runs {
        dict for {name value} [run_figures $run] {
            dict set values [list [dict get $run cell] [dict get $run bench] $name [dict get $run point]] $value
        }
    }
    return $values
}

# Writes peer.csv, points.csv and rules.csv; returns the lines of peer.csv as lists
proc peer::report {context values} {
    variable ours
    variable kit
    set out [dict get $context out]
    set cells [dict keys [dict get $context subckts]]

    set table {}
    foreach cell $cells {
        lassign [dict get $context sizes $cell] width height
        lappend table [list $cell area_um2 [format %.4f [expr {$width * $height}]] um2 "LEF SIZE $width x $height" 1]
    }
    set points [list "cell,figure,value,unit,where"]
    foreach row [dict get $context rows] {
        foreach cell $cells {
            set pairs {}
            foreach point [dict get $row points] {
                set value [dict get $values [list $cell [dict get $row bench] [dict get $row printed] $point]]
                lappend pairs [list $point $value]
                lappend points [join [list $cell [dict get $row column] $value [dict get $row unit] [point_label $point]] ,]
            }
            lassign [worst [dict get $row kind] $pairs] point value
            lappend table [list $cell [dict get $row column] [format %.6g $value] [dict get $row unit] [point_label $point] [llength $pairs]]
        }
    }
    write_text [file join $out peer.csv] "cell,figure,worst,unit,where,points\n[join [lmap line $table {join $line ,}] \n]\n"
    write_text [file join $out points.csv] [join $points \n]\n

    set rules [list "cell,rules,checked,marks,source"]
    foreach cell $ours {
        lappend rules [join [list $cell "SKY130 periphery rules (standard logic rules)" \
            "signoff drc between straps: Magic drc(full) and the kit's KLayout deck" \
            "no memory-core layer in its .mag so no areaid.core (81/2)" \
            "Design review (R7); Dual-threshold 6T SRAM on SKY130 (Tool notes)"] ,]
    }
    lappend rules [join [list $kit "SKY130 SRAM core rules: inside areaid.core (81/2) the rules flagged P (periphery only) give way to core rules" \
        "not checked by this project" \
        "[dict get $context kit_marks] in its .mag; Magic writes areaid.core (81/2) around them" \
        "SkyWater SKY130 PDK documentation: Design Rules (Layers table C4b areaid.ce 81:2 memory core; Periphery Rules flag P; Device Details SRAM cells); sky130A Magic technology layer COREID"] ,]
    write_text [file join $out rules.csv] [join $rules \n]\n
    return $table
}

# Main

proc peer::main {arguments} {
    variable root
    set jobs 2
    set build [file join $root build]
    set out ""
    if {[llength $arguments] % 2} {
        error $::peer::usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "-jobs takes a count of 1 or more"
                }
                set jobs $value
            }
            -build { set build [file normalize $value] }
            -out { set out [file normalize $value] }
            default { error $::peer::usage }
        }
    }
    if {$out eq ""} {
        set out [file join $build kit_peer]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set started [clock milliseconds]

    # outputs of an earlier run never stand for this one
    foreach name {peer.csv points.csv rules.csv runs} {
        file delete -force [file join $out $name]
    }

    set context [prepare $build $out $::env(PDK_ROOT)]
    set runs [plan $context]
    set failed [run_all $runs $jobs]
    if {[llength $failed]} {
        foreach failure [lrange $failed 0 4] {
            lassign $failure run what
            puts stderr "kit_peer: [dict get $run bench] of [dict get $run cell] at [point_label [dict get $run point]]: $what (see [dict get $run folder])"
        }
        error "[llength $failed] of [llength $runs] runs failed"
    }
    set table [report $context [collect $runs]]

    set layout "%-15s %-38s %10s %-4s %-27s %s"
    puts [format $layout figure cell worst unit where points]
    foreach line [lsort -index 1 -command [list peer::figure_order $context] $table] {
        lassign $line cell figure worst unit where count
        puts [format $layout $figure $cell $worst $unit $where $count]
    }
    puts [format "kit peer: %d runs on %d jobs in %.1f s, written to %s" [llength $runs] $jobs \
        [expr {([clock milliseconds] - $started) / 1000.0}] [file join $out peer.csv]]
}

# Orders the printed table by figure, as in peer.csv
proc peer::figure_order {context a b} {
    set order [list area_um2 {*}[lmap row [dict get $context rows] {dict get $row column}]]
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {peer::main $argv} message]} {
        puts stderr "kit_peer: $message"
        exit 1
    }
}
