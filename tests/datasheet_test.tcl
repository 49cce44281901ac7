# ============================================================================
# datasheet_test.tcl    readers and margins of the datasheet generator
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
foreach part {input size sense report compare spread datasheet} {
    source [file join $root tool lib $part.tcl]
}
namespace import harness::read_text harness::write_text

set limits [olax::datasheet::project_limits [olax::input::read_limits [file join $root signoff olax.limits.toml]] \
    [file join $root signoff olax.toml]]
set cases [file join $here cases datasheet]
set scratch [file join $root build tests datasheet]
file delete -force $scratch
file mkdir $scratch

proc refused {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        set ok [regexp -- $pattern $message]
        harness::record datasheet $name $ok [expr {$ok ? "refused: $message" : "refused for another reason: $message"}]
    } else {
        harness::record datasheet $name 0 "accepted where it must be refused: $message"
    }
}

# A values file from the committed case with one line changed or removed
proc values_case {name old new} {
    global cases scratch
    set text [read_text [file join $cases values.csv]]
    if {[string first $old $text] < 0} {
        error "the case has no '$old'"
    }
    set path [file join $scratch $name.csv]
    write_text $path [string map [list $old $new] $text]
    return $path
}

# ----------------------------------------------------------------------------
# Values and the specification table
# ----------------------------------------------------------------------------

set values [olax::datasheet::read_values [file join $cases values.csv] $limits]
set rows [olax::datasheet::spec_rows $limits $values]
lassign [dict get $rows hold_snm worst] corner value margin
harness::record datasheet worst_hold [expr {$corner eq "ff_150" && abs($margin - 0.2049) < 1e-4}] \
    "hold_snm worst $value V at $corner, margin $margin V"
lassign [dict get $rows sense_offset worst] corner value margin
harness::record datasheet worst_two_bounds [expr {$corner eq "ss_27" && abs($margin - 14.6338) < 1e-4}] \
    "sense_offset worst $value mV at $corner, margin $margin mV"

refused row_removed {hold no row read_current} {
    olax::datasheet::spec_rows $limits [olax::datasheet::read_values \
        [values_case row_removed "read_current,ss_m40,73.007740806,uA,layout\r\n" ""] $limits]
}
refused corner_removed {row write_trip has no value at fs_150} {
    olax::datasheet::spec_rows $limits [olax::datasheet::read_values \
        [values_case corner_removed "write_trip,fs_150,1.08822,V,layout\r\n" ""] $limits]
}
refused corner_repeated {row hold_snm has a second value at ff_150} {
    olax::datasheet::spec_rows $limits [olax::datasheet::read_values \
        [values_case corner_repeated "hold_snm,ss_150," "hold_snm,ff_150,"] $limits]
}
refused value_garbled {line \d+: row hold_snm is not a number: '1.10x'} {
    olax::datasheet::read_values [values_case value_garbled "hold_snm,ff_150,1.1049117263" "hold_snm,ff_150,1.10x"] $limits
}
refused line_short {line \d+ has 4 fields, not 5} {
    olax::datasheet::read_values [values_case line_short "leakage,sf_150,0.91575780292,nA,layout" "leakage,sf_150,0.91575780292,nA"] $limits
}
refused unit_wrong {row leakage is in 'uA', not nA} {
    olax::datasheet::read_values [values_case unit_wrong "leakage,sf_150,0.91575780292,nA" "leakage,sf_150,0.91575780292,uA"] $limits
}
refused header_wrong {has the header} {
    olax::datasheet::read_values [values_case header_wrong "row,where,value,unit,netlist" "row,value,where,unit,netlist"] $limits
}
refused schematic {comes from the schematic netlist} {
    olax::datasheet::read_values [values_case schematic "hold_snm,ff_150,1.1049117263,V,layout" "hold_snm,ff_150,1.1049117263,V,schematic"] $limits
}
refused values_missing {does not exist} {
    olax::datasheet::read_values [file join $scratch none.csv] $limits
}

# ----------------------------------------------------------------------------
# Margins just past each kind of bound
# ----------------------------------------------------------------------------

set hold [olax::input::spec_row $limits hold_snm]
set leakage [olax::input::spec_row $limits leakage]
set offset [olax::input::spec_row $limits sense_offset]
foreach {name spec value sign} [list \
        min_inside      $hold    0.9000  0 \
        min_past        $hold    0.8999 -1 \
        max_inside      $leakage 2.000   0 \
        max_past        $leakage 2.001  -1 \
        window_low_past $offset  -15.01 -1 \
        window_high_past $offset 15.01  -1] {
    set margin [olax::datasheet::margin $spec $value]
    set ok [expr {$sign < 0 ? $margin < 0 : abs($margin) < 1e-12}]
    harness::record datasheet margin_$name $ok "[dict get $spec name] at $value: margin $margin"
}
set text [olax::datasheet::margin_text $hold 0.8999]
harness::record datasheet margin_shown [string match "-0.0001*" $text] "shown as $text"

# ----------------------------------------------------------------------------
# Worst value with unequal values in both orders
# ----------------------------------------------------------------------------

foreach {name entries expected} {
    least_first  {{tt_27 0.95} {ss_m40 1.20}} tt_27
    least_second {{ss_m40 1.20} {tt_27 0.95}} tt_27
} {
    set pick [olax::datasheet::worst $hold $entries]
    harness::record datasheet worst_$name [expr {[lindex $pick 0] eq $expected}] "picked $pick"
}
foreach {name entries expected} {
    window_first  {{tt_27 -14.0} {ss_m40 10.0}} tt_27
    window_second {{ss_m40 10.0} {tt_27 -14.0}} tt_27
} {
    set pick [olax::datasheet::worst $offset $entries]
    harness::record datasheet worst_$name [expr {[lindex $pick 0] eq $expected}] "picked $pick"
}

# ----------------------------------------------------------------------------
# Reports, LEF and faults
# ----------------------------------------------------------------------------

set rows [olax::datasheet::report_table [file join $cases crossings.md] {Row Limit}]
harness::record datasheet report_table [expr {[llength $rows] == 8 && [lindex $rows 0 0] eq "hold_snm"}] \
    "[llength $rows] rows, first [lindex $rows 0 0]"
set text [read_text [file join $cases crossings.md]]
write_text [file join $scratch no_table.md] [string map {"| Row " "| Line "} $text]
refused report_no_table {no table headed 'Row, Limit'} {
    olax::datasheet::report_table [file join $scratch no_table.md] {Row Limit}
}
write_text [file join $scratch garbled_table.md] [string map {"| read_snm      |" "| read_snm  "} $text]
refused report_garbled_line {cannot read table line} {
    olax::datasheet::report_table [file join $scratch garbled_table.md] {Row Limit}
}

set lef [olax::datasheet::read_lef [file join $root lef olax_bitcell.lef] olax_bitcell]
harness::record datasheet lef_read [expr {[dict size [dict get $lef pins]] == 7 && [dict get $lef width] == 6.7}] \
    "[dict get $lef width] x [dict get $lef height] um, pins [dict keys [dict get $lef pins]]"
refused lef_no_macro {has no macro olax_other} {
    olax::datasheet::read_lef [file join $root lef olax_bitcell.lef] olax_other
}
write_text [file join $scratch no_use.lef] [regsub {USE SIGNAL ;} [read_text [file join $root lef olax_bitcell.lef]] ""]
refused lef_pin_garbled {pin BL has no DIRECTION or USE} {
    olax::datasheet::read_lef [file join $scratch no_use.lef] olax_bitcell
}
dict set lef pins EXTRA {direction INPUT use SIGNAL}
refused port_undescribed {pin EXTRA of olax_bitcell has no description} {
    olax::datasheet::port_rows olax_bitcell $lef
}

set faults [olax::datasheet::faults [file join $cases report.json]]
harness::record datasheet faults_read [expr {[dict size $faults] == 4 &&
    [dict get $faults shrink_pulldown check] eq "spec:read_snm"}] "faults [dict keys $faults]"
write_text [file join $scratch uncaught.json] [string map {"caught by spec:read_snm" "not caught"} \
    [read_text [file join $cases report.json]]]
refused fault_uncaught {fault shrink_pulldown was not caught} {
    olax::datasheet::faults [file join $scratch uncaught.json]
}
write_text [file join $scratch no_faults.json] {{"checks": {"spec": {"items": []}}}}
refused faults_missing {has no faults section} {
    olax::datasheet::faults [file join $scratch no_faults.json]
}

# ----------------------------------------------------------------------------
# Digest
# ----------------------------------------------------------------------------

set folder [file join $scratch digest]
write_text [file join $folder a.txt] "one\n"
write_text [file join $folder b.txt] "two\n"
set first [olax::datasheet::digest $folder {*.txt}]
set again [olax::datasheet::digest $folder {b.txt a.txt}]
write_text [file join $folder b.txt] "two \n"
set changed [olax::datasheet::digest $folder {*.txt}]
harness::record datasheet digest [expr {$first eq $again && $first ne $changed && [string length $first] == 12}] \
    "$first, again $again, after one byte $changed"
refused digest_no_match {no committed input matches none/\*} {
    olax::datasheet::digest $folder {none/*}
}

# ----------------------------------------------------------------------------
# Offset sigma misses against the pending list
# ----------------------------------------------------------------------------

write_text [file join $scratch pending_listed] "miss:sense_sigma/tt_27    outside\n"
write_text [file join $scratch pending_empty] "todo:other    not built\n"
set unlisted [olax::spread::pending_failures {tt_27} [file join $scratch pending_empty] sense_sigma]
set stale [olax::spread::pending_failures {} [file join $scratch pending_listed] sense_sigma]
set listed [olax::spread::pending_failures {tt_27} [file join $scratch pending_listed] sense_sigma]
harness::record datasheet sigma_unlisted [string match "*no row miss:sense_sigma/tt_27*" $unlisted] $unlisted
harness::record datasheet sigma_stale [string match "*miss:sense_sigma/tt_27 * is stale*" $stale] $stale
harness::record datasheet sigma_listed [expr {![llength $listed]}] "no failure with the row listed"

harness::finish datasheet
