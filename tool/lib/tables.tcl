# ============================================================================
# tables.tcl    packed I-V tables of one corner at a time
# ============================================================================
# Only one corner is held. Opening another drops the packed strings and
# the rows unpacked from them, so memory stays near one corner's tables.

namespace eval olax::tables {
    variable corner ""
    variable folder ""
    variable meta   {}
    variable step   0
    variable caps   {}
    variable data
    variable rows
    array set data {}
    array set rows {}
}

proc olax::tables::open_corner {sweeps name} {
    variable corner
    variable folder
    variable meta
    variable step
    variable caps
    variable data
    variable rows
    if {$name eq $corner} {
        return
    }
    array unset data
    array unset rows
    set caps {}
    set corner ""
    set folder [file join $sweeps $name]
    set path [file join $folder tables.tcl]
    if {![file exists $path]} {
        error "corner $name has no sweep: $path is missing (run olax sweep -corner $name)"
    }
    set text [olax::input::slurp $path "sweep index" 1]
    if {[catch {dict size $text}] || ![dict exists $text tables] || ![dict exists $text points] ||
        ![dict exists $text vdd] || ![dict exists $text corner]} {
        error "sweep index $path is garbled"
    }
    if {[dict get $text corner] ne $name} {
        error "sweep index $path belongs to corner [dict get $text corner], not $name"
    }
    set points [dict get $text points]
    if {![string is integer -strict $points] || $points < 3 || ![string is double -strict [dict get $text vdd]]} {
        error "sweep index $path has no usable point count or supply"
    }
    set meta $text
    set step [expr {[dict get $meta vdd] / ($points - 1)}]
    set corner $name
}

proc olax::tables::points {} {
    variable meta
    dict get $meta points
}

proc olax::tables::key {table w l} {
    variable meta
    variable corner
    set name [format "%s_w%.3f_l%.3f" $table $w $l]
    if {![dict exists $meta tables $name]} {
        error "corner $corner has no table $name: W $w um, L $l um is not in the sweep of this corner"
    }
    return $name
}

proc olax::tables::packed {name} {
    variable data
    variable folder
    variable meta
    variable corner
    if {![info exists data($name)]} {
        set path [file join $folder [dict get $meta tables $name file]]
        if {![file exists $path]} {
            error "table $name of corner $corner is missing ($path)"
        }
        set channel [open $path rb]
        set bytes [read $channel]
        close $channel
        set points [dict get $meta points]
        if {[string length $bytes] != 8 * $points * $points} {
            error "table $name of corner $corner is short: [string length $bytes] bytes for $points x $points points"
        }
        set data($name) $bytes
    }
    return $data($name)
}

# Row of a table at grid index along a
proc olax::tables::grid_row {name index} {
    variable rows
    if {![info exists rows($name,$index)]} {
        set points [points]
        binary scan [packed $name] @[expr {8 * $index * $points}]d$points values
        set rows($name,$index) $values
    }
    return $rows($name,$index)
}

# Grid rows on either side of any a inside the swept range, and the
# fraction of the way from the first to the second: {low high fraction}
proc olax::tables::bracket {name a} {
    variable step
    variable corner
    set points [points]
    set position [expr {$a / $step}]
    if {$position < -1e-9 || $position > $points - 1 + 1e-9} {
        error "lookup of $name at $a V is outside the swept range of corner $corner"
    }
    set index [expr {max(0, min(int(floor($position)), $points - 2))}]
    set fraction [expr {$position - $index}]
    if {$fraction < 1e-12} {
        set row [grid_row $name $index]
        return [list $row $row 0]
    }
    if {$fraction > 1.0 - 1e-12} {
        set row [grid_row $name [expr {$index + 1}]]
        return [list $row $row 0]
    }
    list [grid_row $name $index] [grid_row $name [expr {$index + 1}]] $fraction
}

# bracket, except that a shifted gate may reach past the swept range: below
# it the first row stands, because the device is off there, and above it
# the last two rows are extended linearly.
proc olax::tables::bracket_beyond {name a} {
    variable step
    set top [expr {([points] - 1) * $step}]
    if {$a < -1e-9} {
        return [bracket $name 0.0]
    }
    if {$a <= $top + 1e-9} {
        return [bracket $name $a]
    }
    set last [expr {[points] - 1}]
    list [grid_row $name [expr {$last - 1}]] [grid_row $name $last] [expr {1.0 + ($a - $top) / $step}]
}

# Row at any a inside the swept range, linear between grid rows
proc olax::tables::row {name a} {
    lassign [bracket $name $a] low high fraction
    if {$fraction == 0} {
        return $low
    }
    lmap first $low second $high {expr {$first + $fraction * ($second - $first)}}
}

# Linear interpolation along b
proc olax::tables::along {row b} {
    variable step
    set last [expr {[llength $row] - 2}]
    set position [expr {$b / $step}]
    if {$position < -1e-9 || $position > $last + 1 + 1e-9} {
        error "lookup at $b V is outside the swept range"
    }
    set index [expr {max(0, min(int($position), $last))}]
    set low [lindex $row $index]
    expr {$low + ($position - $index) * ([lindex $row [expr {$index + 1}]] - $low)}
}

proc olax::tables::value {name a b} {
    along [row $name $a] $b
}

# ----------------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------------

# caps.tcl of the open corner, read on first use and checked whole
proc olax::tables::caps {} {
    variable caps
    variable corner
    variable folder
    if {[dict size $caps]} {
        return $caps
    }
    if {$corner eq ""} {
        error "no corner is open"
    }
    set path [file join $folder caps.tcl]
    if {![file exists $path]} {
        error "corner $corner has no capacitances: $path is missing (run olax sweep -corner $corner)"
    }
    set text [olax::input::slurp $path "capacitance file" 1]
    if {[catch {dict size $text}] || ![dict exists $text corner] || ![dict exists $text bias] ||
        ![dict exists $text devices] || [catch {dict size [dict get $text devices]} count] || !$count} {
        error "capacitance file $path is garbled: not a dict of corner, bias and devices"
    }
    if {[dict get $text corner] ne $corner} {
        error "capacitance file $path belongs to corner [dict get $text corner], not $corner"
    }
    set biases [dict get $text bias]
    if {[catch {llength $biases} size] || !$size || ![finite_rising $biases]} {
        error "capacitance file $path is garbled: bias '$biases' is not a rising list of numbers"
    }
    dict for {key entry} [dict get $text devices] {
        if {[catch {dict exists $entry cdd} found] || !$found} {
            error "capacitance file $path is garbled: $key has no cdd"
        }
        dict for {parameter values} $entry {
            if {$parameter ni {cgg cdd cgd}} {
                error "capacitance file $path is garbled: $key has an unknown capacitance $parameter"
            }
            if {[catch {llength $values} size] || $size != [llength $biases] || ![all_finite $values]} {
                error "capacitance file $path is garbled: $parameter of $key is not [llength $biases] finite numbers"
            }
        }
    }
    set caps $text
}

proc olax::tables::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc olax::tables::all_finite {values} {
    foreach value $values {
        if {![finite $value]} {
            return 0
        }
    }
    return 1
}

proc olax::tables::finite_rising {values} {
    set last ""
    foreach value $values {
        if {![finite $value] || ($last ne "" && $value <= $last)} {
            return 0
        }
        set last $value
    }
    return 1
}

# Capacitance in F of a swept device (table key) at a bias in V, linear
# between the biases of the sweep
proc olax::tables::capacitance {key parameter bias} {
    variable corner
    set caps [caps]
    if {![dict exists $caps devices $key]} {
        error "corner $corner has no capacitances of $key"
    }
    if {![dict exists $caps devices $key $parameter]} {
        error "corner $corner has no capacitance $parameter of $key"
    }
    set biases [dict get $caps bias]
    set values [dict get $caps devices $key $parameter]
    if {![finite $bias] || $bias < [lindex $biases 0] - 1e-9 || $bias > [lindex $biases end] + 1e-9} {
        error "capacitance of $key at $bias V is outside the biases [lindex $biases 0] to [lindex $biases end] V of corner $corner"
    }
    set last [expr {[llength $biases] - 1}]
    if {$last == 0} {
        return [lindex $values 0]
    }
    set index 0
    while {$index < $last - 1 && $bias > [lindex $biases [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $biases $index]
    set high [lindex $biases [expr {$index + 1}]]
    set fraction [expr {min(max(($bias - $low) / ($high - $low), 0.0), 1.0)}]
    set first [lindex $values $index]
    expr {$first + $fraction * ([lindex $values [expr {$index + 1}]] - $first)}
}
