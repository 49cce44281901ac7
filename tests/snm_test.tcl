# ============================================================================
# snm_test.tcl    noise margin arithmetic of the benches on known pairs
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
source [file join $here cases snm_cases.tcl]

set root      $harness::root
foreach part {input sweep} {
    source [file join $root tool lib $part.tcl]
}
set tolerance 0.003
set defaults  {vdd 3.3 vmr 1.65 vml 1.65 volr 0 voll 0 vohr 3.3 vohl 3.3 voh 3.3 dl 0.0005}

# Deck
# The bench is used as signoff uses it: its title dropped, the case's
# parameters and cell put in front, and $ROOT pointed at the project. The
# nested include of snm.inc reads $ROOT from the environment, which the
# runner sets.
proc write_deck {folder bench cell parameters} {
    global root defaults
    set channel [open [file join $root $bench]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel

    set values [dict merge $defaults $parameters]
    set deck [list "snm test of $bench with $cell"]
    dict for {name value} $values {
        if {$value ne ""} {
            lappend deck ".param $name=$value"
        }
    }
    lappend deck ".include [file join $root tests cases $cell.spice]"
    foreach line $lines {
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# Figure
# A run counts only with no error line and exactly one snm_v line.
proc read_figure {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:} $line]} {
            return [list fail [string trim $line]]
        }
        if {[regexp {^snm_v\s*=\s*(\S+)} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1 || ![string is double -strict [lindex $values 0]]} {
        return [list fail "no single snm_v figure ([llength $values] found)"]
    }
    return [list value [lindex $values 0]]
}

proc run_case {name bench cell parameters expect tolerance} {
    global root
    set folder [file join $root build tests snm $name]
    file delete -force $folder
    file mkdir $folder
    set deck [write_deck $folder $bench $cell $parameters]
    if {[catch {olax::sweep::ngspice $folder [file tail $deck] "snm case $name"} log]} {
        lassign [list fail [lindex [split $log \n] 0]] kind figure
    } else {
        lassign [read_figure $log] kind figure
    }

    if {$expect eq "fail"} {
        if {$kind eq "fail"} {
            harness::record snm $name 1 "refused as it must be: $figure"
        } else {
            harness::record snm $name 0 "gave $figure where it must fail"
        }
        return
    }
    if {$kind eq "fail"} {
        harness::record snm $name 0 "expected $expect V, run failed: $figure"
        return
    }
    set error [expr {$figure - $expect}]
    set ok [expr {abs($error) <= $tolerance}]
    harness::record snm $name $ok [format "%.4f V against %.3f V by hand" $figure $expect]
}

if {[catch {exec which ngspice}]} {
    puts "error: ngspice is not on PATH"
    exit 1
}
# Each pair goes through the hold bench, and through the transfer sweeps
# and resampling of the retention bench. The latter samples the input in
# 8.25 mV steps, which cut the corners of these piecewise-linear curves by
# up to one step, and it prints no lobe for a monostable pair.
foreach {name cell parameters expect} $snm_cases {
    run_case $name benches/hold.sp $cell $parameters $expect $tolerance
    if {$expect ne "fail" && $expect < 0} {
        set expect fail
    }
    run_case transfer_$name tests/cases/transfer_snm.sp $cell $parameters $expect 0.010
}
harness::finish snm
