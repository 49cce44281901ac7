# ============================================================================
# crossings_test.tcl    wire scaling, bitline sum and margins of the study
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
set design [harness::committed_design]
foreach part {report compare crossings} {
    source [file join $root tool lib $part.tcl]
}

set limits [olax::input::read_limits [file join $root signoff olax.limits.toml]]
set cases [file join $here cases crossings]
set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch

namespace import harness::read_text harness::write_text

proc changed {text old new} {
    if {[string first $old $text] < 0} {
        error "the fixture has no '$old'"
    }
    string map [list $old $new] $text
}

proc near {value expect {tolerance 1e-9}} {
    expr {abs($value - $expect) <= $tolerance * max(1.0, abs($expect))}
}

# A case that must be refused, with the refusal's words in its detail
proc refused {name script} {
    if {[catch {uplevel 1 $script} message]} {
        harness::record crossings $name 1 "refused: $message"
    } else {
        harness::record crossings $name 0 "gave '$message' where it must fail"
    }
}

# Copy of the rule fixtures with one file edited
proc rules_copy {name {corner ""} {old ""} {new ""}} {
    global cases scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach level {min nom max} {
        set text [read_text [olax::crossings::rule_file [file join $cases rules] $level]]
        if {$level eq $corner} {
            set text [changed $text $old $new]
        }
        write_text [olax::crossings::rule_file $folder $level] $text
    }
    return $folder
}

# ----------------------------------------------------------------------------
# Kit factors
# ----------------------------------------------------------------------------

# Hand: met1 RESOVER 0 gives 0.00166468 at max and 0.00123763 at nom, the
# largest ratio of the three layers; li1 OVER 0 with no neighbour gives
# 3.90213e-05 at min and 4.2232e-05 at nom, the smallest.
set kit [file join $env(PDK_ROOT) sky130A libs.tech openlane]
if {[catch {olax::crossings::factors $kit} factors]} {
    harness::record crossings factors_kit 0 "failed: $factors"
} else {
    set ok [expr {[near [dict get $factors r_high] [expr {0.00166468 / 0.00123763}]] &&
                  [near [dict get $factors c_low] [expr {3.90213e-05 / 4.2232e-05}]]}]
    harness::record crossings factors_kit $ok [format "R high %.5f, C low %.5f" \
        [dict get $factors r_high] [dict get $factors c_low]]
}

# Fixture: the largest ratios sit on met1 and the smallest on met1 too
set factors [olax::crossings::factors [file join $cases rules]]
harness::record crossings factors_fixture [expr {[near [dict get $factors r_high] 1.4] &&
    [near [dict get $factors r_low] 0.7] && [near [dict get $factors c_high] 1.10] &&
    [near [dict get $factors c_low] 0.90]}] \
    "R [dict get $factors r_low] to [dict get $factors r_high], C [dict get $factors c_low] to [dict get $factors c_high]"

# The extremes moved from met1 to li1, the other order of the layers
set folder [rules_copy extremes_first]
write_text [olax::crossings::rule_file $folder max] \
    [changed [read_text [olax::crossings::rule_file $folder max]] "0 0 0 1.2\n" "0 0 0 1.5\n"]
write_text [olax::crossings::rule_file $folder min] \
    [changed [read_text [olax::crossings::rule_file $folder min]] "1.0 0 0.95 0.4" "1.0 0 0.85 0.4"]
set factors [olax::crossings::factors $folder]
harness::record crossings factors_first_layer [expr {[near [dict get $factors r_high] 1.5] &&
    [near [dict get $factors c_low] 0.85]}] \
    "R high [dict get $factors r_high], C low [dict get $factors c_low]"

refused factors_missing_file {
    set folder [rules_copy missing_file]
    file delete [olax::crossings::rule_file $folder max]
    olax::crossings::factors $folder
}
refused factors_garbled_entry {
    olax::crossings::factors [rules_copy garbled max "0.5 1 0.55 0.7" "0.5 1 O.55 0.7"]
}
refused factors_missing_layer {
    olax::crossings::factors [rules_copy missing_layer nom "Metal 3 OVER 0" "Metal 3 OVER 9"]
}
refused factors_unordered {
    olax::crossings::factors [rules_copy unordered min "0 0 0 0.9\n" "0 0 0 1.05\n"]
}
refused factors_coupling_left {
    olax::crossings::factors [rules_copy coupling nom "1.0 0 1.0 0.5" "1.0 0.1 1.0 0.5"]
}
refused factors_short_table {
    olax::crossings::factors [rules_copy short max "DIST count 2 width 0.14\n0 0 0 1.4" "DIST count 3 width 0.14\n0 0 0 1.4"]
}

set factors [olax::crossings::factors [file join $cases rules]]
harness::record crossings setting_each [expr {
    [olax::crossings::setting_factor $factors r high] == 1.4 &&
    [olax::crossings::setting_factor $factors r low] == 0.7 &&
    [olax::crossings::setting_factor $factors c high] == 1.1 &&
    [olax::crossings::setting_factor $factors c typ] == 1.0}] "high, low and typ"
refused setting_unknown {
    olax::crossings::setting_factor $factors c medium
}

# ----------------------------------------------------------------------------
# Scaling and the bitline sum
# ----------------------------------------------------------------------------

set netlist_path [file join $cases array.spice]
set netlist [read_text $netlist_path]
lassign [olax::crossings::scale_netlist $netlist 2.0 3.0 fixture] scaled resistors capacitors
set ok [expr {$resistors == 2 && $capacitors == 6 &&
    [string match "*\nRw1 BLB0 BLB0__a 501\n*" $scaled] &&
    [string match "*\nCw0 BL0 VSS 3e-15\n*" $scaled] &&
    [string match "*\nX0 BL0__a WL QL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=1\n*" $scaled]}]
harness::record crossings scale_values $ok "$resistors resistors and $capacitors capacitors, devices unchanged"

refused scale_garbled_value {
    olax::crossings::scale_netlist [changed $netlist "Cw3 BLB0 VSS 7e-15" "Cw3 BLB0 VSS 7e-1x"] 1.1 1.1 fixture
}
refused scale_short_line {
    olax::crossings::scale_netlist [changed $netlist "Rw0 BL0 BL0__a 100" "Rw0 BL0 100"] 1.1 1.1 fixture
}
refused scale_unknown_element {
    olax::crossings::scale_netlist [changed $netlist "Cw3 BLB0 VSS 7e-15" "V3 BLB0 VSS 7e-15"] 1.1 1.1 fixture
}
refused scale_no_subcircuit {
    olax::crossings::scale_netlist [changed $netlist ".subckt olax_fixture" "* olax_fixture"] 1.1 1.1 fixture
}
refused scale_no_capacitor {
    olax::crossings::scale_netlist [regsub -all -line {^C.*$} $netlist ""] 1.1 1.1 fixture
}
refused scale_missing_netlist {
    olax::input::slurp [file join $scratch none.spice] "extracted netlist"
}

# Hand: Cw0 1 fF, Cw1 2 fF, Cw4 0.5 fF and Cw5 0.25 fF touch BL0 once;
# Cw2 joins two pieces of BL0 and Cw3 lies on BLB0.
set total [olax::crossings::net_capacitance $netlist BL0 fixture]
harness::record crossings capacitance_sum [near $total 3.75e-15] "BL0 [expr {$total * 1e15}] fF, 3.75 by hand"
set total [olax::crossings::net_capacitance $scaled BL0 scaled]
harness::record crossings capacitance_scaled [near $total 11.25e-15] "BL0 scaled by 3 is [expr {$total * 1e15}] fF"
refused capacitance_no_net {
    olax::crossings::net_capacitance $netlist BL7 fixture
}
refused capacitance_garbled {
    olax::crossings::net_capacitance [changed $netlist "Cw1 BL0__a QL 2e-15" "Cw1 BL0__a QL 2f"] BL0 fixture
}

set alone [olax::crossings::scale_net $netlist BL0 2.0 fixture]
set ok [expr {[near [olax::crossings::net_capacitance $alone BL0 alone] 7.5e-15] &&
    [string match "*\nCw2 BL0 BL0__a 5e-15\n*" $alone] && [string match "*\nCw3 BLB0 VSS 7e-15\n*" $alone]}]
harness::record crossings scale_net_only $ok "only the capacitors on BL0 doubled"

# bitline check: the moved sum against the factor applied and asked for
set check [olax::crossings::bitline_check 10.0 11.0 1.1 1.1]
harness::record crossings bitline_met [near $check 1.1] "ratio $check"
refused bitline_factor_two {
    olax::crossings::bitline_check 10.0 22.0 1.1 1.1
}
refused bitline_swapped {
    olax::crossings::bitline_check 10.0 9.0 0.9 1.1
}
refused bitline_unscaled {
    olax::crossings::bitline_check 10.0 10.0 1.1 1.1
}
refused bitline_garbled {
    olax::crossings::bitline_check 10.0 abc 1.1 1.1
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

# Each row 1 % of its limit past it must give a negative margin, and 1 %
# inside a positive one.
set just {
    hold_snm       {past 0.891   inside 0.909}
    read_snm       {past 0.297   inside 0.303}
    write_trip     {past 0.495   inside 0.505}
    leakage        {past 2.02    inside 1.98}
    read_current   {past 19.8    inside 20.2}
    sense_offset   {past 15.15   inside 14.85}
    sense_resolve  {past 2.02    inside 1.98}
    array_pattern  {past 1       inside 0}
}
dict for {row entry} $just {
    set spec [olax::input::spec_row $limits $row]
    set past [olax::crossings::margin $spec [dict get $entry past]]
    set inside [olax::crossings::margin $spec [dict get $entry inside]]
    harness::record crossings margin_$row [expr {$past < 0 && $inside >= 0}] [format "past %.4g, inside %.4g" $past $inside]
}
set spec [olax::input::spec_row $limits sense_offset]
harness::record crossings margin_offset_low [expr {[olax::crossings::margin $spec -15.15] < 0}] "-15.15 mV"
refused margin_garbled {
    olax::crossings::margin [olax::input::spec_row $limits hold_snm] 1.2x
}

set pick [olax::crossings::least {{a 1.0 0.2} {b 0.9 0.1}} test]
harness::record crossings least_second [expr {[lindex $pick 0] eq "b"}] "picked $pick"
set pick [olax::crossings::least {{b 0.9 0.1} {a 1.0 0.2}} test]
harness::record crossings least_first [expr {[lindex $pick 0] eq "b"}] "picked $pick"
set pick [olax::crossings::least_of {a {value 1 margin 0.2} b {failed "no value"} c {value 2 margin -1}} test]
harness::record crossings least_failed [expr {[lindex $pick 0] eq "b" && [lindex $pick 1] eq "failed"}] "picked $pick"
refused least_empty {
    olax::crossings::least {} test
}
refused least_garbled {
    olax::crossings::least {{a 1.0 x}} test
}

# ----------------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------------

set output [read_text [file join $cases sim_hold.txt]]
set corners {tt_27 ss_m40_3v0}
set outcome [olax::crossings::sim_figures $output hold $corners snm_v fixture]
harness::record crossings sim_read [expr {[dict get $outcome printed ss_m40_3v0 snm_v] == 1.2631 &&
    [dict size [dict get $outcome failed]] == 0}] "ss_m40_3v0 [dict get $outcome printed ss_m40_3v0 snm_v] V"

set failed_output [changed $output "hold ss_m40_3v0: snm_v=1.2631" \
    "hold ss_m40_3v0: the deck printed no snm_v; see build/x/run.log"]
set outcome [olax::crossings::sim_figures $failed_output hold $corners snm_v fixture]
harness::record crossings sim_failed_run [dict exists $outcome failed ss_m40_3v0] \
    "failed run kept: [dict get $outcome failed]"

set cut_output [changed $output "hold ss_m40_3v0: snm_v=1.2631" "hold ss_m40_3v0: bl_0=1.2419, blb_0=3.0852 and 485 more"]
set outcome [olax::crossings::sim_figures $cut_output hold $corners snm_v fixture]
harness::record crossings sim_cut_line [expr {[dict get $outcome cut] eq "ss_m40_3v0" &&
    ![dict exists $outcome failed ss_m40_3v0]}] "cut: [dict get $outcome cut]"

refused sim_garbled_value {
    olax::crossings::sim_figures [changed $output "snm_v=1.2631" "snm_v=1.26.31"] hold $corners snm_v fixture
}
refused sim_missing_corner {
    olax::crossings::sim_figures [changed $output "hold ss_m40_3v0: snm_v=1.2631\n" ""] hold $corners snm_v fixture
}
refused sim_missing_figure {
    olax::crossings::sim_figures $output hold $corners {snm_v current_ua} fixture
}
refused sim_repeated_corner {
    olax::crossings::sim_figures "$output\nhold tt_27: snm_v=1.2296" hold $corners snm_v fixture
}
refused sim_unknown_line {
    olax::crossings::sim_figures "$output\nsegmentation fault" hold $corners snm_v fixture
}
refused sim_empty {
    olax::crossings::sim_figures "" hold $corners snm_v fixture
}

# ----------------------------------------------------------------------------
# Study configuration and report
# ----------------------------------------------------------------------------

set crossings [olax::crossings::read_corners [file join $root signoff crossings.toml]]
set wired [llength [lmap {name corner} $crossings {
    if {![olax::crossings::wired $corner]} continue
    set name
}]]
harness::record crossings config_corners [expr {[dict size $crossings] == 15 && $wired == 4}] \
    "[dict size $crossings] crossings, $wired with scaled wires"
refused config_garbled_corner {
    set path [file join $scratch garbled.toml]
    write_text $path [changed [read_text [file join $root signoff crossings.toml]] \
        "temp    = -40\n\n\[\[corner\]\]\nname    = \"ff_150_3v0\"" "\n\[\[corner\]\]\nname    = \"ff_150_3v0\""]
    olax::crossings::read_corners $path
}

# Report of two crossings whose least margins lie in either order
proc report_case {first second} {
    global limits factors
    set corners [dict create \
        a_3v0 {process ss temp -40 vdd 3.0 res typ cap typ} \
        b_wires {process ff temp 150 vdd 3.3 res high cap high}]
    set values {}
    foreach name {a_3v0 b_wires} hold [list $first $second] {
        set bench [expr {$name eq "b_wires" ? "wires_" : ""}]
        dict set values ${bench}hold $name snm_v $hold
        dict set values ${bench}read $name [dict create snm_v 0.7 current_ua 60]
        dict set values ${bench}write $name trip_v 1.0
        dict set values ${bench}leakage $name current_na 1.0
        dict set values ${bench}sense_offset $name offset_mv 0.3
        dict set values ${bench}sense_resolve $name time_ns 0.3
        dict set values ${bench}array $name [dict create errors 0 reads 128 split_mv 1500]
    }
    # each bench at the sign-off corners of its rows only, as the study runs it
    foreach corner [dict get $limits corner] {
        set name [dict get $corner name]
        foreach bench {hold read write sense_offset sense_resolve} {
            dict set values $bench $name [dict get $values $bench a_3v0]
        }
    }
    foreach row {leakage array_pattern} bench {leakage array} {
        foreach name [dict get [olax::input::spec_row $limits $row] corners] {
            dict set values $bench $name [dict get $values $bench a_3v0]
        }
    }
    set results [dict create commit 0000000 cores 1 seconds 60 limits $limits corners $corners \
        values $values failed {} factors $factors unity {} unity_corner tt_27 bitline {}]
    olax::crossings::report_text $results
}
set text [report_case 0.8999 1.2]
harness::record crossings report_negative [expr {[string match "*| hold_snm *| -0.0001 *| a_3v0 *" $text] &&
    [string match "*hold_snm misses by 0.0001 V at a_3v0*" $text]}] "0.8999 V at the first crossing"
set text [report_case 1.2 0.8999]
harness::record crossings report_second [string match "*| hold_snm *| -0.0001 *| b_wires *" $text] \
    "0.8999 V at the second crossing"
refused report_missing_value {
    set results [dict create commit 0000000 cores 1 seconds 60 limits $limits \
        corners {a_3v0 {process ss temp -40 vdd 3.0 res typ cap typ}} values {} failed {} \
        factors $factors unity {} unity_corner tt_27 bitline {}]
    olax::crossings::report_text $results
}

# ----------------------------------------------------------------------------
# Scaled-wire bench on a stand-in run folder
# ----------------------------------------------------------------------------

# The schematic cell with one capacitor, at typ settings, must print the
# hold SNM of the deck itself.
proc wires_run {name res cap {netlist ""}} {
    global root scratch design env
    set folder [file join $scratch wires_$name]
    file mkdir $folder
    set cell [read_text [file join $root cells olax_bitcell.spice]]
    set cell [changed $cell ".ends" "Cw0 QL VSS 1e-15\n.ends"]
    if {$netlist eq ""} {
        set netlist [file join $folder cells.spice]
        write_text $netlist $cell
    }
    write_text [file join $folder header.spice] [join [list "* tt_27" \
        ".include \"[olax::models::section $design tt]\"" ".temp 27" ".param vdd=3.3" ""] \n]
    set saved [array get env]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_NETLIST $netlist \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_VDD 3.3 SIGNOFF_RES $res SIGNOFF_CAP $cap]
    set failed [catch {exec tclsh [file join $root tool crossings] wires hold 2>@1} output]
    array unset env SIGNOFF_*
    array set env $saved
    list $failed $output $folder $cell
}

lassign [wires_run unity typ typ] failed output folder cell
if {$failed} {
    harness::record crossings wires_unity 0 "failed: $output"
} else {
    set wires [olax::size::bench_figure $output snm_v "crossings wires hold"]
    set deck_cell [file join $folder deck_cell.spice]
    write_text $deck_cell $cell
    set log [harness::simulate $design [file join $folder deck] "olax hold bench" tt_27 [list $deck_cell] \
        [lrange [split [read_text [file join $root benches hold.sp]] \n] 1 end]]
    set deck [olax::size::bench_figure $log snm_v "hold deck"]
    harness::record crossings wires_unity [expr {$wires == $deck}] "scaled-wire bench $wires V, deck $deck V"
}
lassign [wires_run high high high] failed output
harness::record crossings wires_factors [expr {!$failed && [string match "*r_factor = 1.34505*" $output] &&
    [string match "*c_factor = 1.07864*" $output]}] [lindex [split $output \n] end-2]
lassign [wires_run unknown medium typ] failed output
harness::record crossings wires_unknown_setting [expr {$failed && [string match "*'medium'*" $output]}] \
    [lindex [split $output \n] 0]
lassign [wires_run missing typ typ [file join $scratch none.spice]] failed output
harness::record crossings wires_missing_netlist [expr {$failed && [string match "*does not exist*" $output]}] \
    [lindex [split $output \n] 0]

harness::finish crossings
