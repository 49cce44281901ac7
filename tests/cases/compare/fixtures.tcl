# ============================================================================
# fixtures.tcl    generator of the olax compare test inputs
# ============================================================================
# Run as `tclsh tests/cases/compare/fixtures.tcl` to rewrite the committed
# fixtures beside this file. tests/compare_test.tcl sources it to write its
# variants with the same writers. The values are made up for the tests and
# come from no simulation.

if {![namespace exists harness]} {
    source [file join [file dirname [file normalize [info script]]] .. .. lib harness.tcl]
}

namespace eval fixture {
    variable corners {
        tt_m40 tt_27 tt_150 ff_m40 ff_27 ff_150 ss_m40 ss_27 ss_150
        sf_m40 sf_27 sf_150 fs_m40 fs_27 fs_150
    }
    variable hot {tt_150 ff_150 ss_150 sf_150 fs_150}
    variable figures {hold_snm read_snm write_trip retention_voltage leakage}
    variable units {hold_snm V read_snm V write_trip V retention_voltage V leakage nA}
    variable senses {hold_snm min read_snm min write_trip min retention_voltage max leakage max}
    variable limits {hold_snm 0.9 read_snm 0.3 write_trip 0.5 retention_voltage 1 leakage 2}

    # Predictions per corner: hold SNM, read SNM, write trip, retention (V), leakage (nA)
    variable predicted {
        tt_m40  {1.2902 0.8120 1.0474 0.3955 0.0002}
        tt_27   {1.2068 0.8319 1.0022 0.3249 0.0007}
        tt_150  {1.0473 0.7965 0.9152 0.2221 0.3525}
        ff_m40  {1.2639 0.8100 1.1054 0.3891 0.0002}
        ff_27   {1.1802 0.8179 1.0635 0.3249 0.0014}
        ff_150  {1.0228 0.7713 0.9990 0.2028 0.5354}
        ss_m40  {1.3173 0.8122 0.9894 0.4020 0.0002}
        ss_27   {1.2325 0.8415 0.9410 0.3249 0.0002}
        ss_150  {1.0721 0.8208 0.8282 0.2413 0.2594}
        sf_m40  {1.3318 0.7357 1.2858 0.5690 0.0002}
        sf_27   {1.2555 0.7669 1.2407 0.4984 0.0043}
        sf_150  {1.1065 0.7792 1.1408 0.3570 0.8704}
        fs_m40  {1.2352 0.8781 0.8153 0.2285 0.0002}
        fs_27   {1.1468 0.8671 0.7702 0.1578 0.0002}
        fs_150  {0.9806 0.7929 0.7251 0.1514 0.2413}
    }

    # Prediction less simulation per corner (mV; nA for leakage at the hot corners)
    variable errors {
        tt_m40  {-1.0  12.0 -20.0 20.0 {}}
        tt_27   {-0.2  -8.5 -15.0 15.0 {}}
        tt_150  {-0.7  20.0 -10.0 10.0 -0.05}
        ff_m40  {-0.5  15.5 -25.0 25.0 {}}
        ff_27   {-0.4  -5.0   5.0 12.0 {}}
        ff_150  { 0.4  30.0   8.0  8.0 -0.10}
        ss_m40  {-0.5  10.0 -30.0 30.0 {}}
        ss_27   {-0.6 -12.0 -12.0 14.0 {}}
        ss_150  {-1.0  25.0   3.0  9.0 -0.03}
        sf_m40  {-0.4  40.0 -28.0 50.0 {}}
        sf_27   {-0.3  18.0 -22.0 35.0 {}}
        sf_150  {-0.4  22.0 -18.0 20.0 -0.14}
        fs_m40  {-1.4  -9.0  10.0 10.0 {}}
        fs_27   {-0.4   6.0  12.0  6.0 {}}
        fs_150  {-0.6  14.0 -35.0  5.0 -0.03}
    }
}

# Base data as {predicted {corner {figure value}} simulated {figure {corner value}}}
proc fixture::base {} {
    variable corners
    variable hot
    variable figures
    variable predicted
    variable errors
    set data {}
    foreach corner $corners {
        foreach name $figures guess [dict get $predicted $corner] error [dict get $errors $corner] {
            dict set data predicted $corner $name $guess
            if {$name eq "leakage"} {
                if {$corner in $hot} {
                    dict set data simulated $name $corner [format %.4f [expr {$guess - $error}]]
                }
            } else {
                dict set data simulated $name $corner [format %.4f [expr {$guess - $error / 1000.0}]]
            }
        }
    }
    return $data
}

proc fixture::predicted_text {data} {
    variable figures
    set lines [list [join [concat corner $figures] \t]]
    dict for {corner row} [dict get $data predicted] {
        set line [list $corner]
        foreach name $figures {
            lappend line [dict get $row $name]
        }
        lappend lines [join $line \t]
    }
    return "[join $lines \n]\n"
}

# The sign-off writes its values with CRLF line ends, and the rows that are
# not compared are kept, a quoted sampled row among them.
proc fixture::values_text {data} {
    variable units
    set lines {row,where,value,unit,netlist}
    dict for {name values} [dict get $data simulated] {
        dict for {corner value} $values {
            lappend lines "$name,$corner,$value,[dict get $units $name],layout"
        }
    }
    lappend lines {area,the bounding box of olax_bitcell,57.888,um2,layout}
    lappend lines {read_snm_mc,"tt_27, 40 samples",0.6523,V,layout}
    return "[join $lines \r\n]\r\n"
}

proc fixture::worst {values sense} {
    set pick ""
    dict for {corner value} $values {
        if {$pick eq "" || ($sense eq "min" ? $value < [lindex $pick 1] : $value > [lindex $pick 1])} {
            set pick [list $corner $value]
        }
    }
    return $pick
}

# A report in the sign-off's layout, with only what compare reads and a
# row that is not measured and not compared
proc fixture::report_text {data} {
    variable units
    variable senses
    variable limits
    set figures {}
    set items {}
    dict for {name values} [dict get $data simulated] {
        set sense [dict get $senses $name]
        lassign [worst $values $sense] corner value
        set sorted [lsort -real [dict values $values]]
        lappend figures [format {"spec.%s": %s} $name $value]
        lappend items [format {{"name": "%s", "status": "pass", "text": "%s %s (%s %s) at %s; %d values from %.5g to %.5g"}} \
            $name $value [dict get $units $name] [expr {$sense eq "min" ? "at least" : "at most"}] \
            [dict get $limits $name] $corner [dict size $values] [lindex $sorted 0] [lindex $sorted end]]
    }
    lappend items {{"name": "array_pattern", "status": "fail", "text": "there is no [[bench]] named array yet", "pending": "olax_array8x8 and its array bench are not built"}}
    lappend figures {"spec.area": 57.888}
    set lines [list "\{" \
        {  "version": "1.6c",} \
        {  "name": "olax",} \
        {  "verdict": "OPEN",} \
        "  \"figures\": \{" \
        "    [join $figures ",\n    "]" \
        "  \}," \
        "  \"checks\": \{" \
        "    \"spec\": \{" \
        {      "status": "open",} \
        "      \"items\": \[" \
        "        [join $items ",\n        "]" \
        "      \]" \
        "    \}" \
        "  \}" \
        "\}"]
    return "[join $lines \n]\n"
}

# Writes report.json, spec/values.csv and predicted.tsv into a folder
proc fixture::write {folder data} {
    harness::write_text [file join $folder report.json] [report_text $data]
    harness::write_text [file join $folder spec values.csv] [values_text $data]
    harness::write_text [file join $folder predicted.tsv] [predicted_text $data]
}

proc fixture::pending_text {listed} {
    set lines {
        "todo:datasheet                  the datasheet is not written"
    }
    if {$listed} {
        lappend lines "proof:prediction                predicted hold SNM, read SNM and write trip within 60 mV at 12 of 15 corners"
    }
    lappend lines "stretch:read_current            not measured"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    fixture::write $folder [fixture::base]
    harness::write_text [file join $folder pending_listed] [fixture::pending_text 1]
    harness::write_text [file join $folder pending_unlisted] [fixture::pending_text 0]
    puts "fixtures written to $folder"
}
