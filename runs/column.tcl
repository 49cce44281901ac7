#!/usr/bin/env tclsh
# ============================================================================
# column.tcl    column bench on the schematic beside its predictions
# ============================================================================

package require Tcl 8.6
package require cmdline

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach part {input sweep tables engine size sense column16} {
    source [file join $root tool lib $part.tcl]
}

set usage {tclsh runs/column.tcl ?options?

Runs the column bench through signoff sim on the schematic at every corner,
predicts the same figures with olax size-column on loads without wire, and
writes runs/column.md.}

set options [list \
    [list jobs.arg  [exec nproc]                        "ngspice runs at a time (signoff sim -j)"] \
    [list out.arg   [file join $root runs column.md]    "report"] \
    [list runs.arg  [file join build column_sim]        "signoff sim output folder"] \
    [list reuse                                         "read the runs of an earlier call"]]

# Figures printed once a read and once a transient
set read_figures      {split_mv access_ns t_replica_ns replica_mv t_delay_ns sae_ns slope_v_ns}
set transient_figures {errors bl_overshoot_mv out_excursion_mv}

# ----------------------------------------------------------------------------
# Bench log
# ----------------------------------------------------------------------------

# Every "name = value" line of a run's log, as a dict of value lists. A
# figure that is missing, or a value that is not a number, fails.
proc read_log {path} {
    global read_figures transient_figures
    set text [olax::input::slurp $path "column bench log"]
    set values {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "$path: $name = '$value' is not a number"
        }
        dict lappend values $name $value
    }
    foreach name [concat $read_figures $transient_figures] {
        if {![dict exists $values $name]} {
            error "$path: the bench printed no $name"
        }
    }
    foreach name $transient_figures {
        if {[llength [dict get $values $name]] != 2} {
            error "$path: $name printed [llength [dict get $values $name]] times, not once a transient"
        }
    }
    # a wrong read prints its split but no access time or slope
    foreach name $read_figures {
        if {[llength [dict get $values $name]] > [llength [dict get $values split_mv]]} {
            error "$path: $name printed [llength [dict get $values $name]] times for [llength [dict get $values split_mv]] reads"
        }
    }
    return $values
}

proc least {values} {
    tcl::mathfunc::min {*}$values
}

proc greatest {values} {
    tcl::mathfunc::max {*}$values
}

proc total {values} {
    tcl::mathop::+ {*}$values
}

# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

proc read_tsv {path} {
    set lines [split [string trim [olax::input::slurp $path "prediction table"]] \n]
    set header [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$path: '$line' has [llength $fields] fields for [llength $header] columns"
        }
        set row {}
        foreach name $header field $fields {
            dict set row $name $field
        }
        dict set rows [dict get $row corner] $row
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc cell {value format} {
    format $format $value
}

proc ratio {simulated predicted} {
    if {$predicted == 0} {
        return "-"
    }
    format %.2f [expr {$simulated / $predicted}]
}

proc report {design corners runs schematic extracted sizes k} {
    set lines {}
    lappend lines "# Column bench on the schematic" ""
    lappend lines "The column olax_column16 with the replica timer olax_replica16 beside it and 16 amplifiers on SAE was run through \`signoff sim signoff/olax.toml column --schematic\` at the 15 corners by \`tclsh runs/column.tcl\`. Each run is two transients from initial conditions, each with a write and a read of row 0 and of row 15 and a second read of row 0, so six reads a corner. The schematic has no wire, so the predictions set beside it are those of \`olax size-column -schematic\`, which takes the sizes of design/olax_column16.sizes.tcl (k = $k) on bitlines and SAE without the extracted wire of the bit cell and the amplifier; the amplifier's latch node and resolve time stay those that \`olax size-sense\` predicts for the extracted amplifier. The column's layout, and so its extracted runs, do not exist yet." ""

    lappend lines "## 1. Rows of the next release" ""
    lappend lines "The following table holds the simulated figures against the rows of the next release's specification (section 7.5 of the architecture): the wrong reads of both transients, the least and greatest split at SAE over the six reads, and the greatest access time." ""
    lappend lines "| Corner | Wrong reads (≤ 0) | Least split (≥ 90 mV) | Greatest split (≤ 600 mV, stretch) | Access (≤ 2.5 ns) |"
    lappend lines "|---|---|---|---|---|"
    set missed {}
    foreach corner $corners {
        set values [dict get $runs $corner]
        set errors [total [dict get $values errors]]
        set low [least [dict get $values split_mv]]
        set high [greatest [dict get $values split_mv]]
        set access [greatest [dict get $values access_ns]]
        foreach {row ok} [list column_errors [expr {$errors <= 0}] column_split [expr {$low >= 90}] \
                column_split_max [expr {$high <= 600}] column_access [expr {$access <= 2.5}]] {
            if {!$ok} {
                dict lappend missed $row $corner
            }
        }
        lappend lines [format "| %s | %d | %.1f mV | %.1f mV%s | %.3f ns |" $corner [expr {int($errors)}] $low $high \
            [expr {$high <= 600 ? "" : " (missed)"}] $access]
    }
    lappend lines ""
    if {![dict size $missed]} {
        lappend lines "Every row is met at every corner."
    } else {
        set parts {}
        dict for {row where} $missed {
            lappend parts "$row at [llength $where] of 15 corners"
        }
        lappend lines "Missed on the schematic: [join $parts {, }]."
    }
    lappend lines ""

    lappend lines "## 2. Predictions term by term" ""
    lappend lines "The following table sets each predicted term beside the simulated one, the latter the mean over the six reads. The slope is the data bitline's fall from 50 to 150 mV under VDD; the replica time runs from WL1 at 50 % to the instant the replica line meets the threshold inverter's output, the replica term is the data split at that instant, the delay from there to SAE at 50 % and the delay term the split gained in it; the split and the access time are those of the rows. A ratio is the simulated figure over the predicted one." ""
    lappend lines "| Corner | Slope (V/ns) | Replica time (ns) | Replica term (mV) | Delay (ns) | Delay term (mV) | SAE (ns) | Split (mV) | Access (ns) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set pairs {
        slope_v_ns   slope_v_ns    %.2f
        t_replica_ns t_replica_ns  %.3f
        replica_mv   replica_mv    %.0f
        t_delay_ns   t_delay_ns    %.3f
        delay        delay_mv      %.0f
        sae_ns       sae_ns        %.3f
        split_mv     split_mv      %.0f
        access_ns    access_ns     %.3f
    }
    set worst {}
    foreach corner $corners {
        set values [dict get $runs $corner]
        set predicted [dict get $schematic $corner]
        set fields [list $corner]
        foreach {simulated_name predicted_name format} $pairs {
            if {$simulated_name eq "delay"} {
                if {[llength [dict get $values split_mv]] != [llength [dict get $values replica_mv]]} {
                    error "$corner: [llength [dict get $values replica_mv]] replica terms for [llength [dict get $values split_mv]] splits"
                }
                set list [lmap split [dict get $values split_mv] replica [dict get $values replica_mv] {
                    expr {$split - $replica}
                }]
            } else {
                set list [dict get $values $simulated_name]
            }
            set mean [expr {[total $list] / double([llength $list])}]
            set want [dict get $predicted $predicted_name]
            set quotient [ratio $mean $want]
            lappend fields "[cell $mean $format] / [cell $want $format] ($quotient)"
            if {$quotient ne "-"} {
                set off [expr {abs(log($quotient))}]
                if {![dict exists $worst $predicted_name] || $off > [lindex [dict get $worst $predicted_name] 0]} {
                    dict set worst $predicted_name [list $off $corner $quotient]
                }
            }
        }
        lappend lines "| [join $fields { | }] |"
    }
    lappend lines ""
    set parts {}
    foreach {simulated_name predicted_name format} $pairs {
        lassign [dict get $worst $predicted_name] off corner quotient
        lappend parts "$predicted_name $quotient at $corner"
    }
    lappend lines "Each cell gives the simulated and the predicted figure and their ratio. The ratio furthest from 1 of each column is: [join $parts {, }]." ""

    lappend lines "## 3. Figures that are not rows" ""
    lappend lines "The following table gives the bitlines' largest rise above VDD when the precharge turns off, before the word line rises, and the outputs' largest excursion before SAE reaches 10 %, each the greater of the two transients." ""
    lappend lines "| Corner | Bitline over VDD (mV) | Output before SAE (mV) |"
    lappend lines "|---|---|---|"
    foreach corner $corners {
        set values [dict get $runs $corner]
        lappend lines [format "| %s | %.1f | %.1f |" $corner [greatest [dict get $values bl_overshoot_mv]] \
            [greatest [dict get $values out_excursion_mv]]]
    }
    lappend lines ""

    lappend lines "## 4. Predictions on the extracted loads" ""
    lappend lines "The following table gives the figures that \`olax size-column\` predicts with the extracted wire of the bit cell and the amplifier, from which it chose k and the sizes. They will be set beside the column bench once the column is laid out and extracted." ""
    lappend lines "| Corner | Slope (V/ns) | Replica term (mV) | Delay term (mV) | Split (mV) | Access (ns) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach corner $corners {
        set predicted [dict get $extracted $corner]
        lappend lines [format "| %s | %s | %s | %s | %s | %s |" $corner \
            [dict get $predicted slope_v_ns] [dict get $predicted replica_mv] [dict get $predicted delay_mv] \
            [dict get $predicted split_mv] [dict get $predicted access_ns]]
    }
    lappend lines ""
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[catch {::cmdline::getoptions argv $options $usage} settings]} {
    puts stderr $settings
    exit 2
}
if {[llength $argv]} {
    puts stderr "column.tcl: unexpected arguments: $argv"
    exit 2
}

if {[catch {
    set limits [olax::input::read_limits signoff/olax.limits.toml]
    set design [olax::input::check [olax::input::read_dict design/olax.dict] $limits]
    set corners [dict keys [dict get $design corners]]
    lassign [olax::column16::read_sizes design/olax_column16.sizes.tcl] sizes k

    exec tclsh tool/olax size-column -schematic >@ stdout 2>@ stderr
    exec tclsh tool/olax size-column -sizes build/size/olax_column16.sizes.tcl >@ stdout 2>@ stderr
    if {[exec cat build/size/olax_column16.sizes.tcl] ne [exec cat design/olax_column16.sizes.tcl]} {
        error "olax size-column does not reproduce design/olax_column16.sizes.tcl"
    }
    set schematic [read_tsv build/size/column_schematic.tsv]
    set extracted [read_tsv build/size/column.tsv]

    set out [dict get $settings runs]
    if {![dict get $settings reuse]} {
        file delete -force $out
        set status [catch {exec signoff sim signoff/olax.toml column --schematic --corner [join $corners ,] \
            -j [dict get $settings jobs] --out $out >@ stdout 2>@ stderr} message]
        if {$status} {
            puts "signoff sim: $message"
        }
    }
    set runs {}
    foreach corner $corners {
        dict set runs $corner [read_log [file join $out spec column $corner run.log]]
    }
    olax::sweep::write_text [dict get $settings out] [report $design $corners $runs $schematic $extracted $sizes $k]
    puts "report written to [dict get $settings out]"
} message]} {
    puts stderr "column.tcl: error: $message"
    exit 1
}
