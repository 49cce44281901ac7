#!/usr/bin/env tclsh
# ============================================================================
# cost.tcl    sizing cost against a grid search and an optimiser
# ============================================================================

package require Tcl 8.6
package require cmdline

set olax_root [file normalize [file join [file dirname [info script]] ..]]
foreach part {input sweep tables engine size report} {
    source [file join $olax_root tool lib $part.tcl]
}
source [file join $olax_root layout olax_bitcell_outline.tcl]
source [file join $olax_root runs scratch.tcl]

namespace eval olax::cost {
    variable benches {
        hold_snm          {bench hold       figure snm_v}
        read_snm          {bench read       figure snm_v}
        write_trip        {bench write      figure trip_v}
        retention_voltage {bench retention  figure drv_v}
        leakage           {bench leakage    figure current_na}
    }
    variable scored {hold_snm read_snm write_trip}

    # relative run time of each bench, for sharing runs out
    variable weights {hold_snm 2 read_snm 2 write_trip 3 retention_voltage 30 leakage 1}

    # simulated values stand where olax size keeps its predictions
    variable tag simulated

    variable searches {tool grid optimiser}
    variable short_corner tt_27
    variable short_cells {
        {0.90 1.25 0.42}
        {0.60 1.00 0.42}
        {1.20 2.00 0.50}
    }
    variable length 1.00
    variable seed 7
}

set usage {cost.tcl VERB ?options?

  run     ?-workers N? ?-build DIR? ?-out FILE?
                      the tool from cold, the grid search and the optimiser
                      on the L 1.00 um grid, then the report (runs/cost.md)
  short   ?-workers N? ?-build DIR?
                      the same three searches on three cells at one corner
  report  ?-build DIR? ?-out FILE?
                      the report from the results of a run
  search  -build DIR -workers N ?-form full|short? NAME
  score   -cells FILE -out FILE -build DIR -workers N ?-form full|short?
  work    -jobs FILE -out FILE
                      parts of a run, started by the verbs above

Run from the project's root.}

# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

# A folder holding an ngspice that notes each start in a count file and
# then runs the real one
proc olax::cost::counter {folder} {
    set real [auto_execok ngspice]
    if {$real eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    set path [file join $folder ngspice]
    olax::sweep::write_text $path [join [list "#!/bin/sh" \
        {echo "$$ $PWD" >> "$OLAX_COST_COUNT"} \
        "exec [lindex $real 0] \"\$@\""] \n]\n
    file attributes $path -permissions 0755
    return $path
}

# CPU seconds of the children that this process has waited for
proc olax::cost::child_seconds {} {
    set text [olax::input::slurp /proc/self/stat "process status"]
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    set user [lindex $fields 13]
    set system [lindex $fields 14]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "cannot read the children's CPU time from /proc/self/stat"
    }
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks < 1} {
        error "cannot read the clock tick of the CPU times"
    }
    expr {double($user + $system) / $ticks}
}

proc olax::cost::count_of {path} {
    if {![file exists $path]} {
        return 0
    }
    set text [olax::input::slurp $path "ngspice count" 1]
    llength [split [string trimright $text \n] \n]
}

# Runs one search as a child process with the counting ngspice first on
# PATH; returns {runs cpu_seconds wall_seconds}
proc olax::cost::measure {name folder command} {
    global env
    set bin [file join $folder bin]
    counter $bin
    set count [file normalize [file join $folder ngspice.count]]
    file delete $count
    set saved_path $env(PATH)
    set env(PATH) "[file normalize $bin]:$saved_path"
    set env(OLAX_COST_COUNT) $count
    set before [child_seconds]
    set start [clock milliseconds]
    set failed [catch {exec {*}$command >@ stdout 2>@ stderr} message]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[child_seconds] - $before}]
    set env(PATH) $saved_path
    unset env(OLAX_COST_COUNT)
    if {$failed} {
        error "search $name failed: $message"
    }
    list [count_of $count] $cpu $wall
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# One bench at one corner in its own folder. A cell that the write bench
# cannot flip has no write trip, which is marked rather than fatal.
proc olax::cost::run_bench {design name corner sizes folder} {
    variable benches
    file delete -force $folder
    file mkdir $folder
    set cell [file normalize [file join $folder olax_bitcell.spice]]
    olax::sweep::write_text $cell [olax::size::cell_netlist $design $sizes]
    set bench [dict get $benches $name bench]
    set text [olax::input::slurp [file join $olax::sweep::root benches $bench.sp] "bench $bench"]
    set what "$bench bench at $corner"
    olax::sweep::write_text [file join $folder deck.sp] \
        [olax::size::bench_deck $design $text "cost $what" $corner $cell]
    if {[catch {olax::sweep::ngspice $folder deck.sp $what} log]} {
        if {$name eq "write_trip" && [nowrite $log]} {
            return nowrite
        }
        error $log $::errorInfo
    }
    olax::size::bench_figure $log [dict get $benches $name figure] $what
}

proc olax::cost::nowrite {message} {
    regexp {Error: write side [01] (crosses 0 times|does not end holding the new data)} $message
}

# One value a line, in the order of the jobs file
proc olax::cost::work {design jobs_path out_path} {
    set tasks [olax::input::slurp $jobs_path "jobs file"]
    if {[catch {llength $tasks}]} {
        error "jobs file $jobs_path is not a list of tasks"
    }
    set folder [file join [file dirname $out_path] run]
    set lines {}
    foreach task $tasks {
        if {[catch {llength $task} count] || $count != 3} {
            error "jobs file $jobs_path holds a garbled task: $task"
        }
        lassign $task name corner sizes
        lappend lines [run_bench $design $name $corner $sizes $folder]
    }
    olax::sweep::write_text $out_path "[join $lines \n]\n"
}

# Whether a text is a finite number in plain decimal or exponent form, as
# ngspice prints one (not NaN or Inf, which Tcl takes as doubles)
proc olax::cost::number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs($text) <= 1e30}
}

# A worker's value: a number, or nowrite for a write trip
proc olax::cost::value {text name what} {
    if {$text eq "nowrite" && $name eq "write_trip"} {
        return nowrite
    }
    if {![number $text]} {
        error "$what gave a garbled $name: '$text'"
    }
    return $text
}

# Runs every task {name corner sizes} not simulated yet, on as many
# workers, heaviest first to the least loaded worker
proc olax::cost::simulate {design tasks folder workers} {
    variable weights
    variable tag
    set todo {}
    set seen {}
    foreach task $tasks {
        lassign $task name corner sizes
        set key [olax::size::key $tag $corner $name $sizes]
        if {![dict exists $olax::size::known $key] && ![dict exists $seen $key]} {
            dict set seen $key 1
            lappend todo $task
        }
    }
    if {![llength $todo]} {
        return 0
    }
    set workers [expr {max(1, min($workers, [llength $todo]))}]
    for {set index 0} {$index < $workers} {incr index} {
        set loads($index) 0
        set jobs($index) {}
    }
    set order [lsort -stride 2 -index 0 -integer -decreasing \
        [concat {*}[lmap task $todo {list [dict get $weights [lindex $task 0]] $task}]]]
    foreach {weight task} $order {
        set least 0
        for {set index 1} {$index < $workers} {incr index} {
            if {$loads($index) < $loads($least)} {
                set least $index
            }
        }
        incr loads($least) $weight
        lappend jobs($least) $task
    }

    # one folder and one process a worker
    file delete -force $folder
    set pipes {}
    for {set index 0} {$index < $workers} {incr index} {
        set place [file join $folder worker$index]
        file mkdir $place
        olax::sweep::write_text [file join $place jobs.tcl] "[join [lmap task $jobs($index) {list $task}] \n]\n"
        set command [list [info nameofexecutable] [file join $::olax_root runs cost.tcl] work \
            -jobs [file join $place jobs.tcl] -out [file join $place values.txt]]
        lappend pipes $index [open |[concat $command [list 2>@1]] r]
    }
    set failures {}
    foreach {index pipe} $pipes {
        set output [read $pipe]
        if {[catch {close $pipe}]} {
            lappend failures "worker $index: [string trim $output]"
        }
    }
    if {[llength $failures]} {
        error "benches failed: [join $failures {; }]"
    }
    foreach {index pipe} $pipes {
        set path [file join $folder worker$index values.txt]
        set values [split [string trimright [olax::input::slurp $path "worker values" 1] \n] \n]
        if {[llength $values] != [llength $jobs($index)]} {
            error "worker $index wrote [llength $values] values for [llength $jobs($index)] benches"
        }
        foreach task $jobs($index) text $values {
            lassign $task name corner sizes
            dict set ::olax::size::known [olax::size::key $tag $corner $name $sizes] \
                [value $text $name "worker $index"]
        }
    }
    return [llength $todo]
}

# ----------------------------------------------------------------------------
# Score and pick
# ----------------------------------------------------------------------------

# The score of a cell over the corners given, by the rule of olax size:
# the least of its hold, read and write margins beyond target, each at its
# worst corner. Returns the scored row.
proc olax::cost::scored {design sizes corners order} {
    variable tag
    olax::size::scored_row $design $tag [dict create order $order sizes $sizes stage screen] $corners
}

# Retention and leakage at their worst corners of the corner sets
# {figure corners} given, against their targets
proc olax::cost::constrained {design row corners} {
    variable tag
    set sizes [dict get $row sizes]
    foreach name {retention_voltage leakage} field {retention leakage} {
        set target [dict get $design targets $name]
        set values [olax::size::values $tag [dict get $corners $name] $name $sizes]
        lassign [olax::size::worst $values [dict get $target sense]] corner value
        dict set row $field $value
        if {[dict get $row qualifies] && ![olax::size::meets $value $target]} {
            dict set row qualifies 0
            dict set row reason $field
        }
    }
    return $row
}

# Screen scores of every cell, then every corner with retention and
# leakage for the cells screened within the tolerance of the best full
# score, until no such cell is left, as olax size does with predictions.
# Returns the rows.
proc olax::cost::grid_search {design cells screen full folder workers} {
    variable scored
    set tolerance [dict get $design size tolerance]
    set tasks {}
    foreach sizes $cells {
        foreach name $scored {
            foreach corner [dict get $screen $name] {
                lappend tasks [list $name $corner $sizes]
            }
        }
    }
    simulate $design $tasks [file join $folder screen] $workers
    set rows {}
    set order 0
    foreach sizes $cells {
        lappend rows [scored $design $sizes $screen $order]
        incr order
    }

    set round 0
    while 1 {
        set next [near $rows $tolerance]
        if {![llength $next]} {
            break
        }
        set tasks {}
        foreach index $next {
            set sizes [dict get [lindex $rows $index] sizes]
            foreach name [dict keys $full] {
                foreach corner [dict get $full $name] {
                    lappend tasks [list $name $corner $sizes]
                }
            }
        }
        simulate $design $tasks [file join $folder full[incr round]] $workers
        foreach index $next {
            set row [lindex $rows $index]
            set full_row [scored $design [dict get $row sizes] $full [dict get $row order]]
            dict set full_row screen_score [dict get $row score]
            dict set full_row stage full
            if {[dict exists $full_row score]} {
                set full_row [constrained $design $full_row $full]
            }
            lset rows $index $full_row
        }
    }
    return $rows
}

# Indexes of the screened rows with a score of 0 or more within the
# tolerance of the best full score, or of the best screened score while
# no cell has qualified at every corner
proc olax::cost::near {rows tolerance} {
    set best ""
    set bound ""
    foreach row $rows {
        if {![dict exists $row score] || [dict get $row score] < 0} {
            continue
        }
        if {[dict get $row stage] eq "full"} {
            if {[dict get $row qualifies] && ($best eq "" || [dict get $row score] > $best)} {
                set best [dict get $row score]
            }
        } elseif {$bound eq "" || [dict get $row score] > $bound} {
            set bound [dict get $row score]
        }
    }
    if {$bound eq ""} {
        return {}
    }
    set threshold [expr {$best eq "" ? $bound - $tolerance : $best - $tolerance}]
    set next {}
    set index 0
    foreach row $rows {
        if {[dict get $row stage] eq "screen" && [dict exists $row score] &&
            [dict get $row score] >= 0 && [dict get $row score] >= $threshold - 1e-12} {
            lappend next $index
        }
        incr index
    }
    return $next
}

# The qualifying row that olax size's rule picks among the full rows
proc olax::cost::choose {design rows} {
    set entries {}
    foreach row $rows {
        if {[dict get $row stage] eq "full" && [dict get $row qualifies]} {
            set sizes [dict get $row sizes]
            lappend entries [dict create order [dict get $row order] score [dict get $row score] \
                second [dict get $row second] area [lindex [olax::outline::size $sizes] 2] sizes $sizes]
        }
    }
    set chosen [olax::size::pick $entries [dict get $design size tolerance]]
    lindex $rows [dict get $chosen order]
}

# ----------------------------------------------------------------------------
# Forms of the searches
# ----------------------------------------------------------------------------

proc olax::cost::cells {design form} {
    variable short_cells
    variable length
    if {$form eq "short"} {
        return [lmap widths $short_cells {olax::size::cell $length {*}$widths}]
    }
    olax::size::grid_cells $design $length
}

# Screen and every-corner sets {figure corners} of a form
proc olax::cost::corner_sets {design form} {
    variable scored
    variable short_corner
    set full {}
    if {$form eq "short"} {
        foreach name [concat $scored retention_voltage leakage] {
            dict set full $name [list $short_corner]
        }
        set screen [dict filter $full key {*}$scored]
    } else {
        foreach name [concat $scored retention_voltage leakage] {
            dict set full $name [dict get $design targets $name corners]
        }
        set screen [dict get $design size screen]
    }
    list $screen $full
}

proc olax::cost::corners {design form} {
    variable short_corner
    expr {$form eq "short" ? [list $short_corner] : [dict keys [dict get $design corners]]}
}

proc olax::cost::widths {sizes} {
    lmap device {Q1 Q2 Q4} {olax::size::size_text [dict get $sizes $device w]}
}

# ----------------------------------------------------------------------------
# The three searches
# ----------------------------------------------------------------------------

# Runs up to workers commands at once; fails if any fails
proc olax::cost::pool {commands workers logs} {
    set running {}
    set failures {}
    set queue [lmap command $commands log $logs {list $command $log}]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $workers} {
            lassign [lindex $queue 0] command log
            set queue [lrange $queue 1 end]
            lappend running [open |[concat $command [list 2>@1]] r] $log
        }
        lassign $running pipe log
        set running [lrange $running 2 end]
        olax::sweep::write_text $log [read $pipe]
        if {[catch {close $pipe}]} {
            lappend failures "see $log"
        }
    }
    if {[llength $failures]} {
        error "runs failed: [join $failures {; }]"
    }
}

# The tool from cold: the sweeps, then olax size with its short benches.
# The short form sweeps one corner, predicts the three cells there and
# runs the read and write benches on the best of them.
proc olax::cost::tool {design folder workers form} {
    set olax [list [info nameofexecutable] [file join $::olax_root tool olax]]
    set build [file normalize [file join $folder build]]
    file delete -force $build
    file mkdir $build
    set commands {}
    set logs {}
    foreach corner [corners $design $form] {
        lappend commands [concat $olax [list sweep -corner $corner -build $build]]
        lappend logs [file join $build sweep_$corner.log]
    }
    pool $commands $workers $logs

    set sweeps [file join $build sweep]
    if {$form eq "full"} {
        set sizes_path [file join $build olax_bitcell.sizes.tcl]
        set ::env(JOBS) $workers
        exec {*}$olax size -build $build -sizes $sizes_path >@ stdout 2>@ stderr
        unset ::env(JOBS)
        # the sizes file's layout of the dict, made plain so that the
        # chosen cell's simulated values are found under the grid's keys
        set sizes [dict map {device entry} [olax::size::read_sizes $sizes_path] {
            dict create w [dict get $entry w] l [dict get $entry l]
        }]
        return [dict create sizes $sizes score [map_score [file join $build size map.tsv]]]
    }

    variable short_corner
    olax::engine::configure $design
    lassign [corner_sets $design short] screen
    set tasks {}
    foreach sizes [cells $design short] {
        foreach name {hold_snm read_snm write_trip} {
            lappend tasks [list $short_corner $name $sizes]
        }
    }
    set ::olax::size::made 0
    olax::size::evaluate $design $sweeps $tasks [file join $build work]
    set rows {}
    set order 0
    foreach sizes [cells $design short] {
        set row [olax::size::scored_row $design $sweeps [dict create order $order sizes $sizes] $screen]
        dict set row stage full
        lappend rows $row
        incr order
    }
    set entries {}
    foreach row $rows {
        if {[dict exists $row score]} {
            lappend entries [dict create order [dict get $row order] score [dict get $row score] \
                second [dict get $row second] area [lindex [olax::outline::size [dict get $row sizes]] 2] \
                sizes [dict get $row sizes]]
        }
    }
    set chosen [olax::size::pick $entries [dict get $design size tolerance]]
    set sizes [dict get $chosen sizes]
    foreach name {read_snm write_trip} {
        run_bench $design $name $short_corner $sizes [file join $build bench_$name]
    }
    dict create sizes $sizes score [dict get $chosen score]
}

# Score of the chosen row of the map that olax size wrote
proc olax::cost::map_score {path} {
    set lines [split [string trimright [olax::input::slurp $path "olax size map"] \n] \n]
    set header [split [lindex $lines 0] \t]
    set column [lsearch -exact $header score]
    set mark [lsearch -exact $header chosen]
    if {$column < 0 || $mark < 0} {
        error "$path has no score or chosen column"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$path holds a garbled row: $line"
        }
        if {[lindex $fields $mark] eq "*"} {
            lappend found [lindex $fields $column]
        }
    }
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "$path marks [llength $found] chosen rows with a score"
    }
    lindex $found 0
}

# Screen score of a grid row: the score over the screen corners, kept
# apart for a row taken on to every corner; "" for a row with no score
proc olax::cost::screen_score {row} {
    if {[dict get $row stage] eq "full"} {
        return [dict get $row screen_score]
    }
    expr {[dict exists $row score] ? [dict get $row score] : ""}
}

proc olax::cost::grid {design folder workers form} {
    lassign [corner_sets $design $form] screen full
    set rows [grid_search $design [cells $design $form] $screen $full $folder $workers]
    set chosen [choose $design $rows]
    set stages {}
    foreach row $rows {
        dict incr stages [dict get $row stage]
    }
    set best ""
    foreach row $rows {
        set score [screen_score $row]
        if {$score ne "" && ($best eq "" || $score > $best)} {
            set best $score
        }
    }
    save_values [file join $folder values.tcl]
    dict create sizes [dict get $chosen sizes] score [dict get $chosen score] \
        second [dict get $chosen second] retention [dict get $chosen retention] \
        leakage [dict get $chosen leakage] cells [llength $rows] stages $stages best_screen $best \
        rows [lmap row $rows {dict filter $row key order sizes stage score second reason retention leakage screen_score}]
}

# The optimiser runs in Python and asks for screen scores a generation at
# a time through the score verb
proc olax::cost::optimiser {design folder workers form} {
    variable seed
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set grid [dict get $design grid]
    set axes [expr {$form eq "short" ? [list [llength [cells $design short]]] :
        [list [llength [dict get $grid pd w]] [llength [dict get $grid pu w]] [llength [dict get $grid ax w]]]}]
    set log [file join $folder evaluations.txt]
    file delete $log
    exec $python [file join $::olax_root runs cost_evolution.py] \
        --axes [join $axes ,] --seed $seed --form $form --workers $workers \
        --build [file normalize $folder] --log $log \
        --score [list [info nameofexecutable] [file join $::olax_root runs cost.tcl]] >@ stdout 2>@ stderr
    set evaluations [read_evaluations $log [llength $axes]]
    set best ""
    foreach entry $evaluations {
        lassign $entry index cell score
        if {$score ne "nowrite" && ($best eq "" || $score > [lindex $best 2])} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "the optimiser found no cell with a write trip"
    }
    dict create sizes [sizes_of $design $form [lindex $best 1]] score [lindex $best 2] \
        evaluations $evaluations
}

# Evaluation log of the optimiser: one "index cell score" line each, the
# indexes counting up from 1 and each cell of COUNT grid indexes
proc olax::cost::read_evaluations {path count} {
    set entries {}
    set number 0
    foreach line [split [string trimright [olax::input::slurp $path "optimiser log"] \n] \n] {
        incr number
        if {![regexp {^(\d+)\s+(\d+(?:,\d+)*)\s+(\S+)$} $line -> index cell score] ||
            $index != $number || [llength [split $cell ,]] != $count ||
            ($score ne "nowrite" && ![number $score])} {
            error "optimiser log $path line $number is garbled: '$line'"
        }
        lappend entries [list $index [split $cell ,] $score]
    }
    return $entries
}

# Cell of an index tuple: grid indexes of Q1, Q2 and Q4, or the position
# in the short form's list
proc olax::cost::sizes_of {design form cell} {
    variable length
    if {$form eq "short"} {
        set cells [cells $design short]
        if {[llength $cell] != 1 || [lindex $cell 0] >= [llength $cells]} {
            error "no short-form cell $cell"
        }
        return [lindex $cells [lindex $cell 0]]
    }
    set grid [dict get $design grid]
    if {[llength $cell] != 3} {
        error "a grid cell has three indexes, not '$cell'"
    }
    set widths {}
    foreach index $cell role {pd pu ax} {
        set values [dict get $grid $role w]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $values]} {
            error "index $index is off the $role grid"
        }
        lappend widths [lindex $values $index]
    }
    olax::size::cell $length {*}$widths
}

# Screen scores of a batch of cells for the optimiser, nowrite for a cell
# that cannot be written; values already simulated are read back first
proc olax::cost::score_batch {design cells_path out_path folder workers form} {
    set memo [file join $folder values.tcl]
    load_values $memo
    lassign [corner_sets $design $form] screen
    set batch {}
    foreach line [split [string trim [olax::input::slurp $cells_path "cells file"]] \n] {
        lappend batch [split [string trim $line] ,]
    }
    set tasks {}
    foreach cell $batch {
        set sizes [sizes_of $design $form $cell]
        foreach name [dict keys $screen] {
            foreach corner [dict get $screen $name] {
                lappend tasks [list $name $corner $sizes]
            }
        }
    }
    simulate $design $tasks [file join $folder runs] $workers
    set lines {}
    foreach cell $batch {
        set row [scored $design [sizes_of $design $form $cell] $screen 0]
        lappend lines "[join $cell ,] [expr {[dict exists $row score] ? [dict get $row score] : "nowrite"}]"
    }
    save_values $memo
    olax::sweep::write_text $out_path "[join $lines \n]\n"
}

proc olax::cost::save_values {path} {
    variable tag
    set lines {}
    dict for {key value} $olax::size::known {
        if {[lindex $key 1] eq $tag} {
            lappend lines [list [lrange $key 2 end] $value]
        }
    }
    olax::sweep::write_text $path "[join $lines \n]\n"
}

proc olax::cost::load_values {path} {
    variable tag
    if {![file exists $path]} {
        return
    }
    foreach line [split [string trimright [olax::input::slurp $path "simulated values" 1] \n] \n] {
        if {[catch {llength $line} count] || $count != 2 || [llength [lindex $line 0]] != 3} {
            error "simulated values $path hold a garbled line: $line"
        }
        lassign $line key value
        lassign $key corner name sizes
        dict set ::olax::size::known [olax::size::key $tag $corner $name $sizes] [value $value $name $path]
    }
}

# ----------------------------------------------------------------------------
# Every-corner scores of the chosen cells
# ----------------------------------------------------------------------------

# Each search's chosen cell scored at every corner with retention and
# leakage, from the grid search's values where it has them; the runs this
# needs beyond them are charged to no search
proc olax::cost::check {design folder workers form results} {
    lassign [corner_sets $design $form] screen full
    load_values [file join $folder grid values.tcl]
    set tasks {}
    dict for {search result} $results {
        set sizes [dict get $result sizes]
        foreach name [dict keys $full] {
            foreach corner [dict get $full $name] {
                lappend tasks [list $name $corner $sizes]
            }
        }
    }
    set extra [simulate $design $tasks [file join $folder check] $workers]
    set checked {}
    dict for {search result} $results {
        set row [scored $design [dict get $result sizes] $full 0]
        if {[dict exists $row score]} {
            set row [constrained $design $row $full]
        }
        dict set checked $search $row
    }
    list $checked $extra
}

# ----------------------------------------------------------------------------
# Verbs
# ----------------------------------------------------------------------------

proc olax::cost::search {design name folder workers form} {
    olax::engine::configure $design
    set result [$name $design $folder $workers $form]
    olax::sweep::write_text [file join $folder result.tcl] "$result\n"
}

# The three searches one after the other, each measured as a child
# process, then the every-corner check of their choices
proc olax::cost::run_all {design build workers form} {
    variable searches
    set script [file join $::olax_root runs cost.tcl]
    set results {}
    foreach name $searches {
        set folder [file normalize [file join $build $name]]
        file delete -force $folder
        file mkdir $folder
        puts "== $name search ($form form, $workers workers)"
        lassign [measure $name $folder [list [info nameofexecutable] $script search \
            -build $folder -workers $workers -form $form $name]] runs cpu wall
        set result [olax::input::slurp [file join $folder result.tcl] "result of the $name search"]
        dict set result runs $runs
        dict set result cpu $cpu
        dict set result wall $wall
        olax::sweep::write_text [file join $folder result.tcl] "$result\n"
        puts [format "   %s: %d ngspice runs, %.1f CPU s, %.1f s, cell %s" $name $runs $cpu $wall \
            [widths [dict get $result sizes]]]
        dict set results $name $result
    }
    olax::engine::configure $design
    lassign [check $design $build $workers $form $results] checked extra
    set revision [expr {[catch {exec git -C $::olax_root rev-parse --short HEAD} text] ? "unknown" : $text}]
    olax::sweep::write_text [file join $build check.tcl] \
        "[list checked $checked extra $extra workers $workers form $form revision $revision]\n"
    return $results
}

proc olax::cost::read_results {build} {
    variable searches
    set results {}
    foreach name $searches {
        set path [file join $build $name result.tcl]
        set result [olax::input::slurp $path "result of the $name search"]
        if {[catch {dict size $result}]} {
            error "$path is not a dict"
        }
        foreach key {sizes runs cpu wall} {
            if {![dict exists $result $key]} {
                error "$path has no $key"
            }
        }
        if {![string is integer -strict [dict get $result runs]] || [dict get $result runs] < 1} {
            error "$path gives no ngspice run"
        }
        dict set results $name $result
    }
    set check [olax::input::slurp [file join $build check.tcl] "check of the chosen cells"]
    list $results $check
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# "N x fewer" of a count against the tool's, or "N x more"
proc olax::cost::ratio_text {value tool} {
    if {$tool <= 0 || $value <= 0} {
        error "cannot take a ratio of $value against $tool"
    }
    set ratio [expr {double($value) / $tool}]
    if {$ratio >= 1} {
        return "[ratio_number $ratio] x fewer"
    }
    return "[ratio_number [expr {1.0 / $ratio}]] x more"
}

proc olax::cost::ratio_number {value} {
    format [expr {$value >= 10 ? "%.0f" : "%.1f"}] $value
}

# Runs the optimiser spent up to and including its first cell within the
# tolerance of a score; {} when it never got there
proc olax::cost::runs_to_reach {evaluations runs_per_cell score tolerance} {
    foreach entry $evaluations {
        lassign $entry index cell value
        if {$value ne "nowrite" && $value >= $score - $tolerance - 1e-12} {
            return [list $index [expr {$index * $runs_per_cell}] $value]
        }
    }
    return {}
}

# A run count beside its hand count
proc olax::cost::count_text {runs hand parts} {
    if {$runs == $hand} {
        return "which is the hand count of $parts"
    }
    return "which differs from the hand count of $hand ($parts)"
}

# Whether the tool's choice is within the tolerance of the grid search's
# best every-corner score and meets retention and leakage
proc olax::cost::verdict {tool_row best tolerance} {
    if {![dict exists $tool_row score] || ![dict get $tool_row qualifies]} {
        return 0
    }
    expr {[dict get $tool_row score] >= $best - $tolerance - 1e-12}
}

# Why signoff/pending disagrees with the verdict on the tool's choice: the
# row miss:cost/choice must stand exactly when the choice is not within
# the tolerance of the grid search's best. Empty when they agree.
proc olax::cost::pending_disagrees {within path} {
    set text [olax::input::slurp $path "signoff/pending"]
    set listed [regexp -line {^miss:cost/choice\s} $text]
    if {$within && $listed} {
        return "the tool's choice is within the tolerance, so the row miss:cost/choice of $path is stale"
    }
    if {!$within && !$listed} {
        return "the tool's choice is not within the tolerance, and $path has no row miss:cost/choice"
    }
    return ""
}

# The best every-corner score of the grid search's qualifying rows, those
# taken to every corner with a score and no reason against them
proc olax::cost::grid_best {rows} {
    set best ""
    foreach row $rows {
        if {[dict get $row stage] eq "full" && [dict exists $row score] && [dict get $row reason] eq "" &&
            ($best eq "" || [dict get $row score] > [dict get $best score])} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "the grid search has no qualifying cell"
    }
    return $best
}

proc olax::cost::cell_text {sizes} {
    join [widths $sizes] " / "
}

proc olax::cost::score_text {row} {
    if {![dict exists $row score]} {
        return "no write trip"
    }
    set text [format %.4f [dict get $row score]]
    if {![dict get $row qualifies]} {
        append text " (fails [dict get $row reason])"
    }
    return $text
}

proc olax::cost::write_report {design build out} {
    variable searches
    variable length
    variable seed
    lassign [read_results $build] results check
    foreach key {checked extra workers form revision} {
        if {![dict exists $check $key]} {
            error "the check of the chosen cells has no $key"
        }
    }
    if {[dict get $check form] ne "full"} {
        error "the results in $build are of the [dict get $check form] form, not of a full run"
    }
    set checked [dict get $check checked]
    set tolerance [dict get $design size tolerance]
    set tool [dict get $results tool]
    set grid [dict get $results grid]
    set optimiser [dict get $results optimiser]
    set best [grid_best [dict get $grid rows]]
    set screen_runs 0
    dict for {name corners} [dict get $design size screen] {
        incr screen_runs [llength $corners]
    }
    set reached [runs_to_reach [dict get $optimiser evaluations] $screen_runs [dict get $grid best_screen] $tolerance]
    set within [verdict [dict get $checked tool] [dict get $best score] $tolerance]
    set disagreement [pending_disagrees $within [file join $::olax_root signoff pending]]
    if {$disagreement ne ""} {
        error $disagreement
    }
    set revision [dict get $check revision]
    set writer [expr {[catch {exec git -C $::olax_root rev-parse --short HEAD} text] ? "unknown" : $text}]

    set lines [list "# Cost of the sizing against a full-butterfly search" ""]
    lappend lines "The sizing claims to reach the bit cell of a full-butterfly search for a small part of its simulations. This report measures the claim on the L = [olax::size::size_text $length] µm grid of design/olax.dict ([llength [dict get $design grid pd w]] pull-down, [llength [dict get $design grid pu w]] pull-up and [llength [dict get $design grid ax w]] access widths, [dict get $grid cells] cells). `tclsh runs/cost.tcl run -workers [dict get $check workers]` (runs/cost.tcl) ran the three searches one after the other on commit $revision, with [dict get $check workers] ngspice runs at once, one thread each, and `tclsh runs/cost.tcl report` wrote this report from their results on commit $writer. A counting ngspice placed first on PATH counted every ngspice run of a search, and the CPU seconds are those of the search's process and all its children, read from /proc/self/stat."
    lappend lines "" "## 1. Searches side by side" ""
    lappend lines "The following table gives the cost and the choice of each search. A cell is given by its pull-down, pull-up and access widths (Q1 / Q2 / Q4, µm) at L = [olax::size::size_text $length] µm. The own score is what the search ranked by: the tool's predicted score, and the simulated screen-corner score for the optimiser. The every-corner score is the least of the hold SNM, read SNM and write trip margins beyond target at all 15 corners, simulated on the schematic, with retention and leakage against their targets. The ratios give the tool's saving against each search."
    lappend lines ""
    set rows {}
    foreach name $searches label {"olax size from cold" "full-butterfly grid search" "differential evolution (SciPy)"} {
        set result [dict get $results $name]
        set own [expr {$name eq "tool" ? "[format %.4f [dict get $result score]] predicted" :
            ($name eq "grid" ? "[format %.4f [dict get $result score]]" : "[format %.4f [dict get $result score]] screen")}]
        lappend rows [list $label [dict get $result runs] [format %.1f [dict get $result cpu]] \
            [format %.1f [dict get $result wall]] [cell_text [dict get $result sizes]] $own \
            [score_text [dict get $checked $name]] \
            [expr {$name eq "tool" ? "-" : [ratio_text [dict get $result runs] [dict get $tool runs]]}] \
            [expr {$name eq "tool" ? "-" : [ratio_text [dict get $result cpu] [dict get $tool cpu]]}]]
    }
    lappend lines {*}[olax::report::table {Search "ngspice runs" "CPU s" "Wall s" "Cell (µm)" "Own score (V)" "Every-corner score (V)" "Runs, tool against it" "CPU, tool against it"} $rows]
    lappend lines "" [format "The tool made %s ngspice runs than the grid search and spent %s CPU seconds, and made %s runs than the optimiser and spent %s CPU seconds." \
        [ratio_text [dict get $grid runs] [dict get $tool runs]] [ratio_text [dict get $grid cpu] [dict get $tool cpu]] \
        [ratio_text [dict get $optimiser runs] [dict get $tool runs]] [ratio_text [dict get $optimiser cpu] [dict get $tool cpu]]]
    lappend lines "The every-corner check of the three chosen cells took [dict get $check extra] ngspice runs after the searches, for the values that the grid search's own runs did not give under the same keys; they are charged to no search."

    lappend lines "" "## 2. Tool" ""
    set corner_count [llength [dict keys [dict get $design corners]]]
    lappend lines [format "The tool's run is the %d I-V sweeps, `olax size` with its predictions at every length of the grid, and its six short benches (the read and write benches at the three worst predicted corners of the chosen cell). Its predictions run in Tcl and start no ngspice. It made %d ngspice runs, %s. Its predicted score of %.4f V for its cell lies %.1f mV from the every-corner score simulated for the same cell." \
        $corner_count [dict get $tool runs] [count_text [dict get $tool runs] [expr {$corner_count + 6}] "$corner_count sweeps and 6 benches"] \
        [dict get $tool score] [expr {1000 * abs([dict get $tool score] - [dict get $checked tool score])}]]

    lappend lines "" "## 3. Grid search" ""
    set stages [dict get $grid stages]
    set full_count [expr {[dict exists $stages full] ? [dict get $stages full] : 0}]
    lassign [corner_sets $design full] screen_set full_set
    set full_runs 0
    dict for {name corners} $full_set {
        set screened [expr {[dict exists $screen_set $name] ? [dict get $screen_set $name] : {}}]
        foreach corner $corners {
            if {$corner ni $screened} {
                incr full_runs
            }
        }
    }
    set grid_hand [expr {[dict get $grid cells] * $screen_runs + $full_count * $full_runs}]
    lappend lines [format "The grid search is the procedure of `olax size` with simulation in place of prediction. It ran the hold, read and write benches of every cell at the screen corners of design/olax.dict (%d runs a cell), which gave a best screen score of %.4f V. The cells screened within %.0f mV of the best every-corner score went to all 15 corners with the retention and leakage benches, until no such cell was left, which took %s to every corner. The best every-corner score is %.4f V (cell %s), and the rule of `olax size` (the smallest area within %.0f mV of the best) chose cell %s at %.4f V." \
        $screen_runs [dict get $grid best_screen] [expr {1000 * $tolerance}] \
        [expr {$full_count == 1 ? "1 cell" : "$full_count cells"}] \
        [dict get $best score] [cell_text [dict get $best sizes]] [expr {1000 * $tolerance}] \
        [cell_text [dict get $grid sizes]] [dict get $grid score]]
    lset lines end "[lindex $lines end][format " It made %d ngspice runs, %s." [dict get $grid runs] \
        [count_text [dict get $grid runs] $grid_hand \
            "[dict get $grid cells] cells x $screen_runs screen runs and $full_count cells x $full_runs further runs at every corner"]]"

    lappend lines "" "## 4. Optimiser" ""
    set evaluations [dict get $optimiser evaluations]
    set text [format "The optimiser is SciPy's differential evolution on the integer indexes of the three widths, with seed %d, a population of 15, 10 generations after the first and no polishing, so it asks for at most 165 scores. Its score is the screen score of the grid search's rule, from its own simulations, with a cell that cannot be written scored at -1 V, and a cell already seen is not simulated again. It simulated %d distinct cells and chose %s at a screen score of %.4f V." \
        $seed [llength $evaluations] [cell_text [dict get $optimiser sizes]] [dict get $optimiser score]]
    if {[llength $reached]} {
        append text [format " Its first cell within %.0f mV of the grid search's best screen score was number %d of its log, after %d runs (%.4f V)." \
            [expr {1000 * $tolerance}] [lindex $reached 0] [lindex $reached 1] [lindex $reached 2]]
    } else {
        append text [format " No cell it simulated came within %.0f mV of the grid search's best screen score." [expr {1000 * $tolerance}]]
    }
    append text [format " It made %d ngspice runs, %s." [dict get $optimiser runs] \
        [count_text [dict get $optimiser runs] [expr {[llength $evaluations] * $screen_runs}] \
            "[llength $evaluations] cells x $screen_runs screen runs"]]
    set near_count 0
    foreach row [dict get $grid rows] {
        set score [screen_score $row]
        if {$score ne "" && $score >= [dict get $grid best_screen] - $tolerance - 1e-12} {
            incr near_count
        }
    }
    append text [format " Of the grid's %d cells, %d screen within %.0f mV of the best, so the optimiser cannot tell when it has reached one, and it runs to its limit of scores." \
        [dict get $grid cells] $near_count [expr {1000 * $tolerance}]]
    lappend lines $text

    lappend lines "" "## 5. The tool's choice against the grid search's best" ""
    set tool_row [dict get $checked tool]
    if {$within} {
        lappend lines [format "The tool's cell %s scores %s V at every corner, within the tolerance of %.0f mV of the grid search's best, %.4f V (cell %s), and meets retention and leakage. It %s the cell that the grid search's own rule chose." \
            [cell_text [dict get $tool sizes]] [score_text $tool_row] [expr {1000 * $tolerance}] \
            [dict get $best score] [cell_text [dict get $best sizes]] \
            [expr {[widths [dict get $tool sizes]] eq [widths [dict get $grid sizes]] ? "is" : "is not"}]]
    } else {
        lappend lines [format "The tool's cell %s scores %s V at every corner, which is not within the tolerance of %.0f mV of the grid search's best, %.4f V (cell %s). This is listed as the miss cost/choice in signoff/pending." \
            [cell_text [dict get $tool sizes]] [score_text $tool_row] [expr {1000 * $tolerance}] \
            [dict get $best score] [cell_text [dict get $best sizes]]]
    }
    olax::report::write $out "[join $lines \n]\n"
    puts "cost report written to $out"
    return $within
}


proc main {argv} {
    global usage
    set verb [lindex $argv 0]
    set options {
        {workers.arg 2              "ngspice runs at once"}
        {build.arg   build/cost     "build folder"}
        {out.arg     runs/cost.md   "report, or values of a part"}
        {form.arg    full           "full or short"}
        {cells.arg   ""             "cells file of the score verb"}
        {jobs.arg    ""             "jobs file of a worker"}
    }
    if {$verb ni {run short report search score work}} {
        puts stderr $usage
        exit 2
    }
    set count [expr {$verb eq "search" ? 1 : 0}]
    lassign [scratch::options [lrange $argv 1 end] $options $usage $count] settings arguments
    set workers [dict get $settings workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        scratch::fail "-workers needs a whole number of 1 or more"
    }
    if {[dict get $settings form] ni {full short}} {
        scratch::fail "-form is full or short"
    }
    set limits [olax::input::read_limits signoff/olax.limits.toml]
    set design [olax::input::check [olax::input::read_dict design/olax.dict] $limits]
    set build [dict get $settings build]
    switch -- $verb {
        run {
            olax::cost::run_all $design $build $workers full
            olax::cost::write_report $design $build [dict get $settings out]
        }
        short {
            olax::cost::run_all $design $build $workers short
            puts "short form: results in $build"
        }
        report {
            olax::cost::write_report $design $build [dict get $settings out]
        }
        search {
            set name [lindex $arguments 0]
            if {$name ni $olax::cost::searches} {
                scratch::fail "no search $name"
            }
            olax::cost::search $design $name $build $workers [dict get $settings form]
        }
        score {
            olax::engine::configure $design
            olax::cost::score_batch $design [dict get $settings cells] [dict get $settings out] \
                $build $workers [dict get $settings form]
        }
        work {
            olax::cost::work $design [dict get $settings jobs] [dict get $settings out]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        scratch::fail $message
    }
}
