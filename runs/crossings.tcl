#!/usr/bin/env tclsh
# ============================================================================
# crossings.tcl    corner crossing study of the three blocks
# ============================================================================

package require Tcl 8.6
package require cmdline

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root runs scratch.tcl]

set usage {tclsh runs/crossings.tcl ?options?

Runs every bench of the study through signoff sim on a copy of a commit and
writes runs/crossings.md.}

set temporary /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporary $env(TMPDIR)
}
set options [list \
    [list scratch.arg [file join $temporary olax-crossings] "scratch root"] \
    [list commit.arg  HEAD                                 "commit whose tracked files are copied"] \
    [list jobs.arg    [exec nproc]                         "ngspice runs at a time (signoff sim -j)"] \
    [list out.arg     [file join $root runs crossings.md]  "report"]]

# The unity corner has typ wires, so a scaled-wire bench there must print
# what its deck prints.
set unity_corner tt_27
set bitline_net BL0
set simulated_corner ss_m40_wires_high
# With only the bitline's capacitors scaled, the simulated capacitance must
# move by the factor's share of their sum to this fraction.
set simulated_tolerance 0.02

proc fail {message} {
    scratch::fail $message
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# signoff sim exits 1 when a row is missed or a run gave no value, which
# the report shows; any other status is a failed study.
proc run_sim {main bench corners jobs} {
    set out [file join build crossings $bench]
    set command [list signoff sim signoff/crossings.toml $bench --samples 0 \
        --corner [join $corners ,] -j $jobs --out $out]
    set log [file join $main $out.log]
    lassign [scratch::command $main $command $log] status text seconds
    if {$status ni {0 1}} {
        fail "signoff sim $bench exited $status, see $log"
    }
    puts [format "  %-20s %2d corners  %7.1f s  exit %d" $bench [llength $corners] $seconds $status]
    list $text $log [file join $main $out spec $bench]
}

# Bench corners: the sign-off corners of its rows, the crossings where one
# of its rows holds, and the unity corner
proc corners_of {limits crossings bench} {
    global unity_corner
    set wanted [list $unity_corner]
    set plain [regsub {^wires_} $bench {}]
    dict for {row entry} $olax::crossings::rows {
        if {[dict get $entry bench] ne $plain} {
            continue
        }
        if {$bench eq $plain} {
            lappend wanted {*}[dict keys [olax::crossings::row_corners $limits $row]]
        }
        dict for {name corner} $crossings {
            if {[olax::crossings::wired $corner] == ($bench ne $plain) &&
                [olax::crossings::holds_at $row $corner]} {
                lappend wanted $name
            }
        }
    }
    lsort -unique $wanted
}

# ----------------------------------------------------------------------------
# Bitline capacitance by simulation
# ----------------------------------------------------------------------------

# Capacitance (fF) at the bitline of the unpowered array from the current
# of a 1 MHz source, every other port grounded
proc simulated_capacitance {folder header cells net} {
    file mkdir $folder
    set text [olax::input::slurp $cells "array netlist"]
    if {![regexp -line {^\.subckt\s+olax_array8x8\s+(.*)$} $text -> ports]} {
        fail "$cells holds no olax_array8x8"
    }
    set nodes [lmap port $ports {expr {[string toupper $port] eq [string toupper $net] ? "line" : 0}}]
    if {"line" ni $nodes} {
        fail "olax_array8x8 in $cells has no port $net"
    }
    set deck [list "olax bitline capacitance" ".include \"$header\"" ".include \"$cells\"" \
        "Vline line 0 DC 0 AC 1" "Xarray $nodes olax_array8x8" \
        ".control" "ac lin 1 1meg 1meg" "let c_ff = -imag(i(vline)) / (2 * pi * 1e6) * 1e15" \
        "print c_ff" ".endc" ".end"]
    olax::sweep::write_text [file join $folder deck.sp] "[join $deck \n]\n"
    set log [olax::sweep::ngspice $folder deck.sp "bitline capacitance"]
    olax::size::bench_figure $log c_ff "bitline capacitance"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set settings [lindex [scratch::options $argv $options $usage 0] 0]
set jobs [dict get $settings jobs]
set out [file normalize [dict get $settings out]]
set folder [file normalize [dict get $settings scratch]]
file mkdir $folder
lassign [scratch::copy $root [dict get $settings commit] $folder] main revision

# The libraries come from the copy, because the working tree may hold
# half-made edits of them.
foreach part {input sweep size report compare crossings} {
    source [file join $main tool lib $part.tcl]
}
set limits [olax::input::read_limits [file join $main signoff olax.limits.toml]]
set crossings [olax::crossings::read_corners [file join $main signoff crossings.toml]]
set factors [olax::crossings::factors [file join $env(PDK_ROOT) sky130A libs.tech openlane]]
puts "crossing study of commit $revision in $main, $jobs runs at a time"

set start [clock milliseconds]
scratch::in_folder $main {
    if {[catch {exec make layout >& [file join $folder layout.log]} message]} {
        fail "make layout failed, see [file join $folder layout.log]"
    }
}

# benches
set values {}
set failed {}
set folders {}
foreach plain [dict keys $olax::crossings::benches] {
    foreach bench [list $plain wires_$plain] {
        set corners [corners_of $limits $crossings $bench]
        lassign [run_sim $main $bench $corners $jobs] text log runs
        set figures [dict get $olax::crossings::benches $plain figures]
        if {$bench ne $plain} {
            lappend figures r_factor c_factor
        }
        set outcome [olax::crossings::sim_figures $text $bench $corners $figures $log]
        set printed [dict get $outcome printed]

        # a line cut short: the figures come from the run's own output,
        # which for the array is its post step
        foreach corner [dict get $outcome cut] {
            set output [file join $runs $corner [expr {$plain eq "array" ? "post.log" : "run.log"}]]
            set text [olax::input::slurp $output "output of $bench at $corner"]
            foreach figure $figures {
                set value [olax::size::bench_figure $text $figure "$bench at $corner ($output)"]
                if {[dict exists $printed $corner $figure] &&
                    abs([dict get $printed $corner $figure] - $value) > 1e-4 * max(1.0, abs($value))} {
                    fail "$bench at $corner printed $figure [dict get $printed $corner $figure] and wrote $value"
                }
                dict set printed $corner $figure $value
            }
        }
        dict set values $bench $printed
        dict set failed $bench [dict get $outcome failed]
        dict set folders $bench $runs
        dict for {corner reason} [dict get $outcome failed] {
            puts "    $bench failed at $corner: $reason"
        }
    }
}

# factors applied at each wire crossing, and the deck's figures at typ
set unity {}
dict for {plain entry} $olax::crossings::benches {
    set bench wires_$plain
    dict for {name corner} $crossings {
        if {![olax::crossings::wired $corner] || ![dict exists $values $bench $name]} {
            continue
        }
        foreach key {r c} setting [list [dict get $corner res] [dict get $corner cap]] {
            set intended [olax::crossings::setting_factor $factors $key $setting]
            set applied [dict get $values $bench $name ${key}_factor]
            if {abs($applied / $intended - 1.0) > 1e-4} {
                fail "$bench at $name applied $key factor $applied where the corner asks for $intended"
            }
        }
    }
    foreach figure [dict get $entry figures] {
        foreach name [list $plain $bench] {
            if {![dict exists $values $name $unity_corner $figure]} {
                fail "$name gave no $figure at $unity_corner, so the scaled-wire bench cannot be checked"
            }
        }
        set deck [dict get $values $plain $unity_corner $figure]
        set wires [dict get $values $bench $unity_corner $figure]
        dict set unity $bench $figure [list $deck $wires]
        if {$deck != $wires} {
            fail "$bench.$figure at $unity_corner is $wires where the deck gives $deck"
        }
    }
}

# bitline capacitance at each wire crossing
set bitline {}
dict for {name corner} $crossings {
    if {![olax::crossings::wired $corner]} {
        continue
    }
    if {![dict exists $values wires_array $name]} {
        fail "the array bench failed at $name, so its bitline cannot be checked"
    }
    set runs [file join [dict get $folders wires_array] $name]
    set original [file join $runs cells.spice]
    set scaled [file join $runs cells_scaled.spice]
    set before [olax::crossings::net_capacitance [olax::input::slurp $original "extracted netlist"] $bitline_net $original]
    set after [olax::crossings::net_capacitance [olax::input::slurp $scaled "scaled netlist"] $bitline_net $scaled]
    set intended [olax::crossings::setting_factor $factors c [dict get $corner cap]]
    if {[catch {olax::crossings::bitline_check $before $after \
            [dict get $values wires_array $name c_factor] $intended} ratio]} {
        fail "$name: $ratio"
    }
    dict set bitline $name [dict create intended $intended original [expr {$before * 1e15}] \
        scaled [expr {$after * 1e15}] ratio $ratio]
    puts [format "  bitline %-18s %.3f fF to %.3f fF, ratio %.5f" $name \
        [expr {$before * 1e15}] [expr {$after * 1e15}] $ratio]

    if {$name eq $simulated_corner} {
        set header [file join $runs header.spice]
        set alone [file join $main build crossings bitline alone.spice]
        file mkdir [file dirname $alone]
        olax::sweep::write_text $alone "[olax::crossings::scale_net \
            [olax::input::slurp $original "extracted netlist"] $bitline_net $intended $original]\n"
        set runs_of {}
        foreach {label netlist} [list extracted $original alone $alone scaled $scaled] {
            dict set runs_of $label [simulated_capacitance \
                [file join $main build crossings bitline $label] $header $netlist $bitline_net]
        }
        set expected [expr {($intended - 1.0) * $before * 1e15}]
        set alone_moved [expr {[dict get $runs_of alone] - [dict get $runs_of extracted]}]
        set all_moved [expr {[dict get $runs_of scaled] - [dict get $runs_of extracted]}]
        set error [expr {($alone_moved - $expected) / $expected}]
        if {abs($error) > $simulated_tolerance} {
            fail [format "%s: with only its capacitors scaled the simulated bitline moved %.4f fF, not the %.4f fF of the factor" \
                $name $alone_moved $expected]
        }
        if {$all_moved * ($intended - 1.0) <= 0} {
            fail [format "%s: the scaled netlist moved the simulated bitline by %.4f fF, against the factor %.5f" \
                $name $all_moved $intended]
        }
        set simulated [dict create corner $name extracted [dict get $runs_of extracted] \
            alone [dict get $runs_of alone] scaled [dict get $runs_of scaled] \
            expected $expected error $error tolerance $simulated_tolerance]
        puts [format "  bitline by simulation %.4f fF, alone %+.4f fF (%.4f expected), all %+.4f fF" \
            [dict get $runs_of extracted] $alone_moved $expected $all_moved]
    }
}
if {![info exists simulated]} {
    fail "no wire crossing $simulated_corner for the simulated bitline check"
}

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set results [dict create commit $revision cores $jobs seconds $seconds limits $limits \
    corners $crossings values $values failed $failed factors $factors unity $unity \
    unity_corner $unity_corner bitline $bitline simulated $simulated]
olax::sweep::write_text [file join $folder results.tcl] "$results\n"
olax::sweep::write_text $out.part [olax::crossings::report_text $results]
file rename -force $out.part $out
puts [format "report %s in %.1f min" $out [expr {$seconds / 60.0}]]
