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
# Stand-in predictions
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
# run with name, corner, cr and pr set, and logs every run.
rename olax::size::run_bench olax::size::run_bench_ngspice
proc olax::size::run_bench {design name corner sizes folder} {
    global bench_values bench_runs
    set cr [format %.3f [expr {[dict get $sizes Q1 w] / [dict get $sizes Q4 w]}]]
    set pr [format %.3f [expr {[dict get $sizes Q2 w] / (2.0 * [dict get $sizes Q4 w])}]]
    lappend bench_runs [list $name $corner $cr $pr]
    apply [list {name corner cr pr} $bench_values] $name $corner $cr $pr
}

proc chosen_text {sizes} {
    format "Q1 %s Q2 %s Q4 %s L %s" [dict get $sizes Q1 w] [dict get $sizes Q2 w] \
        [dict get $sizes Q4 w] [dict get $sizes Q1 l]
}

proc run_choice {values} {
    global bench_values bench_runs scratch design
    set bench_values $values
    set bench_runs {}
    olax::size::choose $design {} [file join $scratch bench]
}

# ----------------------------------------------------------------------------
# Worst three predicted corners reach the benches
# ----------------------------------------------------------------------------
set sizes [olax::size::cell 1.00 0.42 4.00 0.50]
set bench_values {return 0.70}
set bench_runs {}
olax::size::short_benches $design {} $sizes [file join $scratch bench]
set picked [lmap run $bench_runs {lrange $run 0 1}]
set expect {{read_snm sf_m40} {read_snm sf_27} {read_snm fs_150} {write_trip sf_m40} {write_trip sf_27} {write_trip fs_150}}
harness::record size_bench bench_corners [expr {$picked eq $expect}] "ran [join $picked {, }]"

# ----------------------------------------------------------------------------
# Target edges
# ----------------------------------------------------------------------------
foreach {label values expect} {
    read_at_target     {expr {$name eq "read_snm" ? 0.36 : 0.70}}    {}
    read_just_below    {expr {$name eq "read_snm" ? 0.3599 : 0.70}}  read_snm
    write_at_target    {expr {$name eq "write_trip" ? 0.56 : 0.70}}  {}
    write_just_below   {expr {$name eq "write_trip" ? 0.5599 : 0.70}} write_trip
} {
    set bench_values $values
    set missed [olax::size::short_benches $design {} $sizes [file join $scratch bench]]
    harness::record size_bench $label [expr {$missed eq $expect}] "missed: [expr {$missed eq {} ? {none} : $missed}]"
}

# ----------------------------------------------------------------------------
# Ratio steps
# ----------------------------------------------------------------------------
# The stand-ins choose CR 0.840 (Q1 0.42, Q4 0.50) and PR 4.000 at 0.50 um.
set chosen [run_choice {return 0.70}]
harness::record size_bench no_step [expr {[chosen_text $chosen] eq "Q1 0.42 Q2 4.00 Q4 0.50 L 0.50" && [llength $bench_runs] == 6}] \
    "chose [chosen_text $chosen] after [llength $bench_runs] bench runs"

# A read miss at CR 0.840 gives CR 1.000 (Q1 and Q4 0.42), where PR falls
# to 4.167 because the write target then bounds it.
set chosen [run_choice {expr {$name eq "read_snm" && $cr eq "0.840" ? 0.30 : 0.70}}]
set ratios [lsort -unique [lmap run $bench_runs {lindex $run 2}]]
harness::record size_bench cr_steps_up \
    [expr {[chosen_text $chosen] eq "Q1 0.42 Q2 3.50 Q4 0.42 L 0.50" && $ratios eq {0.840 1.000} && [llength $bench_runs] == 12}] \
    "chose [chosen_text $chosen], benches at CR $ratios, [llength $bench_runs] runs"

set chosen [run_choice {expr {$name eq "write_trip" && $pr eq "4.000" ? 0.50 : 0.70}}]
set ratios [lsort -unique -real [lmap run $bench_runs {lindex $run 3}]]
harness::record size_bench pr_steps_down \
    [expr {[chosen_text $chosen] eq "Q1 0.42 Q2 3.50 Q4 0.50 L 0.50" && $ratios eq {3.500 4.000} && [llength $bench_runs] == 12}] \
    "chose [chosen_text $chosen], benches at PR $ratios, [llength $bench_runs] runs"

set chosen [run_choice {expr {($name eq "read_snm" && $cr eq "0.840") || ($name eq "write_trip" && $pr eq "4.000") ? 0.30 : 0.70}}]
harness::record size_bench both_step [expr {[chosen_text $chosen] eq "Q1 0.42 Q2 3.00 Q4 0.42 L 0.50"}] \
    "chose [chosen_text $chosen] after [llength $bench_runs] bench runs"

# A read bench that always misses walks CR to the end of the grid once
set bench_runs {}
expect_error grid_exhausted {L 0.50 um: the short benches missed and no grid ratio is left} \
    {run_choice {expr {$name eq "read_snm" ? 0.30 : 0.70}}}
set ratios [lmap run $bench_runs {if {[lindex $run 0] ne "read_snm" || [lindex $run 1] ne "sf_m40"} continue; lindex $run 2}]
set distinct [lsort -unique -real [lmap pair [olax::size::ratio_pairs [dict get $design grid pd w] [dict get $design grid ax w]] {format %.3f [lindex $pair 0]}]]
harness::record size_bench grid_bounded [expr {$ratios eq $distinct}] \
    "[llength $ratios] read benches at sf_m40, one per grid ratio ([llength $distinct])"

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
    ".lib \"[olax::input::model_library $design]\" sf" ".temp -40" ".param vdd=3.3" ".include \"$include\""]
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
    expect_error $label $pattern {olax::size::run $design {} $sizes_path $tsv_path [file join $scratch bench]}
    harness::record size_bench ${label}_no_output [expr {![file exists $sizes_path] && ![file exists $tsv_path]}] \
        "no sizes file and no predictions written"
}

rename olax::sweep::ngspice {}
rename olax::sweep::ngspice_run olax::sweep::ngspice
rename olax::size::tabulate {}
rename olax::size::tabulate_tables olax::size::tabulate

harness::finish size_bench
