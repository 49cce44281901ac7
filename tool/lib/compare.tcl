# ============================================================================
# compare.tcl    predicted figures beside the sign-off measurements
# ============================================================================

namespace eval olax::compare {
    variable figures       {hold_snm read_snm write_trip retention_voltage leakage}
    variable proof_figures {hold_snm read_snm write_trip}
    variable bound         0.060
    variable required      12
    variable agreement     1e-6
    # Bounds are met with 1e-9 of slack, so that a value on a bound is not
    # lost to the binary rounding of a four-decimal difference.
    variable slack         1e-9
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

proc olax::compare::within {error} {
    variable bound
    variable slack
    expr {abs($error) <= $bound + $slack}
}

# Greatest absolute error; the first corner wins a tie. Returns {corner error}.
proc olax::compare::largest {errors} {
    set pick ""
    dict for {corner error} $errors {
        if {$pick eq "" || abs($error) > abs([lindex $pick 1])} {
            set pick [list $corner $error]
        }
    }
    return $pick
}

# Returns a dict of the figures, each with its corners, predicted and
# simulated values, errors, largest error and count within the bound,
# and the proof's verdict under the key met.
proc olax::compare::collect {design limits report_path predicted_path} {
    variable figures
    variable proof_figures
    variable required
    variable agreement

    # corners, rows and units
    set wanted {}
    foreach name $figures {
        set target [dict get $design targets $name]
        set row [dict get $target row]
        set unit [dict get [olax::input::spec_row $limits $row] unit]
        dict set wanted $row [dict create unit $unit corners [dict get $target corners] \
            sense [dict get $target sense]]
    }

    # inputs
    set measured [olax::report::read_report $report_path [dict keys $wanted]]
    set values_path [file join [file dirname $report_path] spec values.csv]
    set simulated [olax::report::read_values $values_path $wanted]
    set predicted [olax::report::read_predicted $predicted_path [dict keys [dict get $design corners]] $figures]

    # worst per-corner value against the report's figure
    dict for {row entry} $wanted {
        lassign [olax::size::worst [dict get $simulated $row] [dict get $entry sense]] corner worst
        set figure [dict get $measured $row figure]
        if {abs($worst - $figure) > $agreement * max(abs($worst), abs($figure))} {
            error "row $row: the worst value of $values_path ($worst at $corner) differs from the figure $figure of $report_path, so the two are not from one run"
        }
    }

    # errors per corner
    set result [dict create figures {} met 1]
    foreach name $figures {
        set target [dict get $design targets $name]
        set row [dict get $target row]
        set entry [dict create \
            row $row unit [dict get $wanted $row unit] corners [dict get $target corners] \
            status [dict get $measured $row status]]
        set errors {}
        set within 0
        foreach corner [dict get $target corners] {
            set guess [dict get $predicted $corner $name]
            set value [dict get $simulated $row $corner]
            set error [expr {$guess - $value}]
            dict set entry predicted $corner $guess
            dict set entry simulated $corner $value
            dict set errors $corner $error
            if {[within $error]} {
                incr within
            }
        }
        dict set entry errors $errors
        dict set entry largest [largest $errors]
        if {$name in $proof_figures} {
            dict set entry within $within
            if {$within < $required} {
                dict set result met 0
            }
        }
        dict set result figures $name $entry
    }
    return $result
}

# ----------------------------------------------------------------------------
# Guard bands and the pending row
# ----------------------------------------------------------------------------

proc olax::compare::guard_failures {design result} {
    variable figures
    variable slack
    set failures {}
    foreach name $figures {
        set guard [dict get $design targets $name guard]
        set entry [dict get $result figures $name]
        lassign [dict get $entry largest] corner error
        if {$guard + $slack < abs($error)} {
            set unit [dict get $entry unit]
            lappend failures [format "guard band of %s is %s, under the largest prediction error of %s at %s; its target must lie at least that far from the limit" \
                $name [olax::report::amount $guard $unit] [olax::report::amount [expr {abs($error)}] $unit] $corner]
        }
    }
    return $failures
}

proc olax::compare::pending_failures {result path} {
    set listed 0
    foreach line [split [olax::input::slurp $path "pending list" 1] \n] {
        if {[regexp {^proof:prediction(\s|$)} $line]} {
            set listed 1
        }
    }
    set met [dict get $result met]
    if {!$met && !$listed} {
        return [list "the prediction proof is not met and $path has no row proof:prediction"]
    }
    if {$met && $listed} {
        return [list "the prediction proof is met, so the row proof:prediction of $path is stale"]
    }
    return {}
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc olax::compare::report_text {design result} {
    variable bound
    variable required
    set millivolts [format %g [expr {$bound * 1000.0}]]
    set count [dict size [dict get $design corners]]
    set lines {}

    lappend lines "# olax_bitcell predicted and simulated figures" ""
    lappend lines "The figures that `olax size` predicts by load lines are set beside those that `signoff run signoff/olax.toml` measures on the extracted olax_bitcell, both from the run of `make test`. A prediction is within when it lies no more than $millivolts mV from the simulated value. The proof requires the hold SNM, the read SNM and the write trip each to be within at no fewer than $required of the $count corners."

    set section 0
    foreach entry [olax::report::prediction_sections $design $result] {
        lassign $entry title body
        lappend lines "" "## [incr section]. $title" "" {*}$body
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Verb
# ----------------------------------------------------------------------------

# The report is written only when every check holds, so a committed copy
# never shows a failed comparison.
proc olax::compare::run {design limits report_path predicted_path pending_path out_path} {
    set result [collect $design $limits $report_path $predicted_path]
    set text [report_text $design $result]
    puts -nonewline $text

    set failures [concat [guard_failures $design $result] [pending_failures $result $pending_path]]
    if {[llength $failures]} {
        error [join $failures "\n"]
    }

    olax::report::write $out_path $text
    puts "prediction report written to $out_path"
    return $result
}
