# ============================================================================
# cost_test.tcl    scoring, picking and counting of the cost benchmark
# ============================================================================
# The unit cases set simulated values by hand and run the scoring, picking
# and reading procedures of runs/cost.tcl on them. The last part runs the
# short form of the three searches (three cells at tt_27) and checks its
# ngspice counts against a hand count and its CPU seconds against a
# second measure.

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
set design [harness::committed_design]
source [file join $root runs cost.tcl]
namespace import harness::read_text harness::write_text

set cases [file join $here cases cost]
set scratch [file join $root build tests cost]
file delete -force $scratch
file mkdir $scratch
olax::engine::configure $design

proc refused {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        set ok [regexp -- $pattern $message]
        harness::record cost $name $ok [expr {$ok ? "refused: $message" : "refused for another reason: $message"}]
    } else {
        harness::record cost $name 0 "accepted where it must be refused: $message"
    }
}

# Simulated values of a cell at tt_27: margins beyond the targets of hold,
# read and write, then retention and leakage as given
proc put {sizes hold read write retention leakage} {
    global design
    foreach name {hold_snm read_snm write_trip} margin [list $hold $read $write] {
        set value [expr {$margin eq "nowrite" ? "nowrite" : [dict get $design targets $name value] + $margin}]
        dict set ::olax::size::known [olax::size::key simulated tt_27 $name $sizes] $value
    }
    dict set ::olax::size::known [olax::size::key simulated tt_27 retention_voltage $sizes] $retention
    dict set ::olax::size::known [olax::size::key simulated tt_27 leakage $sizes] $leakage
}

set small [olax::size::cell 1.00 0.90 1.25 0.42]
set large [olax::size::cell 1.00 1.20 2.00 0.50]
set small_area [lindex [olax::outline::size $small] 2]
set large_area [lindex [olax::outline::size $large] 2]
lassign [olax::cost::corner_sets $design short] screen full

# ----------------------------------------------------------------------------
# Score and constraints
# ----------------------------------------------------------------------------

put $small 0.30 0.20 0.25 0.50 1.00
set row [olax::cost::constrained $design [olax::cost::scored $design $small $full 0] $full]
harness::record cost score_least [expr {abs([dict get $row score] - 0.20) < 1e-9 &&
    abs([dict get $row second] - 0.25) < 1e-9 && [dict get $row qualifies]}] \
    "score [dict get $row score] V, second [dict get $row second] V, qualifies [dict get $row qualifies]"

put $small 0.30 0.20 0.25 0.90 1.50
set row [olax::cost::constrained $design [olax::cost::scored $design $small $full 0] $full]
harness::record cost constraints_at_limit [dict get $row qualifies] \
    "retention 0.90 V and leakage 1.50 nA: qualifies [dict get $row qualifies]"

put $small 0.30 0.20 0.25 0.901 1.00
set row [olax::cost::constrained $design [olax::cost::scored $design $small $full 0] $full]
harness::record cost retention_past [expr {![dict get $row qualifies] && [dict get $row reason] eq "retention"}] \
    "retention 0.901 V: qualifies [dict get $row qualifies], reason [dict get $row reason]"

put $small 0.30 0.20 0.25 0.50 1.501
set row [olax::cost::constrained $design [olax::cost::scored $design $small $full 0] $full]
harness::record cost leakage_past [expr {![dict get $row qualifies] && [dict get $row reason] eq "leakage"}] \
    "leakage 1.501 nA: qualifies [dict get $row qualifies], reason [dict get $row reason]"

put $small 0.30 -0.001 0.25 0.50 1.00
set row [olax::cost::constrained $design [olax::cost::scored $design $small $full 0] $full]
harness::record cost margin_past [expr {![dict get $row qualifies] && [dict get $row reason] eq "margin"}] \
    "read SNM 1 mV under target: qualifies [dict get $row qualifies], reason [dict get $row reason]"

put $small 0.30 0.20 nowrite 0.50 1.00
set row [olax::cost::scored $design $small $full 0]
harness::record cost nowrite [expr {![dict exists $row score] && [dict get $row reason] eq "nowrite"}] \
    "no write trip: reason [dict get $row reason]"

# ----------------------------------------------------------------------------
# Picking, unequal scores in both orders
# ----------------------------------------------------------------------------

proc full_row {order sizes score} {
    dict create order $order sizes $sizes stage full score $score second 0.5 qualifies 1 reason ""
}
proc screen_row {order sizes score} {
    dict create order $order sizes $sizes stage screen score $score second 0.5 qualifies 1 reason ""
}

foreach {name first second} {greater_first 0.200 0.150 greater_second 0.150 0.200} {
    set chosen [olax::cost::choose $design [list [full_row 0 $small $first] [full_row 1 $large $second]]]
    harness::record cost choose_$name [expr {abs([dict get $chosen score] - 0.200) < 1e-9}] \
        "scores $first and $second V: chose [dict get $chosen score] V"
}
# within the tolerance the smaller area wins, in both orders
foreach {name rows} [list small_first [list [full_row 0 $small 0.195] [full_row 1 $large 0.200]] \
                          small_second [list [full_row 0 $large 0.200] [full_row 1 $small 0.195]]] {
    set chosen [olax::cost::choose $design $rows]
    harness::record cost area_$name [expr {[dict get $chosen sizes] eq $small}] \
        "areas $small_area and $large_area um2, scores 5 mV apart: chose [olax::cost::cell_text [dict get $chosen sizes]]"
}
# just past the tolerance the greater score wins even with the greater area
set chosen [olax::cost::choose $design [list [full_row 0 $small 0.1899] [full_row 1 $large 0.200]]]
harness::record cost area_past_tolerance [expr {[dict get $chosen sizes] eq $large}] \
    "scores 10.1 mV apart: chose [olax::cost::cell_text [dict get $chosen sizes]]"

foreach {name rows expected} [list \
        greater_first [list [screen_row 0 $small 0.30] [screen_row 1 $large 0.25] [screen_row 2 $large 0.291]] {0 2} \
        greater_second [list [screen_row 0 $large 0.25] [screen_row 1 $small 0.30] [screen_row 2 $large 0.289]] {1}] {
    set next [olax::cost::near $rows 0.010]
    harness::record cost near_$name [expr {$next eq $expected}] "to every corner: rows $next"
}
set next [olax::cost::near [list [full_row 0 $small 0.20] [screen_row 1 $large 0.30] [screen_row 2 $large 0.189]] 0.010]
harness::record cost near_after_full [expr {$next eq {1}}] "with a full row at 0.20 V: rows $next"

foreach {name rows} [list greater_first [list [full_row 0 $large 0.20] [full_row 1 $small 0.15]] \
                          greater_second [list [full_row 0 $small 0.15] [full_row 1 $large 0.20]]] {
    set best [olax::cost::grid_best $rows]
    harness::record cost best_$name [expr {abs([dict get $best score] - 0.20) < 1e-9}] "best [dict get $best score] V"
}
refused best_none {no qualifying cell} {olax::cost::grid_best [list [screen_row 0 $small 0.3]]}

set tool_row [full_row 0 $small 0.1901]
harness::record cost verdict_within [olax::cost::verdict $tool_row 0.200 0.010] "0.1901 V against 0.200 V"
set tool_row [full_row 0 $small 0.1899]
harness::record cost verdict_past [expr {![olax::cost::verdict $tool_row 0.200 0.010]}] "0.1899 V against 0.200 V"
dict set tool_row score 0.2100
dict set tool_row qualifies 0
harness::record cost verdict_unqualified [expr {![olax::cost::verdict $tool_row 0.200 0.010]}] \
    "a better score that fails a constraint"

write_text [file join $scratch pending_listed] "todo:other    not built\nmiss:cost/choice    the tool's cell scores 0.1899 V\n"
write_text [file join $scratch pending_empty] "todo:other    not built\n"
foreach {name within pending expected} {
    listed_miss 0 pending_listed ""
    listed_stale 1 pending_listed "*is stale*"
    unlisted_miss 0 pending_empty "*has no row miss:cost/choice*"
    unlisted_within 1 pending_empty ""
} {
    set text [olax::cost::pending_disagrees $within [file join $scratch $pending]]
    harness::record cost pending_$name [string match $expected $text] "within $within, $pending: '$text'"
}
refused pending_missing {signoff/pending} {olax::cost::pending_disagrees 1 [file join $scratch none]}

set evaluations [olax::cost::read_evaluations [file join $cases evaluations.txt] 3]
set reached [olax::cost::runs_to_reach $evaluations 11 0.300 0.010]
harness::record cost reach_order [expr {$reached eq {2 22 0.300000}}] "reached: $reached"
set reached [olax::cost::runs_to_reach [lreverse $evaluations] 11 0.300 0.010]
harness::record cost reach_reversed [expr {[lindex $reached 2] == 0.30}] "reversed log, reached: $reached"
set reached [olax::cost::runs_to_reach $evaluations 11 0.311 0.010]
harness::record cost reach_never [expr {$reached eq {}}] "1 mV past the tolerance: '$reached'"

foreach {value tool expected} {200 20 {10 x fewer} 30 20 {1.5 x fewer} 10 20 {2.0 x more} 4500 21 {214 x fewer}} {
    set text [olax::cost::ratio_text $value $tool]
    harness::record cost ratio_$value [expr {$text eq $expected}] "$value against $tool: $text"
}
set text [olax::cost::count_text 21 21 "15 sweeps and 6 benches"]
harness::record cost hand_count_equal [string match "which is the hand count*" $text] $text
set text [olax::cost::count_text 22 21 "15 sweeps and 6 benches"]
harness::record cost hand_count_differs [string match "which differs from the hand count of 21*" $text] $text
refused ratio_zero {cannot take a ratio} {olax::cost::ratio_text 10 0}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

harness::record cost value_number [expr {[olax::cost::value 0.25 hold_snm w] == 0.25 &&
    [olax::cost::value -1.5e-3 hold_snm w] == -1.5e-3}] "0.25 and -1.5e-3 read"
harness::record cost value_nowrite [expr {[olax::cost::value nowrite write_trip w] eq "nowrite"}] "nowrite of a write trip"
foreach {name text} {nan NaN inf Inf empty "" unit "0.25 V" nowrite_hold nowrite} {
    refused value_$name {garbled} {olax::cost::value $text hold_snm "worker 0"}
}
refused evaluations_garbled {line 2 is garbled} {olax::cost::read_evaluations [file join $cases evaluations_garbled.txt] 3}
refused evaluations_nan {line 2 is garbled} {olax::cost::read_evaluations [file join $cases evaluations_nan.txt] 3}
refused evaluations_skipped {line 2 is garbled} {olax::cost::read_evaluations [file join $cases evaluations_skipped.txt] 3}
refused evaluations_missing {optimiser log} {olax::cost::read_evaluations [file join $cases none.txt] 3}
refused values_garbled {garbled line} {olax::cost::load_values [file join $cases values_garbled.tcl]}
refused jobs_garbled {garbled task} {
    olax::cost::work $design [file join $cases jobs_garbled.tcl] [file join $scratch jobs_out.txt]
}
refused bench_no_figure {printed no snm_v} {olax::size::bench_figure "snm_lobe = 0.3\n" snm_v "hold bench"}
refused bench_garbled {garbled snm_v} {olax::size::bench_figure "snm_v = nan\n" snm_v "hold bench"}
harness::record cost nowrite_message [expr {[olax::cost::nowrite "Error: write side 0 crosses 0 times"] &&
    ![olax::cost::nowrite "Error: hold bench printed no snm_v"]}] "write failure told from another failure"

file mkdir [file join $scratch results tool] [file join $scratch results grid] [file join $scratch results optimiser]
refused result_missing {result of the tool search} {olax::cost::read_results [file join $scratch results]}
foreach name {tool grid optimiser} {
    file copy -force [file join $cases result_no_runs.tcl] [file join $scratch results $name result.tcl]
}
refused result_no_runs {has no runs} {olax::cost::read_results [file join $scratch results]}
refused cell_off_grid {off the pu grid} {olax::cost::sizes_of $design full {0 12 0}}
harness::record cost cell_on_grid [expr {[olax::cost::widths [olax::cost::sizes_of $design full {0 0 1}]] eq
    [list [lindex [dict get $design grid pd w] 0] [lindex [dict get $design grid pu w] 0] [lindex [dict get $design grid ax w] 1]]}] \
    "indexes 0,0,1: [olax::cost::widths [olax::cost::sizes_of $design full {0 0 1}]]"

# ----------------------------------------------------------------------------
# Counting and CPU seconds against a second measure
# ----------------------------------------------------------------------------

set folder [file join $scratch measure]
file mkdir $folder
lassign [olax::cost::measure count $folder [list sh -c "ngspice -v >/dev/null; ngspice -v >/dev/null"]] runs cpu
harness::record cost count_two [expr {$runs == 2}] "two ngspice starts counted as $runs"

# a child that spends a second of CPU and writes its own CPU time
set busy [file join $folder busy.tcl]
write_text $busy {set ticks [exec getconf CLK_TCK]
proc own {ticks} {
    set text [read [set channel [open /proc/self/stat]]]
    close $channel
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    expr {double([lindex $fields 11] + [lindex $fields 12]) / $ticks}
}
while {[own $ticks] < 1.0} {
    for {set i 0} {$i < 100000} {incr i} {}
}
set channel [open [lindex $argv 0] w]
puts $channel [own $ticks]
close $channel
}
lassign [olax::cost::measure busy $folder [list [info nameofexecutable] $busy [file join $folder own.txt]]] runs cpu
set own [string trim [read_text [file join $folder own.txt]]]
harness::record cost cpu_second_measure [expr {$runs == 0 && abs($cpu - $own) <= 0.15 * $own}] \
    "measured $cpu CPU s against the child's own $own s"

# ----------------------------------------------------------------------------
# Short form of the three searches
# ----------------------------------------------------------------------------

set short [file join $scratch short]
set command [list [info nameofexecutable] [file join $root runs cost.tcl] short -workers 2 -build $short]
cd $root
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
    harness::record cost short_form 0 "the short form failed: $message"
    harness::finish cost
}
lassign [olax::cost::read_results $short] results check
set tolerance [dict get $design size tolerance]

# tool: one sweep at tt_27, then the read and write benches of its choice
set tool [dict get $results tool]
harness::record cost count_tool [expr {[dict get $tool runs] == 3}] "[dict get $tool runs] runs, by hand 1 sweep + 2 benches"

# grid: three benches a cell, then retention and leakage of each cell
# screened within the tolerance of the best screen score
set grid [dict get $results grid]
set scores {}
foreach row [dict get $grid rows] {
    lappend scores [olax::cost::screen_score $row]
}
set top [tcl::mathfunc::max {*}$scores]
set within [llength [lmap score $scores {expr {$score >= $top - $tolerance - 1e-12 ? 1 : [continue]}}]]
set expected [expr {3 * 3 + 2 * $within}]
harness::record cost count_grid [expr {[dict get $grid runs] == $expected}] \
    "[dict get $grid runs] runs, by hand 3 cells x 3 benches + $within cells x 2 = $expected (scores $scores)"

# optimiser: three benches a distinct cell of its log
set optimiser [dict get $results optimiser]
set distinct [llength [lsort -unique [lmap entry [dict get $optimiser evaluations] {lindex $entry 1}]]]
harness::record cost count_optimiser [expr {[dict get $optimiser runs] == 3 * $distinct}] \
    "[dict get $optimiser runs] runs, by hand 3 benches x $distinct cells"

foreach name {tool grid optimiser} {
    set cpu [dict get $results $name cpu]
    harness::record cost cpu_$name [expr {$cpu > 0 && $cpu <= 2 * 2 * [dict get $results $name wall] + 1}] \
        "$cpu CPU s in [dict get $results $name wall] s on two workers"
}

# the tool's predicted score of its cell beside the grid's simulated one
set simulated ""
foreach row [dict get $grid rows] {
    if {[dict get $row sizes] eq [dict get $tool sizes]} {
        set simulated [olax::cost::screen_score $row]
    }
}
harness::record cost predicted_simulated [expr {$simulated ne "" && abs([dict get $tool score] - $simulated) <= 0.020}] \
    "cell [olax::cost::cell_text [dict get $tool sizes]]: predicted [dict get $tool score] V, simulated $simulated V"

# the optimiser's score of a cell is the grid's screen score of it
set same 1
foreach entry [dict get $optimiser evaluations] {
    lassign $entry index cell score
    set sizes [olax::cost::sizes_of $design short $cell]
    foreach row [dict get $grid rows] {
        if {[dict get $row sizes] eq $sizes} {
            set reference [olax::cost::screen_score $row]
            if {abs($score - $reference) > 1e-6} {
                set same 0
            }
        }
    }
}
harness::record cost optimiser_grid_same $same "the optimiser's scores equal the grid's screen scores of the same cells"

harness::finish cost
