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

harness::finish bench
