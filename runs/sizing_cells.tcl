#!/usr/bin/env tclsh
# ============================================================================
# sizing_cells.tcl    bit cell benches on a candidate schematic
# ============================================================================

package require Tcl 8.6
package require cmdline

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root runs scratch.tcl]

set usage {tclsh runs/sizing_cells.tcl ?options? LABEL L W1 W2 W4

  LABEL  name of the candidate, also the name of its table
  L      length of all ten devices (um)
  W1     width of Q1 (um)
  W2     width of Q2 and Q3 (um)
  W4     width of Q4 and Q5 (um)}

set temporary /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set temporary $env(TMPDIR)
}
set options [list \
    [list scratch.arg [file join $temporary olax-cells]  "scratch root"] \
    [list commit.arg  HEAD                              "commit whose tracked files are copied"] \
    [list jobs.arg    ""                                "cores given to signoff sim (-j)"] \
    [list out.arg     ""                                "table (default runs/sizing_cells/LABEL.tsv)"]]

# ----------------------------------------------------------------------------
# Benches and figures
# ----------------------------------------------------------------------------
set figures {
    hold.snm_v          {row hold_snm           bench hold}
    read.snm_v          {row read_snm           bench read}
    read.current_ua     {row read_current       bench read}
    write.trip_v        {row write_trip         bench write}
    retention.drv_v     {row retention_voltage  bench retention}
    leakage.current_na  {row leakage            bench leakage}
}
set benches {hold read write retention leakage}
set instances {XQ1L XQ2L XQ3L XQ4L XQ5L XQ1R XQ2R XQ3R XQ4R XQ5R}

# The printed figures carry five significant digits and values.csv carries
# the full value, so the two may differ by the rounding alone.
set printed_tolerance 1e-4

proc fail {message} {
    puts stderr "sizing_cells: error: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Candidate netlist
# ----------------------------------------------------------------------------

proc candidate_sizes {length w1 w2 w4} {
    foreach {name value} [list L $length W1 $w1 W2 $w2 W4 $w4] {
        if {![olax::input::on_grid $value]} {
            fail "$name = $value um is off the 5 nm grid"
        }
    }
    set sizes {}
    foreach {device width} [list Q1 $w1 Q2 $w2 Q3 $w2 Q4 $w4 Q5 $w4] {
        dict set sizes $device [dict create w $width l $length]
    }
    return $sizes
}

# W and L of the ten devices
proc candidate_netlist {text sizes} {
    global instances
    set rules $olax::input::rules
    set seen {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)} $line -> name]} {
            set instance X$name
            if {$instance ni $instances || $instance in $seen} {
                fail "cells/olax_bitcell.spice: unexpected instance $instance"
            }
            lappend seen $instance
            set device [string range $name 0 1]
            set model [lindex $line 5]
            if {![dict exists $rules $model]} {
                fail "cells/olax_bitcell.spice: $instance has model $model"
            }
            set width  [dict get $sizes $device w]
            set length [dict get $sizes $device l]
            if {$width < [dict get $rules $model wmin] || $length < [dict get $rules $model lmin]} {
                fail "$device W $width um or L $length um is under the rule of $model"
            }
            set sized " w=[olax::size::size_text $width] l=[olax::size::size_text $length]"
            if {[regsub { w=[0-9.]+ l=[0-9.]+\s*$} $line $sized line] != 1} {
                fail "cells/olax_bitcell.spice: $instance has no w= l= at its end"
            }
        }
        lappend lines $line
    }
    if {[llength $seen] != [llength $instances]} {
        fail "cells/olax_bitcell.spice holds [llength $seen] of the [llength $instances] devices"
    }
    return [join $lines \n]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------

# Corners of a bench: every corner of the specification that one of its
# rows needs. --corner then makes signoff print and store every figure of
# the bench at each of them, including read.current_ua, whose row alone
# asks for ss_m40.
proc all_corners {limits} {
    lmap corner [dict get $limits corner] {dict get $corner name}
}

proc bench_corners {limits bench} {
    global figures
    set all [all_corners $limits]
    set needed {}
    dict for {figure entry} $figures {
        if {[dict get $entry bench] ne $bench} {
            continue
        }
        set row [olax::input::spec_row $limits [dict get $entry row]]
        if {![dict exists $row corners]} {
            return $all
        }
        foreach corner [dict get $row corners] {
            if {$corner ni $all} {
                fail "row [dict get $entry row] names corner $corner, which the specification lacks"
            }
            if {$corner ni $needed} {
                lappend needed $corner
            }
        }
    }
    set corners {}
    foreach corner $all {
        if {$corner in $needed} {
            lappend corners $corner
        }
    }
    return $corners
}

proc run_bench {main bench corners jobs log} {
    set out [file join build signoff sizing.$bench]
    file delete -force [file join $main $out]
    set command [list signoff sim signoff/olax.toml $bench --schematic --samples 0 \
        --corner [join $corners ,] --out $out]
    if {$jobs ne ""} {
        lappend command -j $jobs
    }

    lassign [scratch::command $main $command $log] status output seconds
    return [list status $status output $output seconds $seconds \
        values [file join $main $out spec values.csv]]
}

# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

# Returns {CORNER {NAME VALUE ...} ...} from the lines of signoff sim.
# signoff sim also exits 1 when a row misses its limit, which is a result and
# not a failed run, so exit 1 is taken only together with a missed row.
proc printed_figures {bench corners run log} {
    set status [dict get $run status]
    if {$status ni {0 1}} {
        fail "signoff sim $bench exited $status, see $log"
    }
    set printed {}
    set missed {}
    foreach line [split [string trimright [dict get $run output] \n] \n] {
        if {[regexp "^$bench (\\S+): (.*)\$" $line -> corner rest]} {
            if {$corner ni $corners} {
                fail "signoff sim $bench ran corner $corner, which was not asked for"
            }
            if {[dict exists $printed $corner]} {
                fail "signoff sim $bench printed corner $corner twice, see $log"
            }
            dict set printed $corner {}
            foreach item [split $rest ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] ||
                    ![string is double -strict $value]} {
                    fail "$bench at $corner failed: $rest (in $log)"
                }
                if {[dict exists $printed $corner $name]} {
                    fail "$bench at $corner printed $name twice, see $log"
                }
                dict set printed $corner $name $value
            }
        } elseif {[regexp {^row (\w+), (met|missed) on the schematic: } $line -> row verdict]} {
            if {$verdict eq "missed"} {
                lappend missed $row
                puts "  $line"
            }
        } elseif {[regexp {^row (\w+), (.*)$} $line -> row rest]} {
            fail "$bench: row $row $rest"
        } elseif {[string match "note: *" $line]} {
            puts "  $line"
        } elseif {![string match "Not a sign-off. *" $line]} {
            fail "$bench: cannot read the line '$line', see $log"
        }
    }
    if {$status == 1 && ![llength $missed]} {
        fail "signoff sim $bench exited 1 with every row met, see $log"
    }
    if {$status == 0 && [llength $missed]} {
        fail "signoff sim $bench exited 0 with the rows $missed missed, see $log"
    }
    return $printed
}

# Returns {ROW {CORNER VALUE ...} ...} from spec/values.csv.
proc stored_values {limits bench corners path} {
    global figures
    set rows {}
    dict for {figure entry} $figures {
        if {[dict get $entry bench] eq $bench} {
            dict set rows [dict get $entry row] [dict get [olax::input::spec_row $limits [dict get $entry row]] unit]
        }
    }
    set text [olax::input::slurp $path "values of $bench"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path starts with '[lindex $lines 0]'"
    }
    set stored {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: cannot read the line '$line'"
        }
        lassign $fields row corner value unit netlist
        if {![dict exists $rows $row] || $corner ni $corners || ![string is double -strict $value] ||
            $unit ne [dict get $rows $row] || $netlist ne "schematic"} {
            fail "$path: unexpected line '$line'"
        }
        if {[dict exists $stored $row $corner]} {
            fail "$path holds $row at $corner twice"
        }
        dict set stored $row $corner $value
    }
    return $stored
}

proc bench_figures {limits bench corners run log} {
    global figures printed_tolerance
    set printed [printed_figures $bench $corners $run $log]
    set stored [stored_values $limits $bench $corners [dict get $run values]]
    set result {}
    foreach corner $corners {
        dict for {figure entry} $figures {
            if {[dict get $entry bench] ne $bench} {
                continue
            }
            set name [lindex [split $figure .] 1]
            set row [dict get $entry row]
            if {![dict exists $printed $corner $name]} {
                fail "$bench printed no $name at $corner, see $log"
            }
            if {![dict exists $stored $row $corner]} {
                fail "[dict get $run values] holds no $row at $corner"
            }
            set value [dict get $stored $row $corner]
            set shown [dict get $printed $corner $name]
            if {abs($shown - $value) > $printed_tolerance * abs($value) + 1e-12} {
                fail "$figure at $corner is $shown as printed and $value in values.csv"
            }
            dict set result $figure $corner $value
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

lassign [scratch::options $argv $options $usage 5] settings arguments
lassign $arguments label length w1 w2 w4
if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $label]} {
    fail "label '$label' is not a plain file name"
}
foreach {name value} [list L $length W1 $w1 W2 $w2 W4 $w4] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name = '$value' is not a positive size in um"
    }
}
set out [dict get $settings out]
if {$out eq ""} {
    set out [file join $root runs sizing_cells $label.tsv]
}
set out [file normalize $out]

set folder [file normalize [file join [dict get $settings scratch] $label]]
file mkdir $folder
lassign [scratch::copy $root [dict get $settings commit] $folder] main revision

# The libraries come from the copy, because the working tree may hold
# half-made edits of them.
foreach part {input size} {
    source [file join $main tool lib $part.tcl]
}
set sizes [candidate_sizes $length $w1 $w2 $w4]
set given [lmap size [list $length $w1 $w2 $w4] {olax::size::size_text $size}]
set netlist [file join $main cells olax_bitcell.spice]
write_file $netlist [candidate_netlist [olax::input::slurp $netlist "bit cell netlist"] $sizes]
set limits [olax::input::read_limits [file join $main signoff olax.limits.toml]]
puts [format "%s: L %s, W1 %s, W2 %s, W4 %s um, commit %s in %s" $label {*}$given $revision $main]

# benches
set total [clock milliseconds]
set values {}
set ran {}
foreach bench $benches {
    set corners [bench_corners $limits $bench]
    set log [file join $folder $bench.log]
    set run [run_bench $main $bench $corners [dict get $settings jobs] $log]
    puts [format "  %-10s %2d corners  %7.1f s" $bench [llength $corners] [dict get $run seconds]]
    set values [dict merge $values [bench_figures $limits $bench $corners $run $log]]
    dict set ran $bench $corners
}
set seconds [expr {([clock milliseconds] - $total) / 1000.0}]

# table
set lines [list [format "# generated by runs/sizing_cells.tcl %s %s %s %s %s" $label {*}$given]]
foreach corner [all_corners $limits] {
    set fields [list $corner]
    dict for {figure entry} $figures {
        if {$corner in [dict get $ran [dict get $entry bench]]} {
            lappend fields [dict get $values $figure $corner]
        } else {
            lappend fields -
        }
    }
    lappend lines [join $fields \t]
}
file mkdir [file dirname $out]
write_file $out.part "[join $lines \n]\n"
file rename -force $out.part $out

# worst corners
dict for {figure entry} $figures {
    set row [olax::input::spec_row $limits [dict get $entry row]]
    set sense [expr {[dict exists $row min] ? 1 : -1}]
    set worst ""
    dict for {corner value} [dict get $values $figure] {
        if {$worst eq "" || $sense * $value < $sense * [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    puts [format "  %-19s %-8s %-14s at %s" $figure [expr {$sense > 0 ? "least" : "greatest"}] \
        [lindex $worst 1] [lindex $worst 0]]
}
puts [format "%s: %s in %.1f s" $label $out $seconds]
