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

proc load_sizes {path} {
    set olax_bitcell_sizes {}
    source $path
    if {![dict size $olax_bitcell_sizes]} {
        error "$path sets no olax_bitcell_sizes"
    }
    return $olax_bitcell_sizes
}

# Instances XQ<n><L|R> take the sizes of device Q<n>. Every line of the
# subcircuit must parse, and both halves of every device must be present.
proc compare_sizes {sizes netlist_text} {
    set problems {}
    set found {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $netlist_text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+olax_bitcell\M} $line]} {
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
        if {![regexp -nocase {^X(Q\d)([LR])\s} $line -> device side]} {
            lappend problems "unexpected line: $line"
            continue
        }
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
    foreach device [dict keys $sizes] {
        foreach side {L R} {
            if {![dict exists $found $device$side]} {
                lappend problems "X$device$side is missing from the netlist"
            }
        }
    }
    return $problems
}

# ----------------------------------------------------------------------------
# The committed pair
# ----------------------------------------------------------------------------
set sizes [load_sizes [file join $root design olax_bitcell.sizes.tcl]]
set netlist [read_file [file join $root cells olax_bitcell.spice]]
set problems [compare_sizes $sizes $netlist]
harness::record sizes committed [expr {[llength $problems] == 0}] \
    [expr {[llength $problems] ? [join $problems "; "] : "netlist equals sizes file"}]

# ----------------------------------------------------------------------------
# Planted differences, each must be reported
# ----------------------------------------------------------------------------
proc expect_problem {name text pattern} {
    global sizes
    if {[catch {compare_sizes $sizes $text} problems]} {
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

harness::finish sizes
