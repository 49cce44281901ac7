# ============================================================================
# spread.tcl    read SNM spread from threshold mismatch, beside the samples
# ============================================================================
# First-order model after Shinohara, Nii and Onodera (section 3): each
# lobe of the read butterfly moves with each device's threshold by its
# slope, the lobes' variances and covariance follow from the devices'
# threshold sigmas, and the figure is the smaller lobe, whose mean and
# sigma are those of the minimum of two correlated normals (Clark).

package require math::special

namespace eval olax::spread {
    # read-mode devices of a half cell and their grid roles; Q5 is off
    variable devices {Q1 pd Q2 pu Q3 pu Q4 ax}
    # a sigma inside this fraction of the sampled one, and a mean inside one
    # sampled sigma, is a prediction within
    variable sigma_band 0.22
    variable rows {
        tt_m40  read_snm_mc
        tt_27   read_snm_mc_tt_27
        tt_150  read_snm_mc_tt_150
    }
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc olax::spread::cdf {x} {
    expr {0.5 * (1.0 + [::math::special::erf [expr {$x / sqrt(2.0)}]])}
}

proc olax::spread::pdf {x} {
    expr {exp(-0.5 * $x * $x) / sqrt(2.0 * acos(-1.0))}
}

# Mean and sigma of the smaller of two normal lobes with the given
# covariance. Returns {mean sigma}.
proc olax::spread::minimum {mean0 sigma0 mean1 sigma1 covariance} {
    foreach {name value} [list mean0 $mean0 sigma0 $sigma0 mean1 $mean1 sigma1 $sigma1 covariance $covariance] {
        if {![string is double -strict $value] || $value != $value} {
            error "minimum of two lobes: $name '$value' is not a number"
        }
    }
    if {$sigma0 < 0 || $sigma1 < 0} {
        error "minimum of two lobes: a sigma is negative ($sigma0, $sigma1)"
    }
    if {abs($covariance) > $sigma0 * $sigma1 * (1.0 + 1e-9) + 1e-30} {
        error "minimum of two lobes: covariance $covariance exceeds the product of the sigmas"
    }
    set spread [expr {$sigma0 * $sigma0 + $sigma1 * $sigma1 - 2.0 * $covariance}]
    if {$spread <= 1e-30} {
        # the lobes move as one, so the smaller mean is always the smaller
        return [expr {$mean0 <= $mean1 ? [list $mean0 $sigma0] : [list $mean1 $sigma1]}]
    }
    set theta [expr {sqrt($spread)}]
    set alpha [expr {($mean0 - $mean1) / $theta}]
    set up [cdf $alpha]
    set down [cdf [expr {-$alpha}]]
    set density [pdf $alpha]
    set larger [expr {$mean0 * $up + $mean1 * $down + $theta * $density}]
    set larger_square [expr {($mean0 * $mean0 + $sigma0 * $sigma0) * $up +
        ($mean1 * $mean1 + $sigma1 * $sigma1) * $down + ($mean0 + $mean1) * $theta * $density}]
    set mean [expr {$mean0 + $mean1 - $larger}]
    set square [expr {$mean0 * $mean0 + $sigma0 * $sigma0 + $mean1 * $mean1 + $sigma1 * $sigma1 - $larger_square}]
    set variance [expr {max(0.0, $square - $mean * $mean)}]
    list $mean [expr {sqrt($variance)}]
}

# Mean and sample sigma (n - 1) of a list of values
proc olax::spread::sampled {values what} {
    set count [llength $values]
    if {$count < 2} {
        error "$what has $count values, too few for a sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# ----------------------------------------------------------------------------
# Prediction at the open corner
# ----------------------------------------------------------------------------

# Threshold sigma (V) of each read-mode device: the kit's coefficient over
# the square root of its area
proc olax::spread::sigmas {design sizes} {
    variable devices
    set result {}
    dict for {device role} $devices {
        set model [dict get $design grid $role model]
        set coefficient [olax::sense::coefficient $design $model]
        set w [dict get $sizes $device w]
        set l [dict get $sizes $device l]
        dict set result $device [expr {$coefficient / sqrt($w * $l)}]
    }
    return $result
}

# Both lobes of the read butterfly as positive sides, curve A from the
# right half and curve B from the left, each with its threshold shifts
proc olax::spread::lobes {sizes left right} {
    set vdd [olax::engine::setting vdd]
    set curve_a [olax::engine::curve [olax::engine::half_cell $sizes read $vdd $right] $vdd]
    set curve_b [olax::engine::curve [olax::engine::half_cell $sizes read $vdd $left] $vdd]
    set wings [olax::engine::butterfly [olax::engine::inputs $vdd] $curve_a $curve_b $vdd]
    set lobes [dict get [olax::engine::noise_margin $wings $vdd] lobes]
    if {[llength $lobes] != 2} {
        error "the read butterfly has [llength $lobes] lobes, not two"
    }
    lmap lobe $lobes {expr {abs($lobe)}}
}

# Returns {lobes {L0 L1} slopes {SIDE DEVICE {S0 S1} ...} sigmas {...}
# lobe_sigmas {SIGMA0 SIGMA1} covariance C mean M sigma S}. A slope is the
# change of a lobe (V) per volt of threshold, by central difference.
proc olax::spread::predict {design sizes} {
    variable devices
    set shift [dict get $design mismatch shift]
    set zero {}
    foreach device [dict keys $devices] {
        dict set zero $device 0
    }
    set nominal [lobes $sizes $zero $zero]
    set sigmas [sigmas $design $sizes]
    set variance0 0.0
    set variance1 0.0
    set covariance 0.0
    set slopes {}
    foreach side {L R} {
        foreach device [dict keys $devices] {
            set moved {}
            foreach sign {1 -1} {
                set shifted [dict replace $zero $device [expr {$sign * $shift}]]
                if {$side eq "L"} {
                    lappend moved [lobes $sizes $shifted $zero]
                } else {
                    lappend moved [lobes $sizes $zero $shifted]
                }
            }
            lassign $moved up down
            set slope0 [expr {([lindex $up 0] - [lindex $down 0]) / (2.0 * $shift)}]
            set slope1 [expr {([lindex $up 1] - [lindex $down 1]) / (2.0 * $shift)}]
            dict set slopes $side $device [list $slope0 $slope1]
            set sigma [dict get $sigmas $device]
            set variance0 [expr {$variance0 + ($slope0 * $sigma) ** 2}]
            set variance1 [expr {$variance1 + ($slope1 * $sigma) ** 2}]
            set covariance [expr {$covariance + $slope0 * $slope1 * $sigma * $sigma}]
        }
    }
    set sigma0 [expr {sqrt($variance0)}]
    set sigma1 [expr {sqrt($variance1)}]
    lassign [minimum {*}[lindex $nominal 0] $sigma0 {*}[lindex $nominal 1] $sigma1 $covariance] mean sigma
    dict create lobes $nominal slopes $slopes sigmas $sigmas lobe_sigmas [list $sigma0 $sigma1] \
        covariance $covariance mean $mean sigma $sigma
}

# ----------------------------------------------------------------------------
# Samples of the sign-off
# ----------------------------------------------------------------------------

# One figure (snm_v of the read bench unless named) of every mismatch
# sample of a bench at a corner, from the run folders of a sign-off;
# exactly the given count, numbered 1 to it
proc olax::spread::samples {folder corner count {figure snm_v} {bench read}} {
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $folder ${corner}_sample_$sample run.log]
        set log [olax::input::slurp $path "$bench bench log of sample $sample at $corner"]
        lappend values [olax::size::bench_figure $log $figure "$bench sample $sample at $corner"]
    }
    if {[file exists [file join $folder ${corner}_sample_[expr {$count + 1}]]]} {
        error "the sign-off holds more than $count $bench samples at $corner"
    }
    return $values
}

# Judges a prediction against the samples: {within 0|1 sigma_ratio R
# mean_error E (in sampled sigmas)}
proc olax::spread::judge {predicted_mean predicted_sigma sampled_mean sampled_sigma} {
    variable sigma_band
    if {$sampled_sigma <= 0} {
        error "the sampled sigma is $sampled_sigma, so no prediction can be judged"
    }
    set ratio [expr {$predicted_sigma / $sampled_sigma}]
    set error [expr {($predicted_mean - $sampled_mean) / $sampled_sigma}]
    set within [expr {abs($ratio - 1.0) <= $sigma_band + 1e-12 && abs($error) <= 1.0 + 1e-12}]
    dict create within $within sigma_ratio $ratio mean_error $error
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Pending rows miss:spread/CORNER must name exactly the corners outside
proc olax::spread::pending_failures {outside path {key spread}} {
    set listed {}
    foreach line [split [olax::input::slurp $path "pending list" 1] \n] {
        if {[regexp "^miss:$key/(\\S+)" $line -> corner]} {
            lappend listed $corner
        }
    }
    set failures {}
    foreach corner $outside {
        if {$corner ni $listed} {
            lappend failures "the prediction at $corner is outside its band and $path has no row miss:$key/$corner"
        }
    }
    foreach corner $listed {
        if {$corner ni $outside} {
            lappend failures "the prediction at $corner is within its band, so the row miss:$key/$corner of $path is stale"
        }
    }
    return $failures
}

proc olax::spread::mv {value} {
    format %.2f [expr {$value * 1000.0}]
}

proc olax::spread::report_text {design sizes results count} {
    variable devices
    variable sigma_band
    set text {}
    lappend text "# Read SNM spread" ""
    lappend text "Generated by `olax spread` from the committed sizes, the I-V sweeps and the read bench's mismatch samples in the sign-off; not edited by hand." ""
    lappend text "Each read-mode device takes a threshold sigma of the kit's coefficient over the square root of its area, the coefficient being sw_mm_vth0 of its model in the kit's [dict get $design sense mismatch]. The slope of each lobe of the read butterfly to a device's threshold comes from two predictions with the threshold [format %.0f [expr {[dict get $design mismatch shift] * 1000}]] mV higher and lower, on the pull-down and pull-up tables shifted along the gate and on the access tables swept at a gate that much lower and higher. The lobes' sigmas and covariance follow to first order, and the figure is the smaller lobe, whose mean and sigma are those of the minimum of two correlated normal lobes. Q5 is off in read mode and takes no part." ""

    lappend text "## 1. Devices" ""
    set first [lindex [dict keys $results] 0]
    set entry [dict get $results $first predicted]
    lappend text "The devices of one half cell with their threshold sigma and the slopes of the two lobes at $first are given in the following table, in mV of lobe per mV of threshold. L devices make curve B and R devices curve A." ""
    set table {}
    foreach side {L R} {
        dict for {device role} $devices {
            lassign [dict get $entry slopes $side $device] slope0 slope1
            lappend table [list $device$side $role \
                [format "%.2f / %.2f" [dict get $sizes $device w] [dict get $sizes $device l]] \
                [format %.2f [expr {[dict get $entry sigmas $device] * 1000}]] \
                [format %+.4f $slope0] [format %+.4f $slope1]]
        }
    }
    lappend text {*}[olax::report::table {Device Role "W / L (µm)" "σ Vth (mV)" "Lobe 1 slope" "Lobe 2 slope"} $table] ""

    lappend text "## 2. Prediction beside the samples" ""
    lappend text [format "The predicted mean, sigma and mean minus three sigma of the read SNM are given beside those of the sign-off's %d fixed-seed samples of the extracted cell in the following table, in mV. A prediction is within when its sigma lies inside ±%.0f %% of the sampled sigma and its mean within one sampled sigma of the sampled mean." $count [expr {$sigma_band * 100}]] ""
    set table {}
    set outside {}
    dict for {corner entry} $results {
        set predicted [dict get $entry predicted]
        lassign [dict get $entry sampled] mean sigma
        set verdict [dict get $entry judged]
        lassign [dict get $predicted lobes] lobe0 lobe1
        lassign [dict get $predicted lobe_sigmas] sigma0 sigma1
        lappend table [list $corner "[mv $lobe0] ± [mv $sigma0], [mv $lobe1] ± [mv $sigma1]" \
            [mv [dict get $predicted mean]] [mv $mean] \
            [mv [dict get $predicted sigma]] [mv $sigma] [format %.3f [dict get $verdict sigma_ratio]] \
            [format %+.2f [dict get $verdict mean_error]] \
            [mv [expr {[dict get $predicted mean] - 3.0 * [dict get $predicted sigma]}]] \
            [mv [expr {$mean - 3.0 * $sigma}]] [expr {[dict get $verdict within] ? "within" : "outside"}]]
        if {![dict get $verdict within]} {
            lappend outside $corner
        }
    }
    lappend text {*}[olax::report::table {Corner "Predicted lobes" "Mean, predicted" "Mean, sampled" "σ, predicted" "σ, sampled" "σ ratio" "Mean error (σ)" "Mean − 3σ, predicted" "Mean − 3σ, sampled" Result} $table] ""
    if {[llength $outside]} {
        lappend text "The prediction lies outside its band at [join $outside {, }], and each such corner is listed in signoff/pending as miss:spread/CORNER."
    } else {
        lappend text "The prediction lies within its band at every corner."
    }
    list "[join $text \n]\n" $outside
}

# Prediction, samples and judgement at each mismatch corner of the dict
proc olax::spread::collect {design limits sweeps sizes signoff_folder} {
    set count [dict get [olax::input::spec_row $limits read_snm_mc] samples]
    olax::engine::configure $design
    set results {}
    foreach corner [dict get $design mismatch corners] {
        olax::tables::open_corner $sweeps $corner
        set predicted [predict $design $sizes]
        set values [samples $signoff_folder $corner $count]
        set sampled [sampled $values "read samples at $corner"]
        set judged [judge [dict get $predicted mean] [dict get $predicted sigma] {*}$sampled]
        dict set results $corner [dict create predicted $predicted sampled $sampled judged $judged values $values]
    }
    list $results $count
}

proc olax::spread::run {design limits sweeps sizes_path signoff_folder pending_path out_path} {
    set sizes [olax::size::read_sizes $sizes_path]
    lassign [collect $design $limits $sweeps $sizes $signoff_folder] results count
    dict for {corner result} $results {
        set predicted [dict get $result predicted]
        set sampled [dict get $result sampled]
        puts [format "  %-7s predicted %.2f ± %.2f mV, sampled %.2f ± %.2f mV, %s" $corner \
            [expr {[dict get $predicted mean] * 1000}] [expr {[dict get $predicted sigma] * 1000}] \
            [expr {[lindex $sampled 0] * 1000}] [expr {[lindex $sampled 1] * 1000}] \
            [expr {[dict get $result judged within] ? "within" : "outside"}]]
    }
    lassign [report_text $design $sizes $results $count] text outside
    set failures [pending_failures $outside $pending_path]
    file mkdir [file dirname $out_path]
    olax::sweep::write_text $out_path $text
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    puts "spread: $out_path"
}
