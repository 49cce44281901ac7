# ============================================================================
# curves_test.tcl    datasheet curves, their readers and one point
# ============================================================================
# tclsh tests/curves_test.tcl ?-signoff DIR? ?-sweeps DIR?
# The last case reruns the read bench of a finished sign-off (default
# build/signoff/olax) and opens the sweep of tt_27 (default build/sweep).

package require cmdline

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root
set design [harness::committed_design]
source [file join $root tool lib curves.tcl]

set options [list \
    [list signoff.arg [file join $root build signoff olax] "finished sign-off folder"] \
    [list sweeps.arg  [file join $root build sweep]        "sweep folder"]]
if {[catch {::cmdline::getoptions argv $options} settings] || [llength $argv]} {
    puts stderr "usage: tclsh tests/curves_test.tcl ?-signoff DIR? ?-sweeps DIR?"
    exit 2
}

set cases [file join $root tests cases curves]
set fixture [file join $cases signoff]
set scratch [file join $root build tests curves]
file delete -force $scratch
file mkdir $scratch

namespace import harness::read_text harness::write_text

proc refused {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        harness::record curves $name [string match $pattern $message] "refused: $message"
    } else {
        harness::record curves $name 0 "gave a result where it must fail"
    }
}

# Value of a curve at x, linear between its points
proc curve_at {xs ys x} {
    set points [lsort -real -index 0 [lmap a $xs b $ys {list $a $b}]]
    lindex [olax::engine::resample $points [list $x]] 0
}

# Copy of the fixture sign-off with one file of the hold run replaced,
# or removed when text is empty
proc planted {name file text} {
    global fixture scratch
    set copy [file join $scratch $name]
    file copy $fixture $copy
    set path [file join $copy spec hold tt_27 $file]
    if {$text eq ""} {
        file delete $path
    } else {
        write_text $path $text
    }
    return $copy
}

# ----------------------------------------------------------------------------
# Sweep of a deck
# ----------------------------------------------------------------------------

set deck [read_text [file join $fixture spec hold tt_27 run.sp]]
set sweep [olax::curves::sweep_of $deck Vs test]
harness::record curves sweep_hold [expr {[dict get $sweep count] == 881 && [dict get $sweep plot] eq "dc1"}] \
    "$sweep"
set write_deck [read_text [file join $root benches write.sp]]
set sweep [olax::curves::sweep_of $write_deck Vtr test]
harness::record curves sweep_write [expr {[dict get $sweep count] == 1321 && [dict get $sweep plot] eq "dc2"}] \
    "$sweep"
refused sweep_missing "*no dc sweep of Vq*" {
    olax::curves::sweep_of $deck Vq test
}
refused sweep_unset_step "*never sets*" {
    olax::curves::sweep_of [string map {"set step = " "set stride = "} $write_deck] Vtl test
}

# ----------------------------------------------------------------------------
# Curve file reader
# ----------------------------------------------------------------------------

set vectors {v(xa.ql) v(xa.qr) v(xb.ql) v(xb.qr)}
set sweep {plot dc1 start -1.1 stop 1.1 step 0.55 count 5}
set good [read_text [file join $cases wrdata.txt]]
set curves [olax::curves::read_vectors [file join $cases wrdata.txt] $vectors $sweep test]
harness::record curves reader_good [expr {[dict get $curves v(xa.qr)] eq
    {3.3000000000e+00 3.1762500000e+00 1.6500000000e+00 1.3612500000e+00 0.0000000000e+00}}] \
    "QR of curve A [dict get $curves v(xa.qr)]"

set lines [split $good \n]
foreach {name text pattern} [list \
    reader_garbled   [string map {1.3612500000e+00 1.36125OOOOOe+00} $good]  "*line 3 has '1.36125OOOOOe+00'*" \
    reader_short     [join [lreplace $lines 2 2 [lrange [lindex $lines 2] 0 3]] \n] "*line 3 has 4 fields*" \
    reader_missing   [join [lreplace $lines 3 3] \n]                    "*holds 4 points where the sweep has 5*" \
    reader_extra     [join [linsert $lines end-1 [lindex $lines 5]] \n] "*holds 6 points*" \
    reader_header    [string map {v(xb.qr) v(xb.ql)} $good]              "*names*" \
    reader_other_run [string map {" 1.1000000000e+00 " " 1.1500000000e+00 "} $good] "*not over the sweep*" \
] {
    set path [file join $scratch $name.txt]
    write_text $path $text
    refused $name $pattern {
        olax::curves::read_vectors $path $vectors $sweep test
    }
}
refused reader_no_file "*wrote no curve file*" {
    olax::curves::read_vectors [file join $scratch none.txt] $vectors $sweep test
}

# ----------------------------------------------------------------------------
# Simulated curves of the fixture pair
# ----------------------------------------------------------------------------

# Hand: with vm 1.65 V and dl 0.4 V each inverter falls linearly from 3.3 V
# at 1.25 V to 0 at 2.05 V, so its output at 1.85 V is 0.825 V.
if {[catch {olax::curves::simulated hold tt_27 $fixture [file join $scratch runs]} result]} {
    harness::record curves fixture_pair 0 "failed: $result"
} else {
    set curves [dict get $result curves]
    set right [curve_at [dict get $curves v(xa.ql)] [dict get $curves v(xa.qr)] 1.85]
    set left [curve_at [dict get $curves v(xb.qr)] [dict get $curves v(xb.ql)] 1.85]
    harness::record curves fixture_pair [expr {[llength [dict get $curves v(xa.qr)]] == 881 &&
        abs($right - 0.825) < 1e-6 && abs($left - 0.825) < 1e-6}] \
        [format "881 points, QR %.6f V at QL 1.85 V, QL %.6f V at QR 1.85 V" $right $left]
}

refused run_folder_missing "*no run folder*" {
    olax::curves::simulated hold ss_27 $fixture [file join $scratch runs]
}
refused run_cells_missing "*has no cells.spice*" {
    olax::curves::simulated hold tt_27 [planted cells_missing cells.spice ""] [file join $scratch runs]
}
refused run_ngspice_fails "*ngspice*" {
    set cells [read_text [file join $fixture spec hold tt_27 cells.spice]]
    set copy [planted ngspice_fails cells.spice [string map {".subckt olax_bitcell" ".subckt olax_other"} $cells]]
    olax::curves::simulated hold tt_27 $copy [file join $scratch runs]
}
refused run_no_end "*no .end line*" {
    olax::curves::simulated hold tt_27 [planted no_end run.sp [string map {".end\n" ""} $deck]] \
        [file join $scratch runs]
}
refused run_unknown_bench "*no curves of bench leakage*" {
    olax::curves::simulated leakage tt_27 $fixture [file join $scratch runs]
}

# ----------------------------------------------------------------------------
# Data files and drawing
# ----------------------------------------------------------------------------

# Two drawings of one data set must be equal byte for byte
if {[catch {
    set simulated [olax::curves::simulated hold tt_27 $fixture [file join $scratch runs]]
    set predicted [dict create corner tt_27 figure 1.2 curves [dict get $simulated curves]]
    set svgs {}
    foreach pass {1 2} {
        set folder [file join $scratch draw$pass]
        lassign [olax::curves::write_data hold $simulated $predicted $folder] simulated_path predicted_path
        set svg [file join $folder hold.svg]
        olax::curves::draw hold $simulated_path $predicted_path "Hold butterfly of the fixture pair" $svg
        lappend svgs [read_text $svg]
    }
    set rows [llength [split [string trim [read_text $simulated_path]] \n]]
} message]} {
    harness::record curves draw_repeatable 0 "failed: $message"
} else {
    harness::record curves draw_repeatable [expr {[lindex $svgs 0] eq [lindex $svgs 1] && $rows == 296}] \
        "[string length [lindex $svgs 0]] bytes twice, 295 points of 881 drawn"
}

# ----------------------------------------------------------------------------
# Predicted against simulated at one point
# ----------------------------------------------------------------------------

# Read mode at tt_27 with the committed sizes: QR of the right inverter at
# QL 2.0 V, on the part of the curve where it still falls. The two agreed
# within 0.4 mV, so 5 mV catches a curve off by a factor of 2 (0.39 V
# away) and the two halves swapped (0.82 V away).
set ql 2.0
set allowed 0.005
set missing {}
if {![file exists [file join [dict get $settings signoff] spec read tt_27 run.sp]]} {
    lappend missing "no read run at tt_27 in [dict get $settings signoff] (run make signoff or pass -signoff)"
}
if {![file exists [file join [dict get $settings sweeps] tt_27 tables.tcl]]} {
    lappend missing "no sweep of tt_27 in [dict get $settings sweeps] (run make sweep or pass -sweeps)"
}
if {[llength $missing]} {
    harness::record curves read_point 0 [join $missing "; "]
} elseif {[catch {
    set sizes [olax::size::read_sizes [file join $root design olax_bitcell.sizes.tcl]]
    set simulated [dict get [olax::curves::simulated read tt_27 [dict get $settings signoff] [file join $scratch runs]] curves]
    set predicted [dict get [olax::curves::predicted read tt_27 $design [dict get $settings sweeps] $sizes] curves]
    set measured [curve_at [dict get $simulated v(xa.ql)] [dict get $simulated v(xa.qr)] $ql]
    set guess [curve_at [dict get $predicted v(xa.ql)] [dict get $predicted v(xa.qr)] $ql]
    set swapped [curve_at [dict get $predicted v(xb.ql)] [dict get $predicted v(xb.qr)] $ql]
} message]} {
    harness::record curves read_point 0 "failed: $message"
} else {
    harness::record curves read_point [expr {abs($guess - $measured) <= $allowed}] \
        [format "QR at QL %.1f V: %.4f V predicted, %.4f V simulated" $ql $guess $measured]
    harness::record curves read_point_halved [expr {abs($guess / 2 - $measured) > $allowed}] \
        [format "half the predicted QR, %.4f V, lies outside %.0f mV" [expr {$guess / 2}] [expr {$allowed * 1000}]]
    harness::record curves read_point_swapped [expr {abs($swapped - $measured) > $allowed}] \
        [format "the other half's curve, %.4f V, lies outside %.0f mV" $swapped [expr {$allowed * 1000}]]
}

# ----------------------------------------------------------------------------
# Read current of the engine against the sign-off
# ----------------------------------------------------------------------------

# The datasheet sets the engine's read current at ss_m40 beside the read
# bench's. With QL taken at the high node instead of the low one, the
# access device sees almost no drain voltage and the current collapses.
set corner ss_m40
set values [file join [dict get $settings signoff] spec values.csv]
if {![file exists $values] || ![file exists [file join [dict get $settings sweeps] $corner tables.tcl]]} {
    harness::record curves read_current 0 "no sign-off values or no sweep of $corner"
} elseif {[catch {
    set measured ""
    foreach line [split [read_text $values] \n] {
        if {[regexp "^read_current,$corner,(\[^,\]+)," $line -> measured]} {
            break
        }
    }
    if {$measured eq ""} {
        error "$values has no read_current at $corner"
    }
    olax::engine::configure $design
    olax::tables::open_corner [dict get $settings sweeps] $corner
    set sizes [olax::size::read_sizes [file join $root design olax_bitcell.sizes.tcl]]
    set guess [olax::engine::read_current $sizes]
    lassign [olax::engine::stored_state $sizes read] low high
    set key [olax::tables::key axon [dict get $sizes Q4 w] [dict get $sizes Q4 l]]
    set wrong [expr {1e6 * [olax::tables::value $key [dict get $design vdd] $high]}]
} message]} {
    harness::record curves read_current 0 "failed: $message"
} else {
    harness::record curves read_current [expr {abs($guess / $measured - 1) <= 0.02}] \
        [format "%s: %.2f uA predicted, %.2f uA simulated" $corner $guess $measured]
    harness::record curves read_current_wrong_node [expr {abs($wrong / $measured - 1) > 0.02}] \
        [format "QL at the high node gives %.2f uA" $wrong]
}

harness::finish curves
