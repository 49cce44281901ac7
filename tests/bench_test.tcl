# ============================================================================
# bench_test.tcl    state, side, gmin and range checks of the benches
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root

set design [harness::committed_design]
set scratch [file join $root build tests bench]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Variants of the committed netlists with devices widened or lengthened, so
# the two sides of a bench differ or the read disturbs the cell.
proc netlist_variant {name netlist device sizes} {
    global root scratch
    set text [olax::input::slurp [file join $root cells $netlist.spice] "$netlist netlist"]
    foreach one $device {
        dict for {key value} $sizes {
            set pattern "(\n$one \[^\n\]* $key=)\[0-9.\]+"
            if {![regsub $pattern $text "\\1$value" text]} {
                error "no $one $key in cells/$netlist.spice"
            }
        }
    }
    set path [file join $scratch $name.spice]
    olax::sweep::write_text $path $text
    return $path
}

proc cell_variant {name device width {key w}} {
    netlist_variant $name olax_bitcell $device [list $key $width]
}

proc sense_variant {name device sizes} {
    netlist_variant $name olax_senseamp $device $sizes
}

# The committed size of one device, so a variant can step from it
proc device_size {netlist device {key w}} {
    global root
    set text [olax::input::slurp [file join $root cells $netlist.spice] "$netlist netlist"]
    if {![regexp "\n$device \[^\n\]* $key=(\[0-9.\]+)" $text -> value]} {
        error "no $device $key in cells/$netlist.spice"
    }
    return $value
}

# The sense amplifier with one device taken out
proc sense_without {name device} {
    global root scratch
    set text [olax::input::slurp [file join $root cells olax_senseamp.spice] "olax_senseamp netlist"]
    if {![regsub "\n$device \[^\n\]*" $text "" text]} {
        error "no $device in cells/olax_senseamp.spice"
    }
    set path [file join $scratch $name.spice]
    olax::sweep::write_text $path $text
    return $path
}

proc occurrences {text part} {
    set count 0
    set start 0
    while {[set found [string first $part $text $start]] >= 0} {
        incr count
        set start [expr {$found + [string length $part]}]
    }
    return $count
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The bench is built into a deck as olax size builds its short benches,
# with every netlist in cells included. Each edit is a planted change to
# this copy and must match the bench text exactly once. A failed run
# returns its first error line and then the whole log, so a refusal can be
# matched to the bench's own message after an earlier error.
proc run_bench {name bench cells corner edits} {
    global root scratch design
    set text [olax::input::slurp [file join $root benches $bench.sp] "bench $bench"]
    foreach {from to} $edits {
        if {[occurrences $text $from] != 1} {
            error "edit of $name does not match $bench.sp exactly once: $from"
        }
        set text [string map [list $from $to] $text]
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    olax::sweep::write_text [file join $folder deck.sp] \
        [olax::size::bench_deck $design $text "bench test $name" $corner {*}$cells]
    if {[catch {olax::sweep::ngspice $folder deck.sp "bench $name"} log]} {
        set whole [olax::input::slurp [file join $folder ngspice.log] "ngspice log"]
        return [list fail "$log\n$whole"]
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value]} {
                return [list fail "garbled $key = $value"]
            }
            dict set values $key $value
        }
        if {[regexp {^write side (\d) trip (\S+)} $line -> side value]} {
            dict set values side$side $value
        }
        if {[regexp {^leakage QL=1 (\S+) nA, QR=1 (\S+) nA} $line -> left right]} {
            dict set values left $left
            dict set values right $right
        }
        if {[regexp {^retention moves by (\S+) V at the smaller gmin} $line -> moved]} {
            dict set values moved $moved
        }
        if {[regexp {^sense resolve BL low (\S+) ns, BLB low (\S+) ns} $line -> low_bl low_blb]} {
            dict set values low_bl $low_bl
            dict set values low_blb $low_blb
        }
    }
    return [list ok $values]
}

# A case that must be refused, by the bench's own check named in reason
proc expect_refusal {suite name bench cell corner edits figure reason} {
    lassign [run_bench $name $bench $cell $corner $edits] kind result
    set first [lindex [split $result \n] 0]
    if {$kind eq "fail"} {
        set ok [string match "*$reason*" $result]
        harness::record $suite $name $ok "refused: $first"
    } elseif {[dict exists $result $figure]} {
        harness::record $suite $name 0 "printed $figure = [dict get $result $figure] where it must fail"
    } else {
        harness::record $suite $name 0 "printed no $figure but gave no reason"
    }
}

# Values of a run that must print every key, or "" with the case recorded
# as failed
proc required_values {suite name bench cell corner keys} {
    lassign [run_bench $name $bench $cell $corner {}] kind values
    if {$kind eq "fail"} {
        harness::record $suite $name 0 "run failed: [lindex [split $values \n] 0]"
        return ""
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            harness::record $suite $name 0 "printed no $key"
            return ""
        }
    }
    return $values
}

# A case whose figure must be the worse of two unequal sides
proc expect_side {suite name bench cell corner first second figure pick worse} {
    set values [required_values $suite $name $bench $cell $corner [list $first $second $figure]]
    if {$values eq ""} {
        return
    }
    set a [dict get $values $first]
    set b [dict get $values $second]
    set value [dict get $values $figure]
    set picked [expr {$pick eq "min" ? min($a, $b) : max($a, $b)}]
    set expected [dict get $values $worse]
    set apart [expr {abs($a - $b) > 0.02 * max(abs($a), abs($b))}]
    set ok [expr {$apart && $picked == $expected && abs($value - $picked) <= 1e-5 * max(1.0, abs($picked))}]
    harness::record $suite $name $ok [format "%s %.6g, %s %.6g, %s %.6g" $first $a $second $b $figure $value]
}

if {[catch {exec which ngspice}]} {
    puts "error: ngspice is not on PATH"
    exit 1
}

set cell [cell_variant design "" ""]

# ----------------------------------------------------------------------------
# Write bench
# ----------------------------------------------------------------------------
expect_refusal write wrong_state write $cell tt_27 \
    {".nodeset v(xl.ql)={vdd} v(xl.qr)=0" ".nodeset v(xl.ql)=0 v(xl.qr)={vdd}"} trip_v \
    "does not start from its stored 1"
expect_side write lower_left write [cell_variant strong_q2l XQ2L 2.50] tt_27 side0 side1 trip_v min side0
expect_side write lower_right write [cell_variant strong_q2r XQ2R 2.50] tt_27 side0 side1 trip_v min side1

# ----------------------------------------------------------------------------
# Read bench
# ----------------------------------------------------------------------------
expect_refusal read current_wrong_state read $cell tt_27 \
    {".nodeset v(xc.ql)=0 v(xc.qr)={vdd}" ".nodeset v(xc.ql)={vdd} v(xc.qr)=0"} current_ua \
    "does not start from its stored 0"
# the read cell planted into a write of QR to 0, which must flip it
expect_refusal read current_flips read $cell tt_27 \
    {"xc  blc blb wlc wl2 vdd vdd2 vss" "Bv2c v2c 0 V = {vdd} * (1 - v(rd))\nxc  blc 0 wlc wlc vdd v2c vss"} current_ua \
    "the cell flips"

# Pull-downs 0.42 um wide and 20 um long, as in the shrink_pulldown fault,
# lift QL far above 0 V in read without a flip, so both figures must still
# come out, with the read SNM under its row.
proc expect_disturbed_read {name cell corner} {
    set values [required_values read $name read $cell $corner {snm_v current_ua}]
    if {$values eq ""} {
        return
    }
    set snm [dict get $values snm_v]
    set ok [expr {$snm > 0 && $snm < 0.30}]
    harness::record read $name $ok [format "snm_v %.4f V, current_ua %.2f uA" $snm [dict get $values current_ua]]
}
expect_disturbed_read long_pulldown [netlist_variant long_q1 olax_bitcell {XQ1L XQ1R} {w 0.42 l 20.00}] sf_m40

# ----------------------------------------------------------------------------
# Leakage bench
# ----------------------------------------------------------------------------
expect_refusal leakage wrong_state leakage $cell sf_150 \
    {".nodeset v(xr.qr)={vdd} v(xr.ql)=0" ".nodeset v(xr.qr)=0 v(xr.ql)={vdd}"} current_na \
    "does not hold its stored state"
expect_side leakage larger_left leakage [cell_variant wide_q1l XQ1L 1.50] sf_150 left right current_na max left
expect_side leakage larger_right leakage [cell_variant wide_q1r XQ1R 1.50] sf_150 left right current_na max right

# ----------------------------------------------------------------------------
# Retention bench
# ----------------------------------------------------------------------------
# At gmin 1e-12 S the lobes close about 26 mV higher at sf_m40, so a second
# pass at that gmin must void the figure.
expect_refusal retention gmin_moves retention $cell sf_m40 \
    {"set gmin_now = 1e-18" "set gmin_now = 1e-12"} drv_v \
    "when gmin falls tenfold"
expect_refusal retention closed_at_full retention $cell tt_27 \
    {"let full = v(vdd)" "let full = 0.02"} drv_v \
    "not open at the full supply"

# ----------------------------------------------------------------------------
# Sense offset bench
# ----------------------------------------------------------------------------
# One width step of the pair (0.10 um) must move the offset off zero, with
# the sign of the side that was widened. A pair three times apart puts the
# flip outside the +-100 mV range, and each end of the range must catch it.
proc expect_offset {name cells sign} {
    set values [required_values sense_offset $name sense_offset $cells tt_27 offset_mv]
    if {$values eq ""} {
        return
    }
    set offset [dict get $values offset_mv]
    switch -- $sign {
        positive {set ok [expr {$offset > 0.1}]}
        negative {set ok [expr {$offset < -0.1}]}
        zero     {set ok [expr {abs($offset) < 0.1}]}
    }
    harness::record sense_offset $name $ok [format "offset_mv %.4f, expected %s" $offset $sign]
}

set sense  [sense_variant sense_design "" {}]
set pair   [device_size olax_senseamp XPAIRL]
set wider  [format %.2f [expr {$pair + 0.10}]]
set triple [format %.2f [expr {3 * $pair}]]

expect_offset symmetric [list $cell $sense] zero
expect_offset wider_left [list $cell [sense_variant wider_pairl XPAIRL [list w $wider]]] positive
expect_offset wider_right [list $cell [sense_variant wider_pairr XPAIRR [list w $wider]]] negative

expect_refusal sense_offset outside_high sense_offset [list $cell [sense_variant triple_pairl XPAIRL [list w $triple]]] \
    tt_27 {} offset_mv "Q is low at d = +100 mV"
expect_refusal sense_offset outside_low sense_offset [list $cell [sense_variant triple_pairr XPAIRR [list w $triple]]] \
    tt_27 {} offset_mv "Q is high at d = -100 mV"

# read just after SAE crosses 50 %, before the latch has moved
expect_refusal sense_offset undecided sense_offset [list $cell $sense] \
    tt_27 {"set read   = 3.55n" "set read   = 0.56n"} offset_mv "undecided"

# ----------------------------------------------------------------------------
# Sense resolve bench
# ----------------------------------------------------------------------------
expect_refusal sense_resolve no_sae sense_resolve [list $cell $sense] tt_27 \
    {"Vsae   sae   0  PULSE(0 {vdd} 0.5n 0.1n 0.1n 10n 20n)" "Vsae   sae   0  0"} time_ns \
    "SAE never reaches 50 %"
expect_refusal sense_resolve no_tail sense_resolve [list $cell [sense_without no_tail XTAIL]] tt_27 \
    {} time_ns "resolves the wrong way or not at all"

# An output PMOS of half the width and twice the length drives a quarter of
# the current from the same gate area, so the latch is loaded as before and
# only the side on which that output rises is slower. The larger time must
# come from that side.
set weak [list w [format %.2f [expr {[device_size olax_senseamp XOUTPL] / 2}]] \
               l [format %.2f [expr {[device_size olax_senseamp XOUTPL l] * 2}]]]
expect_side sense_resolve slower_bl_low sense_resolve [list $cell [sense_variant weak_outpl XOUTPL $weak]] \
    tt_27 low_bl low_blb time_ns max low_bl
expect_side sense_resolve slower_blb_low sense_resolve [list $cell [sense_variant weak_outpr XOUTPR $weak]] \
    tt_27 low_bl low_blb time_ns max low_blb

# ----------------------------------------------------------------------------
# Run conditions at their thresholds
# ----------------------------------------------------------------------------
# Each condition is tried just inside and just past its threshold on a
# stand-in cell from tests/cases/edges, whose answer follows by hand from
# the parameters of the case. The stand-ins ignore the kit, so every case
# runs at tt_27. At 3.3 V the 90 % rule sits at 2.97 V, the 80 % split at
# 2.64 V and the 10 % output level at 0.33 V.
set edges [file join $root tests cases edges]

proc edge_cells {name standin parameters {more {}}} {
    global scratch edges
    set lines {}
    dict for {key value} $parameters {
        lappend lines ".param $key=$value"
    }
    set path [file join $scratch $name.param.spice]
    olax::sweep::write_text $path "[join $lines \n]\n"
    concat [list $path] $more [list [file join $edges $standin.spice]]
}

# A case inside its threshold must pass and print the figure known by hand
proc expect_edge {suite name bench cells edits figure expect tolerance} {
    lassign [run_bench $name $bench $cells tt_27 $edits] kind values
    if {$kind eq "fail"} {
        harness::record $suite $name 0 "run failed: [lindex [split $values \n] 0]"
        return
    }
    if {![dict exists $values $figure]} {
        harness::record $suite $name 0 "printed no $figure"
        return
    }
    set value [dict get $values $figure]
    harness::record $suite $name [expr {abs($value - $expect) <= $tolerance}] \
        [format "%s %.6g, %.6g by hand" $figure $value $expect]
}

# write: the right cell trips at 2.5025 V, so the left cell's trip is the
# figure. BL steps by 5 mV from 3.3 V, and no planted trip falls on a step.
set right_cell {"xr  vdd blbr wlr wlr vdd vdd2r vss olax_bitcell" "xr  vdd blbr wlr wlr vdd vdd2r vss olax_bitcell_right"}
foreach {name parameters result} {
    start_inside  {write_start 2.971 write_trip 2.0025 write_again 0 write_twice 0}  2.0025
    start_past    {write_start 2.969 write_trip 2.0025 write_again 0 write_twice 0}  "does not start from its stored 1"
    once          {write_start 3.3   write_trip 2.0025 write_again 0 write_twice 0}  2.0025
    twice         {write_start 3.3   write_trip 2.0025 write_again 1.0025 write_twice 1}  "crosses 2 times where it must cross once"
    end_inside    {write_start 3.3   write_trip 1.10046 write_again 0 write_twice 0} 1.10046
    end_past      {write_start 3.3   write_trip 1.09954 write_again 0 write_twice 0} "does not end holding the new data"
} {
    set cells [edge_cells write_$name write $parameters]
    if {[string is double -strict $result]} {
        expect_edge write $name write $cells $right_cell trip_v $result 1e-5
    } else {
        expect_refusal write $name write $cells tt_27 $right_cell trip_v $result
    }
}

# read current: QR at VDD and QL at read_low plus read_rise at the last
# point. BL draws 3.3 uA. The butterfly is taken out, since the stand-in
# has none.
set no_butterfly {".control\ndc Vs -1.1 1.1 0.0025\n.endc\n\n.include \$ROOT/benches/snm.inc\n" ""}
foreach {name parameters result} {
    start_inside  {read_low 0.329 read_rise 0}      3.3
    start_past    {read_low 0.331 read_rise 0}      "QL does not start from its stored 0"
    flip_inside   {read_low 0     read_rise 3.299}  3.3
    flip_past     {read_low 0     read_rise 3.301}  "the cell flips at 1 of the points"
} {
    set cells [edge_cells read_$name read $parameters]
    if {[string is double -strict $result]} {
        expect_edge read $name read $cells $no_butterfly current_ua $result 1e-4
    } else {
        expect_refusal read $name read $cells tt_27 $no_butterfly current_ua $result
    }
}

# leakage: the left cell draws 3.3 nA and the right one 1.65 nA
foreach {name held result} {
    state_inside  2.971  3.3
    state_past    2.969  "a cell does not hold its stored state"
} {
    set cells [edge_cells leakage_$name leakage [list leak_held $held]]
    set edits {"xr  blr blbr wl wl vddr vdd2r vss olax_bitcell" "xr  blr blbr wl wl vddr vdd2r vss olax_bitcell_right"}
    if {[string is double -strict $result]} {
        expect_edge leakage $name leakage $cells $edits current_na $result 1e-4
    } else {
        expect_refusal leakage $name leakage $cells tt_27 $edits current_na $result
    }
}

# retention: the bisection ends on steps of 3.3 V / 512, and the second
# pass sees the stand-in's supply lowered by one step or by two, so its
# figure moves by exactly that. One step (6.4 mV) is inside the 10 mV rule
# and two (12.9 mV) are past it.
foreach {name shift} {
    one_step   0.0064453125
    two_steps  0.012890625
} {
    set cells [edge_cells retention_$name retention {ret_gain 4}]
    set edits [list "    set gmin_now = 1e-18" "    set gmin_now = 1e-18\n    alter @vshift\[dc\] = $shift"]
    if {$name eq "one_step"} {
        lassign [run_bench $name retention $cells tt_27 $edits] kind values
        set ok [expr {$kind eq "ok" && [dict exists $values drv_v] && [dict exists $values moved] &&
                      abs([dict get $values moved] - $shift) < 1e-6}]
        harness::record retention $name $ok [expr {$kind eq "ok" ? "printed [dict remove $values left right]" : "run failed: [lindex [split $values \n] 0]"}]
    } else {
        expect_refusal retention $name retention $cells tt_27 $edits drv_v "retention moves by 0.012891 V"
    }
}

# sense offset: the stand-in flips at V(BL) - V(BLB) = 10 mV
foreach {name parameters result} {
    split_inside  {sa_q0 0     sa_offset 0.010 sa_high 2.641 sa_low 0}  10.0
    split_past    {sa_q0 0     sa_offset 0.010 sa_high 2.639 sa_low 0}  "undecided at step"
    early_inside  {sa_q0 0.329 sa_offset 0.010 sa_high 3.3   sa_low 0}  10.0
    early_past    {sa_q0 0.331 sa_offset 0.010 sa_high 3.3   sa_low 0}  "an output is high before SAE"
} {
    set cells [edge_cells offset_$name senseamp $parameters [list $cell]]
    if {[string is double -strict $result]} {
        expect_edge sense_offset $name sense_offset $cells {} offset_mv $result 0.05
    } else {
        expect_refusal sense_offset $name sense_offset $cells tt_27 {} offset_mv $result
    }
}

# sense resolve: the outputs move in step with the 0.1 ns SAE edge from
# 0.5 ns, so the split reaches 0.9 VDD when SAE reaches 2.97 V over the
# swing, 0.1 ns * 2.97 / 2.971 - 0.05 ns after SAE crosses 50 %
foreach {name swing result} {
    swing_inside  2.971  0.0499663
    swing_past    2.969  "resolves the wrong way or not at all"
} {
    set cells [edge_cells resolve_$name senseamp [list sa_q0 0 sa_offset 0 sa_high $swing sa_low 0] [list $cell]]
    if {[string is double -strict $result]} {
        expect_edge sense_resolve $name sense_resolve $cells {} time_ns $result 1e-4
    } else {
        expect_refusal sense_resolve $name sense_resolve $cells tt_27 {} time_ns $result
    }
}

harness::finish bench
