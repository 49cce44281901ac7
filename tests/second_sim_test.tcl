# ============================================================================
# second_sim_test.tcl    engine predictions against direct ngspice runs
# ============================================================================
# Needs the sweeps of tt_27 and sf_150 under build/sweep.

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root

set design [harness::committed_design]
set sizes  [olax::size::read_sizes [file join $root design olax_bitcell.sizes.tcl]]
set sweeps [file join $root build sweep]
set scratch [file join $root build tests second_sim]
set vdd [dict get $design vdd]
file delete -force $scratch
olax::engine::configure $design

proc device {role w l} {
    global design
    set section [expr {$role in $olax::input::sense_roles ? "sense_grid" : "grid"}]
    format "%s w=%s l=%s %s" [dict get $design $section $role model] $w $l \
        [olax::sweep::geometry $design $role $w $section]
}

# Bias of a table: its own for the bit cell, pd or pu for a sense role
proc context {table} {
    global design
    if {$table ni $olax::input::sense_roles} {
        return $table
    }
    olax::sweep::sense_context $design $table
}

proc size_of {device} {
    global sizes
    list [dict get $sizes $device w] [dict get $sizes $device l]
}

# One ngspice run in its own folder; returns the printed name = value pairs
proc simulate {name corner body control} {
    global scratch design
    set log [harness::simulate $design [file join $scratch $name] "second simulation $name at $corner" \
        $corner {} [list ".option gmin=[dict get $design sweep gmin]" {*}$body \
            ".control" {*}$control ".endc" ".end"]]
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc need {values keys run} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "run $run printed no $key"
        }
    }
}

# ----------------------------------------------------------------------------
# Table currents against operating points
# ----------------------------------------------------------------------------
# Each device sits at one bias; the grid points read exactly, and one point
# between grid points reads through the bilinear interpolation.
proc table_points {corner points} {
    global vdd
    set body [list "Vvdd vdd 0 $vdd" "Vwl wl 0 $vdd"]
    set control {op}
    set index 0
    foreach point $points {
        lassign $point label table role w l a b
        incr index
        switch -- [context $table] {
            pd {
                lappend body "Vg$index g$index 0 $a" "Vd$index d$index 0 $b" "Vs$index d$index n$index 0" \
                    "X$index n$index g$index 0 0 [device $role $w $l]"
                lappend control "let $label = i(vs$index)"
            }
            pu {
                lappend body "Vg$index g$index 0 [expr {$vdd - $a}]" "Vd$index d$index 0 [expr {$vdd - $b}]" \
                    "Vs$index d$index n$index 0" "X$index n$index g$index vdd vdd [device $role $w $l]"
                lappend control "let $label = -i(vs$index)"
            }
            pu2off {
                lappend body "Vg$index g$index 0 $a" "Vd$index d$index 0 $b" "Vs$index d$index n$index 0" \
                    "X$index n$index g$index 0 vdd [device $role $w $l]"
                lappend control "let $label = -i(vs$index)"
            }
            axon - axoff - axb {
                set gate [expr {$table eq "axon" ? "wl" : "0"}]
                lappend body "Vbl$index bl$index 0 $a" "Vd$index d$index 0 $b" "Vs$index d$index n$index 0" \
                    "X$index n$index $gate bl$index body$index [device $role $w $l]" \
                    "Vbody$index body$index 0 0"
                if {$table eq "axb"} {
                    lappend control "let $label = i(vbody$index)"
                } else {
                    lappend control "let $label = -i(vs$index)"
                }
            }
        }
        lappend control "print $label"
    }
    set simulated [simulate tables_$corner $corner $body $control]
    olax::tables::open_corner $::sweeps $corner
    foreach point $points {
        lassign $point label table role w l a b tolerance
        need $simulated $label tables_$corner
        set predicted [olax::tables::value [olax::tables::key $table $w $l] $a $b]
        set measured [dict get $simulated $label]
        set error [expr {abs($predicted - $measured) / max(abs($measured), 1e-18)}]
        harness::record second_sim $label [expr {$error <= $tolerance}] \
            [format "table %.6e A, operating point %.6e A, %.2g relative (%s allowed)" $predicted $measured $error $tolerance]
    }
}

lassign [size_of Q1] w1 l1
lassign [size_of Q2] w2 l2
lassign [size_of Q3] w3 l3
lassign [size_of Q4] w4 l4
table_points tt_27 [list \
    [list current_pd     pd     pd $w1 $l1 1.65  1.0   1e-3] \
    [list current_pu     pu     pu $w2 $l2 2.0   0.5   1e-3] \
    [list current_pu2off pu2off pu $w3 $l3 0.5   2.0   1e-3] \
    [list current_axon   axon   ax $w4 $l4 3.3   0.5   1e-3] \
    [list current_pd_between pd pd $w1 $l1 1.6625 2.0125 0.02]]
table_points sf_150 [list \
    [list current_axoff  axoff  ax $w4 $l4 3.3   0.0   1e-3] \
    [list current_axb    axb    ax $w4 $l4 3.3   3.3   1e-3]]

# ----------------------------------------------------------------------------
# Sense amplifier tables and capacitance at tt_27
# ----------------------------------------------------------------------------
# The pair and latch take their committed sizes.
source [file join $root tool lib sense.tcl]

proc pair_capacitance {corner w l bias} {
    global design
    set model [dict get $design sense_grid pair model]
    set body [list "Vg g 0 dc $bias ac 1" "Vd d 0 $bias" "Vsense g gate 0" "X1 d gate 0 0 [device pair $w $l]"]
    set control [list "ac lin 1 1e6 1e6" "set numdgt=10" \
        "let pair_cgg = abs(imag(vsense#branch)) / (2 * pi * 1e6)" "print pair_cgg"]
    set simulated [simulate caps_$corner $corner $body $control]
    need $simulated pair_cgg caps_$corner
    olax::tables::open_corner $::sweeps $corner
    list [olax::tables::capacitance [olax::tables::key pair $w $l] cgg $bias] [dict get $simulated pair_cgg]
}

if {[catch {
    set sense_sizes [olax::sense::read_sizes [file join $root design olax_senseamp.sizes.tcl]]
    lassign [dict get $sense_sizes pair] w_pair l_pair
    lassign [dict get $sense_sizes latch] w_latch l_latch
    table_points tt_27 [list \
        [list current_pair  pair  pair  $w_pair  $l_pair  1.65 1.0 1e-3] \
        [list current_latch latch latch $w_latch $l_latch 2.0  0.5 1e-3]]
} message]} {
    harness::record second_sim sense_tables 0 "failed: $message"
}
if {[catch {pair_capacitance tt_27 $w_pair $l_pair 1.6} result]} {
    harness::record second_sim cgg_pair 0 "failed: $result"
} else {
    lassign $result predicted measured
    set error [expr {abs($predicted - $measured) / abs($measured)}]
    harness::record second_sim cgg_pair [expr {$error <= 1e-3}] \
        [format "W %s um at 1.6 V: caps.tcl %.6e F, 1 MHz small signal %.6e F, %.2g relative (1e-3 allowed)" \
            $w_pair $predicted $measured $error]
}

# ----------------------------------------------------------------------------
# Half-cell transfer curves at tt_27
# ----------------------------------------------------------------------------
# The curves are compared in the 45-degree frame, as the noise margin sees
# them, so a steep stretch is not judged by its vertical offset.
proc half_cell_curve {label mode bitline} {
    global vdd sizes
    lassign [size_of Q1] w1 l1
    lassign [size_of Q2] w2 l2
    lassign [size_of Q3] w3 l3
    lassign [size_of Q4] w4 l4
    lassign [size_of Q5] w5 l5
    set vdd2 [expr {$mode eq "write" ? 0 : $vdd}]
    set wl2 [expr {$mode eq "write" ? $vdd : 0}]
    set body [list "Vvdd vdd 0 $vdd" "Vvdd2 vdd2 0 $vdd2" "Vwl1 wl1 0 $vdd" "Vwl2 wl2 0 $wl2" \
        "Vbl bl 0 $bitline" "Vin in 0 0" \
        "XQ1 out in 0 0 [device pd $w1 $l1]" \
        "XQ2 out in vdd vdd [device pu $w2 $l2]" \
        "XQ3 out in vdd2 vdd [device pu $w3 $l3]" \
        "XQ4 out wl1 bl 0 [device ax $w4 $l4]" \
        "XQ5 out wl2 bl 0 [device ax $w5 $l5]"]
    set count [olax::engine::setting inputs]
    set step [expr {$vdd / ($count - 1.0)}]
    set control [list "dc Vin 0 $vdd [format %.9g $step]" "let npoints = length(v(out))" "print npoints"]
    for {set index 0} {$index < $count} {incr index} {
        lappend control "let out$index = v(out)\[$index\]" "print out$index"
    }
    set simulated [simulate curve_$label tt_27 $body $control]
    need $simulated npoints curve_$label
    if {[dict get $simulated npoints] != $count} {
        error "run curve_$label gave [dict get $simulated npoints] points for $count"
    }

    olax::tables::open_corner $::sweeps tt_27
    set predicted [olax::engine::curve [olax::engine::half_cell $sizes $mode $bitline] $vdd]
    set inputs [olax::engine::inputs $vdd]
    set simulated_curve {}
    set vertical 0
    for {set index 0} {$index < $count} {incr index} {
        need $simulated out$index curve_$label
        lappend simulated_curve [dict get $simulated out$index]
        set vertical [expr {max($vertical, abs([lindex $predicted $index] - [dict get $simulated out$index]))}]
    }
    set rotated [rotated_gap $inputs $predicted $simulated_curve]
    return [list $rotated $vertical]
}

# Largest distance between two curves of QR against QL, taken along the
# 45-degree direction at equal QL - QR and divided by sqrt(2).
proc rotated_gap {inputs first second} {
    set points_first {}
    set points_second {}
    foreach x $inputs y1 $first y2 $second {
        lappend points_first [list [expr {$x - $y1}] [expr {$x + $y1}]]
        lappend points_second [list [expr {$x - $y2}] [expr {$x + $y2}]]
    }
    set low [expr {max([lindex $points_first 0 0], [lindex $points_second 0 0])}]
    set high [expr {min([lindex $points_first end 0], [lindex $points_second end 0])}]
    set abscissae {}
    for {set index 0} {$index <= 1000} {incr index} {
        lappend abscissae [expr {$low + ($high - $low) * $index / 1000.0}]
    }
    set largest 0
    foreach a [olax::engine::resample $points_first $abscissae] b [olax::engine::resample $points_second $abscissae] {
        set largest [expr {max($largest, abs($a - $b) / 2.0)}]
    }
    return $largest
}

foreach {label mode bitline} [list read read $vdd write write 1.0] {
    if {[catch {half_cell_curve $label $mode $bitline} result]} {
        harness::record second_sim curve_$label 0 "failed: $result"
        continue
    }
    lassign $result rotated vertical
    harness::record second_sim curve_$label [expr {$rotated <= 0.005}] \
        [format "largest 45-degree gap %.2f mV (5 mV allowed), largest vertical difference %.1f mV" \
            [expr {1000 * $rotated}] [expr {1000 * $vertical}]]
}

# ----------------------------------------------------------------------------
# Hold leakage at sf_150
# ----------------------------------------------------------------------------
# The cell as a flat set of devices with the sweep's diffusion sizes
proc cell_devices {} {
    set lines {}
    foreach side {L R} node {ql qr} other {qr ql} line {bl blb} {
        lassign [size_of Q1] w l
        lappend lines "XQ1$side $node $other 0 0 [device pd $w $l]"
        lassign [size_of Q2] w l
        lappend lines "XQ2$side $node $other vdd vdd [device pu $w $l]"
        lassign [size_of Q3] w l
        lappend lines "XQ3$side $node $other vdd2 vdd [device pu $w $l]"
        lassign [size_of Q4] w l
        lappend lines "XQ4$side $node wl1 $line 0 [device ax $w $l]"
        lassign [size_of Q5] w l
        lappend lines "XQ5$side $node wl2 $line 0 [device ax $w $l]"
    }
    return $lines
}

proc cell_leakage {corner} {
    global vdd sizes
    set body [list "Vvdd vdd 0 $vdd" "Vvdd2 vdd2 0 $vdd" "Vwl1 wl1 0 0" "Vwl2 wl2 0 0" \
        "Vbl bl 0 $vdd" "Vblb blb 0 $vdd" {*}[cell_devices] ".nodeset v(ql)=0 v(qr)=$vdd"]
    set control [list op "let leakage_na = -(i(vvdd) + i(vvdd2) + i(vbl) + i(vblb)) * 1e9" \
        "let ql_v = v(ql)" "let qr_v = v(qr)" "print leakage_na ql_v qr_v"]
    set simulated [simulate leakage_$corner $corner $body $control]
    need $simulated {leakage_na ql_v qr_v} leakage_$corner
    if {[dict get $simulated ql_v] > 0.1 || [dict get $simulated qr_v] < $vdd - 0.1} {
        error "the operating point is not the stored state (QL [dict get $simulated ql_v] V, QR [dict get $simulated qr_v] V)"
    }
    olax::tables::open_corner $::sweeps $corner
    list [olax::engine::leakage $sizes] [dict get $simulated leakage_na]
}

if {[catch {cell_leakage sf_150} result]} {
    harness::record second_sim leakage_sf_150 0 "failed: $result"
} else {
    lassign $result predicted measured
    set error [expr {abs($predicted - $measured) / $measured}]
    harness::record second_sim leakage_sf_150 [expr {$error <= 0.05}] \
        [format "predicted %.4f nA, operating point %.4f nA, %.1f %% apart (5 %% allowed)" $predicted $measured [expr {100 * $error}]]
}

# ----------------------------------------------------------------------------
# Write trip at tt_27
# ----------------------------------------------------------------------------
# QL holds 1 from a nodeset in write mode, and BL falls in 5 mV steps until
# the cell flips.
proc write_trip {corner} {
    global vdd sizes
    set body [list "Vvdd vdd 0 $vdd" "Vvdd2 vdd2 0 0" "Vwl1 wl1 0 $vdd" "Vwl2 wl2 0 $vdd" \
        "Vbl bl 0 $vdd" "Vblb blb 0 $vdd" {*}[cell_devices] ".nodeset v(ql)=$vdd v(qr)=0"]
    set control [list "dc Vbl $vdd 0 -0.005" "let diff = v(ql) - v(qr)" "let first_v = diff\[0\]" \
        "print first_v" "meas dc trip_v when diff=0 fall=1"]
    set simulated [simulate write_$corner $corner $body $control]
    need $simulated {first_v trip_v} write_$corner
    if {[dict get $simulated first_v] <= 0} {
        error "the sweep does not start from the old state"
    }
    olax::tables::open_corner $::sweeps $corner
    list [olax::engine::write_trip $sizes] [dict get $simulated trip_v]
}

# Records a {predicted simulated} pair in volts against an allowed difference
proc record_volts {name script allowed method} {
    if {[catch {uplevel #0 $script} result]} {
        harness::record second_sim $name 0 "failed: $result"
        return
    }
    lassign $result predicted measured
    harness::record second_sim $name [expr {abs($predicted - $measured) <= $allowed}] \
        [format "predicted %.4f V, %s %.4f V (%.0f mV allowed)" $predicted $method $measured [expr {1000 * $allowed}]]
}

record_volts write_trip_tt_27 {write_trip tt_27} 0.010 "DC sweep"

# ----------------------------------------------------------------------------
# Retention voltage at sf_m40
# ----------------------------------------------------------------------------
# The hold bench's butterfly at a lowered supply, with VDD2 and the
# bitlines on the same supply, bisected to 10 mV.
proc hold_lobes_open {corner supply} {
    global root
    set channel [open [file join $root benches hold.sp]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set body [list ".param vdd=$supply" ".subckt olax_bitcell bl blb wl1 wl2 vdd vdd2 vss"]
    foreach line [cell_devices] {
        lappend body [string map {" 0 0 " " vss vss " " 0 sky130" " vss sky130"} $line]
    }
    lappend body ".ends olax_bitcell"
    foreach line $lines {
        if {![regexp {^\.(end|include)\M} $line]} {
            lappend body $line
        }
    }
    set control [list "dc Vs -1.1 1.1 0.0025" ".endc" \
        ".include [file join $root benches snm.inc]" ".control"]
    set name [format "retention_%s_%04d" $corner [expr {round(1000 * $supply)}]]
    set values [simulate $name $corner $body $control]
    need $values snm_v $name
    expr {[dict get $values snm_v] > 0.010}
}

proc retention_voltage {corner} {
    global vdd sizes
    if {![hold_lobes_open $corner $vdd]} {
        error "the hold lobes are closed at VDD"
    }
    set low 0.01
    set high $vdd
    while {$high - $low > 0.010 + 1e-12} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[hold_lobes_open $corner $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    olax::tables::open_corner $::sweeps $corner
    list [olax::engine::retention_voltage $sizes] $high
}

record_volts retention_sf_m40 {retention_voltage sf_m40} 0.020 "bisected hold bench"

# ----------------------------------------------------------------------------
# Worker processes
# ----------------------------------------------------------------------------
# The predictions of olax size's workers must equal those made in this
# process, value for value.
set olax::size::worker_command [list [info nameofexecutable] [file join $root tool olax] work \
    -dict [file join $root design olax.dict] -limits [file join $root signoff olax.limits.toml] \
    -build [file join $root build]]
set tasks {}
foreach corner {tt_27 sf_150} {
    foreach name {hold_snm read_snm write_trip retention_voltage leakage} {
        lappend tasks [list $corner $name $sizes]
    }
}
set differ {}
foreach {task value} [olax::size::dispatch $tasks 2 [file join $scratch workers]] {
    lassign $task corner name
    set here_value [olax::size::compute $sweeps $corner $name $sizes]
    if {$value != $here_value} {
        lappend differ "$name at $corner: $value against $here_value"
    }
}
harness::record second_sim workers [expr {![llength $differ]}] \
    [expr {[llength $differ] ? [join $differ {; }] : "[llength $tasks] predictions of two workers equal those made here"}]

harness::finish second_sim
