# ============================================================================
# size.tcl    length, cell ratio and pull-up ratio from predictions
# ============================================================================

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
# Search
# ----------------------------------------------------------------------------

proc olax::size::corners_of {design name} {
    dict get $design targets $name corners
}

# Prints the worst value of one candidate and whether it meets the target
proc olax::size::report {design name label by_corner} {
    set target [dict get $design targets $name]
    lassign [worst $by_corner [dict get $target sense]] corner value
    set ok [meets $value $target]
    puts [format "    %-18s %-10s %8.4f at %-7s %s %s" $name $label $value $corner \
        [expr {$ok ? "meets" : "misses"}] [dict get $target value]]
    return $ok
}

proc olax::size::judge {design sweeps name sizes {label cell}} {
    set values [tabulate $sweeps [corners_of $design $name] $name [dict create $label $sizes]]
    report $design $name $label [dict get $values $label]
}

# Smallest index of an ascending list of candidates whose worst value
# meets the target, for a figure that improves along the list.
proc olax::size::first_meeting {design sweeps name candidates} {
    set values [tabulate $sweeps [corners_of $design $name] $name $candidates]
    set index 0
    foreach label [dict keys $candidates] {
        if {[report $design $name $label [dict get $values $label]]} {
            return $index
        }
        incr index
    }
    return -1
}

# Largest index whose worst value meets the target, for a figure that
# worsens along the list; bisection over the indices.
proc olax::size::last_meeting {design sweeps name candidates} {
    set labels [dict keys $candidates]
    set high [expr {[llength $labels] - 1}]
    foreach index [list 0 $high] {
        set label [lindex $labels $index]
        set meets($index) [judge $design $sweeps $name [dict get $candidates $label] $label]
    }
    if {!$meets(0)} {
        return -1
    }
    if {$meets($high)} {
        return $high
    }
    set low 0
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set label [lindex $labels $middle]
        if {[judge $design $sweeps $name [dict get $candidates $label] $label]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Cell ratio candidates over every pull-down and access width, by rising
# ratio and, where two ratios tie, the smaller pair first.
proc olax::size::ratio_pairs {w1_list w4_list} {
    set pairs {}
    foreach w1 $w1_list {
        foreach w4 $w4_list {
            lappend pairs [list [format %.6f [ratio $w1 $w4]] [expr {$w1 + $w4}] $w1 $w4]
        }
    }
    lsort -real -index 0 [lsort -real -index 1 $pairs]
}

# Predicted choice at one length. CR is taken above cr_above and PR below
# pr_below, each a ratio or "" for no bound. Returns {sizes CR PR}, or ""
# when no cell at this length meets every predicted target.
proc olax::size::predicted_choice {design sweeps l cr_above pr_below} {
    set grid [dict get $design grid]
    set w1_list [dict get $grid pd w]
    set w2_list [dict get $grid pu w]
    set w4_list [dict get $grid ax w]

    # cell ratio, pull-ups at their least
    set pairs {}
    foreach pair [ratio_pairs $w1_list $w4_list] {
        if {$cr_above eq "" || [lindex $pair 0] > $cr_above} {
            lappend pairs $pair
        }
    }
    set candidates {}
    foreach pair $pairs {
        lassign $pair value area w1 w4
        dict set candidates [format "CR %.3f" $value] [cell $l $w1 [lindex $w2_list 0] $w4]
    }
    set index [first_meeting $design $sweeps read_snm $candidates]
    if {$index < 0} {
        puts "    no cell ratio meets read_snm"
        return ""
    }
    lassign [lindex $pairs $index] cr area w1 w4

    # pull-up ratio, then down while leakage or retention misses
    set widths {}
    foreach w2 $w2_list {
        set pr [format %.6f [ratio $w2 [expr {2 * $w4}]]]
        if {$pr_below eq "" || $pr < $pr_below} {
            lappend widths $w2
        }
    }
    set candidates {}
    foreach w2 $widths {
        dict set candidates [format "PR %.3f" [ratio $w2 [expr {2 * $w4}]]] [cell $l $w1 $w2 $w4]
    }
    set index [last_meeting $design $sweeps write_trip $candidates]
    set chosen ""
    while {$index >= 0} {
        set w2 [lindex $widths $index]
        set sizes [cell $l $w1 $w2 $w4]
        set pr [format %.6f [ratio $w2 [expr {2 * $w4}]]]
        puts "  PR [format %.3f $pr]"
        if {[judge $design $sweeps leakage $sizes] && [judge $design $sweeps retention_voltage $sizes]} {
            set chosen $sizes
            break
        }
        incr index -1
    }
    if {$chosen eq ""} {
        puts "    no pull-up ratio meets write_trip, leakage and retention_voltage"
        return ""
    }

    # hold last, and the read margin again with the chosen pull-ups
    if {[judge $design $sweeps hold_snm $chosen] && [judge $design $sweeps read_snm $chosen]} {
        return [list $chosen $cr $pr]
    }
    return ""
}

# A length whose predicted choice misses gives way to the next. Once the
# short benches have run at a length, the ratios step there until the
# benches pass, and running out of grid ratios is an error.
proc olax::size::choose {design sweeps bench_folder} {
    set grid [dict get $design grid]
    foreach l [dict get $grid pd l] {
        puts "L $l um"

        # leakage with every width at its least
        set start [cell $l [lindex [dict get $grid pd w] 0] [lindex [dict get $grid pu w] 0] \
            [lindex [dict get $grid ax w] 0]]
        if {![judge $design $sweeps leakage $start]} {
            continue
        }

        set cr_above ""
        set pr_below ""
        set benched 0
        while 1 {
            set choice [predicted_choice $design $sweeps $l $cr_above $pr_below]
            if {$choice eq ""} {
                if {!$benched} {
                    break
                }
                error [format "L %s um: the short benches missed and no grid ratio is left (CR above %s, PR below %s)" \
                    $l [expr {$cr_above eq "" ? "none" : [format %.3f $cr_above]}] \
                    [expr {$pr_below eq "" ? "none" : [format %.3f $pr_below]}]]
            }
            lassign $choice sizes cr pr
            set missed [short_benches $design $sweeps $sizes $bench_folder]
            set benched 1
            if {![llength $missed]} {
                return $sizes
            }
            if {"read_snm" in $missed} {
                set cr_above $cr
                puts [format "  read bench misses, CR steps above %.3f" $cr]
            }
            if {"write_trip" in $missed} {
                set pr_below $pr
                puts [format "  write bench misses, PR steps below %.3f" $pr]
            }
        }
    }
    error "no grid length gives a cell that meets every target"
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
        ".lib \"[olax::input::model_library $design]\" [dict get $info process]" \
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

# Runs each bench at the three worst predicted corners of its figure and
# returns the figures whose bench misses the target at any of them.
proc olax::size::short_benches {design sweeps sizes folder} {
    variable benches
    puts "  short benches (V)"
    set missed {}
    dict for {name entry} $benches {
        set target [dict get $design targets $name]
        set values [tabulate $sweeps [corners_of $design $name] $name [dict create cell $sizes]]
        foreach pick [worst_corners [dict get $values cell] [dict get $target sense] 3] {
            lassign $pick corner predicted
            set simulated [run_bench $design $name $corner $sizes [file join $folder ${name}_$corner]]
            set ok [meets $simulated $target]
            puts [format "    %-18s %-7s simulated %8.4f, predicted %8.4f, %s %s" $name $corner \
                $simulated $predicted [expr {$ok ? "meets" : "misses"}] [dict get $target value]]
            if {!$ok && $name ni $missed} {
                lappend missed $name
            }
        }
    }
    return $missed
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

proc olax::size::run {design sweeps sizes_path tsv_path bench_folder} {
    olax::engine::configure $design
    file delete -force $bench_folder
    set sizes [choose $design $sweeps $bench_folder]
    set rows [predict $design $sweeps $sizes [dict keys [dict get $design corners]]]
    set table [table_text $rows]

    file mkdir [file dirname $tsv_path]
    set channel [open $tsv_path w]
    puts $channel $table
    close $channel
    file mkdir [file dirname $sizes_path]
    set channel [open $sizes_path w]
    puts -nonewline $channel [sizes_text $sizes]
    close $channel

    puts ""
    puts "predicted figures (V, nA)"
    puts $table
    puts "sizes written to $sizes_path, predictions to $tsv_path"
}
