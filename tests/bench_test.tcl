# ============================================================================
# bench_test.tcl    state, side and gmin checks of the cell benches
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
# Variants of the committed netlist with devices widened or lengthened, so
# the two sides of a bench differ or the read disturbs the cell.
proc cell_variant {name device width {key w}} {
    global root scratch
    set text [olax::input::slurp [file join $root cells olax_bitcell.spice] "bit cell netlist"]
    foreach one $device {
        set pattern "(\n$one \[^\n\]* $key=)\[0-9.\]+"
        if {![regsub $pattern $text "\\1$width" text]} {
            error "no $one $key in cells/olax_bitcell.spice"
        }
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
# The bench is built into a deck as olax size builds its short benches.
# Each edit is a planted change to this copy and must match the bench text
# exactly once.
proc run_bench {name bench cell corner edits} {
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
        [olax::size::bench_deck $design $text "bench test $name" $corner $cell]
    if {[catch {olax::sweep::ngspice $folder deck.sp "bench $name"} log]} {
        return [list fail $log]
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
expect_side write lower_left write [cell_variant strong_q2l XQ2L 8.00] tt_27 side0 side1 trip_v min side0
expect_side write lower_right write [cell_variant strong_q2r XQ2R 8.00] tt_27 side0 side1 trip_v min side1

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

# Pull-downs 20 um long lift QL far above 0 V in read without a flip, so
# both figures must still come out, with the read SNM under its row.
proc expect_disturbed_read {name cell corner} {
    set values [required_values read $name read $cell $corner {snm_v current_ua}]
    if {$values eq ""} {
        return
    }
    set snm [dict get $values snm_v]
    set ok [expr {$snm > 0 && $snm < 0.30}]
    harness::record read $name $ok [format "snm_v %.4f V, current_ua %.2f uA" $snm [dict get $values current_ua]]
}
expect_disturbed_read long_pulldown [cell_variant long_q1 {XQ1L XQ1R} 20.00 l] sf_m40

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

harness::finish bench
