# ============================================================================
# sizes_test.tcl    netlist device sizes against the committed sizes file
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc load_sizes {path cell} {
    set ${cell}_sizes {}
    source $path
    if {![dict size [set ${cell}_sizes]]} {
        error "$path sets no ${cell}_sizes"
    }
    return [set ${cell}_sizes]
}

# Instance names of each cell: X, the device, then the side
set instances {
    olax_bitcell {
        Q1 {L R}  Q2 {L R}  Q3 {L R}  Q4 {L R}  Q5 {L R}
    }
    olax_senseamp {
        PAIR {L R}  LATCH {L R}  TAIL {""}  ISO {L R}  OUTN {L R}  OUTP {L R}
    }
}

# Every line of the subcircuit must parse, and every instance of every
# device must be present with the device's sizes.
proc compare_sizes {sizes netlist_text {cell olax_bitcell}} {
    global instances
    set names {}
    dict for {device sides} [dict get $instances $cell] {
        foreach side $sides {
            dict set names X$device$side $device
        }
    }
    set problems {}
    set found {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $netlist_text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set instance [string toupper [lindex $line 0]]
        if {![dict exists $names $instance]} {
            lappend problems "unexpected line: $line"
            continue
        }
        set device [dict get $names $instance]
        set side [string range $instance [expr {[string length $device] + 1}] end]
        set values {}
        foreach key {w l} {
            if {![regexp -nocase "\\m$key=(\\S+)" $line -> value] || ![string is double -strict $value]} {
                lappend problems "X$device$side has no numeric $key"
                continue
            }
            dict set values $key $value
        }
        dict set found $device$side 1
        if {![dict exists $sizes $device]} {
            lappend problems "X$device$side has no entry in the sizes file"
            continue
        }
        foreach key [dict keys $values] {
            set want [dict get $sizes $device $key]
            set have [dict get $values $key]
            if {abs($want - $have) > 1e-6} {
                lappend problems "X$device$side $key=$have, sizes file $want"
            }
        }
    }
    dict for {instance device} $names {
        if {![dict exists $found [string range $instance 1 end]]} {
            lappend problems "$instance is missing from the netlist"
        }
    }
    return $problems
}

# ----------------------------------------------------------------------------
# The committed pair
# ----------------------------------------------------------------------------
foreach cell {olax_bitcell olax_senseamp} {
    set cell_sizes [load_sizes [file join $root design $cell.sizes.tcl] $cell]
    set problems [compare_sizes $cell_sizes [read_file [file join $root cells $cell.spice]] $cell]
    harness::record sizes committed_$cell [expr {[llength $problems] == 0}] \
        [expr {[llength $problems] ? [join $problems "; "] : "netlist equals sizes file"}]
}
set sizes [load_sizes [file join $root design olax_bitcell.sizes.tcl] olax_bitcell]
set netlist [read_file [file join $root cells olax_bitcell.spice]]

# ----------------------------------------------------------------------------
# Planted differences, each must be reported
# ----------------------------------------------------------------------------
proc expect_problem {name text pattern {cell olax_bitcell}} {
    global sizes sense_sizes
    set wanted [expr {$cell eq "olax_bitcell" ? $sizes : $sense_sizes}]
    if {[catch {compare_sizes $wanted $text $cell} problems]} {
        set problems [list $problems]
    }
    set hit [lsearch -regexp $problems $pattern]
    harness::record sizes $name [expr {$hit >= 0}] \
        [expr {$hit >= 0 ? "reported: [lindex $problems $hit]" : "not reported: $problems"}]
}

set wider [format %.3f [expr {[dict get $sizes Q1 w] + 0.005}]]
expect_problem one_grid_step_wider \
    [regsub {(XQ1R[^\n]*w=)\S+} $netlist "\\1$wider"] {XQ1R w=}
expect_problem one_grid_step_longer \
    [regsub {(XQ4L[^\n]*l=)(\S+)} $netlist "\\1[format %.3f [expr {[dict get $sizes Q4 l] + 0.005}]]"] {XQ4L l=}
expect_problem missing_instance \
    [regsub {XQ3L[^\n]*\n} $netlist ""] {XQ3L is missing}
expect_problem garbled_width \
    [regsub {(XQ2R[^\n]*w=)\S+} $netlist {\1O.42}] {XQ2R has no numeric w}
expect_problem empty_netlist "" {is missing}

set sense_sizes [load_sizes [file join $root design olax_senseamp.sizes.tcl] olax_senseamp]
set sense_netlist [read_file [file join $root cells olax_senseamp.spice]]
set wider [format %.3f [expr {[dict get $sense_sizes PAIR w] + 0.10}]]
expect_problem sense_pair_step_wider \
    [regsub {(XPAIRL[^\n]*w=)\S+} $sense_netlist "\\1$wider"] {XPAIRL w=} olax_senseamp
expect_problem sense_missing_tail \
    [regsub {XTAIL[^\n]*\n} $sense_netlist ""] {XTAIL is missing} olax_senseamp
expect_problem sense_ideal_source \
    [regsub {(\.ends olax_senseamp)} $sense_netlist "Vtail TAIL VSS 0\n\\1"] {unexpected line: Vtail} olax_senseamp

harness::finish sizes
