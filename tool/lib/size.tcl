# ============================================================================
# size.tcl    length, cell ratio and pull-up ratio from predictions
# ============================================================================

source [file join [file dirname [info script]] models.tcl]

namespace eval olax::size {
    variable figures {hold_snm read_snm write_trip retention_voltage leakage}
    variable known   {}

    # bench and printed figure of each short bench
    variable benches {
        read_snm    {bench read   figure snm_v}
        write_trip  {bench write  figure trip_v}
    }
}

proc olax::size::figure {name sizes} {
    switch -- $name {
        hold_snm          {olax::engine::hold_snm $sizes}
        read_snm          {olax::engine::read_snm $sizes}
        write_trip        {olax::engine::write_trip $sizes}
        retention_voltage {olax::engine::retention_voltage $sizes}
        leakage           {olax::engine::leakage $sizes}
        default           {error "no figure $name"}
    }
}

# The search, the short benches and the final table ask for the chosen
# cell's figures more than once, so each prediction is kept. The key holds
# the engine settings, because a test may configure the engine again.
proc olax::size::known_figure {sweeps corner name sizes} {
    variable known
    set key [list $olax::engine::settings $sweeps $corner $name $sizes]
    if {![dict exists $known $key]} {
        olax::tables::open_corner $sweeps $corner
        dict set known $key [figure $name $sizes]
    }
    dict get $known $key
}

# Values of one figure for several candidates, corner by corner, so that
# each corner's tables are opened once. Returns {candidate {corner value}}.
proc olax::size::tabulate {sweeps corners name candidates} {
    set values {}
    foreach corner $corners {
        dict for {label sizes} $candidates {
            dict set values $label $corner [known_figure $sweeps $corner $name $sizes]
        }
    }
    return $values
}

# Worst value over corners: least for a min row, greatest for a max row.
# Returns {corner value}.
proc olax::size::worst {by_corner sense} {
    if {![dict size $by_corner]} {
        error "no corner to take the worst of"
    }
    set pick ""
    dict for {corner value} $by_corner {
        if {![string is double -strict $value]} {
            error "figure at $corner is not a number: '$value'"
        }
        if {$pick eq "" || ($sense eq "min" ? $value < [lindex $pick 1] : $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

proc olax::size::meets {value target} {
    set bound [dict get $target value]
    if {[dict get $target sense] eq "min"} {
        return [expr {$value >= $bound}]
    }
    expr {$value <= $bound}
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

proc olax::size::cell {l w1 w2 w4} {
    dict create \
        Q1 [dict create w $w1 l $l] \
        Q2 [dict create w $w2 l $l] \
        Q3 [dict create w $w2 l $l] \
        Q4 [dict create w $w4 l $l] \
        Q5 [dict create w $w4 l $l]
}

proc olax::size::ratio {numerator denominator} {
    expr {$numerator / $denominator}
}

proc olax::size::read_sizes {path} {
    if {![file exists $path]} {
        error "sizes file $path does not exist"
    }
    set olax_bitcell_sizes {}
    if {[catch {source $path} message]} {
        error "sizes file $path cannot be read: $message"
    }
    foreach device {Q1 Q2 Q3 Q4 Q5} {
        foreach key {w l} {
            if {![dict exists $olax_bitcell_sizes $device $key] ||
                ![string is double -strict [dict get $olax_bitcell_sizes $device $key]]} {
                error "sizes file $path has no numeric $device $key"
            }
        }
    }
    return $olax_bitcell_sizes
}

# ----------------------------------------------------------------------------
# Prediction of every figure
# ----------------------------------------------------------------------------

proc olax::size::predict {design sweeps sizes corners} {
    variable figures
    olax::engine::configure $design
    set rows {}
    foreach corner $corners {
        set row {}
        foreach name $figures {
            dict set row $name [known_figure $sweeps $corner $name $sizes]
        }
        dict set rows $corner $row
    }
    return $rows
}

proc olax::size::table_text {rows} {
    variable figures
    set lines [list [join [concat corner $figures] \t]]
    dict for {corner row} $rows {
        set line [list $corner]
        foreach name $figures {
            lappend line [format %.4f [dict get $row $name]]
        }
        lappend lines [join $line \t]
    }
    join $lines \n
}

proc olax::size::predict_file {design sweeps path corners} {
    set sizes [read_sizes $path]
    puts [table_text [predict $design $sweeps $sizes $corners]]
}

# ----------------------------------------------------------------------------
# Predictions shared out over the cores
# ----------------------------------------------------------------------------

# One prediction at one corner. A cell whose old data holds with the
# bitline at 0 V has no write trip, which is marked rather than fatal.
proc olax::size::compute {sweeps corner name sizes} {
    olax::tables::open_corner $sweeps $corner
    if {[catch {figure $name $sizes} value]} {
        if {$name eq "write_trip" && [string match "write fails: the old state holds*" $value]} {
            return nowrite
        }
        error $value $::errorInfo
    }
    return $value
}

proc olax::size::cores {} {
    global env
    if {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) >= 1} {
        return $env(JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc olax::size::corners_of {design name} {
    dict get $design targets $name corners
}

proc olax::size::key {sweeps corner name sizes} {
    list $olax::engine::settings $sweeps $corner $name $sizes
}

# Makes every prediction of a task list {corner name sizes} that is not
# known yet, counting each against the dict's bound.
proc olax::size::evaluate {design sweeps tasks folder} {
    variable known
    variable made
    set todo {}
    set seen {}
    foreach task $tasks {
        lassign $task corner name sizes
        set key [key $sweeps $corner $name $sizes]
        if {![dict exists $known $key] && ![dict exists $seen $key]} {
            dict set seen $key 1
            lappend todo $task
        }
    }
    if {![llength $todo]} {
        return
    }
    set bound [dict get $design size predictions]
    if {$made + [llength $todo] >= $bound} {
        error "the prediction bound of $bound is reached: $made made and [llength $todo] more needed"
    }
    set workers [expr {min([cores], max(1, [llength $todo] / 20))}]
    if {$workers <= 1 || ![info exists olax::size::worker_command]} {
        foreach task $todo {
            lassign $task corner name sizes
            dict set known [key $sweeps $corner $name $sizes] [compute $sweeps $corner $name $sizes]
        }
    } else {
        foreach {task value} [dispatch $todo $workers $folder] {
            lassign $task corner name sizes
            dict set known [key $sweeps $corner $name $sizes] $value
        }
    }
    incr made [llength $todo]
}

# Relative cost of one prediction, for sharing the work out
proc olax::size::cost {name} {
    dict get {hold_snm 2 read_snm 1 write_trip 10 retention_voltage 30 leakage 1} $name
}

# Tasks sorted by corner go in runs of one corner to the least loaded
# worker, so each worker opens few corners. Returns {task value ...}.
proc olax::size::dispatch {tasks workers folder} {
    variable worker_command
    set tasks [lsort -index 0 $tasks]
    set total 0
    foreach task $tasks {
        incr total [cost [lindex $task 1]]
    }
    set share [expr {max(1, $total / ($workers * 4))}]
    set runs {}
    set run {}
    set load 0
    set corner ""
    foreach task $tasks {
        if {[llength $run] && ([lindex $task 0] ne $corner || $load >= $share)} {
            lappend runs [list $load $run]
            set run {}
            set load 0
        }
        set corner [lindex $task 0]
        lappend run $task
        incr load [cost [lindex $task 1]]
    }
    lappend runs [list $load $run]
    for {set index 0} {$index < $workers} {incr index} {
        set loads($index) 0
        set jobs($index) {}
    }
    foreach entry [lsort -integer -decreasing -index 0 $runs] {
        set least 0
        for {set index 1} {$index < $workers} {incr index} {
            if {$loads($index) < $loads($least)} {
                set least $index
            }
        }
        incr loads($least) [lindex $entry 0]
        lappend jobs($least) {*}[lindex $entry 1]
    }

    # one folder and one process a worker
    file delete -force $folder
    set pipes {}
    for {set index 0} {$index < $workers} {incr index} {
        if {![llength $jobs($index)]} {
            continue
        }
        set place [file join $folder worker$index]
        file mkdir $place
        olax::sweep::write_text [file join $place jobs.tcl] "[join [lmap task $jobs($index) {list $task}] \n]\n"
        set command [concat $worker_command [list -jobs [file join $place jobs.tcl] -out [file join $place values.tcl]]]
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
        error "predictions failed: [join $failures {; }]"
    }
    set results {}
    foreach {index pipe} $pipes {
        set path [file join $folder worker$index values.tcl]
        set values [split [string trimright [olax::input::slurp $path "worker values" 1] \n] \n]
        if {[llength $values] != [llength $jobs($index)]} {
            error "worker $index wrote [llength $values] values for [llength $jobs($index)] predictions"
        }
        foreach task $jobs($index) value $values {
            if {$value ne "nowrite" && ![string is double -strict $value]} {
                error "worker $index wrote a garbled value '$value' for [lrange $task 0 1]"
            }
            lappend results $task $value
        }
    }
    return $results
}

# The worker's side: one value a line, in the order of the jobs file
proc olax::size::work {design sweeps jobs_path out_path} {
    olax::engine::configure $design
    set lines {}
    set tasks [olax::input::slurp $jobs_path "jobs file"]
    if {[catch {llength $tasks}]} {
        error "jobs file $jobs_path is not a list of tasks"
    }
    foreach task $tasks {
        if {[catch {llength $task} count] || $count != 3} {
            error "jobs file $jobs_path holds a garbled task: $task"
        }
        lassign $task corner name sizes
        lappend lines [compute $sweeps $corner $name $sizes]
    }
    olax::sweep::write_text $out_path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Score
# ----------------------------------------------------------------------------
# The score of a cell is the least of its hold SNM, read SNM and write
# trip margins beyond target, in volts, each at its worst corner.

proc olax::size::grid_cells {design l} {
    set grid [dict get $design grid]
    set cells {}
    foreach w1 [dict get $grid pd w] {
        foreach w2 [dict get $grid pu w] {
            foreach w4 [dict get $grid ax w] {
                lappend cells [cell $l $w1 $w2 $w4]
            }
        }
    }
    return $cells
}

proc olax::size::label {sizes} {
    format "Q1 %s Q2 %s Q4 %s" [size_text [dict get $sizes Q1 w]] \
        [size_text [dict get $sizes Q2 w]] [size_text [dict get $sizes Q4 w]]
}

proc olax::size::values {sweeps corners name sizes} {
    variable known
    set values {}
    foreach corner $corners {
        dict set values $corner [dict get $known [key $sweeps $corner $name $sizes]]
    }
    return $values
}

# Margin of a worst value beyond its target, positive when it meets
proc olax::size::margin {target value} {
    if {[dict get $target sense] eq "min"} {
        return [expr {$value - [dict get $target value]}]
    }
    expr {[dict get $target value] - $value}
}

# Worst corner and margin of one figure over the corners given, or
# {corner nowrite} when a corner has no write trip
proc olax::size::worst_margin {design sweeps corners name sizes} {
    set values [values $sweeps $corners $name $sizes]
    dict for {corner value} $values {
        if {$value eq "nowrite"} {
            return [list $corner nowrite]
        }
    }
    set target [dict get $design targets $name]
    lassign [worst $values [dict get $target sense]] corner value
    list $corner [margin $target $value]
}

# The least and second-least of three margins
proc olax::size::score_of {margins} {
    set sorted [lsort -real $margins]
    list [lindex $sorted 0] [lindex $sorted 1]
}

# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------

# Entries are dicts of order, score, second and area. The greatest score
# wins; within the tolerance of it the smaller area, then the greater
# second-least margin, then grid order. Areas within 1e-6 um2 are equal.
proc olax::size::pick {entries tolerance} {
    if {![llength $entries]} {
        error "no qualifying cell to pick from"
    }
    set best ""
    foreach entry $entries {
        set score [dict get $entry score]
        if {$best eq "" || $score > $best} {
            set best $score
        }
    }
    set near {}
    foreach entry $entries {
        if {$best - [dict get $entry score] <= $tolerance + 1e-12} {
            lappend near $entry
        }
    }
    lindex [lsort -command olax::size::preferred $near] 0
}

proc olax::size::preferred {first second} {
    set area_first [dict get $first area]
    set area_second [dict get $second area]
    if {abs($area_first - $area_second) > 1e-6} {
        return [expr {$area_first < $area_second ? -1 : 1}]
    }
    set margin_first [dict get $first second]
    set margin_second [dict get $second second]
    if {$margin_first != $margin_second} {
        return [expr {$margin_first > $margin_second ? -1 : 1}]
    }
    expr {[dict get $first order] < [dict get $second order] ? -1 : 1}
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Scores every cell of one length. Leakage is predicted for every cell,
# then hold SNM, read SNM and write trip at the screening corners. Each
# screened score bounds the full one from above, so cells screened within
# the tolerance of the best full score go to every corner with retention
# until no such cell is left. Returns the map rows of the length.
proc olax::size::score_length {design sweeps l folder} {
    variable scored
    set tolerance [dict get $design size tolerance]
    set screen [dict get $design size screen]
    set cells [grid_cells $design $l]

    # leakage of every cell
    set leakage_corners [corners_of $design leakage]
    set tasks {}
    foreach sizes $cells {
        foreach corner $leakage_corners {
            lappend tasks [list $corner leakage $sizes]
        }
    }
    evaluate $design $sweeps $tasks $folder
    set rows {}
    set order 0
    set open {}
    foreach sizes $cells {
        lassign [worst [values $sweeps $leakage_corners leakage $sizes] max] corner value
        set row [dict create order $order sizes $sizes leakage $value stage leakage]
        if {[meets $value [dict get $design targets leakage]]} {
            dict set row stage screen
            lappend open $order
        }
        lappend rows $row
        incr order
    }

    # screen
    set tasks {}
    foreach index $open {
        set sizes [dict get [lindex $rows $index] sizes]
        foreach name {hold_snm read_snm write_trip} {
            foreach corner [dict get $screen $name] {
                lappend tasks [list $corner $name $sizes]
            }
        }
    }
    evaluate $design $sweeps $tasks $folder
    foreach index $open {
        lset rows $index [scored_row $design $sweeps [lindex $rows $index] $screen]
    }

    # every corner for the cells near the best
    set full_corners {}
    foreach name {hold_snm read_snm write_trip} {
        dict set full_corners $name [corners_of $design $name]
    }
    while 1 {
        set best ""
        set bound ""
        foreach index $open {
            set row [lindex $rows $index]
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
            break
        }
        set threshold [expr {$best eq "" ? $bound - $tolerance : $best - $tolerance}]
        set next {}
        foreach index $open {
            set row [lindex $rows $index]
            if {[dict get $row stage] eq "screen" && [dict exists $row score] &&
                [dict get $row score] >= 0 && [dict get $row score] >= $threshold - 1e-12} {
                lappend next $index
            }
        }
        if {![llength $next]} {
            break
        }
        set tasks {}
        foreach index $next {
            set sizes [dict get [lindex $rows $index] sizes]
            foreach name {hold_snm read_snm write_trip retention_voltage} {
                foreach corner [corners_of $design $name] {
                    lappend tasks [list $corner $name $sizes]
                }
            }
        }
        evaluate $design $sweeps $tasks $folder
        foreach index $next {
            set row [scored_row $design $sweeps [lindex $rows $index] $full_corners]
            dict set row stage full
            widened $design $row $screen
            lassign [worst [values $sweeps [corners_of $design retention_voltage] retention_voltage \
                [dict get $row sizes]] max] corner value
            dict set row retention $value
            if {[dict get $row qualifies] && ![meets $value [dict get $design targets retention_voltage]]} {
                dict set row qualifies 0
                dict set row reason retention
            }
            lset rows $index $row
        }
    }
    return $rows
}

# Margins, score and qualification of a row over the corners given
proc olax::size::scored_row {design sweeps row corners} {
    set sizes [dict get $row sizes]
    set margins {}
    dict set row qualifies 0
    foreach name {hold_snm read_snm write_trip} {
        lassign [worst_margin $design $sweeps [dict get $corners $name] $name $sizes] corner margin
        dict set row worst $name $corner
        dict set row margin $name $margin
        if {$margin eq "nowrite"} {
            dict set row reason nowrite
            dict unset row score
            return $row
        }
        lappend margins $margin
    }
    lassign [score_of $margins] score second
    dict set row score $score
    dict set row second $second
    if {$score >= 0} {
        dict set row qualifies 1
        dict set row reason ""
    } else {
        dict set row reason margin
    }
    return $row
}

# A worst corner outside the screen widens it for this cell, which the
# full prediction already did; it is printed.
proc olax::size::widened {design row screen} {
    foreach name {hold_snm read_snm write_trip} {
        set corner [dict get $row worst $name]
        if {$corner ni [dict get $screen $name]} {
            puts [format "    %s: worst %s at %s, outside the screen, taken from all corners" \
                [label [dict get $row sizes]] $name $corner]
        }
    }
}

# The shortest length with a qualifying cell, and that cell by score.
# Returns {sizes rows}.
proc olax::size::choose {design sweeps folder} {
    variable made
    set made 0
    set tolerance [dict get $design size tolerance]
    set all_rows {}
    foreach l [dict get $design grid pd l] {
        set rows [score_length $design $sweeps $l [file join $folder work]]
        set entries {}
        set counts {leakage 0 screen 0 full 0}
        foreach row $rows {
            dict incr counts [dict get $row stage]
            if {[dict get $row stage] eq "full" && [dict get $row qualifies]} {
                set sizes [dict get $row sizes]
                lappend entries [dict create order [dict get $row order] score [dict get $row score] \
                    second [dict get $row second] area [lindex [olax::outline::size $sizes] 2] sizes $sizes]
            }
        }
        lappend all_rows {*}[lmap row $rows {dict set row l $l}]
        puts [format "L %s um: %d cells, %d over the leakage target, %d screened only, %d at every corner, %d qualify; %d predictions so far" \
            [size_text $l] [llength $rows] [dict get $counts leakage] [dict get $counts screen] \
            [dict get $counts full] [llength $entries] $made]
        if {![llength $entries]} {
            continue
        }
        set chosen [pick $entries $tolerance]
        set sizes [dict get $chosen sizes]
        puts [format "  chosen %s at L %s um: score %.4f V, second-least margin %.4f V, %.3f um2" \
            [label $sizes] [size_text $l] [dict get $chosen score] [dict get $chosen second] [dict get $chosen area]]
        grid_ends $design $sizes
        return [list $sizes $all_rows]
    }
    error "no grid length gives a cell that meets every target"
}

# Says so when the chosen cell sits at an end of a device's grid
proc olax::size::grid_ends {design sizes} {
    set grid [dict get $design grid]
    foreach device {Q1 Q2 Q4} role {pd pu ax} {
        set values [dict get $grid $role w]
        set w [dict get $sizes $device w]
        if {abs($w - [lindex $values 0]) < 1e-9 || abs($w - [lindex $values end]) < 1e-9} {
            puts "  note: $device W $w um sits at an end of the $role grid ([lindex $values 0] to [lindex $values end] um)"
        }
    }
    set values [dict get $grid pd l]
    set l [dict get $sizes Q1 l]
    if {abs($l - [lindex $values 0]) < 1e-9 || abs($l - [lindex $values end]) < 1e-9} {
        puts "  note: L $l um sits at an end of the length grid ([lindex $values 0] to [lindex $values end] um)"
    }
}

# ----------------------------------------------------------------------------
# Short benches
# ----------------------------------------------------------------------------

# The worst count corners, worst first. Equal values fall in corner name
# order, so the pick does not depend on the order of the corners.
proc olax::size::worst_corners {by_corner sense count} {
    if {![dict size $by_corner]} {
        error "no corner to take the worst of"
    }
    set picks {}
    dict for {corner value} $by_corner {
        if {![string is double -strict $value]} {
            error "figure at $corner is not a number: '$value'"
        }
        lappend picks [list $corner $value]
    }
    set picks [lsort -command [list olax::size::worse_first $sense] $picks]
    lrange $picks 0 [expr {$count - 1}]
}

proc olax::size::worse_first {sense first second} {
    lassign $first first_corner first_value
    lassign $second second_corner second_value
    if {$first_value != $second_value} {
        set order [expr {$first_value < $second_value ? -1 : 1}]
        return [expr {$sense eq "min" ? $order : -$order}]
    }
    string compare $first_corner $second_corner
}

proc olax::size::cell_netlist {design sizes} {
    set lines [list "* olax_bitcell candidate of olax size" \
        ".subckt olax_bitcell BL BLB WL1 WL2 VDD VDD2 VSS"]
    foreach side {L R} node {QL QR} other {QR QL} bitline {BL BLB} {
        foreach device {Q1 Q2 Q3 Q4 Q5} role {pd pu pu ax ax} \
            terminals [list "$other VSS VSS" "$other VDD VDD" "$other VDD2 VDD" "WL1 $bitline VSS" "WL2 $bitline VSS"] {
            set w [dict get $sizes $device w]
            lappend lines [format "X%s%s %s %s %s w=%s l=%s %s" $device $side $node $terminals \
                [dict get $design grid $role model] $w [dict get $sizes $device l] \
                [olax::sweep::geometry $design $role $w]]
        }
    }
    lappend lines ".ends olax_bitcell"
    return "[join $lines \n]\n"
}

# A bench deck as signoff builds it: title, models, temperature, vdd and
# the cell netlists given after the corner in front of the bench's own
# lines, without its title
proc olax::size::bench_deck {design text title corner args} {
    set info [dict get $design corners $corner]
    set deck [list $title \
        ".include \"[olax::models::section $design [dict get $info process]]\"" \
        ".temp [dict get $info temp]" \
        ".param vdd=[dict get $design vdd]"]
    foreach path $args {
        lappend deck ".include \"$path\""
    }
    lappend deck {*}[lrange [split [string trimright $text \n] \n] 1 end]
    return "[join $deck \n]\n"
}

# Exactly one "figure = value" line with a finite decimal number
proc olax::size::bench_figure {log figure what} {
    set found [regexp -all -inline -line "^\\s*$figure\\s*=(.*)\$" $log]
    if {![llength $found]} {
        error "$what printed no $figure"
    }
    if {[llength $found] > 2} {
        error "$what printed $figure [expr {[llength $found] / 2}] times"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] ||
        abs(double($value)) > 1e30} {
        error "$what printed a garbled $figure: '$value'"
    }
    expr {double($value)}
}

# One bench at one corner in its own folder
proc olax::size::run_bench {design name corner sizes folder} {
    variable benches
    file delete -force $folder
    file mkdir $folder
    set cell [file normalize [file join $folder olax_bitcell.spice]]
    olax::sweep::write_text $cell [cell_netlist $design $sizes]
    set bench [dict get $benches $name bench]
    set text [olax::input::slurp [file join $olax::sweep::root benches $bench.sp] "bench $bench"]
    set what "short bench $name at $corner"
    olax::sweep::write_text [file join $folder deck.sp] \
        [bench_deck $design $text "olax size $what" $corner $cell]
    set log [olax::sweep::ngspice $folder deck.sp $what]
    bench_figure $log [dict get $benches $name figure] $what
}

# Runs each bench at the three worst predicted corners of its figure. A
# bench that misses its target means the prediction erred by more than
# the guard band, so the run stops and names the error to raise it by.
proc olax::size::short_benches {design sweeps sizes folder} {
    variable benches
    puts "  short benches (V)"
    dict for {name entry} $benches {
        set target [dict get $design targets $name]
        set values [tabulate $sweeps [corners_of $design $name] $name [dict create cell $sizes]]
        foreach pick [worst_corners [dict get $values cell] [dict get $target sense] 3] {
            lassign $pick corner predicted
            set simulated [run_bench $design $name $corner $sizes [file join $folder ${name}_$corner]]
            set ok [meets $simulated $target]
            puts [format "    %-18s %-7s simulated %8.4f, predicted %8.4f, %s %s" $name $corner \
                $simulated $predicted [expr {$ok ? "meets" : "misses"}] [dict get $target value]]
            if {!$ok} {
                error [format "short bench %s at %s: simulated %.4f V misses the target %s V, predicted %.4f V; the prediction erred by %.1f mV, so raise the guard band of %s in the dict past it" \
                    $name $corner $simulated [dict get $target value] $predicted \
                    [expr {1000 * abs($predicted - $simulated)}] $name]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

proc olax::size::size_text {value} {
    set text [format %.3f $value]
    regsub {0$} $text {} text
    return $text
}

proc olax::size::sizes_text {sizes} {
    set q1 [dict get $sizes Q1]
    set cr [ratio [dict get $q1 w] [dict get $sizes Q4 w]]
    set pr [ratio [dict get $sizes Q2 w] [expr {[dict get $sizes Q4 w] + [dict get $sizes Q5 w]}]]
    set rule [string repeat = 76]
    set lines [list "# $rule" \
        "# olax_bitcell.sizes.tcl    bit cell sizes chosen by olax size" \
        "# $rule" \
        "# Generated by `olax size` (tool/olax) from design/olax.dict and the" \
        "# per-corner I-V sweeps. Change the dict and rerun the tool; CI fails" \
        "# when this file differs from the tool's output." \
        [format "# L %s um, CR %.3f (Q1 over Q4), PR %.3f (Q2 over Q4 and Q5)" \
            [size_text [dict get $q1 l]] $cr $pr] \
        "" \
        "# device  W (um)  L (um)" \
        "set olax_bitcell_sizes \{"]
    foreach device {Q1 Q2 Q3 Q4 Q5} {
        lappend lines [format "    %-7s \{w %-6s l %s\}" $device \
            [size_text [dict get $sizes $device w]] [size_text [dict get $sizes $device l]]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Map of every scored cell, one row a cell
proc olax::size::map_text {design rows chosen} {
    set lines [list [join {l q1 q2 q4 cr pr area_um2 leakage_na hold_margin read_margin write_margin score corners qualifies chosen} \t]]
    foreach row $rows {
        set sizes [dict get $row sizes]
        set w1 [dict get $sizes Q1 w]
        set w2 [dict get $sizes Q2 w]
        set w4 [dict get $sizes Q4 w]
        set line [list [size_text [dict get $row l]] [size_text $w1] [size_text $w2] [size_text $w4] \
            [format %.3f [ratio $w1 $w4]] [format %.3f [ratio $w2 [expr {2 * $w4}]]] \
            [format %.3f [lindex [olax::outline::size $sizes] 2]] [format %.4f [dict get $row leakage]]]
        foreach name {hold_snm read_snm write_trip} {
            if {[dict exists $row margin $name] && [dict get $row margin $name] ne "nowrite"} {
                lappend line [format %.4f [dict get $row margin $name]]
            } else {
                lappend line -
            }
        }
        if {[dict exists $row score]} {
            lappend line [format %.4f [dict get $row score]]
        } else {
            lappend line -
        }
        lappend line [dict get {leakage - screen screen full all} [dict get $row stage]]
        if {[dict get $row stage] eq "leakage"} {
            lappend line leakage
        } elseif {[dict get $row stage] eq "full" && [dict get $row qualifies]} {
            lappend line yes
        } elseif {[dict get $row stage] eq "screen" && [dict get $row qualifies]} {
            lappend line screened
        } else {
            lappend line [dict get $row reason]
        }
        lappend line [expr {$sizes eq $chosen && [dict get $row l] == [dict get $chosen Q1 l] ? "*" : "-"}]
        lappend lines [join $line \t]
    }
    return "[join $lines \n]\n"
}

proc olax::size::run {design sweeps sizes_path tsv_path folder map_path} {
    variable made
    variable figures
    olax::engine::configure $design
    file delete -force [file join $folder bench] [file join $folder work]
    lassign [choose $design $sweeps $folder] sizes rows
    short_benches $design $sweeps $sizes [file join $folder bench]
    set tasks {}
    foreach corner [dict keys [dict get $design corners]] {
        foreach name $figures {
            lappend tasks [list $corner $name $sizes]
        }
    }
    evaluate $design $sweeps $tasks [file join $folder work]
    set rows_table [predict $design $sweeps $sizes [dict keys [dict get $design corners]]]
    set table [table_text $rows_table]
    puts "predictions made: $made of the bound [dict get $design size predictions]"

    foreach {path text} [list $tsv_path "$table\n" $map_path [map_text $design $rows $sizes] \
            $sizes_path [sizes_text $sizes]] {
        file mkdir [file dirname $path]
        olax::sweep::write_text $path $text
    }

    puts ""
    puts "predicted figures (V, nA)"
    puts $table
    puts "sizes written to $sizes_path, predictions to $tsv_path, map to $map_path"
}
