# ============================================================================
# spread_test.tcl    read SNM spread arithmetic, sample reader and slopes
# ============================================================================
# The slope case needs the sweep of tt_27 under build/sweep.

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
set design [harness::committed_design]
foreach part {sense report compare spread} {
    source [file join $root tool lib $part.tcl]
}
set sizes [olax::size::read_sizes [file join $root design olax_bitcell.sizes.tcl]]
set scratch [file join $root build tests spread]
file delete -force $scratch
file mkdir $scratch

namespace import harness::read_text harness::write_text

proc near {value expect tolerance} {
    expr {abs($value - $expect) <= $tolerance}
}

proc refused {name script} {
    if {[catch {uplevel 1 $script} message]} {
        harness::record spread $name 1 "refused: $message"
    } else {
        harness::record spread $name 0 "gave '$message' where it must fail"
    }
}

# ----------------------------------------------------------------------------
# Minimum of two lobes
# ----------------------------------------------------------------------------

# Hand: two independent lobes of mean mu and sigma s have a minimum of mean
# mu - s / sqrt(pi), and sigma s sqrt(1 - 1 / pi).
lassign [olax::spread::minimum 0.8 0.01 0.8 0.01 0.0] mean sigma
set pi [expr {acos(-1.0)}]
harness::record spread minimum_equal [expr {[near $mean [expr {0.8 - 0.01 / sqrt($pi)}] 1e-9] &&
    [near $sigma [expr {0.01 * sqrt(1.0 - 1.0 / $pi)}] 1e-9]}] [format "mean %.6f, sigma %.6f" $mean $sigma]

# Unequal lobes in both orders give one answer, under the smaller mean
set first [olax::spread::minimum 0.80 0.010 0.83 0.020 -5e-5]
set second [olax::spread::minimum 0.83 0.020 0.80 0.010 -5e-5]
harness::record spread minimum_orders [expr {[near [lindex $first 0] [lindex $second 0] 1e-12] &&
    [near [lindex $first 1] [lindex $second 1] 1e-12] && [lindex $first 0] < 0.80}] \
    "mean [lindex $first 0], [lindex $second 0]"

# A lobe far below the other is the minimum itself
lassign [olax::spread::minimum 0.5 0.01 0.9 0.01 0.0] mean sigma
harness::record spread minimum_far [expr {[near $mean 0.5 1e-9] && [near $sigma 0.01 1e-9]}] \
    "mean $mean, sigma $sigma"

# Lobes that move as one keep the smaller mean's sigma
lassign [olax::spread::minimum 0.7 0.01 0.6 0.01 1e-4] mean sigma
harness::record spread minimum_locked [expr {$mean == 0.6 && $sigma == 0.01}] "mean $mean, sigma $sigma"

refused minimum_covariance {
    olax::spread::minimum 0.8 0.01 0.8 0.01 2e-4
}
refused minimum_negative_sigma {
    olax::spread::minimum 0.8 -0.01 0.8 0.01 0
}
refused minimum_garbled {
    olax::spread::minimum 0.8 0.01 0.8x 0.01 0
}

# ----------------------------------------------------------------------------
# Samples and judgement
# ----------------------------------------------------------------------------

# Hand: 1, 2, 3 and 4 have a mean of 2.5 and a sample sigma of sqrt(5/3)
lassign [olax::spread::sampled {1 2 3 4} test] mean sigma
harness::record spread sampled_hand [expr {$mean == 2.5 && [near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12]}] \
    "mean $mean, sigma $sigma"
refused sampled_one {
    olax::spread::sampled {1} test
}

proc sample_folder {name values} {
    global scratch
    set folder [file join $scratch $name]
    set index 0
    foreach value $values {
        incr index
        write_text [file join $folder tt_27_sample_$index run.log] "snm crossings 3 lobes 2\nsnm_v = $value\n"
    }
    return $folder
}
set folder [sample_folder three {0.81 0.83 0.82}]
set values [olax::spread::samples $folder tt_27 3]
harness::record spread samples_read [expr {$values eq {0.81 0.83 0.82}}] "read $values"
refused samples_missing {
    olax::spread::samples $folder tt_27 4
}
refused samples_extra {
    olax::spread::samples $folder tt_27 2
}
refused samples_garbled {
    olax::spread::samples [sample_folder garbled {0.81 0.8.3 0.82}] tt_27 3
}
refused samples_failed_run {
    set folder [sample_folder failed {0.81 0.83 0.82}]
    write_text [file join $folder tt_27_sample_2 run.log] "Error: snm undecided\n"
    olax::spread::samples $folder tt_27 3
}

# Band edges: sigma 22 % either side and the mean one sigma off are
# within, a little past either is not
foreach {name mean sigma expect} {
    band_low        0.800  0.00780  1
    band_low_past   0.800  0.00779  0
    band_high       0.800  0.01220  1
    band_high_past  0.800  0.01221  0
    mean_edge       0.810  0.01000  1
    mean_past       0.8101 0.01000  0
    mean_below      0.790  0.01000  1
    mean_below_past 0.7899 0.01000  0
} {
    set verdict [olax::spread::judge $mean $sigma 0.800 0.010]
    harness::record spread $name [expr {[dict get $verdict within] == $expect}] \
        [format "ratio %.4f, mean error %+.3f sigma" [dict get $verdict sigma_ratio] [dict get $verdict mean_error]]
}
refused judge_no_sigma {
    olax::spread::judge 0.8 0.01 0.8 0.0
}

# ----------------------------------------------------------------------------
# Kit coefficient
# ----------------------------------------------------------------------------

proc with_kit {name old new script} {
    global env root design scratch
    set kit [file join $scratch $name [dict get $design kit]]
    set source [file join $env(PDK_ROOT) [dict get $design kit] [dict get $design sense mismatch]]
    set path [file join $kit [dict get $design sense mismatch]]
    set text [read_text $source]
    if {[string first $old $text] < 0} {
        error "the kit file has no '$old'"
    }
    write_text $path [string map [list $old $new] $text]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch $name]
    set code [catch {uplevel 1 $script} result]
    set env(PDK_ROOT) $saved
    return -code $code $result
}
refused coefficient_garbled {
    with_kit garbled "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = " "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = x" {
        olax::spread::sigmas $design $sizes
    }
}
refused coefficient_missing {
    with_kit missing "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5" "sw_mm_other_sky130_fd_pr__pfet_g5v0d10v5" {
        olax::spread::sigmas $design $sizes
    }
}
set sigmas [olax::spread::sigmas $design $sizes]
set coefficient [olax::sense::coefficient $design sky130_fd_pr__nfet_g5v0d10v5]
harness::record spread sigma_q1 [near [dict get $sigmas Q1] [expr {$coefficient / sqrt(0.90 * 1.00)}] 1e-12] \
    [format "Q1 %.3f mV from %.4f V um" [expr {[dict get $sigmas Q1] * 1000}] $coefficient]

# The access device's shift must be a swept one, and shifts are read-mode
olax::engine::configure $design
refused access_shift_unswept {
    olax::engine::access_table 0.01
}
harness::record spread access_shift_tables [expr {[olax::engine::access_table 0.025] eq "axonlo" &&
    [olax::engine::access_table -0.025] eq "axonhi" && [olax::engine::access_table 0] eq "axon"}] \
    "+25 mV axonlo, -25 mV axonhi, 0 axon"
if {[catch {
    olax::tables::open_corner [file join $root build sweep] tt_27
    olax::engine::half_cell $sizes hold 3.3 {Q1 0.025 Q2 0 Q3 0 Q4 0}
} message]} {
    harness::record spread shift_in_hold [string match "*read mode only*" $message] "refused: $message"
} else {
    harness::record spread shift_in_hold 0 "gave a half cell where it must fail"
}

# ----------------------------------------------------------------------------
# One slope against a second simulation
# ----------------------------------------------------------------------------

# Q1L's gate behind a source 25 mV low raises its threshold by 25 mV in
# ngspice, as the shifted pull-down table does in the engine. The smaller
# lobe must move by the predicted amount within a quarter, with its sign.
set sweeps [file join $root build sweep]
olax::engine::configure $design
if {[catch {
    olax::tables::open_corner $sweeps tt_27
    set shift [dict get $design mismatch shift]
    set zero {Q1 0 Q2 0 Q3 0 Q4 0}
    set nominal [tcl::mathfunc::min {*}[olax::spread::lobes $sizes $zero $zero]]
    set moved [tcl::mathfunc::min {*}[olax::spread::lobes $sizes [dict replace $zero Q1 $shift] $zero]]
    set predicted [expr {$moved - $nominal}]

    set cell [read_text [file join $root cells olax_bitcell.spice]]
    set runs {}
    foreach {label text} [list nominal $cell shifted [string map [list \
            "XQ1L QL  QR  VSS  VSS" "Vq1l qr_q1l QR -$shift\nXQ1L QL  qr_q1l  VSS  VSS"] $cell]] {
        if {$label eq "shifted" && $text eq $cell} {
            error "the netlist has no XQ1L line to shift"
        }
        set path [file join $scratch slope $label olax_bitcell.spice]
        write_text $path $text
        set log [harness::simulate $design [file join $scratch slope $label] "olax read bench" tt_27 \
            [list $path] [lrange [split [read_text [file join $root benches read.sp]] \n] 1 end]]
        dict set runs $label [olax::size::bench_figure $log snm_v "read bench, $label"]
    }
    set simulated [expr {[dict get $runs shifted] - [dict get $runs nominal]}]
} message]} {
    harness::record spread slope_q1l 0 "failed: $message"
} else {
    set ratio [expr {$predicted / $simulated}]
    harness::record spread slope_q1l [expr {$ratio >= 0.75 && $ratio <= 1.0 / 0.75}] \
        [format "smaller lobe moved %+.2f mV predicted, %+.2f mV simulated" \
            [expr {$predicted * 1000}] [expr {$simulated * 1000}]]
}

harness::finish spread
