#!/usr/bin/env tclsh
# ============================================================================
# sense_mc.tcl    sense offset sigma on a large fixed-seed draw
# ============================================================================

package require Tcl 8.6
package require cmdline

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root runs scratch.tcl]

set usage {tclsh runs/sense_mc.tcl ?options?

Runs the sense offset bench at tt_27 on the schematic and on the extracted
amplifier with the same fixed-seed samples, and writes runs/sense_mc.md.}

set temporary /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporary $env(TMPDIR)
}
set options [list \
    [list scratch.arg [file join $temporary olax-sense-mc] "scratch root"] \
    [list commit.arg  HEAD                                "commit whose tracked files are copied"] \
    [list jobs.arg    [exec nproc]                        "ngspice runs at a time (signoff sim -j)"] \
    [list samples.arg 400                                 "samples of each netlist"] \
    [list out.arg     [file join $root runs sense_mc.md]  "report"]]
set corner tt_27

# Quantile of the standard normal (Acklam's rational approximation,
# relative error under 1.2e-9)
proc normal_quantile {p} {
    set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02
           1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
    set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02
           6.680131188771972e+01 -1.328068155288572e+01}
    set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00
           -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
    set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00
           3.754408661907416e+00}
    if {$p < 0.02425} {
        set q [expr {sqrt(-2.0 * log($p))}]
        return [expr {([lindex $c 0]*$q**5 + [lindex $c 1]*$q**4 + [lindex $c 2]*$q**3 + [lindex $c 3]*$q**2 + [lindex $c 4]*$q + [lindex $c 5]) /
            ([lindex $d 0]*$q**4 + [lindex $d 1]*$q**3 + [lindex $d 2]*$q**2 + [lindex $d 3]*$q + 1.0)}]
    }
    if {$p > 1.0 - 0.02425} {
        return [expr {-[normal_quantile [expr {1.0 - $p}]]}]
    }
    set q [expr {$p - 0.5}]
    set r [expr {$q * $q}]
    expr {([lindex $a 0]*$r**5 + [lindex $a 1]*$r**4 + [lindex $a 2]*$r**3 + [lindex $a 3]*$r**2 + [lindex $a 4]*$r + [lindex $a 5]) * $q /
        ([lindex $b 0]*$r**5 + [lindex $b 1]*$r**4 + [lindex $b 2]*$r**3 + [lindex $b 3]*$r**2 + [lindex $b 4]*$r + 1.0)}
}

# 95 % band of a sigma from n samples, by the chi-square quantiles of
# n - 1 degrees of freedom in the Wilson-Hilferty form
proc sigma_band {sigma count} {
    set k [expr {$count - 1.0}]
    set bounds {}
    foreach p {0.975 0.025} {
        set z [normal_quantile $p]
        set chi [expr {$k * (1.0 - 2.0 / (9.0 * $k) + $z * sqrt(2.0 / (9.0 * $k))) ** 3}]
        lappend bounds [expr {$sigma * sqrt($k / $chi)}]
    }
    return $bounds
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set settings [lindex [scratch::options $argv $options $usage 0] 0]
set count [dict get $settings samples]
set jobs [dict get $settings jobs]
set folder [file normalize [dict get $settings scratch]]
file mkdir $folder
lassign [scratch::copy $root [dict get $settings commit] $folder] main revision
foreach part {input sweep tables size sense report compare spread} {
    source [file join $main tool lib $part.tcl]
}
source [file join $main layout olax_bitcell_outline.tcl]
set limits [olax::input::read_limits [file join $main signoff olax.limits.toml]]
set design [olax::input::check [olax::input::read_dict [file join $main design olax.dict]] $limits]
puts "sense offset on $count samples at $corner, commit $revision in $main"

set start [clock milliseconds]
scratch::in_folder $main {
    if {[catch {exec make layout >& [file join $folder layout.log]} message]} {
        scratch::fail "make layout failed, see [file join $folder layout.log]"
    }
}

set results {}
foreach netlist {schematic extracted} {
    set out [file join build sense_mc $netlist]
    set command [list signoff sim signoff/olax.toml sense_offset --corner $corner --samples $count \
        -j $jobs --out $out]
    if {$netlist eq "schematic"} {
        lappend command --schematic
    }
    set seconds [scratch::run $main $command [file join $folder $netlist.log]]
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $main $out spec sense_offset ${corner}_sample_$sample run.log]
        set log [olax::input::slurp $path "offset log of sample $sample"]
        lappend values [olax::size::bench_figure $log offset_mv "$netlist sample $sample"]
    }
    if {[file exists [file join $main $out spec sense_offset ${corner}_sample_[expr {$count + 1}]]]} {
        scratch::fail "$netlist holds more than $count samples"
    }
    lassign [olax::spread::sampled $values "$netlist offsets"] mean sigma
    lassign [sigma_band $sigma $count] low high
    dict set results $netlist [dict create mean $mean sigma $sigma low $low high $high seconds $seconds]
    puts [format "  %-10s mean %+.3f mV, sigma %.3f mV (%.3f to %.3f), %.1f s" $netlist $mean $sigma $low $high $seconds]
}

# prediction of olax size-sense at the same corner
olax::sense::prepare $design
olax::tables::open_corner [file join $root build sweep] $corner
set bitcell [olax::size::read_sizes [file join $main design olax_bitcell.sizes.tcl]]
set predicted [expr {[dict get [olax::sense::figures $design \
    [olax::sense::read_sizes [file join $main design olax_senseamp.sizes.tcl]] \
    [list [dict get $bitcell Q4 w] [dict get $bitcell Q4 l]]] sigma] * 1000.0}]

set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
set lines [list "# Sense offset sigma on $count samples" "" \
    "Generated by `tclsh runs/sense_mc.tcl` from one run on a copy of commit $revision in [format %.1f $minutes] minutes, with $jobs ngspice runs at a time; not edited by hand. The sense offset bench ran at $corner with `signoff sim signoff/olax.toml sense_offset --corner $corner --samples $count`, once on the schematic and once on the extracted amplifier, so both drew the same fixed-seed samples. The prediction is that of `olax size-sense` from the sweeps under build/sweep." "" \
    "The sigma of each draw, its 95 % band from the chi-square quantiles of [expr {$count - 1}] degrees of freedom and the prediction are given in the following table." ""]
set table {}
dict for {netlist entry} $results {
    lappend table [list $netlist [format %+.3f [dict get $entry mean]] [format %.3f [dict get $entry sigma]] \
        [format "%.3f to %.3f" [dict get $entry low] [dict get $entry high]] [format %.3f $predicted] \
        [format %.3f [expr {$predicted / [dict get $entry sigma]}]]]
}
lappend lines {*}[olax::report::table {Netlist "Mean (mV)" "\u03c3 (mV)" "95 % band of \u03c3 (mV)" "Predicted \u03c3 (mV)" "Predicted / sampled"} $table]
olax::sweep::write_text [dict get $settings out] "[join $lines \n]\n"
puts "report [dict get $settings out]"
