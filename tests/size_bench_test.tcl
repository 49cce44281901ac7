# ============================================================================
# size_bench_test.tcl    short benches and ratio steps of olax size
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root

set scratch [file join $root build tests size_bench]
file delete -force $scratch
file mkdir $scratch

set design [harness::committed_design]
olax::engine::configure $design

proc expect_error {name pattern script} {
    if {[catch {uplevel #0 $script} message]} {
        set ok [regexp -- $pattern $message]
        harness::record size_bench $name $ok [expr {$ok ? "refused: $message" : "refused for another reason: $message"}]
    } else {
        harness::record size_bench $name 0 "accepted where it must fail"
    }
}

# ----------------------------------------------------------------------------
# Worst three corners
# ----------------------------------------------------------------------------
foreach {label values sense expect} {
    least_ascending     {tt_27 0.40 sf_m40 0.45 ss_m40 0.50 ff_27 0.60}  min  {tt_27 sf_m40 ss_m40}
    least_descending    {ff_27 0.60 ss_m40 0.50 sf_m40 0.45 tt_27 0.40}  min  {tt_27 sf_m40 ss_m40}
    greatest_ascending  {tt_27 0.40 sf_m40 0.45 ss_m40 0.50 ff_27 0.60}  max  {ff_27 ss_m40 sf_m40}
    greatest_descending {ff_27 0.60 ss_m40 0.50 sf_m40 0.45 tt_27 0.40}  max  {ff_27 ss_m40 sf_m40}
    ties_forward        {tt_27 0.50 sf_m40 0.40 ff_27 0.50 ss_m40 0.50}  min  {sf_m40 ff_27 ss_m40}
    ties_reverse        {ss_m40 0.50 ff_27 0.50 sf_m40 0.40 tt_27 0.50}  min  {sf_m40 ff_27 ss_m40}
    two_corners         {tt_27 0.50 ss_m40 0.40}                         min  {ss_m40 tt_27}
} {
    set picks [olax::size::worst_corners $values $sense 3]
    set corners [lmap pick $picks {lindex $pick 0}]
    harness::record size_bench worst_$label [expr {$corners eq $expect}] "picked $corners for $sense"
}
expect_error worst_garbled {not a number} {olax::size::worst_corners {tt_27 0.4 ss_m40 nan?} min 3}
expect_error worst_empty {no corner} {olax::size::worst_corners {} min 3}

# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------
proc entry {order score second area} {
    dict create order $order score $score second $second area $area
}
proc picked {entries} {
    dict get [olax::size::pick $entries 0.010] order
}
foreach {label entries expect} [list \
    greatest_first       [list [entry 0 0.20 0.30 40] [entry 1 0.15 0.30 30]]  0 \
    greatest_second      [list [entry 0 0.15 0.30 30] [entry 1 0.20 0.30 40]]  1 \
    area_first           [list [entry 0 0.195 0.30 35] [entry 1 0.20 0.30 40]] 0 \
    area_second          [list [entry 0 0.20 0.30 40] [entry 1 0.195 0.30 35]] 1 \
    at_tolerance         [list [entry 0 0.20 0.30 40] [entry 1 0.190 0.30 35]] 1 \
    past_tolerance       [list [entry 0 0.20 0.30 40] [entry 1 0.1899 0.30 35]] 0 \
    past_tolerance_swap  [list [entry 0 0.1899 0.30 35] [entry 1 0.20 0.30 40]] 1 \
    second_first         [list [entry 0 0.20 0.40 40] [entry 1 0.20 0.30 40]]  0 \
    second_second        [list [entry 0 0.20 0.30 40] [entry 1 0.20 0.40 40]]  1 \
    grid_order           [list [entry 1 0.20 0.30 40] [entry 0 0.20 0.30 40]]  0 \
] {
    set order [picked $entries]
    harness::record size_bench pick_$label [expr {$order == $expect}] "picked cell $order"
}
expect_error pick_none {no qualifying cell} {olax::size::pick {} 0.010}

# ----------------------------------------------------------------------------
# Search on stand-in predictions
# ----------------------------------------------------------------------------
# A small grid of two lengths and 3 x 2 x 2 cells. The stand-in gives each
# figure from the sizes by the script in stand_in_values, run with name,
# corner, l, w1, w2 and w4 set; it may raise the engine's write error.
set search_design $design
dict set search_design grid pd w {0.42 0.60 0.80}
dict set search_design grid pu w {0.42 1.00}
dict set search_design grid ax w {0.42 0.50}
foreach role {pd pu ax} {
    dict set search_design grid $role l {0.50 1.00}
}
dict set search_design size screen {hold_snm {fs_150} read_snm {sf_m40} write_trip {fs_150}}

rename olax::size::compute olax::size::compute_tables
proc olax::size::compute {sweeps corner name sizes} {
    global stand_in_values stand_in_change
    set l [dict get $sizes Q1 l]
    set w1 [dict get $sizes Q1 w]
    set w2 [dict get $sizes Q2 w]
    set w4 [dict get $sizes Q4 w]
    set arguments {name corner l w1 w2 w4}
    set value [apply [list $arguments $stand_in_values] $name $corner $l $w1 $w2 $w4]
    if {[catch {apply [list [concat $arguments value] $stand_in_change] $name $corner $l $w1 $w2 $w4 $value} value]} {
        if {[string match "write fails*" $value]} {
            return nowrite
        }
        error $value
    }
    return $value
}

# Hold SNM peaks at Q1 0.60 and Q2 1.00, and each figure is worst at its
# screen corner; every other figure has room.
set balanced {
    switch -- $name {
        hold_snm          {expr {1.10 - abs($w1 - 0.60) / 10 - abs($w2 - 1.00) / 20 - ($corner eq "fs_150" ? 0.05 : 0.0)}}
        read_snm          {expr {$corner eq "sf_m40" ? 0.80 : 0.90}}
        write_trip        {expr {$corner eq "fs_150" ? 1.00 : 1.10}}
        retention_voltage {expr {0.50}}
        leakage           {expr {$l < 0.7 ? 5.0 : 0.5}}
    }
}
set peak {$w1 == 0.60 && $w2 == 1.00}

proc search {change {bound 100000}} {
    global search_design stand_in_values stand_in_change balanced scratch
    set stand_in_values $balanced
    set stand_in_change $change
    set olax::size::known {}
    set design $search_design
    dict set design size predictions $bound
    olax::size::choose $design {} [file join $scratch search]
}

proc chosen_text {sizes} {
    format "Q1 %s Q2 %s Q4 %s L %s" [dict get $sizes Q1 w] [dict get $sizes Q2 w] \
        [dict get $sizes Q4 w] [dict get $sizes Q1 l]
}

proc map_row {rows w1 w2 w4} {
    foreach row $rows {
        set sizes [dict get $row sizes]
        if {[dict get $sizes Q1 w] == $w1 && [dict get $sizes Q2 w] == $w2 && [dict get $sizes Q4 w] == $w4 &&
            [dict get $row l] == 1.00} {
            return $row
        }
    }
    error "no map row for Q1 $w1 Q2 $w2 Q4 $w4"
}

# R17: every cell misses leakage at 0.50 um, so 1.00 um is taken. The two
# access widths tie on score and Q4 0.42 gives the smaller cell.
lassign [search {return $value}] chosen rows
harness::record size_bench next_length [expr {[chosen_text $chosen] eq "Q1 0.60 Q2 1.00 Q4 0.42 L 1.00"}] \
    "chose [chosen_text $chosen]"
set leaked [llength [lsearch -all -exact [lmap row $rows {dict get $row stage}] leakage]]
harness::record size_bench leakage_every_cell [expr {[llength $rows] == 24 && $leaked == 12}] \
    "[llength $rows] map rows, $leaked over leakage"

expect_error no_length {no grid length gives a cell that meets every target} \
    {search {expr {$name eq "read_snm" ? 0.30 : $value}}}

# R14: the peak cell keeps its old data at 0 V and is passed over
lassign [search [string map [list PEAK $peak] {
    if {$name eq "write_trip" && PEAK} {error "write fails: the old state holds with the bitline at 0 V"}
    return $value
}]] chosen rows
set row [map_row $rows 0.60 1.00 0.42]
harness::record size_bench no_write_trip \
    [expr {[chosen_text $chosen] ne "Q1 0.60 Q2 1.00 Q4 0.42 L 1.00" && [dict get $row reason] eq "nowrite" && ![dict get $row qualifies]}] \
    "chose [chosen_text $chosen]; the stuck cell is marked [dict get $row reason]"
expect_error other_engine_error {butterfly undecided} \
    {search {if {$name eq "read_snm"} {error "butterfly undecided: lobe 1 has the wrong orientation"}; return $value}}

# The peak cell is worse at ss_27, outside the screen, than its screen
# shows; every corner is predicted for it, and its score falls.
lassign [search [string map [list PEAK $peak] {
    expr {$name eq "hold_snm" && $corner eq "ss_27" && PEAK ? $value - 0.10 : $value}
}]] chosen rows
set row [map_row $rows 0.60 1.00 0.42]
harness::record size_bench widened_screen \
    [expr {[chosen_text $chosen] ne "Q1 0.60 Q2 1.00 Q4 0.42 L 1.00" && [dict get $row worst hold_snm] eq "ss_27" && [dict get $row stage] eq "full"}] \
    "chose [chosen_text $chosen]; the peak cell's hold SNM worst at [dict get $row worst hold_snm]"

# a retention miss disqualifies the best cell
lassign [search [string map [list PEAK $peak] {
    expr {$name eq "retention_voltage" && PEAK ? 0.95 : $value}
}]] chosen rows
set row [map_row $rows 0.60 1.00 0.42]
harness::record size_bench retention_miss \
    [expr {[chosen_text $chosen] ne "Q1 0.60 Q2 1.00 Q4 0.42 L 1.00" && [dict get $row reason] eq "retention"}] \
    "chose [chosen_text $chosen]; the peak cell is marked [dict get $row reason]"

# R16: the bound at the count the search needs, and one over it
search {return $value}
set needed $olax::size::made
expect_error bound_reached "the prediction bound of $needed is reached" [list search {return $value} $needed]
set passed [expr {![catch {search {return $value} [expr {$needed + 1}]}]}]
harness::record size_bench bound_above $passed "$needed predictions under a bound of [expr {$needed + 1}]"

# ----------------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------------
# A stand-in worker writes what its script says; its values must come back
# in task order, and anything short, garbled or failed stops the search.
set worker [file join $scratch worker.tcl]
olax::sweep::write_text $worker {
    set jobs [lindex $argv [expr {[lsearch $argv -jobs] + 1}]]
    set out [lindex $argv [expr {[lsearch $argv -out] + 1}]]
    set channel [open $jobs]
    set tasks [read $channel]
    close $channel
    set lines {}
    foreach task $tasks {
        lassign $task corner name sizes
        lappend lines [apply [list {corner name} [lindex $argv 0]] $corner $name]
    }
    if {[lindex $argv 1] eq "short"} {
        set lines [lrange $lines 1 end]
    }
    if {[lindex $argv 1] eq "exit"} {
        puts stderr "worker stopped"
        exit 1
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}
set tasks {}
foreach corner {tt_27 ss_m40 ff_150} {
    foreach name {hold_snm write_trip} {
        lappend tasks [list $corner $name [olax::size::cell 1.00 0.42 0.42 0.42]]
    }
}
set olax::size::worker_command [list [info nameofexecutable] $worker {
    string length $corner$name
}]
set results [olax::size::dispatch $tasks 2 [file join $scratch workers]]
set ok 1
foreach {task value} $results {
    if {$value != [string length [lindex $task 0][lindex $task 1]]} {
        set ok 0
    }
}
harness::record size_bench workers_in_order [expr {$ok && [llength $results] == 12}] \
    "[expr {[llength $results] / 2}] values back from two workers"
foreach {label script mode pattern} {
    worker_garbled  {return "1.0x"}       {}    {wrote a garbled value '1.0x'}
    worker_short    {return 1.0}          short {wrote [0-9]+ values for [0-9]+ predictions}
    worker_failed   {return 1.0}          exit  {worker stopped}
} {
    set olax::size::worker_command [list [info nameofexecutable] $worker $script $mode]
    expect_error $label $pattern {olax::size::dispatch $tasks 2 [file join $scratch workers]}
}
unset olax::size::worker_command

# the worker's own side refuses a jobs file it cannot read
foreach {label text pattern} [list \
    jobs_garbled   "\{tt_27 hold_snm \{Q1"    {is not a list of tasks} \
    jobs_short     "\{tt_27 hold_snm\}\n"     {holds a garbled task} \
] {
    set path [file join $scratch $label.tcl]
    olax::sweep::write_text $path $text
    expect_error $label $pattern [list olax::size::work $design {} $path [file join $scratch $label.out]]
}

# ----------------------------------------------------------------------------
# Short benches
# ----------------------------------------------------------------------------
# Read SNM rises with CR and write trip falls with PR; sf_m40, sf_27 and
# fs_150 are the worst three of both. The other figures always meet.
rename olax::size::tabulate olax::size::tabulate_tables
proc olax::size::tabulate {sweeps corners name candidates} {
    set values {}
    dict for {label sizes} $candidates {
        foreach corner $corners {
            dict set values $label $corner [stand_in $name $corner $sizes]
        }
    }
    return $values
}

proc stand_in {name corner sizes} {
    set offsets {sf_m40 0.00 sf_27 0.01 fs_150 0.02}
    set offset [expr {[dict exists $offsets $corner] ? [dict get $offsets $corner] : 0.10}]
    set cr [expr {[dict get $sizes Q1 w] / [dict get $sizes Q4 w]}]
    set pr [expr {[dict get $sizes Q2 w] / (2.0 * [dict get $sizes Q4 w])}]
    switch -- $name {
        read_snm          {expr {0.2 + 0.2 * $cr + $offset}}
        write_trip        {expr {1.5 - 0.2 * $pr + $offset}}
        hold_snm          {expr {1.2 + $offset}}
        retention_voltage {expr {0.5 - $offset}}
        leakage           {expr {0.5 - $offset}}
    }
}

# The bench stand-in takes its value from the script in bench_values,
# run with name and corner set, and logs every run.
rename olax::size::run_bench olax::size::run_bench_ngspice
proc olax::size::run_bench {design name corner sizes folder} {
    global bench_values bench_runs
    lappend bench_runs [list $name $corner]
    apply [list {name corner} $bench_values] $name $corner
}

set sizes [olax::size::cell 1.00 0.42 4.00 0.50]
set bench_values {return 0.70}
set bench_runs {}
olax::size::short_benches $design {} $sizes [file join $scratch bench]
set expect {{read_snm sf_m40} {read_snm sf_27} {read_snm fs_150} {write_trip sf_m40} {write_trip sf_27} {write_trip fs_150}}
harness::record size_bench bench_corners [expr {$bench_runs eq $expect}] "ran [join $bench_runs {, }]"

# R15: a bench at its target passes, one just under it stops the run and
# names the figure, the corner and the error
foreach {label values} {
    read_at_target     {expr {$name eq "read_snm" ? 0.36 : 0.70}}
    write_at_target    {expr {$name eq "write_trip" ? 0.56 : 0.70}}
} {
    set bench_values $values
    set passed [expr {![catch {olax::size::short_benches $design {} $sizes [file join $scratch bench]} message]}]
    harness::record size_bench $label $passed [expr {$passed ? "passed" : "stopped: $message"}]
}
foreach {label values pattern} {
    read_just_below    {expr {$name eq "read_snm" && $corner eq "sf_27" ? 0.3599 : 0.70}}
        {short bench read_snm at sf_27: simulated 0.3599 V misses the target 0.36 V, predicted 0.3780 V; the prediction erred by 18.1 mV}
    write_just_below   {expr {$name eq "write_trip" && $corner eq "fs_150" ? 0.5599 : 0.70}}
        {short bench write_trip at fs_150: simulated 0.5599 V misses the target 0.56 V, predicted 0.7200 V; the prediction erred by 160.1 mV}
} {
    set bench_values $values
    expect_error $label $pattern {olax::size::short_benches $design {} $sizes [file join $scratch bench]}
}

# ----------------------------------------------------------------------------
# Decks, logs and failed runs
# ----------------------------------------------------------------------------
# ngspice is replaced, so the deck and the parsing run without a simulator.
rename olax::size::run_bench {}
rename olax::size::run_bench_ngspice olax::size::run_bench
rename olax::sweep::ngspice olax::sweep::ngspice_run
proc olax::sweep::ngspice {folder deck what} {
    global ngspice_log ngspice_seen
    set ngspice_seen [list folder $folder deck [olax::input::slurp [file join $folder $deck] deck]]
    apply [list {what} $ngspice_log] $what
}

set ngspice_log {return "snm_v = 7.359514e-01\ncurrent_ua = 3.1e+01\n"}
set value [olax::size::run_bench $design read_snm sf_m40 $sizes [file join $scratch bench read_snm_sf_m40]]
harness::record size_bench parse [expr {$value == 0.7359514}] "read $value"

set deck [split [dict get $ngspice_seen deck] \n]
set bench [split [olax::input::slurp [file join $root benches read.sp] "read bench"] \n]
set include [file join $scratch bench read_snm_sf_m40 olax_bitcell.spice]
set head [list "olax size short bench read_snm at sf_m40" \
    ".include \"[olax::models::section $design sf]\"" ".temp -40" ".param vdd=3.3" ".include \"$include\""]
# the bench follows unchanged, $ROOT included, which the runner sets
set ok [expr {[lrange $deck 0 4] eq $head && [lrange $deck 5 end] eq [lrange $bench 1 end]}]
harness::record size_bench deck $ok "deck head [join [lrange $deck 0 4] { | }], then the bench without its title"

set netlist [olax::input::slurp $include "candidate netlist"]
set missing {}
foreach side {L R} {
    foreach device {Q1 Q2 Q3 Q4 Q5} role {pd pu pu ax ax} {
        set w [dict get $sizes $device w]
        set expect "w=$w l=1.00 [olax::sweep::geometry $design $role $w]"
        if {![regexp "\nX$device$side \[^\n\]*\\m[string map {. \\.} $expect]\n" $netlist]} {
            lappend missing X$device$side
        }
    }
}
harness::record size_bench netlist [expr {![llength $missing]}] \
    [expr {[llength $missing] ? "no size or geometry on $missing" : "ten devices with the sweep's diffusion geometry"}]

foreach {label log pattern} {
    garbled_figure   {return "snm_v = 7.3e-01x\n"}                {printed a garbled snm_v: '7.3e-01x'}
    nan_figure       {return "snm_v = nan\n"}                     {printed a garbled snm_v: 'nan'}
    empty_figure     {return "snm_v =\n"}                         {printed a garbled snm_v: ''}
    missing_figure   {return "snm crossings 3 lobes 2\n"}         {printed no snm_v}
    repeated_figure  {return "snm_v = 0.70\nsnm_v = 0.71\n"}      {printed snm_v 2 times}
    ngspice_error    {error "$what: ngspice: Error: snm undecided"} {short bench read_snm at sf_m40: ngspice: Error: snm undecided}
} {
    set ngspice_log $log
    expect_error $label $pattern {olax::size::run_bench $design read_snm sf_m40 $sizes [file join $scratch bench read_snm_sf_m40]}
}

# A failed bench stops olax size before it writes anything
set sizes_path [file join $scratch out olax_bitcell.sizes.tcl]
set tsv_path [file join $scratch out predicted.tsv]
set map_path [file join $scratch out map.tsv]
set stand_in_values $balanced
set stand_in_change {return $value}
foreach {label log pattern} {
    size_fails_on_error {
        if {[string match "*write_trip*" $what]} {
            error "$what: ngspice: Error: write side 0 does not start from its stored 1"
        }
        return "snm_v = 0.70\n"
    } {short bench write_trip at sf_m40: ngspice: Error: write side 0}
    size_fails_on_garbled {return "snm_v = 0.70\ntrip_v = 0.7 V\n"} {short bench write_trip at sf_m40 printed a garbled trip_v: '0.7 V'}
} {
    set ngspice_log $log
    file delete -force [file join $scratch out]
    set olax::size::known {}
    expect_error $label $pattern {olax::size::run $search_design {} $sizes_path $tsv_path [file join $scratch out] $map_path}
    harness::record size_bench ${label}_no_output \
        [expr {![file exists $sizes_path] && ![file exists $tsv_path] && ![file exists $map_path]}] \
        "no sizes file, predictions or map written"
}

rename olax::sweep::ngspice {}
rename olax::sweep::ngspice_run olax::sweep::ngspice
rename olax::size::tabulate {}
rename olax::size::tabulate_tables olax::size::tabulate
rename olax::size::compute {}
rename olax::size::compute_tables olax::size::compute

harness::finish size_bench
