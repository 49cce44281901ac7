# ============================================================================
# column_test.tcl    behavioural column model, testbench and comparison
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
source [file join $root tool lib array.tcl]
source [file join $root tool lib column.tcl]

set model     [file join $root verilog olax_column8.v]
set testbench [file join $root verilog olax_column8_tb.v]
set directed  [file join $here cases column directed_tb.v]
set vectors   [file join $here cases array_pattern.vec]
set run_log   [file join $here cases array run_ss_m40.txt]
set scratch   [file join $root build tests column]

namespace import harness::read_text harness::write_text

# A copy of the model with a patch of tests/cases/column applied, under build
proc patched_model {name} {
    global model here scratch
    set copy [file join $scratch patched $name olax_column8.v]
    file delete -force [file dirname $copy]
    file mkdir [file dirname $copy]
    exec patch -s --fuzz=0 -o $copy $model [file join $here cases column $name.patch]
    return $copy
}

# The read sequence that `tool/array reads` prints for a run log
proc spice_reads {log} {
    global root vectors
    set output [exec [info nameofexecutable] [file join $root tool array] reads \
                    -vectors $vectors -log $log -vdd 3.3]
    return [olax::column::parse $output "tool/array reads"]
}

# --signoff FILE: only the planted bug against a sign-off's read sequence
if {[lindex $argv 0] eq "--signoff"} {
    set spice_file [lindex $argv 1]
    set suite column_signoff
    if {[catch {
        set spice [olax::column::parse [read_text $spice_file] $spice_file]
        set reads [olax::column::simulate $vectors [file join $scratch signoff] [patched_model write_instant]]
        set found [olax::column::differences $reads $spice]
    } message]} {
        harness::record $suite write_instant 0 "cannot run: $message"
    } else {
        harness::record $suite write_instant [expr {[llength $found] > 0 && [llength $spice] > 0}] \
            "[llength $found] differences from [file tail $spice_file]"
    }
    harness::finish $suite
}

file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Directed bench
# ----------------------------------------------------------------------------

# Compiled images of the directed bench, one per model source
proc directed_image {source} {
    global directed scratch images
    if {![info exists images($source)]} {
        set image [file join $scratch directed [llength [array names images]].vvp]
        file mkdir [file dirname $image]
        exec iverilog -g2005 -o $image $source $directed 2>@1
        set images($source) $image
    }
    return $images($source)
}

# Runs events {time_ns name row value} and returns the probed values in
# time order; probes are {time_ns stored row} and {time_ns q}.
proc run_events {case events {source ""}} {
    global model scratch
    if {$source eq ""} {
        set source $model
    }
    set lines {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name row value
        if {$row eq ""} {
            set row 0
        }
        if {$value eq ""} {
            set value 0
        }
        lappend lines [format "%d %s %d %d" [expr {round($time * 1000)}] $name $row $value]
    }
    set path [file join $scratch events $case.txt]
    write_text $path "[join $lines \n]\n"
    set output [exec vvp -n [directed_image $source] +events=$path 2>@1]
    set output [split [string trimright $output \n] \n]
    if {![regexp {^directed: \d+ events$} [lindex $output end]]} {
        error "the directed bench stopped early: [lindex $output end]"
    }
    set values {}
    foreach line [lrange $output 0 end-1] {
        if {![regexp {^\d+ (?:stored \d+|q) ([01xz])$} $line -> value]} {
            error "the directed bench printed '$line'"
        }
        lappend values [string map {x X z X} $value]
    }
    return $values
}

# A write of DATA into ROW from START by the array bench's plan. Changes
# move an edge (ns into the cycle), vdd2_down none keeps VDD2 up, and
# data_at {TIME VALUE} drives new data. pre and pre_after are the
# precharge's levels during the write and from the release.
proc write_cycle {start row data {changes {}}} {
    set plan [dict merge {
        wl1_up    0.5
        wl2_up    0.5
        vdd2_down 1.0
        vdd2_up   4.0
        wl1_down  4.5
        wl2_down  4.5
        release   5.0
        pre       0
        pre_after 1
    } $changes]
    set steps [list {0 d 0 DATA} {0 we 0 1} [list 0 pre 0 [dict get $plan pre]] \
        [list [dict get $plan wl1_up]   wl1 $row 1] \
        [list [dict get $plan wl2_up]   wl2 $row 1] \
        [list [dict get $plan wl1_down] wl1 $row 0] \
        [list [dict get $plan wl2_down] wl2 $row 0] \
        [list [dict get $plan release]  we 0 0] \
        [list [dict get $plan release]  pre 0 [dict get $plan pre_after]] \
        [list 5.5 stored $row]]
    if {[dict get $plan vdd2_down] ne "none"} {
        lappend steps [list [dict get $plan vdd2_down] vdd2 $row 0]
        lappend steps [list [dict get $plan vdd2_up]   vdd2 $row 1]
    }
    if {[dict exists $plan data_at]} {
        lassign [dict get $plan data_at] time value
        lappend steps [list $time d 0 $value]
    }
    set events {}
    foreach step $steps {
        lset step 0 [expr {$start + [lindex $step 0]}]
        if {[lindex $step 3] eq "DATA"} {
            lset step 3 $data
        }
        lappend events $step
    }
    return $events
}

# A read of ROW from START by the array bench's plan, q probed at the
# strobe; extra events are given in ns into the cycle, and pre_after is
# the precharge's level at the end of the read.
proc read_cycle {start row {extra {}} {pre_after 1}} {
    set events [list \
        [list $start pre 0 0] \
        [list [expr {$start + 0.5}] wl1 $row 1] \
        [list [expr {$start + 2.0}] sae 0 1] \
        [list [expr {$start + 2.0}] wl1 $row 0] \
        [list [expr {$start + 4.0}] q] \
        [list [expr {$start + 4.5}] sae 0 0] \
        [list [expr {$start + 4.5}] pre 0 $pre_after]]
    foreach event $extra {
        lset event 0 [expr {$start + [lindex $event 0]}]
        lappend events $event
    }
    return $events
}

proc expect_values {name events expected {source ""}} {
    if {[catch {run_events $name $events $source} values]} {
        harness::record column $name 0 "cannot run: $values"
        return
    }
    harness::record column $name [expr {$values eq $expected}] "probes $values, expected $expected"
}

# writes in the legal order
expect_values write_one  [concat [write_cycle 0 2 1] [read_cycle 6 2]] {1 1}
expect_values write_zero [concat [write_cycle 0 2 1] [write_cycle 6 2 0] [read_cycle 12 2]] {1 0 0}
expect_values write_staggered [concat [write_cycle 0 2 0] \
    [write_cycle 6 2 1 {wl1_up 0.5 wl2_up 0.7 wl2_down 4.3 wl1_down 4.5}] [read_cycle 12 2]] {0 1 1}
expect_values data_while_low [concat [write_cycle 0 2 0 {data_at {2.0 1}}] [read_cycle 6 2]] {1 1}
expect_values hold_other_row [concat [write_cycle 0 2 1] [write_cycle 6 3 0] [read_cycle 12 2] [read_cycle 18 3]] {1 0 1 0}

# illegal writes, each after a legal write of the other value
expect_values vdd2_never_low [concat [write_cycle 0 2 0] [write_cycle 6 2 1 {vdd2_down none}] [read_cycle 12 2]] {0 X X}
expect_values vdd2_falls_before_rise [concat [write_cycle 0 2 0] [write_cycle 6 2 1 {vdd2_down 0.3}] [read_cycle 12 2]] {0 X X}
expect_values vdd2_falls_between_rises [concat [write_cycle 0 2 0] \
    [write_cycle 6 2 1 {wl1_up 0.5 vdd2_down 0.7 wl2_up 0.9}] [read_cycle 12 2]] {0 X X}
expect_values vdd2_returns_after_fall [concat [write_cycle 0 2 0] [write_cycle 6 2 1 {vdd2_up 4.7}] [read_cycle 12 2]] {0 X X}
expect_values vdd2_returns_between_falls [concat [write_cycle 0 2 0] \
    [write_cycle 6 2 1 {wl2_down 4.2 vdd2_up 4.3 wl1_down 4.5}] [read_cycle 12 2]] {0 X X}
expect_values data_after_vdd2 [concat [write_cycle 0 2 0] [write_cycle 6 2 1 {data_at {4.2 0}}] [read_cycle 12 2]] {0 X X}
expect_values data_released_early [concat [write_cycle 0 2 0] [write_cycle 6 2 1 {release 0.8}] [read_cycle 12 2]] {0 X X}
expect_values two_rows_write [concat [write_cycle 0 2 0] [write_cycle 6 5 0] \
    [write_cycle 12 2 1 {} ] {{14.0 wl1 5 1} {14.5 wl1 5 0} {17.6 stored 5}} [read_cycle 18 2]] {0 0 X X X}

# reads
expect_values read_sae_low [concat [write_cycle 0 2 1] [read_cycle 6 2 {{1.0 q} {4.8 q}}]] {1 X 1 X}
expect_values read_held [concat [write_cycle 0 2 1] [write_cycle 6 5 0] \
    [read_cycle 12 2 {{3.0 pre 0 1} {3.2 wl1 5 1} {3.4 wl1 5 0} {3.6 pre 0 0}}]] {1 0 1}
expect_values read_wl2 [concat [write_cycle 0 2 1] [read_cycle 6 2 {{0.5 wl2 2 1} {2.0 wl2 2 0}}] [read_cycle 12 2]] {1 X X}
expect_values read_two_rows [concat [write_cycle 0 2 1] [write_cycle 6 5 1] \
    [read_cycle 12 2 {{0.5 wl1 5 1} {2.0 wl1 5 0}}]] {1 1 X}
expect_values read_driver_on [concat [write_cycle 0 2 1] [read_cycle 6 2 {{1.8 d 0 1} {1.8 we 0 1} {2.2 we 0 0}}]] {1 X}
expect_values read_precharge_on [concat [write_cycle 0 2 1] [read_cycle 6 2 {{1.8 pre 0 1}}]] {1 X}
expect_values read_unwritten [read_cycle 0 4] {X}

# bitlines not precharged since the last write or read
expect_values read_after_write_unprecharged [concat [write_cycle 0 4 0] [write_cycle 6 5 1 {pre_after 0}] \
    [read_cycle 12 4]] {0 1 X}
expect_values read_after_write_agrees [concat [write_cycle 0 4 0] [write_cycle 6 5 0 {pre_after 0}] \
    [read_cycle 12 4]] {0 0 0}
expect_values read_after_read_unprecharged [concat [write_cycle 0 2 1] [write_cycle 6 3 0] \
    [read_cycle 12 2 {} 0] [read_cycle 18 3]] {1 0 1 X}

# write driver against the precharge
expect_values write_precharge_on [concat [write_cycle 0 6 0] [write_cycle 6 6 1 {pre 1}] [read_cycle 12 6]] {0 X X}
expect_values write_precharge_released [concat [write_cycle 0 6 0] [write_cycle 6 6 1 {pre 1}] \
    {{6.8 pre 0 0}} [read_cycle 12 6]] {0 1 1}

# the deliberate SAE bug is seen by the directed read, whose q before SAE
# must be X
if {[catch {patched_model ignore_sae} copy]} {
    harness::record column ignore_sae 0 "cannot patch: $copy"
} elseif {[catch {run_events ignore_sae [concat [write_cycle 0 2 1] [read_cycle 6 2 {{1.0 q}}]] $copy} values]} {
    harness::record column ignore_sae 0 "cannot run: $values"
} else {
    harness::record column ignore_sae [expr {$values ne {1 X 1}}] "probes $values, a right model gives 1 X 1"
}

# ----------------------------------------------------------------------------
# Testbench on the vectors
# ----------------------------------------------------------------------------

set expected {}
foreach cycle [olax::array::read_vectors $vectors] {
    if {[lindex $cycle 0] eq "R"} {
        lappend expected [lrange $cycle 1 2]
    }
}

# the testbench's cycle plan against the array bench's
set plan [read_text $testbench]
set same 1
foreach {key name} {lead LEAD cycle CYCLE write_wl WRITE_WL vdd2_off VDD2_OFF vdd2_on VDD2_ON
                    write_end WRITE_END release RELEASE read_wl READ_WL sae_on SAE_ON
                    read_end READ_END strobe STROBE sae_off SAE_OFF precharge PRECHARGE} {
    if {![regexp -line "^\\s*localparam real $name\\s*=\\s*(\\S+);" $plan -> value]
            || $value != [dict get $olax::array::timing $key]} {
        set same 0
    }
}
harness::record column timing $same "testbench cycle plan against olax::array::timing"

if {[catch {olax::column::simulate $vectors [file join $scratch vectors]} reads]} {
    harness::record column vectors 0 "cannot run: $reads"
    set reads {}
} else {
    harness::record column vectors [expr {$reads eq $expected}] "[llength $reads] reads against the vectors' data"
}

# Vector files that both the Tcl reader and the testbench must refuse, or
# both accept with the same reads
proc vector_copy {case old new} {
    global vectors scratch
    set text [read_text $vectors]
    if {[string first $old $text] < 0} {
        error "the vectors hold no '$old'"
    }
    set path [file join $scratch files $case.vec]
    write_text $path [string map [list $old $new] $text]
    return $path
}

# Both must also name the same line, where the Tcl reader names one.
proc expect_refused {case path} {
    global scratch
    set tcl [catch {olax::array::read_vectors $path} tcl_message]
    set model [catch {olax::column::simulate $path [file join $scratch files $case]} message]
    set line_tcl ""
    set line_model ""
    regexp {\.vec:(\d+):} $tcl_message -> line_tcl
    regexp {\.vec:(\d+):} $message -> line_model
    harness::record column $case [expr {$tcl && $model && $line_tcl eq $line_model}] \
        "Tcl reader [expr {$tcl ? "refused" : "accepted"}] at line '$line_tcl', testbench [expr {$model ? "refused" : "accepted"}] at line '$line_model'"
}

proc expect_accepted {case path} {
    global scratch
    set tcl [expr {![catch {olax::array::read_vectors $path} cycles]}]
    set model [expr {![catch {olax::column::simulate $path [file join $scratch files $case]} reads]}]
    set same 0
    if {$tcl && $model} {
        set wanted {}
        foreach cycle $cycles {
            if {[lindex $cycle 0] eq "R"} {
                lappend wanted [lrange $cycle 1 2]
            }
        }
        set same [expr {$reads eq $wanted}]
    }
    harness::record column $case [expr {$tcl && $model && $same}] "Tcl reader $tcl, testbench $model, same reads $same"
}

expect_refused  no_file        [file join $scratch absent.vec]
expect_refused  empty_file     [vector_copy empty_file [read_text $vectors] ""]
write_text [file join $scratch files no_read.vec] "# writes only\nW 0 01010101\nW 1 10101010\n"
expect_refused  no_read        [file join $scratch files no_read.vec]
expect_refused  garbled_op     [vector_copy garbled_op   "W 3 10101010" "X 3 10101010"]
expect_refused  lower_op       [vector_copy lower_op     "W 3 10101010" "w 3 10101010"]
expect_refused  garbled_row    [vector_copy garbled_row  "W 3 10101010" "W 8 10101010"]
expect_refused  octal_row      [vector_copy octal_row    "W 3 10101010" "W 3 10101010\nW 08 10101010"]
expect_refused  signed_row     [vector_copy signed_row   "W 3 10101010" "W +3 10101010"]
expect_refused  short_data     [vector_copy short_data   "R 3 10101010" "R 3 1010101"]
expect_refused  long_data      [vector_copy long_data    "R 3 10101010" "R 3 101010101"]
expect_refused  garbled_data   [vector_copy garbled_data "R 3 10101010" "R 3 1010101x"]
expect_refused  x_data         [vector_copy x_data       "R 3 10101010" "R 3 1010101X"]
expect_refused  extra_field    [vector_copy extra_field  "R 3 10101010" "R 3 10101010 1"]
expect_refused  missing_field  [vector_copy missing_field "R 3 10101010" "R 10101010"]
expect_refused  joined_fields  [vector_copy joined_fields "R 3 10101010" "R3 10101010"]
expect_refused  inner_nul      [vector_copy inner_nul    "R 3 10101010" "R 3\0 10101010"]
expect_refused  trailing_text  [vector_copy trailing_text "R 3 10101010" "R 3 10101010 # row 3"]
expect_refused  read_first     [vector_copy read_first   "W 0 01010101\n" "R 0 01010101\nW 0 01010101\n"]

# vvp's own exit status on a refused file, besides the missing closing line
write_text [file join $scratch files garbled.vec] "W 0 01010101\nR 0 0101010\n"
set status [catch {exec vvp -n [file join $scratch vectors column.vvp] +vectors=[file join $scratch files garbled.vec]} output]
harness::record column fatal_status [expr {$status == 1 && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] != 0}] \
    "vvp exit status [lindex $::errorCode 2] on a garbled file"

expect_accepted crlf_lines     [vector_copy crlf_lines [read_text $vectors] [string map {\n \r\n} [read_text $vectors]]]
expect_accepted cr_lines       [vector_copy cr_lines   [read_text $vectors] [string map {\n \r} [read_text $vectors]]]
expect_accepted tabs_and_zeros [vector_copy tabs_and_zeros "R 3 10101010" "\t R\t03  10101010 \t"]
expect_accepted no_last_newline [vector_copy no_last_newline "R 7 01010101\n" "R 7 01010101"]
expect_accepted indented_comment [vector_copy indented_comment "# inverse" "   # inverse W 9"]

# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

proc expect_error {case script} {
    set failed [catch {uplevel #0 $script} message]
    harness::record column $case $failed [expr {$failed ? "refused: [lindex [split $message \n] 0]" : "accepted where it must fail"}]
}

expect_error no_closing_line  {olax::column::model_reads "R 0 01010101\n"}
expect_error short_count      {olax::column::model_reads "R 0 01010101\ncolumn testbench: 2 reads of 3 cycles\n"}
expect_error stray_line       {olax::column::model_reads "R 0 01010101\nwarning\ncolumn testbench: 1 reads of 2 cycles\n"}
write_text [file join $scratch broken olax_column8.v] "module olax_column8 (\n"
expect_error model_not_compiled [list olax::column::simulate $vectors [file join $scratch broken run] \
                                     [file join $scratch broken olax_column8.v]]

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

set pattern {{0 01010101} {1 10101010} {2 01010101}}
foreach {case model_reads spice_reads same} [list \
        equal          $pattern $pattern 1 \
        one_bit        $pattern [lreplace $pattern 1 1 {1 10101011}] 0 \
        other_row      $pattern [lreplace $pattern 1 1 {3 10101010}] 0 \
        line_missing   $pattern [lrange $pattern 0 1] 0 \
        line_extra     $pattern [concat $pattern {{3 10101010}}] 0 \
        x_for_one      [lreplace $pattern 0 0 {0 X1010101}] $pattern 0 \
        x_for_zero     $pattern [lreplace $pattern 0 0 {0 0101010X}] 0 \
        empty_model    {} $pattern 0 \
        empty_spice    $pattern {} 0 \
        both_empty     {} {} 0] {
    set found [olax::column::differences $model_reads $spice_reads]
    harness::record column compare_$case [expr {([llength $found] > 0) != $same}] \
        [expr {[llength $found] ? [lindex $found 0] : "equal"}]
}

expect_error garbled_sequence {olax::column::parse "R 0 0101010\n" text}
expect_error lower_x_sequence {olax::column::parse "R 0 0101010x\n" text}

# ----------------------------------------------------------------------------
# Model against the ss_m40 run
# ----------------------------------------------------------------------------

if {[catch {spice_reads $run_log} spice]} {
    harness::record column ss_m40 0 "cannot read the run: $spice"
    set spice {}
} else {
    set found [olax::column::differences $reads $spice]
    harness::record column ss_m40 [expr {![llength $found]}] \
        "[llength $reads] model reads against [llength $spice] of the run, [llength $found] differences"
}

if {[catch {
    set bug_reads [olax::column::simulate $vectors [file join $scratch write_instant] [patched_model write_instant]]
    set found [olax::column::differences $bug_reads $spice]
} message]} {
    harness::record column write_instant_ss_m40 0 "cannot run: $message"
} else {
    harness::record column write_instant_ss_m40 [expr {[llength $found] > 0 && [llength $spice] > 0}] \
        "[llength $found] differences from the run"
}

harness::finish column
