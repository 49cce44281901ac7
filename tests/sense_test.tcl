# ============================================================================
# sense_test.tcl    olax size-sense arithmetic, choice and predictions
# ============================================================================
# Needs the sweeps under build/sweep. The benches run on the schematic in
# ngspice's default mode.

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root

set design [harness::committed_design]
source [file join $root tool lib sense.tcl]
set sweeps  [file join $root build sweep]
set scratch [file join $root build tests sense]
file delete -force $scratch
file mkdir $scratch
olax::sense::prepare $design

set bitcell [olax::size::read_sizes [file join $root design olax_bitcell.sizes.tcl]]
set cell    [list [dict get $bitcell Q4 w] [dict get $bitcell Q4 l]]
set sizes   [olax::sense::read_sizes [file join $root design olax_senseamp.sizes.tcl]]

proc expect_error {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        set ok [regexp -- $pattern $message]
        harness::record sense $name $ok [expr {$ok ? "refused: $message" : "wrong error: $message"}]
    } else {
        harness::record sense $name 0 "accepted where it must be refused"
    }
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# ----------------------------------------------------------------------------
# Pelgrom arithmetic
# ----------------------------------------------------------------------------
# The kit gives sw_mm_vth0 = 8.2e-3 V um for the thick-oxide NMOS. A pair
# of 1.90 um by 0.50 um: sqrt(2) x 8.2 mV um / sqrt(0.95 um2) = 11.897 mV.
set coefficient [olax::sense::coefficient $design sky130_fd_pr__nfet_g5v0d10v5]
set sigma [expr {1e3 * [olax::sense::pelgrom $coefficient 1.90 0.50]}]
harness::record sense pelgrom_hand [expr {abs($sigma - 11.897) < 0.005}] \
    [format "%.4f mV from coefficient %s V um, hand 11.897 mV" $sigma $coefficient]
set sigma [expr {1e3 * [olax::sense::pelgrom $coefficient 3.80 0.50]}]
harness::record sense pelgrom_twice_area [expr {abs($sigma - 11.897 / sqrt(2.0)) < 0.005}] \
    [format "%.4f mV at twice the area, hand %.4f mV" $sigma [expr {11.897 / sqrt(2.0)}]]

# ----------------------------------------------------------------------------
# Kit and dict faults
# ----------------------------------------------------------------------------
expect_error nokit {nokit} {
    olax::sense::coefficient [dict replace $design kit nokit] sky130_fd_pr__nfet_g5v0d10v5
}

set kit_copy [file join $scratch kit]
set mismatch [dict get $design sense mismatch]
file mkdir [file join $kit_copy [dict get $design kit] [file dirname $mismatch]]
set original [olax::input::slurp [file join $env(PDK_ROOT) [dict get $design kit] $mismatch] "mismatch file"]
proc with_kit_text {text script} {
    global env kit_copy design mismatch
    olax::sweep::write_text [file join $kit_copy [dict get $design kit] $mismatch] $text
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $kit_copy
    set failed [catch {uplevel 1 $script} message]
    set env(PDK_ROOT) $saved
    if {$failed} {
        error $message
    }
    return $message
}
expect_error coefficient_missing {defines sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 0 times} {
    with_kit_text [regsub -all {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5} $original {renamed}] {
        olax::sense::coefficient $design sky130_fd_pr__nfet_g5v0d10v5
    }
}
expect_error coefficient_garbled {garbled value} {
    with_kit_text [regsub {(sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\s*=\s*)\S+} $original {\1eight}] {
        olax::sense::coefficient $design sky130_fd_pr__nfet_g5v0d10v5
    }
}
# copies of the dict with one entry changed or removed
proc changed {args} {
    global design
    set copy $design
    dict set copy {*}$args
    return $copy
}
proc removed {args} {
    global design
    set copy $design
    dict unset copy {*}$args
    return $copy
}
expect_error mismatch_file_missing {does not exist} {
    olax::sense::coefficient [changed sense mismatch no/such/file.spice] sky130_fd_pr__nfet_g5v0d10v5
}
expect_error sense_key_missing {tail_drop} {
    olax::sense::configure [removed sense tail_drop]
}
expect_error sense_key_garbled {sense iso_tau} {
    olax::sense::configure [changed sense iso_tau fast]
}
expect_error sense_role_missing {sense_grid iso} {
    olax::sense::configure [removed sense_grid iso]
}
olax::sense::prepare $design

# ----------------------------------------------------------------------------
# Worst corner, unequal values in both orders
# ----------------------------------------------------------------------------
foreach {name by_corner want} {
    greater_second {tt_27 10.0 ss_m40 12.0} {ss_m40 12.0}
    greater_first  {ss_m40 12.0 tt_27 10.0} {ss_m40 12.0}
} {
    set pick [olax::size::worst $by_corner max]
    harness::record sense worst_$name [expr {$pick eq $want}] "picked $pick of $by_corner"
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
# the tt_27 sweep alone, which is all that figures_from reads
proc copy_sweeps {name} {
    global sweeps scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    file copy [file join $sweeps tt_27] [file join $copy tt_27]
    return $copy
}

proc figures_from {sweeps_path corner} {
    global design sizes cell
    set olax::tables::corner ""
    olax::sense::prepare $design
    olax::tables::open_corner $sweeps_path $corner
    olax::sense::figures $design $sizes $cell
}

set copy [copy_sweeps missing]
file delete [file join $copy tt_27 tables.tcl]
expect_error sweep_missing {tt_27 has no sweep} { figures_from $copy tt_27 }

set copy [copy_sweeps truncated]
set pair [format "pair_w%.3f_l%.3f.d" {*}[dict get $sizes pair]]
set channel [open [file join $copy tt_27 $pair] rb]
set bytes [read $channel]
close $channel
set channel [open [file join $copy tt_27 $pair] wb]
puts -nonewline $channel [string range $bytes 0 end-800]
close $channel
expect_error sweep_truncated {is short} { figures_from $copy tt_27 }

set copy [copy_sweeps garbled]
olax::sweep::write_text [file join $copy tt_27 tables.tcl] "corner tt_27 points {133"
expect_error sweep_garbled {garbled} { figures_from $copy tt_27 }

set copy [copy_sweeps no_pair]
file delete [file join $copy tt_27 $pair]
expect_error sweep_table_missing {missing} { figures_from $copy tt_27 }
set olax::tables::corner ""
olax::sense::prepare $design

# ----------------------------------------------------------------------------
# Offset sigma target, one step either side of the chosen pair
# ----------------------------------------------------------------------------
# With the target just under the chosen pair's worst sigma the tool must
# take a wider pair; with it just over, the same pair. The search runs on
# the grid's pair widths from the one below the chosen pair to two above
# it, which holds both answers and the step past the wider one that the
# one-step offset reads, so it sizes three pairs and not the whole grid.
lassign [olax::sense::worst $design $sweeps $sizes $cell sigma] corner chosen_sigma
set chosen_mv [expr {$chosen_sigma * 1e3}]
set pair_widths [dict get $design sense_grid pair w]
set at [lsearch -real -exact $pair_widths [lindex [dict get $sizes pair] 0]]
if {$at < 1 || $at >= [llength $pair_widths] - 2} {
    error "the chosen pair width lies too near an end of the grid for a step either side to be tried"
}
foreach {name offset} {just_past -0.01 just_inside 0.01} {
    set trial $design
    dict set trial sense_grid pair w [lrange $pair_widths [expr {$at - 1}] [expr {$at + 2}]]
    dict set trial targets sense_offset_sigma value [expr {$chosen_mv + $offset}]
    olax::sense::prepare $trial
    set failed [catch {olax::sense::choose $trial $sweeps $cell} picked]
    if {$failed} {
        harness::record sense sigma_$name 0 "choice failed: $picked"
        continue
    }
    set w_picked [lindex [dict get $picked pair] 0]
    set w_chosen [lindex [dict get $sizes pair] 0]
    set ok [expr {$name eq "just_past" ? $w_picked > $w_chosen : $w_picked == $w_chosen}]
    harness::record sense sigma_$name $ok [format "target %.3f mV, sigma %.3f mV at %s: pair %s um (committed %s um)" \
        [expr {$chosen_mv + $offset}] $chosen_mv $corner $w_picked $w_chosen]
}
olax::sense::prepare $design

# ----------------------------------------------------------------------------
# Predictions against the benches at tt_27
# ----------------------------------------------------------------------------
# The resolve time must lie within a factor of 2 of the transient, and the
# offset of one pair device one grid step wider within a factor of 2 of
# the bisection, with the same sign.
proc sense_variant {name edits} {
    global root scratch
    set text [olax::input::slurp [file join $root cells olax_senseamp.spice] "sense amplifier netlist"]
    foreach {from to} $edits {
        if {![regsub $from $text $to text]} {
            error "variant $name: no match for $from"
        }
    }
    set path [file join $scratch $name.spice]
    olax::sweep::write_text $path $text
    return $path
}

proc run_sense_bench {name bench cells figure} {
    global root scratch design
    set text [olax::input::slurp [file join $root benches $bench.sp] "bench $bench"]
    set log [harness::simulate $design [file join $scratch $name] "sense test $name" tt_27 $cells \
        [lrange [split $text \n] 1 end]]
    olax::size::bench_figure $log $figure "sense test $name"
}

set predicted [figures_from $sweeps tt_27]

set step [dict get $predicted step_offset]
set wider [olax::size::size_text [dict get $predicted step_width]]
foreach {side sign} {L 1 R -1} {
    set variant [sense_variant pair_${side}_wider [list "(XPAIR$side\[^\n\]* w=)\[0-9.\]+" "\\1$wider"]]
    if {[catch {run_sense_bench step_$side sense_offset [list $variant] offset_mv} simulated]} {
        harness::record sense step_offset_$side 0 "bench failed: $simulated"
        continue
    }
    set model [expr {$sign * $step * 1e3}]
    set ratio [expr {$simulated != 0 ? $model / $simulated : 0}]
    harness::record sense step_offset_$side [within $ratio 0.5 2.0] \
        [format "XPAIR%s %s um: predicted %+.2f mV, bisection %+.2f mV, ratio %.2f" \
            $side $wider $model $simulated $ratio]
}

# ----------------------------------------------------------------------------
# Second simulations of the trip point, gm, tau and bitline at tt_27
# ----------------------------------------------------------------------------
# With SAE high and SL tied to SLB the enabled latch sits at its trip
# point, because by symmetry the tie carries no current there.
# The amplifier with the sweep's diffusion geometry on every device and
# the dict's wire on each latch node, as the prediction assumes
proc amplifier_as_predicted {} {
    global root scratch design
    set roles {XPAIR pair XLATCH latch XTAIL tail XISO iso XOUTN out_n XOUTP out_p}
    set lines {}
    foreach line [split [olax::input::slurp [file join $root cells olax_senseamp.spice] "sense amplifier netlist"] \n] {
        if {[regexp {^(XPAIR|XLATCH|XTAIL|XISO|XOUTN|XOUTP)\S*\s.*\mw=(\S+)} $line -> prefix w]} {
            append line " [olax::sweep::geometry $design [dict get $roles $prefix] $w sense_grid]"
        }
        if {[string match ".ends*" $line]} {
            set wire [dict get $design sense node_wire]
            lappend lines "Cwl SL VSS ${wire}f" "Cwr SLB VSS ${wire}f"
        }
        lappend lines $line
    }
    set path [file join $scratch olax_senseamp_as_predicted.spice]
    olax::sweep::write_text $path "[join $lines \n]\n"
    return $path
}
set amp_as_predicted [amplifier_as_predicted]
set cell_as_predicted [file join $scratch olax_bitcell_as_predicted.spice]
olax::sweep::write_text $cell_as_predicted [olax::size::cell_netlist $design $bitcell]

# The resolve prediction carries the dict's latch node wire and the
# column's junctions, so the bench runs on netlists that carry them too.
if {[catch {run_sense_bench resolve sense_resolve [list $amp_as_predicted $cell_as_predicted] time_ns} simulated]} {
    harness::record sense resolve_tt_27 0 "bench failed: $simulated"
} else {
    set model [expr {[dict get $predicted resolve] * 1e9}]
    set ratio [expr {$model / $simulated}]
    harness::record sense resolve_tt_27 [within $ratio 0.5 2.0] \
        [format "predicted %.3f ns, transient %.3f ns, ratio %.2f" $model $simulated $ratio]
}

proc simulate {name body control} {
    global scratch design amp_as_predicted cell_as_predicted
    set log [harness::simulate $design [file join $scratch $name] "sense test $name" tt_27 \
        [list $amp_as_predicted $cell_as_predicted] [list {*}$body ".control" {*}$control ".endc" ".end"]]
    set values {}
    foreach {line key value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(\S+)\s*$} $log] {
        dict set values [string tolower $key] $value
    }
    return $values
}

proc second {name predicted simulated low high unit scale} {
    if {![string is double -strict $simulated]} {
        harness::record sense $name 0 "second simulation printed no number: '$simulated'"
        return
    }
    set ratio [expr {$predicted / $simulated}]
    harness::record sense $name [within $ratio $low $high] \
        [format "predicted %.4g %s, simulated %.4g %s, ratio %.3f" \
            [expr {$predicted * $scale}] $unit [expr {$simulated * $scale}] $unit $ratio]
}

set vdd [dict get $design vdd]
set pair_device "m.xsa.xpairl.msky130_fd_pr__nfet_g5v0d10v5"
set latch_device "m.xsa.xlatchl.msky130_fd_pr__pfet_g5v0d10v5"
if {[catch {simulate trip [list "Vvdd vdd 0 $vdd" "Vsae sae 0 $vdd" "Vbl bl 0 $vdd" "Vblb blb 0 $vdd" \
        "xsa bl blb sae q qb vdd 0 olax_senseamp" "Vtie xsa.sl xsa.slb 0"] \
        [list "set num_threads=1" "op" "print v(xsa.sl) v(xsa.tail)" \
            "print @$pair_device\[gm\] @$latch_device\[gm\]"]} values]} {
    harness::record sense trip_op 0 "second simulation failed: $values"
} else {
    set printed $values
    foreach {case key predicted_key low high unit scale} [list \
        trip_v    v(xsa.sl)                  vm    0.99 1.01 V  1 \
        tail_v    v(xsa.tail)                vtail 0.90 1.10 V  1 \
        gm_n      @$pair_device\[gm\]       gm_n  0.95 1.05 uS 1e6 \
        gm_p      @$latch_device\[gm\]      gm_p  0.95 1.05 uS 1e6] {
        set value [expr {[dict exists $printed $key] ? [dict get $printed $key] : "missing"}]
        second $case [dict get $predicted $predicted_key] $value $low $high $unit $scale
    }
}

# Regeneration from 10 mV to 100 mV around the trip point takes tau ln 10.
# The tie opens at t = 0 with 1 mV between the nodes.
set trip_vm [dict get $predicted vm]
if {[catch {simulate tau [list "Vvdd vdd 0 $vdd" "Vsae sae 0 $vdd" \
        "xsa bl blb sae q qb vdd 0 olax_senseamp" \
        "Cbl bl 0 1p" "Cblb blb 0 1p" \
        ".ic v(xsa.sl)=[expr {$trip_vm + 0.0005}] v(xsa.slb)=[expr {$trip_vm - 0.0005}] v(bl)=$vdd v(blb)=$vdd"] \
        [list "set num_threads=1" "tran 0.1p 0.4n uic" "let split = v(xsa.sl) - v(xsa.slb)" \
            "meas tran ten when split=0.01 rise=1" "meas tran hundred when split=0.1 rise=1" \
            "let tau_s = (hundred - ten) / ln(10)" "print tau_s"]} values]} {
    harness::record sense tau 0 "second simulation failed: $values"
} else {
    set value [expr {[dict exists $values tau_s] ? [dict get $values tau_s] : "missing"}]
    second tau [dict get $predicted tau] $value 0.67 1.5 ps 1e12
}

# Eight bit cells in hold on one bitline, with the sweep's diffusion
# geometry and no wire, capacitance from a 1 MHz small signal. The
# prediction drops the extracted wire of the dict to match.
set cells [lmap row {1 2 3 4 5 6 7 8} {string cat "xc$row bl blb 0 0 vdd vdd 0 olax_bitcell"}]
set nodesets [lmap row {1 2 3 4 5 6 7 8} {string cat ".nodeset v(xc$row.ql)=$vdd v(xc$row.qr)=0"}]
if {[catch {simulate bitline [list "Vvdd vdd 0 $vdd" "Vbl bl 0 dc $vdd ac 1" "Vblb blb 0 $vdd" {*}$cells {*}$nodesets] \
        [list "set num_threads=1" "ac lin 1 1e6 1e6" "let c_f = abs(imag(i(vbl))) / (2 * pi * 1e6)" "print c_f"]} values]} {
    harness::record sense bitline 0 "second simulation failed: $values"
} else {
    set value [expr {[dict exists $values c_f] ? [dict get $values c_f] : "missing"}]
    set junctions [expr {[dict get $predicted bitline] - 8 * [dict get $design sense bitline_wire] * 1e-15}]
    second bitline_junctions $junctions $value 0.8 1.25 fF 1e15
}

harness::finish sense
