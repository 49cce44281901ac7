# ============================================================================
# array.tcl    vectors, stimulus, error count and waveform of the array
# ============================================================================

namespace eval olax::array {
    variable rows    8
    variable columns 8

    # Cycle plan in ns, set from the timed ss_m40 run of runs/ci-minutes.md.
    # Every edge takes `edge`. A write drives the bit lines first, raises
    # WL1 and WL2, drops VDD2 and restores it before the word lines fall. A
    # read floats the precharged bit lines, raises WL1 alone and fires SAE,
    # which isolates the latch, before WL1 falls.
    variable timing {
        lead        2.0
        cycle       4.0
        edge        0.1
        step        0.2
        write_wl    0.3
        vdd2_off    0.6
        vdd2_on     2.6
        write_end   3.0
        release     3.3
        read_wl     0.3
        sae_on      1.3
        read_end    1.3
        strobe      2.6
        sae_off     3.0
        precharge   3.0
    }

    # Read waveform for the datasheet, sampled over the whole cycle of the
    # first read of the row. The 50 ps step is a quarter of the run's time
    # step, so the points between ngspice's own steps are interpolated.
    variable wave {
        row         0
        column      0
        step        0.05
    }
}

# ----------------------------------------------------------------------------
# Vector file
# ----------------------------------------------------------------------------

# Lines are "W ROW DATA" or "R ROW DATA", DATA holding one bit per column
# from column 0 on the left. A read's data is what the amplifiers must
# give. Returns a list of {op row data} in file order.
proc olax::array::read_vectors {path} {
    variable rows
    variable columns
    if {![file exists $path]} {
        error "vector file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cycles {}
    set written {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        # The row is scanned as decimal before the range check, because expr
        # reads 010 as octal and compares 08 and 09 as strings.
        if {![regexp {^([WR])\s+(\d+)\s+([01]+)$} $line -> op row data]
                || [scan $row %d] >= $rows || [string length $data] != $columns} {
            error "$path:$number: not a vector line: '$line'"
        }
        set row [scan $row %d]
        if {$op eq "R" && $row ni $written} {
            error "$path:$number: row $row is read before it is written"
        }
        if {$op eq "W"} {
            lappend written $row
        }
        lappend cycles [list $op $row $data]
    }
    if {![llength [lsearch -all -index 0 $cycles R]]} {
        error "vector file $path holds no read"
    }
    return $cycles
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

# Level changes {time level} of every driver input, levels 0 or 1 in the
# sense of the driven node: a row's WL1, WL2 and VDD2, each bit line's
# pull-up (1 on) and pull-down (1 on), and SAE.
proc olax::array::events {cycles} {
    variable rows
    variable columns
    variable timing
    dict with timing {}

    set events {}
    for {set row 0} {$row < $rows} {incr row} {
        dict set events wl1_$row  [list {0 0}]
        dict set events wl2_$row  [list {0 0}]
        dict set events vdd2_$row [list {0 1}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        foreach line [list bl$column blb$column] {
            dict set events pu_$line [list {0 1}]
            dict set events pd_$line [list {0 0}]
        }
    }
    dict set events sae [list {0 0}]

    set start $lead
    foreach vector $cycles {
        lassign $vector op row data
        if {$op eq "W"} {
            for {set column 0} {$column < $columns} {incr column} {
                set low [expr {[string index $data $column] ? "blb$column" : "bl$column"}]
                dict lappend events pu_$low [list $start 0]
                dict lappend events pd_$low [list $start 1]
                dict lappend events pd_$low [list [expr {$start + $release}] 0]
                dict lappend events pu_$low [list [expr {$start + $release}] 1]
            }
            foreach line [list wl1_$row wl2_$row] {
                dict lappend events $line [list [expr {$start + $write_wl}] 1]
                dict lappend events $line [list [expr {$start + $write_end}] 0]
            }
            dict lappend events vdd2_$row [list [expr {$start + $vdd2_off}] 0]
            dict lappend events vdd2_$row [list [expr {$start + $vdd2_on}] 1]
        } else {
            for {set column 0} {$column < $columns} {incr column} {
                foreach line [list bl$column blb$column] {
                    dict lappend events pu_$line [list $start 0]
                    dict lappend events pu_$line [list [expr {$start + $precharge}] 1]
                }
            }
            dict lappend events wl1_$row [list [expr {$start + $read_wl}] 1]
            dict lappend events wl1_$row [list [expr {$start + $read_end}] 0]
            dict lappend events sae [list [expr {$start + $sae_on}] 1]
            dict lappend events sae [list [expr {$start + $sae_off}] 0]
        }
        set start [expr {$start + $cycle}]
    }
    return $events
}

# Times of the reads: {sae strobe}, in ns, in file order
proc olax::array::read_times {cycles} {
    variable timing
    set times {}
    set start [dict get $timing lead]
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "R"} {
            lappend times [list [expr {$start + [dict get $timing sae_on]}] \
                               [expr {$start + [dict get $timing strobe]}]]
        }
        set start [expr {$start + [dict get $timing cycle]}]
    }
    return $times
}

proc olax::array::ns {value} {
    return [format %.3fn $value]
}

# A PWL source whose level follows the changes, each taking one edge, and
# is the inverse of the driven node's level where `inverted` is set
proc olax::array::source {name node changes inverted} {
    variable timing
    set edge [dict get $timing edge]
    set level [lindex $changes 0 1]
    set points [list 0 [volts [expr {$inverted ? !$level : $level}]]]
    foreach change [lrange $changes 1 end] {
        lassign $change time next
        if {$next == $level} {
            continue
        }
        lappend points [ns $time] [volts [expr {$inverted ? !$level : $level}]] \
            [ns [expr {$time + $edge}]] [volts [expr {$inverted ? !$next : $next}]]
        set level $next
    }
    set lines [list "$name $node 0 PWL("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc olax::array::volts {level} {
    return [expr {$level ? "{vdd}" : 0}]
}

proc olax::array::stimulus {cycles vectors_name} {
    variable rows
    variable columns
    variable timing
    variable wave
    set events [events $cycles]
    set stop [expr {[dict get $timing lead] + [llength $cycles] * [dict get $timing cycle]}]

    set text [list \
        "* ============================================================================" \
        "* array_stimulus.inc    driver inputs and reads of the array bench" \
        "* ============================================================================" \
        "* Generated by tool/array stimulus from $vectors_name; not edited by hand." \
        "* The row and SAE sources drive inverter inputs and the pull-up sources" \
        "* PMOS gates, so each is the inverse of its line. The pull-down sources" \
        "* drive NMOS gates directly." \
        ""]
    dict for {signal changes} $events {
        set sorted [lsort -real -index 0 [lrange $changes 1 end]]
        set changes [list [lindex $changes 0] {*}$sorted]
        switch -glob -- $signal {
            pu_* {lappend text [source V$signal [string map {pu_ pub_} $signal] $changes 1]}
            pd_* {lappend text [source V$signal $signal $changes 0]}
            default {lappend text [source V$signal ${signal}_in $changes 1]}
        }
    }

    lappend text "" ".tran [ns [dict get $timing step]] [ns $stop]" ""
    set index 0
    foreach pair [read_times $cycles] {
        incr index
        lassign $pair sae strobe
        for {set column 0} {$column < $columns} {incr column} {
            set tag [format %02d_%d $index $column]
            lappend text ".meas tran bl_$tag find v(bl$column) at=[ns $sae]"
            lappend text ".meas tran blb_$tag find v(blb$column) at=[ns $sae]"
            lappend text ".meas tran q_$tag find v(q$column) at=[ns $strobe]"
            lappend text ".meas tran qb_$tag find v(qb$column) at=[ns $strobe]"
        }
    }

    set step [dict get $wave step]
    set start [wave_start $cycles]
    lappend text "" "* read waveform of row [dict get $wave row], column [dict get $wave column]"
    foreach node [wave_nodes] {
        for {set index 0} {$index < [wave_count]} {incr index} {
            set time [expr {$start + $index * $step}]
            lappend text ".meas tran [wave_name $node $index] find v($node) at=[ns $time]"
        }
    }
    return "[join $text \n]\n"
}

# ----------------------------------------------------------------------------
# Read waveform
# ----------------------------------------------------------------------------

proc olax::array::wave_nodes {} {
    variable wave
    set column [dict get $wave column]
    return [list bl$column blb$column sae q$column qb$column]
}

proc olax::array::wave_count {} {
    variable timing
    variable wave
    return [expr {round([dict get $timing cycle] / [dict get $wave step]) + 1}]
}

# The prefix keeps these names clear of the read values that measures takes.
proc olax::array::wave_name {node index} {
    return [format wave_%s_%03d $node $index]
}

# Start in ns of the first read of the waveform's row
proc olax::array::wave_start {cycles} {
    variable timing
    variable wave
    set start [dict get $timing lead]
    foreach cycle $cycles {
        lassign $cycle op row
        if {$op eq "R" && $row == [dict get $wave row]} {
            return $start
        }
        set start [expr {$start + [dict get $timing cycle]}]
    }
    error "the vectors never read row [dict get $wave row], whose first read the waveform shows"
}

proc olax::array::run_log {path} {
    if {![file exists $path]} {
        error "run log $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The waveform's points from an ngspice log, one {time bl blb sae q qb} a
# point, time in ns from the start of the read cycle and voltages in V
proc olax::array::wave {path} {
    variable wave
    set text [run_log $path]

    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(wave_\w+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $values $name]} {
            error "$path: $name is printed twice"
        }
        if {![string is double -strict $value]} {
            error "$path: $name = '$value' is not a number"
        }
        dict set values $name $value
    }

    set points {}
    for {set index 0} {$index < [wave_count]} {incr index} {
        set point [list [expr {$index * [dict get $wave step]}]]
        foreach node [wave_nodes] {
            set name [wave_name $node $index]
            if {![dict exists $values $name]} {
                error "$path: the run printed no $name"
            }
            lappend point [dict get $values $name]
            dict unset values $name
        }
        lappend points $point
    }
    if {[dict size $values]} {
        error "$path: [lindex [dict keys $values] 0] is not a waveform point"
    }
    return $points
}

# ----------------------------------------------------------------------------
# Error count
# ----------------------------------------------------------------------------

# Measured values name = number from an ngspice log
proc olax::array::measures {path} {
    set text [run_log $path]
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*((?:q|qb|bl|blb)_\d+_\d+)\s*=\s*(\S+)} $line -> name value]} {
            if {[dict exists $values $name]} {
                error "$path: $name is printed twice"
            }
            if {![string is double -strict $value]} {
                error "$path: $name = '$value' is not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

# A read is right when Q is at or over 0.9 VDD and QB at or under 0.1 VDD
# for a 1, and the other way round for a 0. An output between the two
# levels is undecided and counts as an error. Returns {errors reads split}
# with split the least bit line difference at SAE in mV, signed towards
# the expected data.
proc olax::array::count {cycles values vdd} {
    variable columns
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    set high [expr {0.9 * $vdd}]
    set low  [expr {0.1 * $vdd}]
    set errors 0
    set reads 0
    set split {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle op row data
        if {$op ne "R"} {
            continue
        }
        incr index
        for {set column 0} {$column < $columns} {incr column} {
            set tag [format %02d_%d $index $column]
            foreach name [list q_$tag qb_$tag bl_$tag blb_$tag] {
                if {![dict exists $values $name]} {
                    error "the run printed no $name"
                }
            }
            set q  [dict get $values q_$tag]
            set qb [dict get $values qb_$tag]
            set bit [string index $data $column]
            set right [expr {$bit ? ($q >= $high && $qb <= $low) : ($q <= $low && $qb >= $high)}]
            if {!$right} {
                incr errors
            }
            incr reads
            set difference [expr {[dict get $values bl_$tag] - [dict get $values blb_$tag]}]
            set toward [expr {1000.0 * $difference * ($bit ? 1 : -1)}]
            if {$split eq "" || $toward < $split} {
                set split $toward
            }
        }
    }
    set expected [expr {$index * $columns * 4}]
    if {[dict size $values] != $expected} {
        error "the run printed [dict size $values] read values where the vectors ask for $expected"
    }
    return [list $errors $reads $split]
}

# The read sequence of a run, one {row data} a read in file order, each bit
# 1, 0, or X where the outputs are undecided or agree
proc olax::array::sequence {cycles values vdd} {
    variable columns
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply '$vdd' is not a positive number"
    }
    set sequence {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle op row
        if {$op ne "R"} {
            continue
        }
        incr index
        set data ""
        for {set column 0} {$column < $columns} {incr column} {
            set tag [format %02d_%d $index $column]
            foreach name [list q_$tag qb_$tag] {
                if {![dict exists $values $name]} {
                    error "the run printed no $name"
                }
            }
            set q  [dict get $values q_$tag]
            set qb [dict get $values qb_$tag]
            if {$q >= 0.9 * $vdd && $qb <= 0.1 * $vdd} {
                append data 1
            } elseif {$q <= 0.1 * $vdd && $qb >= 0.9 * $vdd} {
                append data 0
            } else {
                append data X
            }
        }
        lappend sequence [list $row $data]
    }
    return $sequence
}
