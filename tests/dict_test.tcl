# ============================================================================
# dict_test.tcl    design dict and limits checks of olax
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
foreach part {input} {
    source [file join $root tool lib $part.tcl]
}

namespace import harness::read_text

set committed [read_text [file join $root design olax.dict]]
set limits_path [file join $root signoff olax.limits.toml]
set limits_text [read_text $limits_path]
set scratch [file join $root build tests dict]
file delete -force $scratch
file mkdir $scratch

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the reader and the check on a dict text and limits text
proc load {name dict_text {limits_text ""}} {
    global limits_path
    set dict_path [write_case $name.dict $dict_text]
    set path $limits_path
    if {$limits_text ne ""} {
        set path [write_case $name.toml $limits_text]
    }
    set limits [olax::input::read_limits $path]
    olax::input::check [olax::input::read_dict $dict_path] $limits
}

proc changed {text old new} {
    if {[string first $old $text] < 0} {
        error "the committed dict has no '$old'"
    }
    string map [list $old $new] $text
}

# A planted dict must be refused with a message matching the pattern
proc expect_refusal {name pattern dict_text {limits_text ""}} {
    if {[catch {load $name $dict_text $limits_text} message]} {
        set ok [regexp -- $pattern $message]
        harness::record dict $name $ok [expr {$ok ? "refused: $message" : "refused for another reason: $message"}]
    } else {
        harness::record dict $name 0 "accepted where it must be refused"
    }
}

# ----------------------------------------------------------------------------
# Committed dict
# ----------------------------------------------------------------------------
if {[catch {load committed $committed} design]} {
    harness::record dict committed 0 "refused: $design"
} else {
    set guards {}
    dict for {name target} [dict get $design targets] {
        lappend guards "$name [format %.3f [dict get $target guard]]"
    }
    harness::record dict committed 1 "guard bands: [join $guards {, }]"
}

# ----------------------------------------------------------------------------
# Targets against the locked limits
# ----------------------------------------------------------------------------
expect_refusal read_snm_looser {target read_snm 0.299 is looser than the specification's min 0.3} \
    [changed $committed {value 0.36} {value 0.299}]
expect_refusal leakage_looser {target leakage 2.001 is looser than the specification's max 2} \
    [changed $committed {value 1.50} {value 2.001}]
expect_refusal retention_looser {target retention_voltage 1.001 is looser} \
    [changed $committed {value 0.90} {value 1.001}]
expect_refusal write_looser {target write_trip 0.499 is looser} \
    [changed $committed {value 0.56} {value 0.499}]
expect_refusal hold_looser {target hold_snm 0.899 is looser} \
    [changed $committed {value 0.96} {value 0.899}]
if {[catch {load read_snm_at_limit [changed $committed {value 0.36} {value 0.30}]} message]} {
    harness::record dict read_snm_at_limit 0 "refused a target equal to the limit: $message"
} else {
    harness::record dict read_snm_at_limit 1 "a target equal to the limit is accepted"
}
expect_refusal missing_target {has no targets write_trip} \
    [regsub {\n\s*write_trip[^\n]*} $committed ""]

# ----------------------------------------------------------------------------
# Device grid
# ----------------------------------------------------------------------------
# The grid cases change the dict as data, since its lists repeat.
proc with_grid {role key values} {
    global scratch committed
    set path [write_case base.dict $committed]
    set design [olax::input::read_dict $path]
    dict set design grid $role $key $values
    return $design
}
expect_refusal width_off_grid {grid pd w 0.701 um is off the 5 nm grid} \
    [with_grid pd w {0.42 0.50 0.60 0.701 0.80}]
expect_refusal length_off_grid {grid ax l 1.002 um is off the 5 nm grid} \
    [with_grid ax l {0.50 0.60 0.80 1.00 1.002}]
expect_refusal width_under_rule {grid pu w 0.415 um is under the device rule of 0.42 um} \
    [with_grid pu w {0.415 0.60 0.80}]
expect_refusal length_under_rule {grid pd l 0.45 um is under the device rule of 0.50 um} \
    [with_grid pd l {0.45 0.60 0.80 1.00 1.20}]
expect_refusal width_not_rising {grid ax w must rise strictly} \
    [with_grid ax w {0.50 0.42}]
expect_refusal width_garbled {grid pd w = 'O.80' is not a number} \
    [changed $committed {0.70 0.80 0.90} {0.70 O.80 0.90}]
expect_refusal sweep_step_too_coarse {sweep points give a step over 25 mV} \
    [changed $committed {points  133} {points  132}]

# ----------------------------------------------------------------------------
# Sense amplifier grid and capacitance biases
# ----------------------------------------------------------------------------
proc with_value {path value} {
    global committed
    set design [olax::input::read_dict [write_case base.dict $committed]]
    dict set design {*}$path $value
    return $design
}
set without_iso [olax::input::read_dict [write_case base.dict $committed]]
dict unset without_iso sense_grid iso
expect_refusal sense_role_missing {the dict has no sense_grid iso} $without_iso
expect_refusal pair_width_off_grid {sense_grid pair w 1.302 um is off the 5 nm grid} \
    [with_value {sense_grid pair w} {1.20 1.302 1.40}]
expect_refusal pair_step_under_4pct {sense_grid pair w steps from 1.30 to 1.35 um, under 4 % of 1.35 um} \
    [with_value {sense_grid pair w} {1.20 1.30 1.35}]
if {[catch {load pair_step_at_4pct [with_value {sense_grid pair w} {1.20 1.25}]} message]} {
    harness::record dict pair_step_at_4pct 0 "refused a step of exactly 4 %: $message"
} else {
    harness::record dict pair_step_at_4pct 1 "a step from 1.20 to 1.25 um (exactly 4 %) is accepted"
}
set without_buffer [olax::input::read_dict [write_case base.dict $committed]]
dict unset without_buffer column_grid buf_p
expect_refusal column_role_missing {the dict has no column_grid buf_p} $without_buffer
expect_refusal column_width_under_rule {column_grid pre w 0.40 um is under the device rule of 0.42 um} \
    [with_value {column_grid pre w} {0.40 1.00}]
expect_refusal caps_garbled {sweep caps = 'l.2' is not a number} \
    [changed $committed {1.0 1.2 1.4} {1.0 l.2 1.4}]
expect_refusal caps_above_vdd {sweep caps 3.4 V is outside 0 to vdd 3.3 V} \
    [with_value {sweep caps} {1.0 2.0 3.4}]
expect_refusal sweep_length_off_grid {sweep length 1.10 um is not a length of the grid} \
    [with_value {sweep lengths} {1.00 1.10}]
expect_refusal sweep_length_garbled {sweep lengths = '1.O0' is not a number} \
    [changed $committed {lengths {1.00}} {lengths {1.O0}}]
expect_refusal sweep_lengths_empty {sweep lengths names no length} [with_value {sweep lengths} {}]

# ----------------------------------------------------------------------------
# Search settings
# ----------------------------------------------------------------------------
# mismatch prediction settings
set without_shift [olax::input::read_dict [write_case base.dict $committed]]
dict unset without_shift mismatch shift
expect_refusal mismatch_shift_missing {the dict has no mismatch shift} $without_shift
expect_refusal mismatch_shift_garbled {mismatch shift = '0.02S' is not a number} \
    [changed $committed {shift    0.025} {shift    0.02S}]
expect_refusal mismatch_shift_large {mismatch shift = 0.11 V is over 0.1 V} \
    [changed $committed {shift    0.025} {shift    0.11}]
expect_refusal mismatch_corner_unknown {mismatch corner 'tt_85' is not a corner of the dict} \
    [changed $committed {corners  {tt_m40 tt_27 tt_150}} {corners  {tt_m40 tt_85 tt_150}}]
expect_refusal mismatch_corners_empty {mismatch corners names no corner} \
    [changed $committed {corners  {tt_m40 tt_27 tt_150}} {corners  {}}]

set without_tolerance [olax::input::read_dict [write_case base.dict $committed]]
dict unset without_tolerance size tolerance
expect_refusal tolerance_missing {the dict has no size tolerance} $without_tolerance
expect_refusal tolerance_garbled {size tolerance = '0.0l0' is not a number} \
    [changed $committed {tolerance    0.010} {tolerance    0.0l0}]
expect_refusal tolerance_negative {size tolerance = -0.001 V is outside 0 to 1 V} \
    [with_value {size tolerance} -0.001]
set without_bound [olax::input::read_dict [write_case base.dict $committed]]
dict unset without_bound size predictions
expect_refusal bound_missing {the dict has no size predictions} $without_bound
expect_refusal bound_garbled {size predictions = '12000.5' is not a whole number of at least 1} \
    [changed $committed {predictions  12000} {predictions  12000.5}]
expect_refusal bound_zero {size predictions = '0' is not a whole number of at least 1} \
    [with_value {size predictions} 0]
expect_refusal screen_missing {size screen has no write_trip} \
    [with_value {size screen} {hold_snm fs_150 read_snm sf_m40}]
expect_refusal screen_empty {size screen read_snm names no corner} \
    [with_value {size screen read_snm} {}]
expect_refusal screen_wrong_corner {size screen hold_snm corner 'fs_125' is not a corner of its row} \
    [with_value {size screen hold_snm} {fs_150 fs_125}]

# ----------------------------------------------------------------------------
# Corners, kit and files
# ----------------------------------------------------------------------------
expect_refusal corner_missing {corners .* differ from the specification's} \
    [regsub {\n\s*fs_150[^\n]*} $committed ""]
expect_refusal corner_temperature {corner sf_150 has temp 125, the specification 150} \
    [changed $committed {sf_150  {process sf  temp 150}} {sf_150  {process sf  temp 125}}]
expect_refusal wrong_kit {kit nokit: no model library} \
    [changed $committed {kit     sky130A} {kit     nokit}]
expect_refusal truncated_dict {not a well-formed Tcl dict} \
    [string range $committed 0 [expr {[string first "grid \{" $committed] + 40}]]
expect_refusal garbled_dict {not a well-formed Tcl dict} \
    [changed $committed "engine \{" "engine \{ \{"]
expect_refusal empty_dict {design dict .* is empty} ""
if {[catch {olax::input::read_dict [file join $scratch no_such.dict]} message]} {
    harness::record dict missing_dict [regexp {does not exist} $message] "refused: $message"
} else {
    harness::record dict missing_dict 0 "a missing dict was read"
}
expect_refusal garbled_limits {cannot read} $committed \
    [string map {{min    = 0.30} {min    = 0.30 0.31}} $limits_text]
expect_refusal limits_without_corners {holds no \[\[corner\]\]} $committed \
    [regsub -all {\[\[corner\]\][^\[]*} $limits_text ""]

harness::finish dict
