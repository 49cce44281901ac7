# ============================================================================
# compare_test.tcl    olax compare on hand-made sign-off runs
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
source [file join $here cases compare fixtures.tcl]
set root $harness::root
foreach part {input size report compare} {
    source [file join $root tool lib $part.tcl]
}

set fixtures [file join $here cases compare]
set dict_path [file join $root design olax.dict]
set limits_path [file join $root signoff olax.limits.toml]
set limits [olax::input::read_limits $limits_path]
set design [olax::input::check [olax::input::read_dict $dict_path] $limits]
set scratch [file join $root build tests compare]
file delete -force $scratch
file mkdir $scratch

namespace import harness::read_text harness::write_text

proc changed {text old new} {
    if {[string first $old $text] < 0} {
        error "the fixture has no '$old'"
    }
    string map [list $old $new] $text
}

# Edits one file of a case folder in place
proc edit {folder name old new} {
    set path [file join $folder $name]
    write_text $path [changed [read_text $path] $old $new]
}

# Writes a case folder from data, with both pending files beside it
proc case {name data} {
    global scratch
    set folder [file join $scratch $name]
    fixture::write $folder $data
    write_text [file join $folder pending_listed] [fixture::pending_text 1]
    write_text [file join $folder pending_unlisted] [fixture::pending_text 0]
    return $folder
}

# Sets the prediction of one figure at one corner to the simulated value
# plus an error (V, or nA for leakage)
proc with_error {data name corner error} {
    set value [dict get $data simulated $name $corner]
    dict set data predicted $corner $name [format %.4f [expr {$value + $error}]]
    return $data
}

proc collect {folder {use ""}} {
    global design limits
    if {$use eq ""} {
        set use $design
    }
    olax::compare::collect $use $limits [file join $folder report.json] [file join $folder predicted.tsv]
}

# Runs the tool as a subprocess; returns {status output}
proc tool {folder pending {dict ""} {out ""}} {
    global root dict_path limits_path
    if {$dict eq ""} {
        set dict $dict_path
    }
    if {$out eq ""} {
        set out [file join $folder prediction.md]
    }
    set status 0
    if {[catch {exec tclsh [file join $root tool olax] compare -dict $dict -limits $limits_path \
            -report [file join $folder report.json] -predicted [file join $folder predicted.tsv] \
            -pending [file join $folder $pending] -out $out 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $status $output
}

proc last_line {text} {
    lindex [split [string trim $text] \n] end
}

# A run that must end with exit 0 and a written report
proc expect_pass {name folder pending {dict ""}} {
    lassign [tool $folder $pending $dict] status output
    set written [file exists [file join $folder prediction.md]]
    harness::record compare $name [expr {$status == 0 && $written}] \
        "exit $status, [expr {$written ? {report written} : {no report}}]: [last_line $output]"
}

# A run that must exit 1 with a message matching the pattern, writing nothing
proc expect_failure {name pattern folder pending {dict ""}} {
    lassign [tool $folder $pending $dict] status output
    set message [last_line $output]
    set written [file exists [file join $folder prediction.md]]
    set ok [expr {$status == 1 && [regexp -- $pattern $message] && !$written}]
    harness::record compare $name $ok "exit $status[expr {$written ? {, report written} : {}}]: $message"
}

# A collection that must be refused with a message matching the pattern
proc expect_refusal {name pattern folder} {
    if {[catch {collect $folder} message]} {
        set ok [regexp -- $pattern $message]
        harness::record compare $name $ok [expr {$ok ? "refused: $message" : "refused for another reason: $message"}]
    } else {
        harness::record compare $name 0 "accepted where it must be refused"
    }
}

set base [fixture::base]

# ----------------------------------------------------------------------------
# Committed fixtures and a good run
# ----------------------------------------------------------------------------
set regenerated [case regenerated $base]
set same 1
foreach name {report.json spec/values.csv predicted.tsv pending_listed pending_unlisted} {
    if {[read_text [file join $regenerated $name]] ne [read_text [file join $fixtures $name]]} {
        set same 0
    }
}
harness::record compare fixtures $same \
    [expr {$same ? "committed fixtures equal the generator's" : "committed fixtures differ from the generator's"}]

set good [case good $base]
lassign [tool $good pending_unlisted] status output
lassign [tool $good pending_unlisted "" [file join $good again.md]] again_status
set text [expr {[file exists [file join $good prediction.md]] ? [read_text [file join $good prediction.md]] : ""}]
set ok [expr {$status == 0 && $again_status == 0 && $text ne ""
    && $text eq [read_text [file join $good again.md]]
    && [string first $scratch $text] < 0
    && [string match "*The proof is met.*" $text]}]
harness::record compare good $ok "exit $status, the same report twice, no scratch path: [last_line $output]"

set result [collect $good]
set counts [lmap name {hold_snm read_snm write_trip} {dict get $result figures $name within}]
harness::record compare good_counts [expr {$counts eq {15 15 15} && [dict get $result met]}] \
    "within: $counts, met [dict get $result met]"

# ----------------------------------------------------------------------------
# The 60 mV bound
# ----------------------------------------------------------------------------
foreach {name error expect} {
    error_60_1mv_miss    0.0601  14
    error_59_9mv_within -0.0599  15
    error_60_0mv_within  0.0600  15
} {
    set result [collect [case $name [with_error $base read_snm tt_m40 $error]]]
    set within [dict get $result figures read_snm within]
    set shown [format %.1f [expr {1000.0 * [dict get $result figures read_snm errors tt_m40]}]]
    harness::record compare $name [expr {$within == $expect}] "read_snm $shown mV at tt_m40, $within of 15 within"
}

# four or three misses of the write trip
set data $base
foreach corner {tt_m40 ff_27 ss_150 sf_m40} {
    set data [with_error $data write_trip $corner -0.0800]
    if {$corner eq "ss_150"} {
        set twelve $data
    }
}
set eleven $data
foreach {name data within met} [list eleven_within $eleven 11 0 twelve_within $twelve 12 1] {
    set result [collect [case $name $data]]
    set have [dict get $result figures write_trip within]
    harness::record compare $name [expr {$have == $within && [dict get $result met] == $met}] \
        "write_trip $have of 15 within, proof [expr {[dict get $result met] ? {met} : {unmet}}]"
}

# ----------------------------------------------------------------------------
# Largest error, larger one first and second
# ----------------------------------------------------------------------------
foreach {name first second expect} {
    largest_first  -0.0300  0.0250  tt_27
    largest_second  0.0250 -0.0300  fs_27
} {
    set data [with_error [with_error $base hold_snm tt_27 $first] hold_snm fs_27 $second]
    lassign [dict get [collect [case $name $data]] figures hold_snm largest] corner error
    harness::record compare $name [expr {$corner eq $expect && abs(abs($error) - 0.0300) < 1e-9}] \
        [format "hold_snm largest %.1f mV at %s" [expr {$error * 1000.0}] $corner]
}

# ----------------------------------------------------------------------------
# Guard bands one step either side of the largest error
# ----------------------------------------------------------------------------
# read_snm is 40.0 mV off at sf_m40 and leakage 0.14 nA off at sf_150.
set folder [case guard $base]
foreach {name old new pass} {
    guard_read_below    {value 0.36} {value 0.3399} 0
    guard_read_above    {value 0.36} {value 0.3401} 1
    guard_leakage_below {value 1.50} {value 1.8601} 0
    guard_leakage_above {value 1.50} {value 1.8599} 1
} {
    set path [file join $scratch $name.dict]
    write_text $path [changed [read_text $dict_path] $old $new]
    file delete [file join $folder prediction.md]
    if {$pass} {
        expect_pass $name $folder pending_unlisted $path
    } else {
        expect_failure $name {^olax: error: guard band of (read_snm|leakage) is .* under the largest prediction error} \
            $folder pending_unlisted $path
    }
}

# ----------------------------------------------------------------------------
# Pending row in both proof states
# ----------------------------------------------------------------------------
# The unmet case misses the write trip by 80 mV, so its guard band is widened.
set wide [file join $scratch wide.dict]
write_text $wide [changed [read_text $dict_path] {value 0.56} {value 0.5801}]
set met [case pending_met $base]
set unmet [case pending_unmet $eleven]
expect_pass    pending_met_unlisted $met pending_unlisted
file delete [file join $met prediction.md]
expect_failure pending_met_listed {proof is met, so the row proof:prediction .* is stale} $met pending_listed
expect_pass    pending_unmet_listed $unmet pending_listed $wide
file delete [file join $unmet prediction.md]
expect_failure pending_unmet_unlisted {proof is not met and .* has no row proof:prediction} \
    $unmet pending_unlisted $wide

# ----------------------------------------------------------------------------
# Missing, short and garbled inputs
# ----------------------------------------------------------------------------
set folder [case missing_report $base]
file delete [file join $folder report.json]
expect_failure missing_report {^olax: error: sign-off report .* does not exist} $folder pending_unlisted

set folder [case missing_values $base]
file delete [file join $folder spec values.csv]
expect_refusal missing_values {sign-off values .* does not exist} $folder

set folder [case missing_predicted $base]
file delete [file join $folder predicted.tsv]
expect_refusal missing_predicted {predictions .* does not exist} $folder

set folder [case missing_pending $base]
expect_failure missing_pending {pending list .* does not exist} $folder no_such_pending

set folder [case report_without_spec $base]
edit $folder report.json {"spec": } {"lvs": }
expect_refusal report_without_spec {has no checks.spec items} $folder

set folder [case row_not_measured $base]
edit $folder report.json {"name": "write_trip", "status": "pass", "text": "0.7582 V (at least 0.5) at fs_27; 15 values from 0.7582 to 1.3138"} \
    {"name": "write_trip", "status": "fail", "text": "there is no [[bench]] named write yet", "pending": "no write bench yet"}
edit $folder report.json "\"spec.write_trip\": 0.7582,\n" ""
expect_refusal row_not_measured {row write_trip was not measured} $folder

set folder [case row_without_values $base]
edit $folder report.json {"status": "pass", "text": "0.5190 V (at most 1) at sf_m40; 15 values from 0.1464 to 0.519"} \
    {"status": "error", "text": "4 of 15 runs gave no value"}
expect_refusal row_without_values {row retention_voltage was not measured .* \(status error\): 4 of 15 runs gave no value} $folder

set folder [case item_missing $base]
edit $folder report.json {"name": "retention_voltage"} {"name": "retention"}
expect_refusal item_missing {has no spec item retention_voltage} $folder

set folder [case figure_missing $base]
edit $folder report.json "\"spec.leakage\": 1.0104,\n" ""
expect_refusal figure_missing {has no figure spec.leakage} $folder

set folder [case figure_other_run $base]
edit $folder report.json {"spec.hold_snm": 0.9812} {"spec.hold_snm": 0.9806}
expect_refusal figure_other_run {row hold_snm: the worst value .* differs from the figure} $folder

set folder [case missing_corner_values $base]
edit $folder spec/values.csv "read_snm,ss_27,0.8535,V,layout\r\n" ""
expect_refusal missing_corner_values {has no value of row read_snm at ss_27} $folder

set folder [case missing_corner_leakage $base]
edit $folder spec/values.csv "leakage,sf_150,1.0104,nA,layout\r\n" ""
expect_refusal missing_corner_leakage {has no value of row leakage at sf_150} $folder

set folder [case missing_corner_predicted $base]
edit $folder predicted.tsv "fs_27\t1.1468\t0.8671\t0.7702\t0.1578\t0.0002\n" ""
expect_refusal missing_corner_predicted {has no corner fs_27} $folder

set folder [case garbled_value $base]
edit $folder spec/values.csv {read_snm,tt_27,0.8404,} {read_snm,tt_27,0.84O4,}
expect_refusal garbled_value {row read_snm at tt_27 is not a number: '0.84O4'} $folder

set folder [case garbled_prediction $base]
edit $folder predicted.tsv "\t1.0635\t" "\t1.06.35\t"
expect_refusal garbled_prediction {write_trip at ff_27 is not a number} $folder

set folder [case garbled_figure $base]
edit $folder report.json {"spec.read_snm": 0.6957} {"spec.read_snm": "n/a"}
expect_refusal garbled_figure {figure spec.read_snm .* is not a number} $folder

set folder [case truncated_values $base]
set text [read_text [file join $folder spec values.csv]]
write_text [file join $folder spec values.csv] [string range $text 0 [expr {[string length $text] / 2}]]
expect_refusal truncated_values {values.csv ends in the middle of a line, so it is truncated} $folder

set folder [case truncated_values_at_line_end $base]
set text [read_text [file join $folder spec values.csv]]
write_text [file join $folder spec values.csv] [string range $text 0 [string first "retention_voltage,tt_m40" $text]-1]
expect_refusal truncated_values_at_line_end {has no value of row retention_voltage at tt_m40} $folder

set folder [case truncated_report $base]
set text [read_text [file join $folder report.json]]
write_text [file join $folder report.json] [string range $text 0 [expr {[string length $text] / 2}]]
expect_refusal truncated_report {is not a JSON object} $folder

set folder [case truncated_predicted $base]
set text [read_text [file join $folder predicted.tsv]]
write_text [file join $folder predicted.tsv] [string range $text 0 [expr {[string length $text] / 2}]]
expect_refusal truncated_predicted {predicted.tsv ends in the middle of a line, so it is truncated} $folder

set folder [case schematic_netlist $base]
edit $folder spec/values.csv {hold_snm,tt_150,1.0480,V,layout} {hold_snm,tt_150,1.0480,V,schematic}
expect_refusal schematic_netlist {hold_snm at tt_150 comes from the schematic netlist} $folder

set folder [case wrong_unit $base]
edit $folder spec/values.csv {leakage,ff_150,0.6354,nA,} {leakage,ff_150,0.6354,uA,}
expect_refusal wrong_unit {leakage at ff_150 is in 'uA', not nA} $folder

set folder [case duplicate_corner_values $base]
edit $folder spec/values.csv "write_trip,tt_m40,1.0674,V,layout\r\n" \
    "write_trip,tt_m40,1.0674,V,layout\r\nwrite_trip,tt_m40,1.0674,V,layout\r\n"
expect_refusal duplicate_corner_values {row write_trip has a second value at tt_m40} $folder

set folder [case duplicate_corner_predicted $base]
edit $folder predicted.tsv "ss_27\t" "ss_150\t"
expect_refusal duplicate_corner_predicted {corner ss_150 appears twice} $folder

set folder [case leakage_off_its_corners $base]
edit $folder spec/values.csv "leakage,tt_150," "leakage,tt_27,"
expect_refusal leakage_off_its_corners {row leakage has a value at 'tt_27', which is not one of its corners} $folder

harness::finish compare
