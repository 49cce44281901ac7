# ============================================================================
# array_bench_test.tcl    vectors, stimulus and error count of the array bench
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
source [file join $root tool lib array.tcl]

set vectors  [file join $root tests cases array_pattern.vec]
set stimulus [file join $root benches array_stimulus.inc]
set run_log  [file join $here cases array run_ss_m40.txt]
set scratch  [file join $root build tests array]
file delete -force $scratch
file mkdir $scratch

namespace import harness::read_text harness::write_text

# A copy of a file with one line replaced, in a folder of its own under its
# own name, so that the stimulus header names the same vector file
proc copy_with {case path old new} {
    global scratch
    set text [read_text $path]
    if {[string first $old $text] < 0} {
        error "[file tail $path] has no '$old'"
    }
    set copy [file join $scratch $case [file tail $path]]
    write_text $copy [string map [list $old $new] $text]
    return $copy
}

# The tool's errors verb; returns {ok output}
proc count_run {vectors log {vdd 3.3}} {
    global root stimulus
    set command [list [info nameofexecutable] [file join $root tool array] errors \
        -vectors $vectors -stimulus $stimulus -log $log -vdd $vdd]
    set ok [expr {![catch {exec {*}$command 2>@1} output]}]
    return [list $ok $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc expect_count {name vectors log errors} {
    lassign [count_run $vectors $log] ok output
    if {!$ok} {
        harness::record array_bench $name 0 "refused: [lindex [split $output \n] 0]"
        return
    }
    set counted [figure $output errors]
    harness::record array_bench $name [expr {$counted == $errors}] "errors $counted, expected $errors"
}

proc expect_refused {name vectors log {vdd 3.3}} {
    lassign [count_run $vectors $log $vdd] ok output
    harness::record array_bench $name [expr {!$ok}] \
        [expr {$ok ? "counted where it must fail: [join $output {, }]" : "refused: [lindex [split $output \n] 0]"}]
}

# ----------------------------------------------------------------------------
# Committed vectors and stimulus
# ----------------------------------------------------------------------------

set cycles [olax::array::read_vectors $vectors]
set reads [llength [lsearch -all -index 0 $cycles R]]
harness::record array_bench vectors [expr {[llength $cycles] == 32 && $reads == 16}] \
    "[llength $cycles] cycles, $reads reads"

set inverse 1
foreach cycle [lrange $cycles 16 end] twin [lrange $cycles 0 15] {
    set flipped [string map {0 1 1 0} [lindex $twin 2]]
    if {[lrange $cycle 0 1] ne [lrange $twin 0 1] || [lindex $cycle 2] ne $flipped} {
        set inverse 0
    }
}
harness::record array_bench inverse $inverse "the second half is the first with every bit inverted"

set regenerated [olax::array::stimulus $cycles [file tail $vectors]]
harness::record array_bench stimulus [expr {$regenerated eq [read_text $stimulus]}] \
    "benches/array_stimulus.inc against the vectors"

# The mode table: VDD2 falls after both word lines rise and returns before
# they fall, and WL2 never rises in a read
set events [olax::array::events $cycles]
set order 1
dict with olax::array::timing {
    set rises [expr {$write_wl + $edge <= $vdd2_off}]
    set falls [expr {$vdd2_on + $edge <= $write_end}]
    set sense [expr {$read_wl + $edge <= $sae_on && $strobe + $edge <= $sae_off && $read_end < $precharge}]
}
set wl2_reads 0
set start [dict get $olax::array::timing lead]
foreach cycle $cycles {
    lassign $cycle op row
    if {$op eq "R"} {
        foreach change [dict get $events wl2_$row] {
            lassign $change time level
            if {$level && $time >= $start && $time < $start + [dict get $olax::array::timing cycle]} {
                incr wl2_reads
            }
        }
    }
    set start [expr {$start + [dict get $olax::array::timing cycle]}]
}
harness::record array_bench mode_order [expr {$rises && $falls && $sense && $wl2_reads == 0}] \
    "VDD2 inside the word line pulse $rises/$falls, read order $sense, WL2 rises in reads $wl2_reads"

# ----------------------------------------------------------------------------
# Error count
# ----------------------------------------------------------------------------

expect_count run_values $vectors $run_log 0

# one expected bit flipped, a 0 and a 1
expect_count flipped_zero [copy_with flipped_zero $vectors "R 0 01010101" "R 0 11010101"] $run_log 1
expect_count flipped_one  [copy_with flipped_one  $vectors "R 7 01010101" "R 7 01010100"] $run_log 1

# a wrong output in the run, Q and QB each
set q_line  [lindex [regexp -inline -line {^q_01_0 .*$} [read_text $run_log]] 0]
expect_count wrong_q  $vectors [copy_with wrong_q  $run_log $q_line "q_01_0 = 3.3"] 1
set qb_line [lindex [regexp -inline -line {^qb_05_3 .*$} [read_text $run_log]] 0]
expect_count wrong_qb $vectors [copy_with wrong_qb $run_log $qb_line "qb_05_3 = 3.3"] 1

# levels at 0.9 and 0.1 VDD are decided, 1 mV inside the band is not
set q_line  [lindex [regexp -inline -line {^q_02_0 .*$}  [read_text $run_log]] 0]
set qb_line [lindex [regexp -inline -line {^qb_02_0 .*$} [read_text $run_log]] 0]
set q_value [lindex $q_line end]
set q_high [expr {$q_value > 1.65}]
expect_count q_at_edge    $vectors [copy_with q_at_edge    $run_log $q_line [expr {$q_high ? "q_02_0 = 2.97" : "q_02_0 = 0.33"}]] 0
expect_count q_past_edge  $vectors [copy_with q_past_edge  $run_log $q_line [expr {$q_high ? "q_02_0 = 2.969" : "q_02_0 = 0.331"}]] 1
expect_count qb_at_edge   $vectors [copy_with qb_at_edge   $run_log $qb_line [expr {$q_high ? "qb_02_0 = 0.33" : "qb_02_0 = 2.97"}]] 0
expect_count qb_past_edge $vectors [copy_with qb_past_edge $run_log $qb_line [expr {$q_high ? "qb_02_0 = 0.331" : "qb_02_0 = 2.969"}]] 1

# missing or garbled vectors
expect_refused missing_write  [copy_with missing_write  $vectors "W 3 10101010\n" ""] $run_log
expect_refused missing_rewrite [copy_with missing_rewrite $vectors "W 3 01010101\n" ""] $run_log
expect_refused missing_read   [copy_with missing_read   $vectors "R 3 10101010\n" ""] $run_log
expect_refused garbled_op     [copy_with garbled_op     $vectors "W 3 10101010" "X 3 10101010"] $run_log
expect_refused garbled_row    [copy_with garbled_row    $vectors "W 3 10101010" "W 8 10101010"] $run_log
expect_refused short_data     [copy_with short_data     $vectors "R 3 10101010" "R 3 1010101"] $run_log
expect_refused garbled_data   [copy_with garbled_data   $vectors "R 3 10101010" "R 3 1010101x"] $run_log
expect_refused extra_field    [copy_with extra_field    $vectors "R 3 10101010" "R 3 10101010 1"] $run_log
# a row of 08 is row 8, which the reader itself must refuse; the errors
# verb would also fail on the stimulus, which this vector file changes
set octal [copy_with octal_row $vectors "W 3 10101010" "W 3 10101010\nW 08 10101010"]
set refused [catch {olax::array::read_vectors $octal} message]
harness::record array_bench octal_row [expr {$refused && [string match "*not a vector line: 'W 08 10101010'" $message]}] \
    [expr {$refused ? "refused: $message" : "read where it must fail"}]
expect_refused no_vectors     [file join $scratch absent.vec] $run_log
expect_refused read_first     [copy_with read_first     $vectors "W 0 01010101\n" "R 0 01010101\nW 0 01010101\n"] $run_log

# missing or garbled run values
expect_refused no_log         $vectors [file join $scratch absent.log]
expect_refused missing_value  $vectors [copy_with missing_value  $run_log $q_line ""]
expect_refused failed_value   $vectors [copy_with failed_value   $run_log $q_line "q_02_0 = failed"]
expect_refused repeated_value $vectors [copy_with repeated_value $run_log $q_line "$q_line\n$q_line"]
expect_refused extra_value    $vectors [copy_with extra_value    $run_log $q_line "$q_line\nq_17_0 = 3.3"]
expect_refused garbled_vdd    $vectors $run_log 3.3V

# ----------------------------------------------------------------------------
# Read sequence
# ----------------------------------------------------------------------------

proc sequence_of {log} {
    global vectors
    olax::array::sequence [olax::array::read_vectors $vectors] [olax::array::measures $log] 3.3
}

set expected {}
foreach cycle $cycles {
    if {[lindex $cycle 0] eq "R"} {
        lappend expected [lrange $cycle 1 2]
    }
}
harness::record array_bench sequence [expr {[sequence_of $run_log] eq $expected}] \
    "16 reads of the run against the vectors' data"

set undecided [lindex [sequence_of [copy_with seq_undecided $run_log $q_line "q_02_0 = 1.65"]] 1 1]
harness::record array_bench sequence_undecided [expr {$undecided eq "X0101010"}] "read 2 gives $undecided"
set agree [lindex [sequence_of [copy_with seq_agree $run_log $qb_line "qb_02_0 = 3.3"]] 1 1]
harness::record array_bench sequence_agree [expr {$agree eq "X0101010"}] "read 2 gives $agree"

# ----------------------------------------------------------------------------
# Least bit line split, towards the expected data
# ----------------------------------------------------------------------------

set two [list {W 0 10000000} {R 0 10000000} {R 0 10000000}]
proc values_of {first second} {
    set values {}
    foreach index {1 2} split [list $first $second] {
        for {set column 0} {$column < 8} {incr column} {
            set tag [format %02d_%d $index $column]
            set bit [expr {$column == 0}]
            dict set values q_$tag  [expr {$bit ? 3.3 : 0}]
            dict set values qb_$tag [expr {$bit ? 0 : 3.3}]
            dict set values bl_$tag  3.3
            dict set values blb_$tag [expr {3.3 - ($bit ? $split : -0.5)}]
        }
    }
    return $values
}
foreach {name first second} {least_first 0.2 0.3 least_second 0.3 0.2} {
    lassign [olax::array::count $two [values_of $first $second] 3.3] errors count split
    harness::record array_bench $name [expr {$errors == 0 && abs($split - 200.0) < 1e-6}] \
        "splits $first and $second V give $split mV"
}

# ----------------------------------------------------------------------------
# Read waveform
# ----------------------------------------------------------------------------

# A run log of the committed stimulus' waveform points, node k at point i
# holding k + i/1000 V, after the read values of the ss_m40 run
set wave_lines {}
set wave_times {}
foreach {line name node time} [regexp -all -inline -line \
        {^\.meas tran (wave_\S+) find v\((\S+)\) at=(\S+)n$} [read_text $stimulus]] {
    set k [lsearch -exact [olax::array::wave_nodes] $node]
    regexp {_(\d+)$} $name -> i
    lappend wave_lines [format "%-20s=  %e" $name [expr {$k + [scan $i %d] / 1000.0}]]
    lappend wave_times $time
}
set wave_log [file join $scratch wave run.log]
write_text $wave_log "[read_text $run_log][join $wave_lines \n]\n"

set count [olax::array::wave_count]
set first [lindex [lsort -real $wave_times] 0]
set last  [lindex [lsort -real $wave_times] end]
set start [olax::array::wave_start $cycles]
harness::record array_bench wave_stimulus \
    [expr {[llength $wave_lines] == 5 * $count && $first == $start && $last == $start + 4.0}] \
    "[llength $wave_lines] points from $first to $last ns, the read of row 0 starting at $start ns"

proc wave_points_right {points} {
    set step [dict get $olax::array::wave step]
    if {[llength $points] != [olax::array::wave_count]} {
        return 0
    }
    set i 0
    foreach point $points {
        set expected [list [expr {$i * $step}]]
        for {set k 0} {$k < 5} {incr k} {
            lappend expected [expr {$k + $i / 1000.0}]
        }
        foreach value $point want $expected {
            if {$value eq "" || $want eq "" || abs($value - $want) > 1e-9} {
                return 0
            }
        }
        incr i
    }
    return 1
}
harness::record array_bench wave_read [wave_points_right [olax::array::wave $wave_log]] \
    "$count points of time, BL0, BLB0, SAE, Q0 and QB0 in order"

# the read values must not take the waveform's points
expect_count wave_beside_reads $vectors $wave_log 0

proc wave_file {log out} {
    global root
    exec [info nameofexecutable] [file join $root tool array] wave -log $log -out $out 2>@1
    return [read_text $out]
}
set once  [wave_file $wave_log [file join $scratch wave once.dat]]
set twice [wave_file $wave_log [file join $scratch wave twice.dat]]
set rows [split [string trimright $once \n] \n]
harness::record array_bench wave_file \
    [expr {$once eq $twice && [llength $rows] == $count + 2
           && [lindex $rows 3] eq "0.050000 0.001000 1.001000 2.001000 3.001000 4.001000"}] \
    "[llength $rows] lines, the same bytes twice, second point '[lindex $rows 3]'"

proc expect_wave_refused {name log expected} {
    set refused [catch {olax::array::wave $log} message]
    harness::record array_bench $name [expr {$refused && [string match $expected $message]}] \
        [expr {$refused ? "refused: $message" : "read where it must fail"}]
}
set point [lindex [regexp -inline -line {^wave_sae_040 .*$} [read_text $wave_log]] 0]
expect_wave_refused wave_missing  [copy_with wave_missing  $wave_log "$point\n" ""] "*printed no wave_sae_040"
expect_wave_refused wave_repeated [copy_with wave_repeated $wave_log $point "$point\n$point"] "*wave_sae_040 is printed twice"
expect_wave_refused wave_garbled  [copy_with wave_garbled  $wave_log $point "wave_sae_040 = 3.3e"] "*'3.3e' is not a number"
expect_wave_refused wave_failed   [copy_with wave_failed   $wave_log $point "wave_sae_040 = failed"] "*'failed' is not a number"
expect_wave_refused wave_extra    [copy_with wave_extra    $wave_log $point "$point\nwave_sae_121 = 3.3"] "*wave_sae_121 is not a waveform point"
expect_wave_refused wave_no_log   [file join $scratch wave absent.log] "*is missing"

set refused [catch {wave_file [copy_with wave_tool $wave_log $point "wave_sae_040 = 3.3e"] [file join $scratch wave refused.dat]} message]
harness::record array_bench wave_tool_refused [expr {$refused && ![file exists [file join $scratch wave refused.dat]]}] \
    [expr {$refused ? "refused, no file written: [lindex [split $message \n] 0]" : "written where it must fail"}]

# the datasheet figure, drawn twice from the same points
proc wave_figure {data out} {
    global root
    set script [file join $root doc figures array_read.gp]
    exec gnuplot -e "data='$data'; out='$out'" $script 2>@1
    return [read_text $out]
}
set data [file join $scratch wave once.dat]
set drawn [catch {
    set first  [wave_figure $data [file join $scratch wave first.svg]]
    set second [wave_figure $data [file join $scratch wave second.svg]]
} message]
harness::record array_bench wave_figure \
    [expr {!$drawn && $first eq $second && [string match "<?xml*</svg>*" $first]}] \
    [expr {$drawn ? "gnuplot failed: [lindex [split $message \n] 0]" : "[string length $first] bytes, the same twice"}]
set drawn [catch {wave_figure [file join $scratch wave absent.dat] [file join $scratch wave absent.svg]} message]
harness::record array_bench wave_figure_no_data \
    [expr {$drawn && ![file exists [file join $scratch wave absent.svg]]}] \
    [expr {$drawn ? "refused: [lindex [split $message \n] 0]" : "drawn where it must fail"}]

set refused [catch {olax::array::wave_start [list {W 1 10101010} {R 1 10101010}]} message]
harness::record array_bench wave_no_read [expr {$refused && [string match "*never read row 0*" $message]}] \
    [expr {$refused ? "refused: $message" : "a window found where row 0 is never read"}]

harness::finish array_bench
