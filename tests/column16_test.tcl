# ============================================================================
# column16_test.tcl    olax size-column picks, refusals and two transients
# ============================================================================
# Needs the sweeps under build/sweep. The transients run on the schematic
# in ngspice's default mode.

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root

set design [harness::committed_design]
foreach part {sense column16} {
    source [file join $root tool lib $part.tcl]
}
set sweeps  [file join $root build sweep]
set scratch [file join $root build tests column16]
file delete -force $scratch
file mkdir $scratch
olax::column16::prepare $design

set cell  [olax::size::read_sizes [file join $root design olax_bitcell.sizes.tcl]]
set sense [olax::sense::read_sizes [file join $root design olax_senseamp.sizes.tcl]]
lassign [olax::column16::read_sizes [file join $root design olax_column16.sizes.tcl]] sizes k

proc expect_error {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        set ok [regexp -- $pattern $message]
        harness::record column16 $name $ok [expr {$ok ? "refused: $message" : "wrong error: $message"}]
    } else {
        harness::record column16 $name 0 "accepted where it must be refused"
    }
}

proc expect_value {name got want} {
    harness::record column16 $name [expr {$got eq $want}] "gave $got, expected $want"
}

# ----------------------------------------------------------------------------
# Greatest k
# ----------------------------------------------------------------------------
# The split target is 150 mV. A larger k fires SAE earlier, but the picks
# must not rely on the candidates' order or on splits that fall with k.
set split_target [dict get [olax::column16::target split] value]
expect_value split_target_committed $split_target 0.150

set entries {{4 0.210} {16 0.160} {8 0.149}}
expect_value greatest_k_forward [olax::column16::pick_k $entries] 16
expect_value greatest_k_reverse [olax::column16::pick_k [lreverse $entries]] 16
set entries {{16 0.149} {12 0.151} {3 0.900}}
expect_value greatest_k_not_last_forward [olax::column16::pick_k $entries] 12
expect_value greatest_k_not_last_reverse [olax::column16::pick_k [lreverse $entries]] 12
expect_value split_at_target [olax::column16::pick_k {{16 0.150}}] 16
expect_error split_just_under {no replica count meets the split target of 150 mV} {
    olax::column16::pick_k {{16 0.1499} {15 0.1495}}
}
expect_error no_candidate {no replica count} {
    olax::column16::pick_k {}
}
expect_error garbled_k {not a whole number} {
    olax::column16::pick_k {{sixteen 0.200}}
}
expect_error garbled_split {no numeric split} {
    olax::column16::pick_k {{16 0.2V}}
}
expect_error short_candidate {not a k and a split} {
    olax::column16::pick_k {{16}}
}

# ----------------------------------------------------------------------------
# Access time and largest split
# ----------------------------------------------------------------------------
# The access target is 2.0 ns and the stretch target on the largest split
# 100 mV, which is only reported.
set access_target [dict get [olax::column16::target access] value]
expect_value access_target_committed $access_target 2.0
expect_value split_max_target_committed [dict get [olax::column16::target split_max] value] 0.100
set lines [olax::column16::verdict 16 {ss_150 0.090} {sf_m40 0.0999} {ss_150 2.0e-9}]
harness::record column16 access_at_target [expr {[string match "k = 16 of 16*" [lindex $lines 0]]}] [lindex $lines 0]
harness::record column16 split_max_met [expr {![string match "*stretch*" [join $lines]]}] [join $lines " "]
expect_error access_just_over {access time 2.001 ns at ss_150 with k = 16 misses the target of 2.0 ns} {
    olax::column16::verdict 16 {ss_150 0.466} {sf_m40 0.500} {ss_150 2.001e-9}
}
set lines [olax::column16::verdict 8 {ss_150 0.090} {sf_m40 0.1001} {ss_150 1.0e-9}]
harness::record column16 split_max_just_over [string match "*misses the stretch target of 100 mV*" [join $lines]] \
    [join $lines " "]
harness::record column16 fewer_than_all [expr {![string match "*Every replica cell*" [join $lines]]}] [join $lines " "]

# ----------------------------------------------------------------------------
# Smallest width that meets a time
# ----------------------------------------------------------------------------
# A rising grid with its worst times in s, against a limit in ns
set times {1.00 {ss_150 0.70e-9} 2.00 {ss_150 0.61e-9} 4.00 {ff_150 0.59e-9}}
set lookup [list apply {{times w} {dict get $times $w}} $times]
expect_value smallest_meets [olax::column16::smallest {1.00 2.00 4.00} 0.60 "the test" $lookup] 4.00
expect_value smallest_at_limit [olax::column16::smallest {1.00 2.00 4.00} 0.61 "the test" $lookup] 2.00
expect_error smallest_just_past {no width of 1.00 2.00 4.00 um meets the test within 0.589 ns} {
    olax::column16::smallest {1.00 2.00 4.00} 0.589 "the test" $lookup
}
expect_error smallest_garbled {time at 2.00 um is not a number} {
    olax::column16::smallest {1.00 2.00 4.00} 0.60 "the test" \
        [list apply {{w} {expr {$w == 2.00 ? {ss_150 slow} : {ss_150 0.7e-9}}}}]
}

# ----------------------------------------------------------------------------
# Dict, sizes file and sweep refusals
# ----------------------------------------------------------------------------
proc configured {changes} {
    global design
    set trial $design
    foreach {path value} $changes {
        if {$value eq "-"} {
            dict unset trial {*}$path
        } else {
            dict set trial {*}$path $value
        }
    }
    olax::column16::configure $trial
}

expect_error split_target_looser {column target split 0.089 is looser than its limit, min 0.090} {
    configured {{column targets split value} 0.089}
}
expect_error access_target_looser {column target access 2.6 is looser than its limit, max 2.5} {
    configured {{column targets access value} 2.6}
}
expect_error missing_precharge_time {column has no precharge_time|no precharge_time} {
    configured {{column precharge_time} -}
}
expect_error garbled_threshold {threshold} {
    configured {{column threshold} half}
}
expect_error threshold_over_one {column threshold must be a fraction under 1} {
    configured {{column threshold} 1.2}
}
expect_error missing_role {column_grid buf_p} {
    configured {{column_grid buf_p} -}
}
olax::column16::configure $design

set garbled [file join $scratch garbled.sizes.tcl]
olax::sweep::write_text $garbled [string map {"set olax_column16_k 16" "set olax_column16_k 17"} \
    [olax::input::slurp [file join $root design olax_column16.sizes.tcl] "sizes file"]]
expect_error sizes_k_17 {gives k '17'} {
    olax::column16::read_sizes $garbled
}
olax::sweep::write_text $garbled [string map {"BUF2P   \{w 16.00  l 0.50\}" "BUF2P   \{w wide   l 0.50\}"} \
    [olax::input::slurp [file join $root design olax_column16.sizes.tcl] "sizes file"]]
expect_error sizes_garbled_width {no numeric BUF2P w} {
    olax::column16::read_sizes $garbled
}
expect_error sizes_missing {does not exist} {
    olax::column16::read_sizes [file join $scratch none.sizes.tcl]
}
expect_error netlist_garbled_sizes {} {
    exec tclsh [file join $root cells column16_netlist.tcl] -sizes $garbled -out [file join $scratch netlists]
}
expect_error sweep_missing {corner tt_27 has no sweep} {
    olax::column16::figures $design [file join $scratch nosweep] tt_27 $sizes $cell $sense $k
}

# one replica cell takes about 1.5 ns to fire SAE at tt_27, so a span of
# 0.5 ns must stop the read rather than give a split
olax::column16::prepare [dict replace $design column [dict replace [dict get $design column] span 0.5]]
expect_error span_too_short {SAE does not reach 50 % within 0.5 ns with k = 1} {
    olax::column16::figures $design $sweeps tt_27 $sizes $cell $sense 1
}
olax::column16::prepare $design

# ----------------------------------------------------------------------------
# Second simulations at tt_27
# ----------------------------------------------------------------------------
# One cell reads 0 onto the column's own bitline, with the other fifteen
# rows holding 1, the precharge off and SAE low; the bitline's slope from
# 50 to 150 mV under VDD is set beside the predicted slope. Then the timer
# alone, its RWL stepped with all 16 amplifiers on SAE, gives the time from
# the inverter's switching point to SAE at 50 %, and with one replica cell
# on RWL the replica line's time to that point. The schematic has no wire,
# so the predictions carry none on the lines and SAE. Each must lie
# within 25 % of its prediction, which a factor of 2 or a swapped edge
# cannot.
olax::column16::prepare $design 0.0
set predicted [olax::column16::figures $design $sweeps tt_27 $sizes $cell $sense $k]
set cells [lmap name {olax_bitcell olax_senseamp olax_column16 olax_replica16} {
    file join $root cells $name.spice
}]

# the same timer with one replica cell on RWL, whose line falls slowly
# enough that the word line's edge does not set its time
set single [file join $scratch single]
file mkdir $single
olax::sweep::write_text [file join $single olax_column16.sizes.tcl] [string map \
    [list "set olax_column16_k $k" "set olax_column16_k 1"] \
    [olax::input::slurp [file join $root design olax_column16.sizes.tcl] "sizes file"]]
exec tclsh [file join $root cells column16_netlist.tcl] -sizes [file join $single olax_column16.sizes.tcl] -out $single
set predicted_single [olax::column16::figures $design $sweeps tt_27 $sizes $cell $sense 1]

proc figure {log name} {
    olax::size::bench_figure $log $name "second simulation"
}

proc within {name got want} {
    set ratio [expr {$got / $want}]
    harness::record column16 $name [expr {$ratio >= 0.75 && $ratio <= 1.25}] \
        [format "simulated %.4g, predicted %.4g, ratio %.3f" $got $want $ratio]
}

set rows {}
set states {}
for {set row 0} {$row < 16} {incr row} {
    append rows [expr {$row == 0 ? " wl vss vdd" : " vss vss vdd"}]
    set low [expr {$row == 0 ? "ql" : "qr"}]
    set high [expr {$row == 0 ? "qr" : "ql"}]
    lappend states ".ic v(xcol.xr$row.$low)=0 v(xcol.xr$row.$high)={vdd}"
}
set lines [list \
    "Vvdd  vdd  0 {vdd}" \
    "Vvss  vss  0 0" \
    "Vwl   wl   0 PWL(0 0 0.2n 0 0.3n {vdd})" \
    "Vpreb preb 0 {vdd}" \
    "Vwe   we   0 0" \
    "Vd    d    0 0" \
    "Vsae  sae  0 0" \
    "Xcol$rows preb we d sae q qb vdd vss olax_column16" \
    ".ic v(xcol.bl)={vdd} v(xcol.blb)={vdd}" \
    {*}$states \
    ".control" \
    "tran 2p 1.2n" \
    "meas tran upper when v(xcol.bl)=3.25 fall=1" \
    "meas tran lower when v(xcol.bl)=3.15 fall=1" \
    "let slope = 0.1 / (lower - upper) * 1e-9" \
    "echo slope_v_ns = \$&slope" \
    ".endc" \
    ".end"]
if {[catch {
    set log [harness::simulate $design [file join $scratch slope] "olax column16 slope test" tt_27 $cells $lines]
    within bitline_slope [figure $log slope_v_ns] [expr {[dict get $predicted slope] * 1e-9}]
} message]} {
    harness::record column16 bitline_slope 0 "the transient failed: $message"
}

set loads {}
for {set amplifier 0} {$amplifier < 16} {incr amplifier} {
    lappend loads "Xsa$amplifier vdd vdd sae q$amplifier qb$amplifier vdd vss olax_senseamp"
}
set lines [list \
    "Vvdd  vdd  0 {vdd}" \
    "Vvss  vss  0 0" \
    "Vrwl  rwl  0 PWL(0 0 0.2n 0 0.3n {vdd})" \
    "Vpreb preb 0 {vdd}" \
    "Xrep rwl preb sae vdd vss olax_replica16" \
    {*}$loads \
    ".ic v(xrep.rbl)={vdd} v(xrep.rblb)={vdd} v(sae)=0" \
    ".control" \
    "tran 2p 2n" \
    "let gap = v(xrep.sn) - v(xrep.rbl)" \
    "meas tran edge when v(rwl)=1.65 rise=1" \
    "meas tran switch when gap=0 rise=1" \
    "meas tran fire when v(sae)=1.65 rise=1" \
    "let replica = (switch - edge) * 1e9" \
    "let delay = (fire - switch) * 1e9" \
    "echo t_replica_ns = \$&replica" \
    "echo t_delay_ns = \$&delay" \
    ".endc" \
    ".end"]
if {[catch {
    set log [harness::simulate $design [file join $scratch timer] "olax column16 timer test" tt_27 $cells $lines]
    within inverter_buffer_delay [figure $log t_delay_ns] [expr {[dict get $predicted t_delay] * 1e9}]
} message]} {
    harness::record column16 inverter_buffer_delay 0 "the transient failed: $message"
}
set single_cells [lreplace $cells end end [file join $single olax_replica16.spice]]
if {[catch {
    set log [harness::simulate $design [file join $scratch single_run] "olax column16 single replica test" tt_27 \
        $single_cells $lines]
    within replica_time_single [figure $log t_replica_ns] [expr {[dict get $predicted_single t_replica] * 1e9}]
} message]} {
    harness::record column16 replica_time_single 0 "the transient failed: $message"
}

# The precharge lifting a written bitline, and the write stack pulling a
# precharged one, each through its own devices on the column at tt_27,
# with every row holding 1 and the word lines low
set rows [string repeat " vss vss vdd" 16]
set states {}
for {set row 0} {$row < 16} {incr row} {
    lappend states ".ic v(xcol.xr$row.ql)={vdd} v(xcol.xr$row.qr)=0"
}
set high "{vdd}"
foreach {case preb we start level direction name} [list \
    precharge_time "PWL(0 $high 0.2n $high 0.21n 0)" 0 0 3.2 rise restore \
    write_time $high "PWL(0 0 0.2n 0 0.21n $high)" $high 0.33 fall write] {
    set lines [list \
        "Vvdd  vdd  0 {vdd}" \
        "Vvss  vss  0 0" \
        "Vpreb preb 0 $preb" \
        "Vwe   we   0 $we" \
        "Vd    d    0 0" \
        "Vsae  sae  0 0" \
        "Xcol$rows preb we d sae q qb vdd vss olax_column16" \
        ".ic v(xcol.bl)=$start v(xcol.blb)={vdd}" \
        {*}$states \
        ".control" \
        "tran 2p 1.5n" \
        "meas tran reached when v(xcol.bl)=$level $direction=1" \
        "let time = (reached - 0.205e-9) * 1e9" \
        "echo time_ns = \$&time" \
        ".endc" \
        ".end"]
    if {[catch {
        set log [harness::simulate $design [file join $scratch $case] "olax column16 $case test" tt_27 $cells $lines]
        within $case [figure $log time_ns] [expr {[dict get $predicted $name] * 1e9}]
    } message]} {
        harness::record column16 $case 0 "the transient failed: $message"
    }
}

# The SAE buffer's last stage behind a step, as the tool sizes it, with
# the 16 amplifiers on SAE
set lines [list \
    "Vvdd  vdd  0 {vdd}" \
    "Vvss  vss  0 0" \
    "Vsb   sb   0 PWL(0 {vdd} 0.2n {vdd} 0.201n 0)" \
    "XP sae sb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=[lindex [dict get $sizes BUF2P] 0] l=[lindex [dict get $sizes BUF2P] 1]" \
    "XN sae sb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=[lindex [dict get $sizes BUF2N] 0] l=[lindex [dict get $sizes BUF2N] 1]" \
    {*}$loads \
    ".control" \
    "tran 1p 1.5n" \
    "meas tran start when v(sae)=0.33 rise=1" \
    "meas tran end when v(sae)=2.97 rise=1" \
    "let rise = (end - start) * 1e9" \
    "echo sae_rise_ns = \$&rise" \
    ".endc" \
    ".end"]
if {[catch {
    set log [harness::simulate $design [file join $scratch stage] "olax column16 last stage test" tt_27 $cells $lines]
    within sae_rise_step [figure $log sae_rise_ns] [expr {[dict get $predicted sae_rise] * 1e9}]
} message]} {
    harness::record column16 sae_rise_step 0 "the transient failed: $message"
}

# The timer as the column bench drives it: PREB turns the precharge off
# 0.2 ns before RWL rises, both through kit-device drivers, with no
# initial condition on the replica line. On the schematic both edges lift
# the line well over VDD before it falls, which the prediction leaves out.
set lines [list \
    "Vvdd  vdd  0 {vdd}" \
    "Vvss  vss  0 0" \
    "Vrwlin  rwl_in  0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)" \
    "Vprebin preb_in 0 PWL(0 {vdd} 0.1n {vdd} 0.2n 0)" \
    "XRP rwl rwl_in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=[expr {2 * $k}] l=0.5" \
    "XRN rwl rwl_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=$k l=0.5" \
    "XPP preb preb_in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5" \
    "XPN preb preb_in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5" \
    "Xrep rwl preb sae vdd vss olax_replica16" \
    {*}$loads \
    ".control" \
    "tran 2p 2n" \
    "let gap = v(xrep.sn) - v(xrep.rbl)" \
    "meas tran edge when v(rwl)=1.65 rise=1" \
    "meas tran switch when gap=0 rise=1" \
    "let replica = (switch - edge) * 1e9" \
    "echo t_replica_ns = \$&replica" \
    ".endc" \
    ".end"]
if {[catch {
    set log [harness::simulate $design [file join $scratch driven] "olax column16 driven timer test" tt_27 $cells $lines]
    within replica_time_bench_edges [figure $log t_replica_ns] [expr {[dict get $predicted t_replica] * 1e9}]
} message]} {
    harness::record column16 replica_time_bench_edges 0 "the transient failed: $message"
}

harness::finish column16
