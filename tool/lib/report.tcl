# ============================================================================
# report.tcl    readers and writers of the markdown reports
# ============================================================================

package require json
package require csv

namespace eval olax::report {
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

# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

# Non-empty lines of a file that must end with a line end, since a file
# cut short can still end in a number that reads well.
proc olax::report::lines_of {path what} {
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

proc olax::report::number {value what} {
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
proc olax::report::read_report {path rows} {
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
proc olax::report::read_values {path wanted} {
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
proc olax::report::read_predicted {path corners figures} {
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
# Text
# ----------------------------------------------------------------------------

# An error or a guard band in mV for a figure in V, else in its own unit
proc olax::report::amount {value unit} {
    if {$unit eq "V"} {
        return [format "%.1f mV" [expr {$value * 1000.0}]]
    }
    format "%.4f %s" $value $unit
}

# A signed error that rounds to nothing is printed without its sign
proc olax::report::error_text {value unit} {
    if {$unit eq "V"} {
        set text [format %.1f [expr {$value * 1000.0}]]
    } else {
        set text [format %.4f $value]
    }
    regsub {^-(0\.0+)$} $text {\1} text
    return $text
}

proc olax::report::error_unit {unit} {
    expr {$unit eq "V" ? "mV" : $unit}
}

# Markdown table with every column padded to its widest cell
proc olax::report::table {header rows} {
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

proc olax::report::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Predicted beside simulated
# ----------------------------------------------------------------------------

# The sections of the prediction comparison as a list of {TITLE LINES},
# written once here for runs/prediction.md and the datasheet
proc olax::report::prediction_sections {design result} {
    variable titles
    variable phrases
    set proof_figures $olax::compare::proof_figures
    set bound $olax::compare::bound
    set required $olax::compare::required
    set slack $olax::compare::slack
    set millivolts [format %g [expr {$bound * 1000.0}]]
    set count [dict size [dict get $design corners]]
    set sections {}

    # proof figures
    foreach name $proof_figures {
        set entry [dict get $result figures $name]
        set rows {}
        dict for {corner error} [dict get $entry errors] {
            lappend rows [list $corner \
                [format %.4f [dict get $entry predicted $corner]] \
                [format %.4f [dict get $entry simulated $corner]] \
                [error_text $error V] \
                [expr {[olax::compare::within $error] ? "yes" : "no"}]]
        }
        set sentence "The [dict get $phrases $name] at each corner is given in the following table."
        if {![llength $sections]} {
            append sentence " The error is the prediction less the simulated value."
        }
        lappend sections [list [dict get $titles $name] \
            [list $sentence "" {*}[table {Corner "Predicted (V)" "Simulated (V)" "Error (mV)" Within} $rows]]]
    }

    # proof
    set rows {}
    foreach name $proof_figures {
        set within [dict get $result figures $name within]
        lappend rows [list [dict get $titles $name] $within $count $required \
            [expr {$within >= $required ? "yes" : "no"}]]
    }
    set lines [list "The corners at which each figure is within $millivolts mV are counted in the following table." ""]
    lappend lines {*}[table {Figure Within Corners Required Met} $rows]
    if {[dict get $result met]} {
        lappend lines "" "The proof is met."
    } else {
        lappend lines "" "The proof is not met, so it stays open as the pending row proof:prediction."
    }
    lappend sections [list Proof $lines]

    # misses
    set rows {}
    foreach name $proof_figures {
        set entry [dict get $result figures $name]
        dict for {corner error} [dict get $entry errors] {
            if {![olax::compare::within $error]} {
                lappend rows [list [dict get $titles $name] $corner \
                    [format %.4f [dict get $entry predicted $corner]] \
                    [format %.4f [dict get $entry simulated $corner]] \
                    [error_text $error V]]
            }
        }
    }
    if {[llength $rows]} {
        set lines [list "Every corner at which a prediction lies more than $millivolts mV from the simulated value is listed in the following table." ""]
        lappend lines {*}[table {Figure Corner "Predicted (V)" "Simulated (V)" "Error (mV)"} $rows]
    } else {
        set lines [list "No prediction lies more than $millivolts mV from the simulated value."]
    }
    lappend sections [list Misses $lines]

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
        if {[llength $corners] == $count} {
            set lines [list "The $phrase at each corner is given in the following table. It is not part of the proof." ""]
        } else {
            set list [lindex $corners end]
            if {[llength $corners] > 1} {
                set list "[join [lrange $corners 0 end-1] {, }] and $list"
            }
            set lines [list "The $phrase is specified at $list only, and is given there in the following table. It is not part of the proof." ""]
        }
        lappend lines {*}[table [list Corner "Predicted ($unit)" "Simulated ($unit)" "Error ([error_unit $unit])"] $rows]
        lappend sections [list [dict get $titles $name] $lines]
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
    set lines [list "Each target of the design dict is its limit plus a guard band, which must be at least the largest prediction error of its figure over its corners. The guard bands and the largest errors are given in the following table." ""]
    lappend lines {*}[table {Figure Limit Target "Guard band" "Largest error" Corner Result} $rows]
    lappend sections [list "Guard bands" $lines]

    return $sections
}
