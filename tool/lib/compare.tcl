# ============================================================================
# compare.tcl    predicted figures beside the sign-off measurements
# ============================================================================

package require json
package require csv

namespace eval olax::compare {
    variable figures       {hold_snm read_snm write_trip retention_voltage leakage}
    variable proof_figures {hold_snm read_snm write_trip}
    variable bound         0.060
    variable required      12
    variable agreement     1e-6
    # Bounds are met with 1e-9 of slack, so that a value on a bound is not
    # lost to the binary rounding of a four-decimal difference.
    variable slack         1e-9
    variable titles {
        hold_snm          "Hold SNM"
        read_snm          "Read SNM"
        write_trip        "Write trip"
        retention_voltage "Retention voltage"
        leakage           "Leakage"
    }
    variable phrases {
        hold_snm          "hold SNM"
        read_snm          "read SNM"
        write_trip        "write trip"
        retention_voltage "retention voltage"
        leakage           "leakage"
    }
}

# Non-empty lines of a file that must end with a line end, since a file
# cut short can still end in a number that reads well.
proc olax::compare::lines_of {path what} {
    set text [olax::input::slurp $path $what]
    if {[string index $text end] ne "\n"} {
        error "$what $path ends in the middle of a line, so it is truncated"
    }
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

proc olax::compare::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------

# Returns {row {figure F status S}} for the rows asked for. Every row must
# have been measured, so an item that names a missing bench is an error.
proc olax::compare::read_report {path rows} {
    set text [olax::input::slurp $path "sign-off report"]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "sign-off report $path is not a JSON object"
    }
    if {![dict exists $report checks spec items]} {
        error "sign-off report $path has no checks.spec items"
    }
    if {![dict exists $report figures]} {
        error "sign-off report $path has no figures"
    }

    set measured {}
    foreach row $rows {
        set found {}
        foreach item [dict get $report checks spec items] {
            if {[catch {dict get $item name} name]} {
                error "sign-off report $path has a spec item without a name"
            }
            if {$name eq $row} {
                lappend found $item
            }
        }
        if {[llength $found] == 0} {
            error "sign-off report $path has no spec item $row"
        }
        if {[llength $found] > 1} {
            error "sign-off report $path has [llength $found] spec items $row"
        }
        set item [lindex $found 0]
        foreach key {status text} {
            if {![dict exists $item $key]} {
                error "sign-off report $path: spec item $row has no $key"
            }
        }
        set status [dict get $item status]
        if {[string match {*there is no \[\[bench\]\] named*} [dict get $item text]]} {
            error "row $row was not measured in $path: [dict get $item text]"
        }
        if {$status ni {pass fail}} {
            error "row $row was not measured in $path (status $status): [dict get $item text]"
        }
        if {![dict exists $report figures spec.$row]} {
            error "sign-off report $path has no figure spec.$row, so row $row was not measured"
        }
        set figure [number [dict get $report figures spec.$row] "figure spec.$row of $path"]
        dict set measured $row [dict create figure $figure status $status]
    }
    return $measured
}

# ----------------------------------------------------------------------------
# Per-corner values of the sign-off run
# ----------------------------------------------------------------------------

# Returns {row {corner value}} for the rows of the dict wanted, which maps
# each row to {unit U corners {...}}. Rows not wanted are read but not kept.
proc olax::compare::read_values {path wanted} {
    set lines [lines_of $path "sign-off values"]

    set header [csv::split [lindex $lines 0]]
    foreach column {row where value unit netlist} {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "sign-off values $path has no column $column"
        }
        set at($column) $index
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "sign-off values $path line $number has [llength $fields] fields, not [llength $header]"
        }
        set row [lindex $fields $at(row)]
        if {![dict exists $wanted $row]} {
            continue
        }
        set corner [lindex $fields $at(where)]
        set where "sign-off values $path line $number"
        if {$corner ni [dict get $wanted $row corners]} {
            error "$where: row $row has a value at '$corner', which is not one of its corners"
        }
        if {[dict exists $values $row $corner]} {
            error "$where: row $row has a second value at $corner"
        }
        if {[lindex $fields $at(netlist)] ne "layout"} {
            error "$where: row $row at $corner comes from the [lindex $fields $at(netlist)] netlist, not the extracted layout"
        }
        if {[lindex $fields $at(unit)] ne [dict get $wanted $row unit]} {
            error "$where: row $row at $corner is in '[lindex $fields $at(unit)]', not [dict get $wanted $row unit]"
        }
        dict set values $row $corner [number [lindex $fields $at(value)] "$where: row $row at $corner"]
    }

    dict for {row entry} $wanted {
        foreach corner [dict get $entry corners] {
            if {![dict exists $values $row $corner]} {
                error "sign-off values $path has no value of row $row at $corner"
            }
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Predictions of olax size
# ----------------------------------------------------------------------------

# Returns {corner {figure value}} for every corner of the list
proc olax::compare::read_predicted {path corners figures} {
    set lines [lines_of $path "predictions"]

    set header [split [lindex $lines 0] \t]
    if {[lindex $header 0] ne "corner"} {
        error "predictions $path does not start with a corner column"
    }
    foreach name $figures {
        if {[lsearch -exact $header $name] < 0} {
            error "predictions $path has no column $name"
        }
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        set where "predictions $path line $number"
        if {[llength $fields] != [llength $header]} {
            error "$where has [llength $fields] fields, not [llength $header]"
        }
        set corner [lindex $fields 0]
        if {$corner ni $corners} {
            error "$where: $corner is not a corner of the design dict"
        }
        if {[dict exists $rows $corner]} {
            error "$where: corner $corner appears twice"
        }
        set row {}
        foreach name $header value $fields {
            if {$name in $figures} {
                dict set row $name [number $value "$where: $name at $corner"]
            }
        }
        dict set rows $corner $row
    }

    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "predictions $path has no corner $corner"
        }
    }
    return $rows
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
    set measured [read_report $report_path [dict keys $wanted]]
    set values_path [file join [file dirname $report_path] spec values.csv]
    set simulated [read_values $values_path $wanted]
    set predicted [read_predicted $predicted_path [dict keys [dict get $design corners]] $figures]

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
                $name [amount $guard $unit] [amount [expr {abs($error)}] $unit] $corner]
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

# An error or a guard band in mV for a figure in V, else in its own unit
proc olax::compare::amount {value unit} {
    if {$unit eq "V"} {
        return [format "%.1f mV" [expr {$value * 1000.0}]]
    }
    format "%.4f %s" $value $unit
}

# A signed error that rounds to nothing is printed without its sign
proc olax::compare::error_text {value unit} {
    if {$unit eq "V"} {
        set text [format %.1f [expr {$value * 1000.0}]]
    } else {
        set text [format %.4f $value]
    }
    regsub {^-(0\.0+)$} $text {\1} text
    return $text
}

proc olax::compare::error_unit {unit} {
    expr {$unit eq "V" ? "mV" : $unit}
}

# Markdown table with every column padded to its widest cell
proc olax::compare::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines "| [join $cells { | }] |"
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat - [expr {$width + 2}]]
    }
    linsert $lines 1 "|[join $rule |]|"
}

proc olax::compare::report_text {design result} {
    variable titles
    variable phrases
    variable proof_figures
    variable bound
    variable required
    variable slack
    set millivolts [format %g [expr {$bound * 1000.0}]]
    set count [dict size [dict get $design corners]]
    set lines {}

    lappend lines "# olax_bitcell predicted and simulated figures" ""
    lappend lines "The figures that `olax size` predicts by load lines are set beside those that `signoff run signoff/olax.toml` measures on the extracted olax_bitcell, both from the run of `make test`. A prediction is within when it lies no more than $millivolts mV from the simulated value. The proof requires the hold SNM, the read SNM and the write trip each to be within at no fewer than $required of the $count corners."

    # proof figures
    set section 0
    foreach name $proof_figures {
        set entry [dict get $result figures $name]
        set rows {}
        dict for {corner error} [dict get $entry errors] {
            lappend rows [list $corner \
                [format %.4f [dict get $entry predicted $corner]] \
                [format %.4f [dict get $entry simulated $corner]] \
                [error_text $error V] \
                [expr {[within $error] ? "yes" : "no"}]]
        }
        lappend lines "" "## [incr section]. [dict get $titles $name]" ""
        set sentence "The [dict get $phrases $name] at each corner is given in the following table."
        if {$section == 1} {
            append sentence " The error is the prediction less the simulated value."
        }
        lappend lines $sentence ""
        lappend lines {*}[table {Corner "Predicted (V)" "Simulated (V)" "Error (mV)" Within} $rows]
    }

    # proof
    set rows {}
    foreach name $proof_figures {
        set within [dict get $result figures $name within]
        lappend rows [list [dict get $titles $name] $within $count $required \
            [expr {$within >= $required ? "yes" : "no"}]]
    }
    lappend lines "" "## [incr section]. Proof" ""
    lappend lines "The corners at which each figure is within $millivolts mV are counted in the following table." ""
    lappend lines {*}[table {Figure Within Corners Required Met} $rows]
    if {[dict get $result met]} {
        lappend lines "" "The proof is met."
    } else {
        lappend lines "" "The proof is not met, so it stays open as the pending row proof:prediction."
    }

    # misses
    set rows {}
    foreach name $proof_figures {
        set entry [dict get $result figures $name]
        dict for {corner error} [dict get $entry errors] {
            if {![within $error]} {
                lappend rows [list [dict get $titles $name] $corner \
                    [format %.4f [dict get $entry predicted $corner]] \
                    [format %.4f [dict get $entry simulated $corner]] \
                    [error_text $error V]]
            }
        }
    }
    lappend lines "" "## [incr section]. Misses" ""
    if {[llength $rows]} {
        lappend lines "Every corner at which a prediction lies more than $millivolts mV from the simulated value is listed in the following table." ""
        lappend lines {*}[table {Figure Corner "Predicted (V)" "Simulated (V)" "Error (mV)"} $rows]
    } else {
        lappend lines "No prediction lies more than $millivolts mV from the simulated value."
    }

    # retention and leakage
    foreach name {retention_voltage leakage} {
        set entry [dict get $result figures $name]
        set unit [dict get $entry unit]
        set corners [dict get $entry corners]
        set rows {}
        dict for {corner error} [dict get $entry errors] {
            lappend rows [list $corner \
                [format %.4f [dict get $entry predicted $corner]] \
                [format %.4f [dict get $entry simulated $corner]] \
                [error_text $error $unit]]
        }
        set phrase [dict get $phrases $name]
        lappend lines "" "## [incr section]. [dict get $titles $name]" ""
        if {[llength $corners] == $count} {
            lappend lines "The $phrase at each corner is given in the following table. It is not part of the proof." ""
        } else {
            set list [lindex $corners end]
            if {[llength $corners] > 1} {
                set list "[join [lrange $corners 0 end-1] {, }] and $list"
            }
            lappend lines "The $phrase is specified at $list only, and is given there in the following table. It is not part of the proof." ""
        }
        lappend lines {*}[table [list Corner "Predicted ($unit)" "Simulated ($unit)" "Error ([error_unit $unit])"] $rows]
    }

    # guard bands
    set rows {}
    foreach name [dict keys $titles] {
        set target [dict get $design targets $name]
        set entry [dict get $result figures $name]
        set unit [dict get $entry unit]
        lassign [dict get $entry largest] corner error
        set guard [dict get $target guard]
        lappend rows [list [dict get $titles $name] \
            [format "%.4f %s" [dict get $target limit] $unit] \
            [format "%.4f %s" [dict get $target value] $unit] \
            [amount $guard $unit] [amount [expr {abs($error)}] $unit] $corner \
            [expr {$guard + $slack >= abs($error) ? "holds" : "too narrow"}]]
    }
    lappend lines "" "## [incr section]. Guard bands" ""
    lappend lines "Each target of the design dict is its limit plus a guard band, which must be at least the largest prediction error of its figure over its corners. The guard bands and the largest errors are given in the following table." ""
    lappend lines {*}[table {Figure Limit Target "Guard band" "Largest error" Corner Result} $rows]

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

    file mkdir [file dirname $out_path]
    set channel [open $out_path w]
    puts -nonewline $channel $text
    close $channel
    puts "prediction report written to $out_path"
    return $result
}
