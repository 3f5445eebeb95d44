# Pictures of the datasheet: gnuplot for the curves, KLayout for the bitcell layout

namespace eval plots {
    variable terminal {set terminal pngcairo size %d,%d noenhanced font "sans,11" background "#ffffff"}
    variable script_folder [file join [file dirname [file normalize [info script]]] plots]
}

# Runs gnuplot on a script given as text and checks that it wrote its picture. gnuplot exits 0 after
# some plot errors, so anything that it prints to stderr fails too.
proc plots::gnuplot {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file delete $output
    if {[catch {exec gnuplot << $script 2>@1} message] || [string trim $message] ne ""} {
        error "gnuplot failed on $output: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no picture to $output"
    }
}

proc plots::header {output width height} {
    variable terminal
    return [format "$terminal\nset output \"%s\"\n" $width $height $output]
}

# A gnuplot datablock from rows of numbers
proc plots::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.6g $value]
        }
        lappend lines [join $fields " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Butterfly

# forward and backward are lists of {forced read} pairs with Q and QB forced; squares holds
# {x y side label} in V for the lobes that are drawn
proc plots::butterfly {output title vdd forward backward squares} {
    set script [header $output 620 620]
    set rows {}
    foreach point $forward {
        lappend rows $point
    }
    append script [block forward $rows] \n
    set rows {}
    foreach point $backward {
        lassign $point forced read
        lappend rows [list $read $forced]
    }
    append script [block backward $rows] \n
    set top [format %.4g $vdd]
    append script "set title [quote $title]\n"
    append script "set size square\nset xrange \[0:$top\]\nset yrange \[0:$top\]\n"
    append script "set xlabel \"V(Q) (V)\"\nset ylabel \"V(QB) (V)\"\nset grid lc rgb \"#dddddd\"\n"
    append script "set key top right box opaque\n"
    set index 1
    foreach square $squares {
        lassign $square x y side label
        append script [format "set object %d rectangle from %.6g,%.6g to %.6g,%.6g fs empty border lc rgb \"black\" lw 2 front\n" \
            $index $x $y [expr {$x + $side}] [expr {$y + $side}]]
        append script [format "set label %d %s at %.6g,%.6g center front font \",10\"\n" $index [quote $label] \
            [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]]
        incr index
    }
    append script "plot \$forward using 1:2 with lines lw 2 lc rgb \"#1f5fbf\" title \"Q forced, QB read\", \\\n"
    append script "     \$backward using 1:2 with lines lw 2 lc rgb \"#c0392b\" title \"QB forced, Q read\"\n"
    gnuplot $script $output
}

# N-curve

# points holds the N-curve figures of cells/bitcell_dvt/cell_figures.tcl (a, b_low, b_high, c, sinm, wtc, wtc_at)
proc plots::ncurve {output title vdd voltages currents points} {
    set rows {}
    foreach v $voltages i $currents {
        if {$v >= -1e-9 && $v <= $vdd + 1e-9} {
            lappend rows [list $v [expr {1e6 * $i}]]
        }
    }
    set script [header $output 720 480]
    append script [block ncurve $rows] \n
    dict with points {}
    set sinm_ua [expr {1e6 * $sinm}]
    set wtc_ua [expr {-1e6 * $wtc}]
    set least 0.0
    set most 0.0
    foreach row $rows {
        set least [expr {min($least, [lindex $row 1])}]
        set most [expr {max($most, [lindex $row 1])}]
    }
    set span [expr {$most - $least}]
    set low [expr {$least - 0.12 * $span}]
    set high [expr {$most + 0.12 * $span}]
    set below [expr {$least - 0.06 * $span}]
    append script "set title [quote $title]\n"
    append script [format "set xrange \[0:%.4g\]\nset yrange \[%.6g:%.6g\]\n" $vdd $low $high]
    append script "set xlabel \"V(Q) forced (V)\"\nset ylabel \"current into Q (uA)\"\nset grid lc rgb \"#dddddd\"\n"
    append script "set xzeroaxis lt -1\nunset key\n"
    set marks [list A $a 0.6,0.9 B $b_low 0.6,0.9 C $c -1.4,0.9]
    if {abs($b_high - $b_low) > 1e-6} {
        lappend marks B' $b_high 0.6,-0.9
    }
    foreach {name value offset} $marks {
        append script [format "set label %s at %.6g,0 offset %s point pt 7 ps 0.7 front\n" [quote $name] $value $offset]
    }
    append script [format "set arrow 1 from %.6g,%.6g to %.6g,%.6g heads size screen 0.01,90 lw 1.5 front\n" $a $below $b_low $below]
    append script [format "set label %s at %.6g,%.6g center offset 0,0.8 front\n" \
        [quote [format "SVNM %.0f mV" [expr {1000 * ($b_low - $a)}]]] [expr {($a + $b_low) / 2}] $below]
    append script [format "set arrow 2 from %.6g,%.6g to %.6g,%.6g heads size screen 0.01,90 lw 1.5 front\n" $b_high $below $c $below]
    append script [format "set label %s at %.6g,%.6g center offset 0,0.8 front\n" \
        [quote [format "WTV %.0f mV" [expr {1000 * ($c - $b_high)}]]] [expr {($b_high + $c) / 2}] $below]
    append script [format "set label %s at graph 0.98,0.92 right front\n" \
        [quote [format "SINM %.1f uA, WTC %.2f uA" $sinm_ua [expr {-$wtc_ua}]]]]
    append script "plot \$ncurve using 1:2 with lines lw 2 lc rgb \"#1f5fbf\"\n"
    gnuplot $script $output
}

# Write trip

# sides holds for a and b: {levels q qb trip}, with levels the swept bitline in V
proc plots::write_trip {output title vdd sides} {
    set script [header $output 960 460]
    foreach side {a b} {
        lassign [dict get $sides $side] levels q qb trip
        set rows {}
        foreach level $levels high $q low $qb {
            lappend rows [list $level $high $low]
        }
        append script [block side_$side $rows] \n
    }
    set top [format %.4g $vdd]
    append script "set multiplot layout 1,2 title [quote $title]\n"
    append script "set xrange \[$top:0\]\nset yrange \[-0.05:[format %.4g [expr {1.05 * $vdd}]]\]\n"
    append script "set ylabel \"node voltage (V)\"\nset grid lc rgb \"#dddddd\"\nset key center left\n"
    foreach side {a b} line {BL BLB} stored {"Q = 1 stored" "QB = 1 stored"} {
        set trip [lindex [dict get $sides $side] 3]
        append script "unset arrow\nunset label\n"
        append script [format "set xlabel \"%s swept down from VDD (V)\"\n" $line]
        append script "set title [quote "$stored, $line swept"]\n"
        if {$trip > 0} {
            append script [format "set arrow from %.6g,graph 0 to %.6g,graph 1 nohead dt 2 lc rgb \"black\"\n" $trip $trip]
            append script [format "set label %s at %.6g,graph 0.55 left offset 0.5,0\n" \
                [quote [format "trip %.0f mV" [expr {1000 * $trip}]]] $trip]
        }
        append script "plot \$side_$side using 1:2 with lines lw 2 lc rgb \"#1f5fbf\" title \"Q\", \\\n"
        append script "     \$side_$side using 1:3 with lines lw 2 lc rgb \"#c0392b\" title \"QB\"\n"
    }
    append script "unset multiplot\n"
    gnuplot $script $output
}

# Mismatch histogram

# values in mV; marks holds {value label dash} for the vertical lines
proc plots::histogram {output title values width marks} {
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(floor($value / $width))}]
        dict incr counts $bin
    }
    set rows {}
    foreach bin [lsort -integer [dict keys $counts]] {
        lappend rows [list [expr {($bin + 0.5) * $width}] [dict get $counts $bin]]
    }
    set low [expr {min([tcl::mathfunc::min {*}$values], [tcl::mathfunc::min {*}[lmap mark $marks {lindex $mark 0}]])}]
    set high [expr {max([tcl::mathfunc::max {*}$values], [tcl::mathfunc::max {*}[lmap mark $marks {lindex $mark 0}]])}]
    set low [expr {$width * floor($low / $width - 1)}]
    set high [expr {$width * ceil($high / $width + 1)}]
    set tallest [tcl::mathfunc::max {*}[dict values $counts]]

    set script [header $output 720 440]
    append script [block counts $rows] \n
    append script "set title [quote $title]\n"
    append script [format "set xrange \[%.6g:%.6g\]\nset yrange \[0:%d\]\n" $low $high [expr {$tallest + 2}]]
    append script "set xlabel \"read SNM (mV)\"\nset ylabel \"samples\"\nset ytics 1\nset grid ytics lc rgb \"#dddddd\"\n"
    append script "set boxwidth [format %.6g $width] absolute\nset style fill solid 0.5 border lc rgb \"#1f5fbf\"\nunset key\n"
    set index 1
    foreach mark $marks {
        lassign $mark value label dash
        append script [format "set arrow %d from %.6g,graph 0 to %.6g,graph 1 nohead dt %d lw 1.5 lc rgb \"black\" front\n" \
            $index $value $value $dash]
        append script [format "set label %d %s at %.6g,graph 0.94 left offset 0.5,0 front\n" $index [quote $label] $value]
        incr index
    }
    append script "plot \$counts using 1:2 with boxes lc rgb \"#1f5fbf\"\n"
    gnuplot $script $output
}

# Layout

# Renders a cell of a GDS file with the kit's layer colours, headless, with rulers on its frame of
# width by height um
proc plots::layout {output gds cell lyp width height} {
    variable script_folder
    if {[auto_execok klayout] eq ""} {
        error "klayout is not installed"
    }
    foreach path [list $gds $lyp] {
        if {![file isfile $path]} {
            error "$path cannot be read"
        }
    }
    file delete $output
    set script [file join $script_folder layout.py]
    if {[catch {exec env GDS=$gds CELL=$cell LYP=$lyp OUT=$output WIDTH=$width HEIGHT=$height klayout -zz -r $script 2>@1} message]} {
        error "klayout failed on $gds: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "klayout wrote no picture to $output: $message"
    }
}
