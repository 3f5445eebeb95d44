# Behavioural array model (models/sram_array.v), its testbench and arrays/model_bits.tcl

source [file join [file dirname [info script]] harness.tcl]

set cases [file join $harness::root tests cases model]
set scratch [file join $harness::root build model test_model_[pid]]
file delete -force $scratch
file mkdir $scratch

# Builds and runs

proc compile {name top sources args} {
    global scratch
    set output [file join $scratch $name.vvp]
    lassign [run_in_root iverilog -g2012 -Wall {*}$args -s $top -o $output {*}$sources] code text
    if {$code != 0} {
        file delete $output
        error "iverilog exit $code: $text"
    }
    return $output
}

proc build_testbench {size} {
    lassign [split $size x] rows columns
    return [compile tb_$size tb_sram_array {models/sram_array.v models/tb_sram_array.v} \
        -P tb_sram_array.ROWS=$rows -P tb_sram_array.COLUMNS=$columns]
}

# Runs the testbench of one size; returns {exit output}
proc bench {size vectors_path {reads_path ""}} {
    global scratch
    set arguments [list +vectors=$vectors_path]
    if {$reads_path ne ""} {
        lappend arguments +reads=$reads_path
    }
    return [run_in_root vvp -n [file join $scratch tb_$size.vvp] {*}$arguments]
}

proc expect_bench_fails {size vectors_path pattern} {
    lassign [bench $size $vectors_path] code output
    expect {$code != 0} "a non-zero exit, got 0: $output"
    expect {![regexp {tb_sram_array: PASS} $output]} "no PASS, got '$output'"
    expect {[regexp -- $pattern $output]} "a message matching '$pattern', got '$output'"
}

proc vectors_words {path} {
    set words {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\d+) read (\d+) ([01]+) } $line -> cycle row bits]} {
            lappend words "read $cycle $row $bits"
        }
    }
    return $words
}

# Lint

foreach size {8x8 16x16} {
    case "the lint is clean at $size" [list apply {{size} {
        lassign [split $size x] rows columns
        lassign [run_in_root verilator --lint-only -Wall -GROWS=$rows -GCOLUMNS=$columns models/sram_array.v] code output
        expect {$code == 0} "exit 0, got $code: $output"
        expect {![regexp {%(Warning|Error)} $output]} "no warning, got '$output'"
    }} $size]
}

# Testbench on the committed vectors

case "the testbench builds at 8x8 and 16x16" {
    build_testbench 8x8
    build_testbench 16x16
}

foreach size {8x8 16x16} {
    case "the testbench passes on benches/pattern_$size.vec and writes every read" [list apply {{size} {
        set vectors_path [file join $harness::root benches pattern_$size.vec]
        set reads_path [file join $::scratch reads_$size.txt]
        lassign [bench $size $vectors_path $reads_path] code output
        expect {$code == 0} "exit 0, got $code: $output"
        expect {[regexp {8 cycles, 4 reads, bits read wrong: 0} $output] && [regexp {tb_sram_array: PASS} $output]} "a pass, got '$output'"
        set written [split [string trim [read_text $reads_path]] \n]
        expect {$written eq [vectors_words $vectors_path]} "the expected words, got '$written'"
    }} $size]
}

foreach {name file pattern errors} {
    "a 1 expected as 0 fails"             flip_one_to_zero.vec {error: cycle 2 row 0 column 1 expected 0 read 1 } 1
    "a 0 expected as 1 fails"             flip_zero_to_one.vec {error: cycle 7 row 0 column 1 expected 1 read 0 } 1
    "a read of a row never written reads X and fails" unwritten.vec {error: cycle 4 row 3 column 0 expected 1 read x \(BL PuX, BLB PuX\)} 8
} {
    case $name [list apply {{file pattern errors} {
        lassign [bench 8x8 [file join $::cases $file]] code output
        expect {$code != 0 && ![regexp {tb_sram_array: PASS} $output]} "a failure, got $code: $output"
        expect {[regexp -- $pattern $output]} "a message matching '$pattern', got '$output'"
        expect {[regexp -all {error: cycle} $output] == $errors} "$errors wrong bits, got '$output'"
    }} $file $pattern $errors]
}

# Vector files that must fail

case "a missing vector file fails" {
    expect_bench_fails 8x8 [file join $cases absent.vec] {vector file .*absent\.vec cannot be read}
}

case "a run without +vectors fails" {
    lassign [run_in_root vvp -n [file join $scratch tb_8x8.vvp]] code output
    expect {$code != 0 && [regexp {no vector file given} $output]} "a failure naming +vectors, got $code: $output"
}

case "vectors of the 16x16 fail on the 8x8 testbench" {
    expect_bench_fails 8x8 [file join $harness::root benches pattern_16x16.vec] {gives rows '16' columns '16', but the testbench is built for 8 by 8}
}

foreach {name file pattern} {
    "an empty vector file fails"                empty.vec         {line 1 is the end of the file, and no header was found}
    "a vector file without its header fails"    no_header.vec     {line 2 is not a header}
    "a garbled header fails"                    bad_header.vec    {line 2 gives rows 'eight'}
    "an unknown operation fails"                bad_op.vec        {line 6 has the operation 'erase'}
    "a short word fails"                        short_word.vec    {line 4 has bits '1010101', which are not 8 of 0 and 1}
    "a long word fails"                         long_word.vec     {line 4 has bits '101010101', which are not 8 of 0 and 1}
    "a word with a bit other than 0 and 1 fails" not_bits.vec     {line 8 has bits '0101x101'}
    "a cycle line with an extra field fails"    extra_field.vec   {line 5 does not hold the five fields}
    "a missing cycle fails"                     missing_cycle.vec {after 7 cycles where the header gives 8}
    "cycles out of order fail"                  out_of_order.vec  {line 6 is cycle '4' where 3 was expected}
    "a row past the array fails"                row_out.vec       {line 4 has row '8', which is not a row from 0 to 7}
    "a write with a sense time fails"           write_sense.vec   {line 3 gives the write a sense time '0.8e-9'}
    "a read without a sense time fails"         read_no_sense.vec {line 5 has sense time '-'}
    "a sense time outside its cycle fails"      sense_late.vec    {line 9 has sense time 1.48e-8, which .* does not fit in its cycle}
    "vectors without a read fail"               no_read.vec       {no cycle reads}
} {
    case $name [list expect_bench_fails 8x8 [file join $cases $file] $pattern]
}

# Directed cases: X and drive strengths

set directed {}
case "the directed testbench runs to its end" {
    set program [compile directed tb_directed [list models/sram_array.v [file join $cases tb_directed.v]]]
    lassign [run_in_root vvp -n $program] code output
    expect {$code == 0 && [regexp -line {^done$} $output]} "exit 0 after every sample, got $code: $output"
    foreach {line kind name bl blb} [regexp -all -line -inline {^(sample|strength) (\S+) (\S+) (\S+)$} $output] {
        dict set directed $name [list $bl $blb]
    }
}

foreach {name sample bl blb} {
    "idle bitlines stay at the precharge"                       idle                  11111111 11111111
    "a row never written reads X on every column"               never_written         xxxxxxxx xxxxxxxx
    "a written row pulls its 0 sides low against the precharge" row_1                 01100101 10011010
    "two word lines high on equal words give X"                 rows_1_2_same         xxxxxxxx xxxxxxxx
    "two word lines high on unequal words give X"               rows_1_3_apart        xxxxxxxx xxxxxxxx
    "two word lines high with one row never written give X"     rows_1_5_unwritten    xxxxxxxx xxxxxxxx
    "a strong write overrides the stored word"                  row_1_overwritten     10011010 01100101
    "only the columns never written read X"                     row_4_half            0101xxxx 1010xxxx
    "an unknown word line gives X"                              row_1_unknown         xxxxxxxx xxxxxxxx
    "an unknown word line under precharge keeps the row"        row_1_after_unknown   10011010 01100101
    "a write under an unknown word line spoils the row"         row_2_written_unknown xxxxxxxx xxxxxxxx
    "a write driven after the word line rises wins over the cell" row_1_written_against_pull 01100110 10011001
    "a stored 0 pulls BL at pull strength against a weak BLB"   column_0              Pu0      We1
    "a stored 1 pulls BLB at pull strength against a weak BL"   column_1              We1      Pu0
    "a write with two word lines high reaches the first row"    row_6_written_with_7  11000011 00111100
    "a write with two word lines high reaches the second row"   row_7_written_with_6  11000011 00111100
    "unselected rows leave the bitlines alone without supply"   idle_unpowered        11111111 11111111
    "a row reads X without supply"                              row_3_unpowered       xxxxxxxx xxxxxxxx
    "a row loses its word when the supply drops"                row_3_repowered       xxxxxxxx xxxxxxxx
} {
    case $name [list apply {{sample bl blb} {
        expect {[dict exists $::directed $sample]} "a sample $sample"
        expect {[dict get $::directed $sample] eq [list $bl $blb]} "BL $bl BLB $blb, got [dict get $::directed $sample]"
    }} $sample $bl $blb]
}

# Transistor-level bits against the model's reads

set vectors_8x8 [file join $harness::root benches pattern_8x8.vec]
set reads_8x8 [file join $scratch reads_8x8.txt]

# A run folder whose bitlines split 1.2 V the expected way at every read, with some samples replaced.
# changes maps "CYCLE COLUMN" to "V_BL V_BLB"; drop names samples to leave out.
proc run_folder {name changes {drop {}}} {
    global scratch vectors_8x8
    set lines [list "pattern 8 8"]
    foreach line [split [read_text $vectors_8x8] \n] {
        if {![regexp {^(\d+) read \d+ ([01]+) } $line -> cycle bits]} {
            continue
        }
        for {set column 0} {$column < 8} {incr column} {
            set levels [expr {[string index $bits $column] ? "1.400000e+00 2.000000e-01" : "2.000000e-01 1.400000e+00"}]
            if {[dict exists $changes "$cycle $column"]} {
                set levels [dict get $changes "$cycle $column"]
            }
            if {"$cycle $column" ni $drop} {
                lappend lines "bitlines $cycle $column $levels"
            }
        }
    }
    set folder [file join $scratch runs $name]
    file mkdir $folder
    write_text [file join $folder bitlines.txt] "[join $lines \n]\n"
    return $folder
}

proc model_bits {args} {
    return [run_in_root tclsh arrays/model_bits.tcl {*}$args]
}

proc expect_agree {output count} {
    expect {[regexp "model_bits: $count run folders agree with the model" $output]} "$count folders agreeing, got '$output'"
}

proc expect_disagree {code output pattern} {
    expect {$code == 1} "exit 1, got $code: $output"
    expect {![regexp {run folders agree with the model} $output]} "no agreement, got '$output'"
    expect {[regexp -- $pattern $output]} "a message matching '$pattern', got '$output'"
}

case "bits that agree at two points pass" {
    lassign [model_bits $vectors_8x8 $reads_8x8 [run_folder clean_a {}] [run_folder clean_b {}]] code output
    expect {$code == 0} "exit 0, got $code: $output"
    expect {[regexp -all {: 32 bits agree} $output] == 2} "32 bits at each point, got '$output'"
    expect_agree $output 2
}

# Sense limit, at cycle 2 column 1 for a 1 read and cycle 2 column 0 for a 0 read
foreach {name place levels passes transistor} {
    "a 1 read with a 99 mV split fails"         {2 1} "1.400000e+00 1.301000e+00" 0 u
    "a 1 read with a 100 mV split passes"       {2 1} "1.400000e+00 1.300000e+00" 1 1
    "a 1 read with a 101 mV split passes"       {2 1} "1.400000e+00 1.299000e+00" 1 1
    "a 0 read with a 99 mV split fails"         {2 0} "1.301000e+00 1.400000e+00" 0 u
    "a 0 read with a 100 mV split passes"       {2 0} "1.300000e+00 1.400000e+00" 1 0
    "a 0 read with a 101 mV split passes"       {2 0} "1.299000e+00 1.400000e+00" 1 0
    "a 1 read with 150 mV the wrong way fails"  {2 1} "1.250000e+00 1.400000e+00" 0 0
    "a 0 read with 150 mV the wrong way fails"  {2 0} "1.400000e+00 1.250000e+00" 0 1
} {
    case $name [list apply {{place levels passes transistor} {
        lassign $place cycle column
        set folder [run_folder limit_$cycle$column[string map {. _ " " _ + _ - _} $levels] [dict create $place $levels]]
        lassign [model_bits $::vectors_8x8 $::reads_8x8 $folder] code output
        if {$passes} {
            expect {$code == 0} "exit 0, got $code: $output"
            expect_agree $output 1
        } else {
            set model [expr {$column % 2 ? 1 : 0}]
            lassign $levels bl blb
            set bl [string map {+ \\+ . \\.} $bl]
            set blb [string map {+ \\+ . \\.} $blb]
            expect_disagree $code $output "cycle $cycle column $column: model $model, transistors $transistor \\(V\\(BL\\) $bl, V\\(BLB\\) $blb\\)"
        }
    }} $place $levels $passes $transistor]
}

case "every run folder is judged when one fails" {
    set good [run_folder good {}]
    set bad [run_folder bad {{4 3} {1.400000e+00 1.350000e+00}}]
    lassign [model_bits $vectors_8x8 $reads_8x8 $good $bad [file join $scratch runs absent] $good] code output
    expect_disagree $code $output {2 of 4 run folders disagree}
    expect {[regexp -all {good: 32 bits agree} $output] == 2} "the good folder judged twice, got '$output'"
    expect {[regexp {FAIL .*bad: cycle 4 column 3: model 0, transistors u} $output]} "the bad bit, got '$output'"
    expect {[regexp {FAIL .*absent: bitlines file .* cannot be read} $output]} "the missing folder, got '$output'"
}

# Inputs that must fail

case "a missing run folder fails" {
    lassign [model_bits $vectors_8x8 $reads_8x8 [file join $scratch runs absent]] code output
    expect_disagree $code $output {bitlines file .*absent/bitlines\.txt cannot be read}
}

case "a run folder without bitlines fails" {
    set folder [file join $scratch runs empty_folder]
    file mkdir $folder
    lassign [model_bits $vectors_8x8 $reads_8x8 $folder] code output
    expect_disagree $code $output {bitlines file .*empty_folder/bitlines\.txt cannot be read}
}

case "a bitlines file cut short fails" {
    lassign [model_bits $vectors_8x8 $reads_8x8 [run_folder cut {} {{7 7}}]] code output
    expect_disagree $code $output {no line for cycle 7 column 7}
}

case "a bitlines file with a voltage that is not a number fails" {
    lassign [model_bits $vectors_8x8 $reads_8x8 [run_folder not_number {{6 2} {1.4O0000e+00 2.000000e-01}}]] code output
    expect_disagree $code $output {'1.4O0000e\+00', which is not a finite voltage}
}

case "a call without a run folder fails" {
    lassign [model_bits $vectors_8x8 $reads_8x8] code output
    expect_disagree $code $output {usage}
}

case "a missing reads file fails" {
    lassign [model_bits $vectors_8x8 [file join $scratch absent_reads.txt] [run_folder clean_a {}]] code output
    expect_disagree $code $output {reads file .*absent_reads\.txt cannot be read}
}

case "a missing vector file fails the comparison" {
    lassign [model_bits [file join $cases absent.vec] $reads_8x8 [run_folder clean_a {}]] code output
    expect_disagree $code $output {vectors file .*absent\.vec cannot be read}
}

# Reads files: the committed pass's words with one line replaced or dropped
foreach {name replace with pattern} {
    "a model word with X fails against the transistor bits" {read 4 7 10101010} {read 4 7 101x1010} {cycle 4 column 3: model x, transistors 0}
    "a short model word fails"                {read 4 7 10101010} {read 4 7 1010101}    {word '1010101', which is not 8 of 0, 1 and x}
    "a model word at the wrong row fails"     {read 4 7 10101010} {read 4 0 10101010}   {reads row '0' in cycle 4, where the vectors read row 7}
    "a model word for a write cycle fails"    {read 4 7 10101010} {read 3 0 10101010}   {reads cycle '3', which is not a read cycle}
    "a model word given twice fails"          {read 4 7 10101010} {read 2 0 01010101}   {reads cycle 2 again}
    "a missing model word fails"              {read 7 0 10101010} {}                    {no word for read cycle 7}
    "a garbled reads line fails"              {read 6 7 01010101} {read 6 7}            {line 3 is not a line 'read CYCLE ROW WORD'}
} {
    case $name [list apply {{replace with pattern} {
        set lines [split [string trim [read_text $::reads_8x8]] \n]
        set index [lsearch -exact $lines $replace]
        expect {$index >= 0} "the line '$replace' in the testbench's reads"
        set reads [write_text [file join $::scratch reads_changed.txt] "[join [lreplace $lines $index $index {*}[expr {$with eq "" ? {} : [list $with]}]] \n]\n"]
        lassign [model_bits $::vectors_8x8 $reads [run_folder clean_a {}]] code output
        expect_disagree $code $output $pattern
    }} $replace $with $pattern]
}

file delete -force $scratch
harness::report
