#!/usr/bin/env tclsh
# Second figures of an extracted array against hand figures
#
#   tclsh arrays/array_rc.tcl ?-array array_16x16? ?-build build? ?-out build/array_rc/ARRAY? ?-whole 0?

namespace eval array_rc {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A figure passes when measured over hand lies within 1 +- bar
    variable bar 0.35

    # Charge run: word-line step, corner and settling test
    variable supply 1.8
    variable rise 10p
    variable step 10p
    variable stop 3n
    variable middle 2n
    variable settled 0.002

    variable eps0 8.8541878128e-12

    # Raster bits: conducting planes, the gate flag and the contacts between planes
    variable bits {diff 1 poly 2 li 4 m1 8 m2 16 m3 32}
    variable gate 64
    variable contacts {{diff li 128} {poly li 256} {li m1 512} {m1 m2 1024} {m2 m3 2048}}
    variable order {diff poly li m1 m2 m3}
}

proc array_rc::slurp {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# SPICE number with an optional scale suffix
proc array_rc::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {[string match meg* $suffix]} {
        return [expr {$value * 1e6}]
    }
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set first [string index $suffix 0]
    if {$first eq ""} {
        return [expr {double($value)}]
    } elseif {[dict exists $scales $first]} {
        return [expr {$value * [dict get $scales $first]}]
    }
    error "'$text' is not a number"
}

# ---- extracted netlist

# Reads a flat netlist of one subcircuit: ports, resistors {a b ohm}, capacitors {a b farad} and
# devices {name nodes model parameters}
proc array_rc::read_netlist {path} {
    set text [slurp $path]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    # Continuation lines join the line above
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path:$number: continuation with no line above"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set name ""
    set ports ""
    set ended 0
    set resistors {}
    set capacitors {}
    set devices {}
    foreach entry $lines {
        lassign $entry number line
        set fields [split [regsub -all {\s+} $line " "] " "]
        set kind [string tolower [string index $line 0]]
        if {$kind eq "."} {
            switch -- [string tolower [lindex $fields 0]] {
                .subckt {
                    if {$ports ne ""} {
                        error "$path:$number: a second .subckt"
                    }
                    set name [lindex $fields 1]
                    set ports [lrange $fields 2 end]
                    if {![llength $ports]} {
                        error "$path:$number: .subckt without ports"
                    }
                }
                .ends {set ended 1}
                default {error "$path:$number: unexpected '[lindex $fields 0]'"}
            }
            continue
        }
        if {$ports eq "" || $ended} {
            error "$path:$number: element outside the subcircuit"
        }
        switch -- $kind {
            r - c {
                if {[llength $fields] != 4} {
                    error "$path:$number: garbled line '$line'"
                }
                lassign $fields - a b value
                if {[catch {number $value} value] || $value <= 0} {
                    error "$path:$number: garbled value in '$line'"
                }
                if {$kind eq "r"} {
                    lappend resistors [list $a $b $value]
                } else {
                    lappend capacitors [list $a $b $value]
                }
            }
            x {
                set first [lsearch -regexp $fields {=}]
                if {$first < 0} {
                    set first [llength $fields]
                }
                if {$first < 3} {
                    error "$path:$number: garbled line '$line'"
                }
                set parameters {}
                foreach field [lrange $fields $first end] {
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field -> key value] || [catch {number $value} value]} {
                        error "$path:$number: garbled parameter '$field'"
                    }
                    dict set parameters [string tolower $key] $value
                }
                lappend devices [list [lindex $fields 0] [lrange $fields 1 $first-2] [lindex $fields $first-1] $parameters]
            }
            default {
                error "$path:$number: unexpected element '[lindex $fields 0]'"
            }
        }
    }
    if {$ports eq ""} {
        error "$path holds no .subckt"
    }
    if {!$ended} {
        error "$path: the subcircuit has no .ends"
    }
    return [dict create name $name ports $ports resistors $resistors capacitors $capacitors devices $devices]
}

# Nodes of one net: the port itself and Magic's pieces NET__...
proc array_rc::pieces {netlist net} {
    if {![regexp {^[A-Za-z0-9_]+$} $net]} {
        error "'$net' is not a net name"
    }
    set pattern "^$net\(__|\$\)"
    set found {}
    foreach element [concat [dict get $netlist resistors] [dict get $netlist capacitors]] {
        foreach node [lrange $element 0 1] {
            if {[regexp $pattern $node]} {
                dict set found $node 1
            }
        }
    }
    foreach device [dict get $netlist devices] {
        foreach node [lindex $device 1] {
            if {[regexp $pattern $node]} {
                dict set found $node 1
            }
        }
    }
    return [dict keys $found]
}

# Resistance from the source to each target by nodal analysis of the resistor network that holds the
# source. Every piece must be reached from the source, so a disconnected piece fails.
proc array_rc::resistance {resistors source targets {pieces {}}} {
    set neighbours [dict create]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$a eq $b} {
            continue
        }
        dict lappend neighbours $a [list $b $ohms]
        dict lappend neighbours $b [list $a $ohms]
    }
    if {![dict exists $neighbours $source]} {
        error "no resistor reaches $source"
    }

    # Nodes reached from the source
    set reached [dict create $source 1]
    set stack [list $source]
    while {[llength $stack]} {
        set node [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        foreach pair [dict get $neighbours $node] {
            set next [lindex $pair 0]
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend stack $next
            }
        }
    }
    foreach node [concat $targets $pieces] {
        if {![dict exists $reached $node]} {
            error "$node is not connected to $source through resistors"
        }
    }

    # Conductance matrix over every reached node but the source, which is held at zero
    set index [dict create]
    foreach node [dict keys $reached] {
        if {$node ne $source} {
            dict set index $node [dict size $index]
        }
    }
    set size [dict size $index]
    if {$size == 0} {
        error "the network of $source has no other node"
    }
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$a eq $b || ![dict exists $reached $a]} {
            continue
        }
        set g [expr {1.0 / $ohms}]
        set i [expr {$a eq $source ? -1 : [dict get $index $a]}]
        set j [expr {$b eq $source ? -1 : [dict get $index $b]}]
        if {$i >= 0} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
        }
        if {$j >= 0} {
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $g}]
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $g}]
        }
    }

    # LU with partial pivoting, then one solve for each target with a unit current into it
    set permutation {}
    for {set i 0} {$i < $size} {incr i} {
        lappend permutation $i
    }
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12 * $scale} {
            error "the resistor network of $source is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set swap [lindex $permutation $k]
            lset permutation $k [lindex $permutation $pivot]
            lset permutation $pivot $swap
        }
        set diagonal [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $diagonal}]
            lset matrix $i $k $factor
            if {$factor == 0.0} {
                continue
            }
            for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set result [dict create]
    foreach target $targets {
        if {$target eq $source} {
            dict set result $target 0.0
            continue
        }
        set column [dict get $index $target]
        set solution {}
        for {set i 0} {$i < $size} {incr i} {
            set value [expr {[lindex $permutation $i] == $column ? 1.0 : 0.0}]
            for {set j 0} {$j < $i} {incr j} {
                set value [expr {$value - [lindex $matrix $i $j] * [lindex $solution $j]}]
            }
            lappend solution $value
        }
        for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
            set value [lindex $solution $i]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set value [expr {$value - [lindex $matrix $i $j] * [lindex $solution $j]}]
            }
            lset solution $i [expr {$value / [lindex $matrix $i $i]}]
        }
        dict set result $target [lindex $solution $column]
    }
    return $result
}

# Key and value of the greatest value in a dict
proc array_rc::greatest {values} {
    if {![dict size $values]} {
        error "nothing to pick from"
    }
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

# Capacitance on the pieces of a net, split into the part to ground (VSS, the substrate) and the rest
proc array_rc::net_capacitance {netlist pieces {ground VSS}} {
    set own [dict create]
    foreach piece $pieces {
        dict set own $piece 1
    }
    set total 0.0
    set grounded 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        set inside [expr {[dict exists $own $a] + [dict exists $own $b]}]
        if {$inside != 1} {
            continue
        }
        set other [expr {[dict exists $own $a] ? $b : $a}]
        set total [expr {$total + $farads}]
        if {$other eq "0" || [regexp "^$ground\(__|$\)" $other]} {
            set grounded [expr {$grounded + $farads}]
        }
    }
    return [list $total $grounded]
}

# Devices with a given terminal (d g s b) on one of the nodes
proc array_rc::devices_on {netlist nodes terminals} {
    set wanted [dict create]
    foreach node $nodes {
        dict set wanted $node 1
    }
    set found {}
    foreach device [dict get $netlist devices] {
        set pins [lindex $device 1]
        if {[llength $pins] != 4} {
            continue
        }
        foreach terminal $terminals {
            set node [lindex $pins [lsearch -exact {d g s b} $terminal]]
            if {[dict exists $wanted $node]} {
                lappend found $device
                break
            }
        }
    }
    return $found
}

# Passes when measured over hand lies within the bar; prints the three lines of a figure
proc array_rc::judge {name hand measured unit kind {scale 1.0}} {
    variable bar
    if {![string is double -strict $hand] || ![string is double -strict $measured] || $hand <= 0 || $measured <= 0} {
        error "$name: hand $hand and $kind $measured must both be positive numbers"
    }
    set ratio [expr {$measured / $hand}]
    set pass [expr {abs($ratio - 1.0) <= $bar + 1e-9}]
    foreach label [list hand $kind] value [list $hand $measured] {
        set shown [expr {$value * $scale}]
        puts [format "%s_%s = [expr {$shown >= 100 ? "%.0f" : "%.3f"}] %s" $name $label $shown $unit]
    }
    puts [format "%s_ratio = %.3f %s (bar %.2f to %.2f)" $name $ratio [expr {$pass ? "PASS" : "FAIL"}] [expr {1 - $bar}] [expr {1 + $bar}]]
    return $pass
}

# ---- Magic tech file

# Sheet and contact resistances (ohm), capacitances (aF/um2, aF/um), the sidewall halo (um) and lambda
# (um) of the nominal variant of the first extract style
proc array_rc::read_tech {path} {
    set text [slurp $path]
    set groups {*poly poly allpolynonres poly allli li allm1 m1 allm2 m2 allm3 m3 allactivenonfet diff allactive diff}
    set sheets {(allpolynonres)/active poly (allli)/locali li (allm1)/metal1 m1 (allm2)/metal2 m2 (allm3)/metal3 m3}
    set cuts {pc,xpc poly_li mcon li_m1 m2c m1_m2 m3c m2_m3}
    set tech [dict create]

    if {![regexp -line {^\s*scalefactor\s+([0-9.]+)\s+nanometers} $text -> nanometers]} {
        error "$path: no scalefactor in nanometers"
    }
    dict set tech lambda [expr {$nanometers / 1000.0}]

    set section 0
    set style 0
    set active 1
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$section} {
            set section [expr {$line eq "extract"}]
            continue
        }
        if {$line eq "end"} {
            break
        }
        set fields [regsub -all {\s+} $line " "]
        set keyword [lindex $fields 0]
        if {$keyword eq "style"} {
            incr style
            continue
        }
        if {$style != 1} {
            continue
        }
        if {$keyword eq "variants"} {
            set list [lindex $fields 1]
            set active [expr {$list eq "*" || [lsearch -exact [split $list ,] ()] >= 0}]
            continue
        }
        if {!$active} {
            continue
        }
        switch -- $keyword {
            sidehalo {dict set tech halo [lindex $fields 1]}
            resist {
                if {[dict exists $sheets [lindex $fields 1]]} {
                    dict set tech sheet [dict get $sheets [lindex $fields 1]] [milli [lindex $fields 2]]
                }
            }
            contact {
                if {[dict exists $cuts [lindex $fields 1]]} {
                    dict set tech contact [dict get $cuts [lindex $fields 1]] [milli [lindex $fields 2]]
                }
            }
            defaultareacap - defaultperimeter {
                lassign $fields - types - value
                if {[dict exists $groups $types]} {
                    dict set tech [string range $keyword 7 end] [dict get $groups $types] $value
                }
            }
            defaultsidewall {
                lassign $fields - types - value offset
                if {[dict exists $groups $types]} {
                    dict set tech sidewall [dict get $groups $types] [list $value [expr {$offset eq "" ? 0.0 : $offset}]]
                }
            }
            defaultoverlap - defaultsideoverlap {
                lassign $fields - types - others - value
                if {[dict exists $groups $types] && [dict exists $groups $others]} {
                    dict set tech [string range $keyword 7 end] [dict get $groups $types],[dict get $groups $others] $value
                }
            }
        }
    }
    foreach key {halo sheet contact areacap perimeter sidewall overlap sideoverlap} {
        if {![dict exists $tech $key]} {
            error "$path: no $key values in the nominal extract style"
        }
    }
    foreach layer {poly li m1 m2 m3} {
        foreach key {areacap perimeter sidewall} {
            if {![dict exists $tech $key $layer]} {
                error "$path: no $key for $layer"
            }
        }
    }
    foreach key {poly li} {
        if {![dict exists $tech sheet $key]} {
            error "$path: no sheet resistance for $key"
        }
    }
    foreach key {poly_li li_m1 m1_m2 m2_m3} {
        if {![dict exists $tech contact $key]} {
            error "$path: no contact resistance for $key"
        }
    }
    set values [list [dict get $tech halo]]
    foreach key {sheet contact areacap perimeter overlap sideoverlap} {
        lappend values {*}[dict values [dict get $tech $key]]
    }
    foreach pair [dict values [dict get $tech sidewall]] {
        lappend values {*}$pair
    }
    foreach value $values {
        if {![string is double -strict $value] || $value < 0} {
            error "$path: '$value' is not a number"
        }
    }
    return $tech
}

# Magic gives resistances in milliohms
proc array_rc::milli {text} {
    if {![string is double -strict $text]} {
        return $text
    }
    return [expr {$text / 1000.0}]
}

proc array_rc::rule {tech kind key} {
    if {[dict exists $tech $kind $key]} {
        return [dict get $tech $kind $key]
    }
    return 0.0
}

# ---- kit models

# .param values of the tt corner that the model expressions name, with the Monte Carlo terms left out
proc array_rc::model_parameters {combined} {
    set values [dict create corner_factor 1]
    foreach file [list [file join $combined continuous parameters_fet_tt.spice] [file join $combined continuous models_global.spice]] {
        foreach line [split [slurp $file] \n] {
            if {[regexp {^(?:\.param|\+)\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[-+0-9.eE]+)} $line -> name value]} {
                dict set values $name [string trim $value "{}"]
            }
        }
    }
    return $values
}

proc array_rc::evaluate {expression parameters {depth 0}} {
    if {$depth > 20} {
        error "'$expression' does not resolve"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
        if {[regexp {^[eE][-+]?[0-9]*$} $name]} {
            continue
        }
        if {![dict exists $parameters $name]} {
            error "unknown parameter $name in '$expression'"
        }
        set value [evaluate [dict get $parameters $name] $parameters [expr {$depth + 1}]]
        set expression [regsub -all "\\m$name\\M" $expression "($value)"]
    }
    if {![regexp {^[-+*/().0-9eE ]+$} $expression] || [catch {expr "double($expression)"} value]} {
        error "cannot evaluate '$expression'"
    }
    return $value
}

# BSIM4 parameters of the bin of a kit device at W and L (um)
proc array_rc::fet_model {combined model width length} {
    variable fets
    set key [list $combined $model $width $length]
    if {[info exists fets($key)]} {
        return $fets($key)
    }
    set models [slurp [file join $combined continuous models_fet.spice]]
    set start [string first ".subckt  $model " $models]
    if {$start < 0} {
        set start [string first ".subckt $model " $models]
    }
    set end [string first ".ends $model" $models $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $model in the kit's models"
    }
    set body [string range $models $start $end]
    if {![regexp -line {^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $body -> base]} {
        error "$model: no device line"
    }

    set chosen ""
    foreach block [lrange [split [string map [list "\n.model " \x01] $body] \x01] 1 end] {
        set name [lindex $block 0]
        if {![string match $base.* $name]} {
            continue
        }
        set values [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|[^\s\}]+)} $block] {
            dict set values [string tolower $key] [string trim $value "{}"]
        }
        foreach key {lmin lmax wmin wmax} {
            if {![dict exists $values $key]} {
                error "$name: no $key"
            }
        }
        set l [expr {$length * 1e-6}]
        set w [expr {$width * 1e-6}]
        # The bin edges are drawn sizes, so they are compared with a little slack
        set l [expr {$l * (1 + 1e-9)}]
        set w [expr {$w * (1 + 1e-9)}]
        if {[dict get $values lmin] <= $l && $l < [dict get $values lmax] && [dict get $values wmin] <= $w && $w < [dict get $values wmax]} {
            if {$chosen ne ""} {
                error "$model W $width L $length falls in two bins"
            }
            set chosen $values
        }
    }
    if {$chosen eq ""} {
        error "$model has no bin for W $width L $length"
    }

    set parameters [model_parameters $combined]
    set result [dict create]
    foreach key {toxe epsrox cgso cgdo cf dlc dwc cjs cjsws cjswgs permod} {
        if {![dict exists $chosen $key]} {
            error "$model: no $key in its bin"
        }
        dict set result $key [evaluate [dict get $chosen $key] $parameters]
    }

    # Length and width terms of the capacitance offsets are not handled
    foreach key {llc lwc lwlc wlc wwc wwlc} {
        if {[dict exists $chosen $key] && [evaluate [dict get $chosen $key] $parameters] != 0} {
            error "$model: $key is not zero"
        }
    }
    set fets([list $combined $model $width $length]) $result
    return $result
}

# Gate capacitance in strong inversion (F): Cox over the capacitance-effective area, overlaps and fringe
proc array_rc::gate_capacitance {fet width length} {
    variable eps0
    set w [expr {$width * 1e-6 - 2 * [dict get $fet dwc]}]
    set l [expr {$length * 1e-6 - 2 * [dict get $fet dlc]}]
    set cox [expr {[dict get $fet epsrox] * $eps0 / [dict get $fet toxe]}]
    set overlap [expr {[dict get $fet cgso] + [dict get $fet cgdo] + 2 * [dict get $fet cf]}]
    return [list [expr {$cox * $w * $l}] [expr {$overlap * $w}] $cox]
}

# Zero-bias junction capacitance (F) of one source or drain of area (um2) and perimeter (um)
proc array_rc::junction_capacitance {fet width area perimeter} {
    set w [expr {$width * 1e-6 - 2 * [dict get $fet dwc]}]
    set side [expr {$perimeter * 1e-6}]
    if {[dict get $fet permod] == 1} {
        set side [expr {max($side - $w, 0.0)}]
    }
    return [expr {$area * 1e-12 * [dict get $fet cjs] + $side * [dict get $fet cjsws] + $w * [dict get $fet cjswgs]}]
}

# ---- Magic layouts

proc array_rc::integers {values} {
    foreach value $values {
        if {![string is entier -strict $value]} {
            return 0
        }
    }
    return 1
}

# One .mag file: magscale, paint by layer, labels, uses and the fixed bounding box, in internal units
proc array_rc::read_mag {path} {
    set mag [dict create paint {} labels {} uses {} bbox {} scale {}]
    set layer ""
    set number 0
    set use ""
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$number == 1 && $line ne "magic"} {
            error "$path is not a Magic layout"
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        set fields [regsub -all {\s+} $line " "]
        switch -- [lindex $fields 0] {
            magscale {dict set mag scale [lrange $fields 1 2]}
            rect {
                if {[llength $fields] != 5 || ![integers [lrange $fields 1 4]]
                        || [lindex $fields 1] >= [lindex $fields 3] || [lindex $fields 2] >= [lindex $fields 4]} {
                    error "$path:$number: garbled rect '$line'"
                }
                dict lappend mag paint [list $layer {*}[lrange $fields 1 4]]
            }
            rlabel {
                lassign $fields - type x0 y0 x1 y1 - text
                if {![integers [list $x0 $y0 $x1 $y1]] || $text eq ""} {
                    error "$path:$number: garbled label '$line'"
                }
                dict lappend mag labels [list $type $x0 $y0 $x1 $y1 $text]
            }
            use {
                set use [list [lindex $fields 1] [lindex $fields 2]]
            }
            transform {
                if {$use eq "" || [llength $fields] != 7 || ![integers [lrange $fields 1 6]]} {
                    error "$path:$number: garbled transform '$line'"
                }
                dict lappend mag uses [concat $use [lrange $fields 1 6]]
                set use ""
            }
            string {
                if {[lindex $fields 1] eq "FIXED_BBOX"} {
                    dict set mag bbox [lrange $fields 2 5]
                }
            }
        }
    }
    if {[llength [dict get $mag scale]] != 2} {
        error "$path has no magscale"
    }
    return $mag
}

proc array_rc::transform_box {matrix x0 y0 x1 y1} {
    lassign $matrix a b c d e f
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc array_rc::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# Paint of a layout and its subcells inside a window, as {layer x0 y0 x1 y1} in the top cell's units.
# Subcells are read from the top cell's folder.
proc array_rc::flatten {folder name window {matrix {1 0 0 0 1 0}}} {
    variable mags
    if {![info exists mags($folder/$name)]} {
        set mags($folder/$name) [read_mag [file join $folder $name.mag]]
    }
    set mag $mags($folder/$name)
    lassign $window wx0 wy0 wx1 wy1
    set rects {}
    foreach rect [dict get $mag paint] {
        lassign [transform_box $matrix {*}[lrange $rect 1 4]] x0 y0 x1 y1
        if {$x1 > $wx0 && $x0 < $wx1 && $y1 > $wy0 && $y0 < $wy1} {
            lappend rects [list [lindex $rect 0] $x0 $y0 $x1 $y1]
        }
    }
    foreach use [dict get $mag uses] {
        set child [lindex $use 0]
        if {![info exists mags($folder/$child)]} {
            set mags($folder/$child) [read_mag [file join $folder $child.mag]]
        }
        set inner [compose $matrix [lrange $use 2 7]]
        set box [dict get $mags($folder/$child) bbox]
        if {[llength $box] == 4} {
            lassign [transform_box $inner {*}$box] x0 y0 x1 y1
            if {$x1 <= $wx0 || $x0 >= $wx1 || $y1 <= $wy0 || $y0 >= $wy1} {
                continue
            }
        }
        lappend rects {*}[flatten $folder $child $window $inner]
    }
    return $rects
}

# Placed boxes of the top cell's own uses: {cell id x0 y0 x1 y1}
proc array_rc::placed {folder name} {
    variable mags
    set boxes {}
    foreach use [dict get [read_mag [file join $folder $name.mag]] uses] {
        set child [lindex $use 0]
        if {![info exists mags($folder/$child)]} {
            set mags($folder/$child) [read_mag [file join $folder $child.mag]]
        }
        set box [dict get $mags($folder/$child) bbox]
        if {[llength $box] != 4} {
            error "$child has no FIXED_BBOX"
        }
        lappend boxes [list $child [lindex $use 1] {*}[transform_box [lrange $use 2 7] {*}$box]]
    }
    return $boxes
}

# Raster bits of one Magic layer; 0 for layers that carry no wiring
proc array_rc::layer_bits {layer} {
    variable gate
    switch -regexp -- $layer {
        {^poly$} {return [bit poly]}
        {^polycont$} {return [contact_bits poly li]}
        {^(mv)?[np]mos} {return [expr {[bit poly] | $gate}]}
        {^(mv)?(ndiff|pdiff|psubdiff|nsubdiff)$} {return [bit diff]}
        {^(mv)?(ndiffc|pdiffc|psubdiffcont|nsubdiffcont)$} {return [contact_bits diff li]}
        {^locali$} {return [bit li]}
        {^viali$} {return [contact_bits li m1]}
        {^metal1$} {return [bit m1]}
        {^via1$} {return [contact_bits m1 m2]}
        {^metal2$} {return [bit m2]}
        {^via2$} {return [contact_bits m2 m3]}
        {^metal3$} {return [bit m3]}
        {^(checkpaint|nwell|pwell|dnwell|comment)$} {return 0}
    }
    error "layer $layer is not handled"
}

# Compressed raster of the rects inside a window: grid(xs), grid(ys), grid(cells) (bits, row by row),
# grid(own) (bits of the net being measured)
proc array_rc::raster {gridName rects window} {
    upvar 1 $gridName grid
    lassign $window wx0 wy0 wx1 wy1
    set xs [list $wx0 $wx1]
    set ys [list $wy0 $wy1]
    set kept {}
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        set bits [layer_bits $layer]
        set x0 [expr {max($x0, $wx0)}]
        set y0 [expr {max($y0, $wy0)}]
        set x1 [expr {min($x1, $wx1)}]
        set y1 [expr {min($y1, $wy1)}]
        if {$bits == 0 || $x0 >= $x1 || $y0 >= $y1} {
            continue
        }
        lappend xs $x0 $x1
        lappend ys $y0 $y1
        lappend kept [list $bits $x0 $y0 $x1 $y1]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs {
        set column($x) $i
        incr i
    }
    set j 0
    foreach y $ys {
        set row($y) $j
        incr j
    }
    set cells [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $kept {
        lassign $rect bits x0 y0 x1 y1
        for {set j $row($y0)} {$j < $row($y1)} {incr j} {
            set base [expr {$j * $nx}]
            for {set i $column($x0)} {$i < $column($x1)} {incr i} {
                set k [expr {$base + $i}]
                lset cells $k [expr {[lindex $cells $k] | $bits}]
            }
        }
    }
    array unset grid
    set grid(xs) $xs
    set grid(ys) $ys
    set grid(nx) $nx
    set grid(ny) $ny
    set grid(cells) $cells
    set grid(own) [lrepeat [expr {$nx * $ny}] 0]
}

proc array_rc::bit {plane} {
    variable bits
    return [dict get $bits $plane]
}

# Bits of a contact cell: both planes and the contact between them
proc array_rc::contact_bits {lower upper} {
    variable contacts
    foreach contact $contacts {
        if {[lrange $contact 0 1] eq [list $lower $upper]} {
            return [expr {[bit $lower] | [bit $upper] | [lindex $contact 2]}]
        }
    }
    error "no contact between $lower and $upper"
}

# Marks the net that holds the given plane inside a box, through same-plane neighbours and contacts.
# Returns the number of cells marked.
proc array_rc::flood {gridName plane box} {
    upvar 1 $gridName grid
    variable contacts
    set nx $grid(nx)
    set ny $grid(ny)
    set cells $grid(cells)
    set own $grid(own)
    set start [bit $plane]
    lassign $box bx0 by0 bx1 by1

    set stack {}
    for {set j 0} {$j < $ny} {incr j} {
        if {[lindex $grid(ys) $j] < $by0 || [lindex $grid(ys) $j+1] > $by1} {
            continue
        }
        for {set i 0} {$i < $nx} {incr i} {
            if {[lindex $grid(xs) $i] < $bx0 || [lindex $grid(xs) $i+1] > $bx1} {
                continue
            }
            set k [expr {$j * $nx + $i}]
            if {[lindex $cells $k] & $start} {
                lset own $k [expr {[lindex $own $k] | $start}]
                lappend stack $k $start
            }
        }
    }
    set links {}
    foreach contact $contacts {
        lassign $contact lower upper mask
        lappend links $mask [bit $lower] [bit $upper]
    }

    set marked [expr {[llength $stack] / 2}]
    while {[llength $stack]} {
        set p [lindex $stack end]
        set k [lindex $stack end-1]
        set stack [lreplace $stack end-1 end]
        set here [lindex $cells $k]
        set i [expr {$k % $nx}]
        set next {}
        if {$i > 0} {lappend next [expr {$k - 1}]}
        if {$i < $nx - 1} {lappend next [expr {$k + 1}]}
        if {$k >= $nx} {lappend next [expr {$k - $nx}]}
        if {$k < ($ny - 1) * $nx} {lappend next [expr {$k + $nx}]}
        foreach n $next {
            if {([lindex $cells $n] & $p) && !([lindex $own $n] & $p)} {
                lset own $n [expr {[lindex $own $n] | $p}]
                lappend stack $n $p
                incr marked
            }
        }
        foreach {mask a b} $links {
            if {!($here & $mask)} {
                continue
            }
            set other [expr {$p == $a ? $b : ($p == $b ? $a : 0)}]
            if {$other && !([lindex $own $k] & $other)} {
                lset own $k [expr {[lindex $own $k] | $other}]
                lappend stack $k $other
                incr marked
            }
        }
    }
    set grid(own) $own
    return $marked
}

# Capacitance terms (aF) of the measured net on one plane, by the tech file's rules taken in full and
# without shielding between terms: area over the first layer below (or the substrate), edges onto
# the first layer below outside (or the substrate), sidewall to the nearest same-plane shape of another
# net within the halo, and other nets' layers above. Gates are left to the device models.
proc array_rc::plane_terms {gridName tech plane unit} {
    upvar 1 $gridName grid
    variable order
    variable gate
    set nx $grid(nx)
    set ny $grid(ny)
    set xs $grid(xs)
    set ys $grid(ys)
    set cells $grid(cells)
    set own $grid(own)
    set me [bit $plane]
    set position [lsearch -exact $order $plane]
    set below [lreverse [lrange $order 0 $position-1]]
    set above [lrange $order $position+1 end]
    if {$plane eq "poly"} {
        set below {}
    }
    set halo [expr {[dict get $tech halo] / $unit}]
    lassign [dict get $tech sidewall $plane] side_value side_offset
    set terms [dict create area 0.0 edge 0.0 sidewall 0.0 above 0.0]

    for {set k 0} {$k < $nx * $ny} {incr k} {
        if {!([lindex $own $k] & $me)} {
            continue
        }
        set here [lindex $cells $k]
        set mine [lindex $own $k]
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        set width [expr {([lindex $xs $i+1] - [lindex $xs $i]) * $unit}]
        set height [expr {([lindex $ys $j+1] - [lindex $ys $j]) * $unit}]
        set is_gate [expr {$plane eq "poly" && ($here & $gate)}]

        # Area below and above
        if {!$is_gate} {
            set found ""
            foreach layer $below {
                if {$here & [bit $layer]} {
                    set found $layer
                    break
                }
            }
            if {$found eq ""} {
                dict set terms area [expr {[dict get $terms area] + [rule $tech areacap $plane] * $width * $height}]
            } elseif {!($mine & [bit $found])} {
                dict set terms area [expr {[dict get $terms area] + [rule $tech overlap $plane,$found] * $width * $height}]
            }
        }
        foreach layer $above {
            if {$here & [bit $layer]} {
                if {!($mine & [bit $layer])} {
                    dict set terms above [expr {[dict get $terms above] + [rule $tech overlap $layer,$plane] * $width * $height}]
                }
                break
            }
        }

        # Edges, each with its neighbour cell and the run of cells beyond it
        foreach {di dj length} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            set inside [expr {$ni >= 0 && $ni < $nx && $nj >= 0 && $nj < $ny}]
            set outside [expr {$inside ? [lindex $cells [expr {$nj * $nx + $ni}]] : 0}]
            set outside_own [expr {$inside ? [lindex $own [expr {$nj * $nx + $ni}]] : 0}]

            # Other nets' layers above whose edge lies over this cell
            foreach layer $above {
                set b [bit $layer]
                if {($here & $b) || !($outside & $b) || ($outside_own & $b)} {
                    continue
                }
                set first ""
                foreach lower [lreverse [lrange $order 0 [lsearch -exact $order $layer]-1]] {
                    if {$here & [bit $lower]} {
                        set first $lower
                        break
                    }
                }
                if {$first eq $plane} {
                    dict set terms above [expr {[dict get $terms above] + [rule $tech sideoverlap $layer,$plane] * $length}]
                }
            }

            if {$is_gate || ($outside & $me)} {
                continue
            }

            # Fringe from this edge down, and up to other nets
            set found ""
            foreach layer $below {
                if {$outside & [bit $layer]} {
                    set found $layer
                    break
                }
            }
            if {$found eq ""} {
                dict set terms edge [expr {[dict get $terms edge] + [rule $tech perimeter $plane] * $length}]
            } elseif {!($outside_own & [bit $found])} {
                dict set terms edge [expr {[dict get $terms edge] + [rule $tech sideoverlap $plane,$found] * $length}]
            }
            foreach layer $above {
                if {$outside & [bit $layer]} {
                    if {!($outside_own & [bit $layer])} {
                        dict set terms above [expr {[dict get $terms above] + [rule $tech sideoverlap $plane,$layer] * $length}]
                    }
                    break
                }
            }

            # Sidewall to the nearest shape of the same plane; gates do not stop the search
            set distance 0
            set ci $ni
            set cj $nj
            while {$ci >= 0 && $ci < $nx && $cj >= 0 && $cj < $ny && $distance < $halo} {
                set c [expr {$cj * $nx + $ci}]
                set there [lindex $cells $c]
                if {($there & $me) && !($plane eq "poly" && ($there & $gate))} {
                    if {!([lindex $own $c] & $me)} {
                        set separation [expr {$distance * $unit}]
                        dict set terms sidewall [expr {[dict get $terms sidewall] + $side_value * $length / ($separation + $side_offset)}]
                    }
                    break
                }
                incr distance [expr {$di ? [lindex $xs $ci+1] - [lindex $xs $ci] : [lindex $ys $cj+1] - [lindex $ys $cj]}]
                incr ci $di
                incr cj $dj
            }
        }
    }
    return $terms
}

# Boxes of the connected groups of own cells holding every given bit
proc array_rc::own_groups {gridName mask} {
    upvar 1 $gridName grid
    variable bits
    set nx $grid(nx)
    set ny $grid(ny)

    # Own marks hold planes only, so the contact and gate bits are matched in the cells
    set planes 0
    foreach value [dict values $bits] {
        set planes [expr {$planes | ($mask & $value)}]
    }
    set seen [dict create]
    set groups {}
    for {set k 0} {$k < $nx * $ny} {incr k} {
        if {([lindex $grid(own) $k] & $planes) != $planes || ([lindex $grid(cells) $k] & $mask) != $mask || [dict exists $seen $k]} {
            continue
        }
        set box [list inf inf -inf -inf]
        set stack [list $k]
        dict set seen $k 1
        while {[llength $stack]} {
            set c [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set i [expr {$c % $nx}]
            set j [expr {$c / $nx}]
            set box [list [expr {min([lindex $box 0], [lindex $grid(xs) $i])}] [expr {min([lindex $box 1], [lindex $grid(ys) $j])}] \
                [expr {max([lindex $box 2], [lindex $grid(xs) $i+1])}] [expr {max([lindex $box 3], [lindex $grid(ys) $j+1])}]]
            set next {}
            if {$i > 0} {lappend next [expr {$c - 1}]}
            if {$i < $nx - 1} {lappend next [expr {$c + 1}]}
            if {$j > 0} {lappend next [expr {$c - $nx}]}
            if {$j < $ny - 1} {lappend next [expr {$c + $nx}]}
            foreach n $next {
                if {([lindex $grid(own) $n] & $planes) == $planes && ([lindex $grid(cells) $n] & $mask) == $mask && ![dict exists $seen $n]} {
                    dict set seen $n 1
                    lappend stack $n
                }
            }
        }
        lappend groups $box
    }
    return $groups
}

# Squares of the measured poly between two x positions, column by column; gate columns are counted as
# wire, or left out with -gates 0
proc array_rc::poly_squares {gridName from to {gates 1}} {
    upvar 1 $gridName grid
    variable gate
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    set poly [bit poly]
    set squares 0.0
    for {set i 0} {$i < $grid(nx)} {incr i} {
        set x0 [expr {max([lindex $grid(xs) $i], $low)}]
        set x1 [expr {min([lindex $grid(xs) $i+1], $high)}]
        if {$x1 <= $x0} {
            continue
        }
        set height 0
        set gated 0
        for {set j 0} {$j < $grid(ny)} {incr j} {
            set k [expr {$j * $grid(nx) + $i}]
            if {[lindex $grid(own) $k] & $poly} {
                incr height [expr {[lindex $grid(ys) $j+1] - [lindex $grid(ys) $j]}]
                if {[lindex $grid(cells) $k] & $gate} {
                    set gated 1
                }
            }
        }
        if {$height == 0} {
            error "the word-line poly is broken at x = [lindex $grid(xs) $i]"
        }
        if {$gates || !$gated} {
            set squares [expr {$squares + double($x1 - $x0) / $height}]
        }
    }
    return $squares
}

proc array_rc::label {mag text {layer ""}} {
    set found {}
    foreach label [dict get $mag labels] {
        if {[lindex $label 5] eq $text && ($layer eq "" || [lindex $label 0] eq $layer)} {
            lappend found [lrange $label 1 4]
        }
    }
    if {[llength $found] != 1} {
        error "the layout has [llength $found] labels $text[expr {$layer eq "" ? "" : " on $layer"}]"
    }
    return [lindex $found 0]
}

# ---- hand figures

# Word line: the poly path from the pin's via stack to each gate of the far column, the contacts of
# the stack, and the capacitance terms of every plane of the net
proc array_rc::hand_word_line {folder cell tech row far_bitline} {
    variable gate
    set top [read_mag [file join $folder $cell.mag]]
    set unit [expr {[dict get $tech lambda] * [lindex [dict get $top scale] 0] / [lindex [dict get $top scale] 1]}]
    lassign [label $top $row metal3] px0 py0 px1 py1
    lassign [label $top $far_bitline metal2] fx0 - fx1 -
    if {[llength [dict get $top bbox]] != 4} {
        error "$cell has no FIXED_BBOX"
    }
    lassign [dict get $top bbox] bx0 by0 bx1 by1

    # The row of cells that holds the pin, and one row either side for the sidewall neighbours
    set middle [expr {($py0 + $py1) / 2}]
    set row_box ""
    foreach box [placed $folder $cell] {
        lassign $box - - x0 y0 x1 y1
        if {$y0 <= $middle && $middle < $y1 && ($row_box eq "" || $x0 < [lindex $row_box 0])} {
            set row_box [list $x0 $y0 $x1 $y1]
        }
    }
    if {$row_box eq ""} {
        error "no cell under the pin of $row"
    }
    set pitch [expr {[lindex $row_box 3] - [lindex $row_box 1]}]
    set window [list $bx0 [expr {max($by0, [lindex $row_box 1] - $pitch)}] $bx1 [expr {min($by1, [lindex $row_box 3] + $pitch)}]]
    set band [list $bx0 [lindex $row_box 1] $bx1 [lindex $row_box 3]]

    # Only the poly and metal3 of the rows either side are needed
    set rects {}
    foreach rect [flatten $folder $cell $window] {
        lassign $rect layer x0 y0 x1 y1
        if {($y1 > [lindex $band 1] && $y0 < [lindex $band 3]) || [layer_bits $layer] & ([bit poly] | [bit m3])} {
            lappend rects $rect
        }
    }
    raster grid $rects $window
    if {[flood grid m3 [list $px0 $py0 $px1 $py1]] == 0} {
        error "no metal3 under the pin label $row"
    }

    # Pin stack: one group of each contact at the via2, in series
    set stack [own_groups grid [contact_bits m2 m3]]
    if {[llength $stack] != 1} {
        error "$row has [llength $stack] via2 groups, expected one"
    }
    lassign [lindex $stack 0] sx0 sy0 sx1 sy1
    set sx [expr {($sx0 + $sx1) / 2.0}]
    set sy [expr {($sy0 + $sy1) / 2.0}]
    set contact_ohms 0.0
    foreach {lower upper} {poly li li m1 m1 m2 m2 m3} {
        set key ${lower}_$upper
        set hits 0
        foreach box [own_groups grid [contact_bits $lower $upper]] {
            lassign $box x0 y0 x1 y1
            if {$x0 <= $sx && $sx <= $x1 && $y0 <= $sy && $sy <= $y1} {
                incr hits
            }
        }
        if {$hits != 1} {
            error "the pin stack of $row has $hits $key contacts at its centre, expected one"
        }
        set contact_ohms [expr {$contact_ohms + [dict get $tech contact $key]}]
    }

    # Gates of the far column: own gate groups inside the cell that holds the far bitline
    set far_cell ""
    foreach box [placed $folder $cell] {
        lassign $box - - x0 y0 x1 y1
        if {$x0 <= $fx0 && $fx1 <= $x1 && $y0 <= $middle && $middle < $y1} {
            set far_cell [list $x0 $x1]
        }
    }
    if {$far_cell eq ""} {
        error "no cell of $row holds $far_bitline"
    }
    set gates [dict create]
    set count 0
    foreach box [own_groups grid [expr {[bit poly] | $gate}]] {
        lassign $box x0 - x1 -
        incr count
        set x [expr {($x0 + $x1) / 2.0}]
        if {$x0 >= [lindex $far_cell 0] && $x1 <= [lindex $far_cell 1]} {
            dict set gates [format %.3f [expr {$x * $unit}]] $x
        }
    }
    if {![dict size $gates]} {
        error "no gate of $row in the column of $far_bitline"
    }
    set sheet [dict get $tech sheet poly]
    set path [dict create]
    set wire_only [dict create]
    dict for {name x} $gates {
        dict set path $name [expr {$contact_ohms + $sheet * [poly_squares grid $sx $x 1]}]
        dict set wire_only $name [expr {$contact_ohms + $sheet * [poly_squares grid $sx $x 0]}]
    }

    # Capacitance terms by plane
    set capacitance [dict create]
    foreach plane {poly li m1 m2 m3} {
        dict set capacitance $plane [plane_terms grid $tech $plane $unit]
    }
    return [dict create path $path wire_only $wire_only contacts $contact_ohms gates $count capacitance $capacitance \
        unit $unit drive [expr {$sx * $unit}]]
}

# Bitline: capacitance terms of the metal2 line and its via pads, from the pin label up
proc array_rc::hand_bitline {folder cell tech bitline} {
    set top [read_mag [file join $folder $cell.mag]]
    set unit [expr {[dict get $tech lambda] * [lindex [dict get $top scale] 0] / [lindex [dict get $top scale] 1]}]
    lassign [label $top $bitline metal2] px0 py0 px1 py1
    lassign [dict get $top bbox] bx0 by0 bx1 by1
    set halo [expr {int(ceil([dict get $tech halo] / $unit))}]
    set near [expr {int(ceil(1.0 / $unit))}]
    set window [list [expr {max($bx0, $px0 - $halo)}] $by0 [expr {min($bx1, $px1 + $halo)}] $by1]

    # Metal2 across the halo for the sidewall neighbours, every other layer only near the line
    set rects {}
    foreach rect [flatten $folder $cell $window] {
        lassign $rect layer x0 y0 x1 y1
        if {($x1 > $px0 - $near && $x0 < $px1 + $near) || [layer_bits $layer] & [bit m2]} {
            lappend rects $rect
        }
    }
    raster grid $rects $window
    if {[flood grid m2 [list $px0 $py0 $px1 $py1]] == 0} {
        error "no metal2 under the pin label $bitline"
    }
    set capacitance [dict create]
    foreach plane {li m1 m2} {
        dict set capacitance $plane [plane_terms grid $tech $plane $unit]
    }
    return [dict create capacitance $capacitance unit $unit]
}

# ---- charge run

# Writes the row (the net's resistors, its capacitors with the far ends grounded, and the devices
# whose gate is on the net with every other terminal grounded), or with -whole the whole array with
# every other port grounded, and runs the deck once
proc array_rc::charge_run {netlist net pieces combined out {whole ""}} {
    variable root
    variable supply
    variable rise
    variable step
    variable stop
    variable middle
    variable settled

    set own [dict create]
    foreach piece $pieces {
        dict set own $piece 1
    }
    set lines [list "* $net of the extracted array: its wiring and the gates on it"]
    set index 0
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor a b ohms
        if {[dict exists $own $a] && [dict exists $own $b]} {
            lappend lines "rrow[incr index] $a $b $ohms"
        }
    }
    set wiring 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        set inside [expr {[dict exists $own $a] + [dict exists $own $b]}]
        if {$inside == 1} {
            set node [expr {[dict exists $own $a] ? $a : $b}]
            lappend lines "crow[incr index] $node 0 $farads"
            set wiring [expr {$wiring + $farads}]
        }
    }
    set gates [devices_on $netlist $pieces g]
    foreach device $gates {
        lassign $device name pins model parameters
        set g [lindex $pins 1]
        set fields {}
        dict for {key value} $parameters {
            lappend fields $key=$value
        }
        lappend lines "x$name 0 $g 0 0 $model [join $fields]"
    }
    if {![llength $gates]} {
        error "no device has its gate on $net"
    }

    if {$whole ne ""} {
        set lines [list "* $net of the whole extracted array, every other port grounded" ".include $whole"]
        set ports [lmap port [dict get $netlist ports] {expr {$port eq $net ? $net : 0}}]
        lappend lines "xarray [join $ports] [dict get $netlist name]"
    }

    file mkdir $out
    set handle [open [file join $out row.spice] w]
    puts $handle [join $lines \n]
    close $handle
    set deck [slurp [file join $root arrays array_rc.sp]]
    set deck [string map [list @MODELS@ [file join $combined sky130.lib.spice] @PORT@ $net @RISE@ $rise \
        @SUPPLY@ $supply @STEP@ $step @STOP@ $stop @MID@ $middle] $deck]
    set handle [open [file join $out deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set handle [open [file join $out .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle

    set started [clock milliseconds]
    set here [pwd]
    cd $out
    set code [catch {exec ngspice -b deck.sp >& run.log}]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set log [slurp [file join $out run.log]]
    if {$code || [regexp -line {^.*(Error|error:|aborted|could not|singular).*$} $log problem]} {
        error "ngspice failed: [expr {[info exists problem] ? $problem : "exit code"}] (see $out/run.log)"
    }
    foreach key {charge_mid charge_end} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "ngspice gave no $key (see $out/run.log)"
        }
        set charge($key) [expr {abs($value)}]
    }
    if {$charge(charge_end) <= 0 || abs($charge(charge_end) - $charge(charge_mid)) > $settled * $charge(charge_end)} {
        error "the word-line charge has not settled: $charge(charge_mid) C at $middle s, $charge(charge_end) C at $stop s"
    }
    return [dict create charge $charge(charge_end) wiring $wiring gates $gates seconds $seconds]
}

# ---- main

proc array_rc::main {argv} {
    variable root
    variable supply
    set array array_16x16
    set build [file join $root build]
    set out ""
    set whole 0
    if {[llength $argv] % 2} {
        error "options come in pairs"
    }
    foreach {option value} $argv {
        switch -- $option {
            -array {set array $value}
            -build {set build [file normalize $value]}
            -out {set out [file normalize $value]}
            -whole {
                if {![string is boolean -strict $value]} {
                    error "-whole takes 0 or 1"
                }
                set whole [string is true $value]
            }
            default {error "unknown option $option (use -array, -build, -out, -whole)"}
        }
    }
    if {$out eq ""} {
        set out [file join $build array_rc $array]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set tech_file [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set netlist_file [file join $build extracted $array.spice]
    set folder [file join $build mag]
    foreach file [list $netlist_file [file join $folder $array.mag] $tech_file [file join $combined sky130.lib.spice]] {
        if {![file isfile $file]} {
            error "missing input $file"
        }
    }

    set netlist [read_netlist $netlist_file]
    set tech [read_tech $tech_file]
    set bitlines [lsort -integer [lmap port [dict get $netlist ports] {
        expr {[regexp {^BL([0-9]+)$} $port -> n] ? $n : [continue]}
    }]]
    if {![llength $bitlines]} {
        error "$netlist_file has no BL ports"
    }
    set far [lindex $bitlines end]
    set row WL0
    set column BL0
    set results {}
    puts "array_rc: $array, $netlist_file, [file join $folder $array.mag]"

    # Word-line resistance to the far column
    set word [pieces $netlist $row]
    if {![llength $word]} {
        error "$netlist_file has no $row pieces"
    }
    set far_devices [devices_on $netlist [concat [pieces $netlist BL$far] [pieces $netlist BLB$far]] {d s}]
    set far_gates {}
    foreach device $far_devices {
        set g [lindex $device 1 1]
        if {$g in $word} {
            lappend far_gates $g
        }
    }
    if {![llength $far_gates]} {
        error "no device on BL$far or BLB$far has its gate on $row"
    }
    set extracted [resistance [dict get $netlist resistors] $row [lsort -unique $far_gates] $word]
    lassign [greatest $extracted] far_node far_ohms
    set hand [hand_word_line $folder $array $tech $row BL$far]
    lassign [greatest [dict get $hand path]] far_x hand_ohms
    puts "\n== $row resistance to the far gates (column $far; far gate node $far_node, hand gate at x = $far_x um)"
    puts [format "wl_drive_stack_hand = %.1f ohm" [dict get $hand contacts]]
    puts [format "wl_resistance_gate_poly_left_out_hand = %.0f ohm (not judged)" [dict get $hand wire_only $far_x]]
    lappend results [judge wl_resistance $hand_ohms $far_ohms ohm extracted]

    # Word-line wiring capacitance
    set terms [dict get $hand capacitance]
    set hand_wl 0.0
    puts "\n== $row wiring capacitance ([dict get $hand gates] gates on the row)"
    foreach plane {poly li m1 m2 m3} {
        dict for {key value} [dict get $terms $plane] {
            if {$value > 0} {
                puts [format "wl_capacitance_hand_%s_%s = %.3f fF" $plane $key [expr {$value / 1000.0}]]
            }
            set hand_wl [expr {$hand_wl + $value * 1e-18}]
        }
    }
    lassign [net_capacitance $netlist $word] extracted_wl grounded_wl
    puts [format "wl_capacitance_extracted_to_ground = %.3f fF" [expr {$grounded_wl * 1e15}]]
    lappend results [judge wl_capacitance $hand_wl $extracted_wl fF extracted 1e15]

    # Bitline wiring capacitance, and its junctions apart
    set bit_pieces [pieces $netlist $column]
    if {![llength $bit_pieces]} {
        error "$netlist_file has no $column pieces"
    }
    set bit_hand [hand_bitline $folder $array $tech $column]
    set hand_bl 0.0
    puts "\n== $column wiring capacitance"
    foreach plane {li m1 m2} {
        dict for {key value} [dict get $bit_hand capacitance $plane] {
            if {$value > 0} {
                puts [format "bl_capacitance_hand_%s_%s = %.3f fF" $plane $key [expr {$value / 1000.0}]]
            }
            set hand_bl [expr {$hand_bl + $value * 1e-18}]
        }
    }
    lassign [net_capacitance $netlist $bit_pieces] extracted_bl grounded_bl
    puts [format "bl_capacitance_extracted_to_ground = %.3f fF" [expr {$grounded_bl * 1e15}]]
    lappend results [judge bl_capacitance $hand_bl $extracted_bl fF extracted 1e15]
    set junction 0.0
    set drains [devices_on $netlist $bit_pieces {d s}]
    foreach device $drains {
        lassign $device name pins model parameters
        foreach key {w l ad pd as ps} {
            if {![dict exists $parameters $key]} {
                error "device $name has no $key"
            }
        }
        set fet [fet_model $combined $model [dict get $parameters w] [dict get $parameters l]]
        set side [expr {[lindex $pins 0] in $bit_pieces ? "d" : "s"}]
        set junction [expr {$junction + [junction_capacitance $fet [dict get $parameters w] [dict get $parameters a$side] [dict get $parameters p$side]]}]
    }
    puts [format "bl_junction_capacitance_hand = %.3f fF (%d drains at zero bias, not in the comparison)" [expr {$junction * 1e15}] [llength $drains]]
    puts [format "bl_effective_capacitance = %.3f fF (extracted wiring plus junctions)" [expr {($extracted_bl + $junction) * 1e15}]]

    # Access-gate capacitance: hand from the model, measured from the charge of one run
    set run [charge_run $netlist $row $word $combined $out [expr {$whole ? $netlist_file : ""}]]
    set hand_gate 0.0
    set intrinsic 0.0
    foreach device [dict get $run gates] {
        set parameters [lindex $device 3]
        set fet [fet_model $combined [lindex $device 2] [dict get $parameters w] [dict get $parameters l]]
        lassign [gate_capacitance $fet [dict get $parameters w] [dict get $parameters l]] channel overlap cox
        set hand_gate [expr {$hand_gate + $channel + $overlap}]
        set intrinsic [expr {$intrinsic + $channel}]
    }
    set count [llength [dict get $run gates]]
    set measured_gate [expr {[dict get $run charge] / $supply - [dict get $run wiring]}]
    puts "\n== access-gate capacitance on $row ($count gates, one ngspice run of the extracted [expr {$whole ? "array" : "row"}], [format %.1f [dict get $run seconds]] s)"
    puts [format "gate_cox = %.3f fF/um2" [expr {$cox * 1e3}]]
    puts [format "gate_row_charge_simulated = %.2f fC at %.2f V" [expr {[dict get $run charge] * 1e15}] $supply]
    puts [format "gate_row_wiring = %.3f fF" [expr {[dict get $run wiring] * 1e15}]]
    puts [format "gate_row_capacitance_hand = %.2f fF" [expr {$hand_gate * 1e15}]]
    puts [format "gate_row_capacitance_simulated = %.2f fF" [expr {$measured_gate * 1e15}]]
    puts [format "gate_channel_hand = %.3f fF per gate" [expr {$intrinsic / $count * 1e15}]]
    lappend results [judge gate_capacitance [expr {$hand_gate / $count}] [expr {$measured_gate / $count}] "fF per gate" simulated 1e15]

    set missed [llength [lsearch -all -exact $results 0]]
    puts "\narray_rc: [expr {$missed ? "FAIL, $missed of [llength $results] figures off the bar" : "PASS, [llength $results] figures"}]"
    return [expr {$missed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {array_rc::main $argv} code]} {
        puts stderr "array_rc: $code"
        exit 1
    }
    exit $code
}
