# ============================================================================
# size.tcl    length, cell ratio and pull-up ratio from predictions
# ============================================================================

namespace eval olax::size {
    variable figures {hold_snm read_snm write_trip retention_voltage leakage}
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

# Values of one figure for several candidates, corner by corner, so that
# each corner's tables are opened once. Returns {candidate {corner value}}.
proc olax::size::tabulate {sweeps corners name candidates} {
    set values {}
    foreach corner $corners {
        olax::tables::open_corner $sweeps $corner
        dict for {label sizes} $candidates {
            dict set values $label $corner [figure $name $sizes]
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
        olax::tables::open_corner $sweeps $corner
        set row {}
        foreach name $figures {
            dict set row $name [figure $name $sizes]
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

proc olax::size::choose {design sweeps} {
    set grid [dict get $design grid]
    set w1_list [dict get $grid pd w]
    set w2_list [dict get $grid pu w]
    set w4_list [dict get $grid ax w]

    foreach l [dict get $grid pd l] {
        puts "L $l um"

        # leakage with every width at its least
        set start [cell $l [lindex $w1_list 0] [lindex $w2_list 0] [lindex $w4_list 0]]
        if {![judge $design $sweeps leakage $start]} {
            continue
        }

        # cell ratio, pull-ups at their least
        set pairs [ratio_pairs $w1_list $w4_list]
        set candidates {}
        foreach pair $pairs {
            lassign $pair value area w1 w4
            dict set candidates [format "CR %.3f" $value] [cell $l $w1 [lindex $w2_list 0] $w4]
        }
        set index [first_meeting $design $sweeps read_snm $candidates]
        if {$index < 0} {
            puts "    no cell ratio meets read_snm"
            continue
        }
        lassign [lindex $pairs $index] value area w1 w4

        # pull-up ratio, then down while leakage or retention misses
        set candidates {}
        foreach w2 $w2_list {
            dict set candidates [format "PR %.3f" [ratio $w2 [expr {2 * $w4}]]] [cell $l $w1 $w2 $w4]
        }
        set index [last_meeting $design $sweeps write_trip $candidates]
        set chosen ""
        while {$index >= 0} {
            set sizes [cell $l $w1 [lindex $w2_list $index] $w4]
            puts "  PR [format %.3f [ratio [lindex $w2_list $index] [expr {2 * $w4}]]]"
            if {[judge $design $sweeps leakage $sizes] && [judge $design $sweeps retention_voltage $sizes]} {
                set chosen $sizes
                break
            }
            incr index -1
        }
        if {$chosen eq ""} {
            puts "    no pull-up ratio meets write_trip, leakage and retention_voltage"
            continue
        }

        # hold last, and the read margin again with the chosen pull-ups
        if {[judge $design $sweeps hold_snm $chosen] && [judge $design $sweeps read_snm $chosen]} {
            return $chosen
        }
    }
    error "no grid length gives a cell that meets every target"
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

proc olax::size::run {design sweeps sizes_path tsv_path} {
    olax::engine::configure $design
    set sizes [choose $design $sweeps]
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
