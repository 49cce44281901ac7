# ============================================================================
# curves.tcl    simulated and predicted curves of the datasheet figures
# ============================================================================


namespace eval olax::curves {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Sweeps written out of each sign-off deck: the source whose dc sweep
    # makes the plot, and the vectors of that plot
    variable benches {
        hold  {row hold_snm   figure snm_v  script butterfly.gp   sweeps {
                  curves {source Vs  vectors {v(xa.ql) v(xa.qr) v(xb.ql) v(xb.qr)}}}}
        read  {row read_snm   figure snm_v  script butterfly.gp   sweeps {
                  curves {source Vs  vectors {v(xa.ql) v(xa.qr) v(xb.ql) v(xb.qr)}}}}
        write {row write_trip figure trip_v script write_sweep.gp sweeps {
                  side0  {source Vtl vectors {v(tl) v(bll) v(xl.ql) v(xl.qr)}}
                  side1  {source Vtr vectors {v(tr) v(blbr) v(xr.ql) v(xr.qr)}}}}
    }

    # points drawn per curve, and bitline levels of the predicted write sweep
    variable limit  400
    variable levels 331
}

proc olax::curves::bench {name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "no curves of bench $name: the figures are drawn for [join [dict keys $benches] {, }]"
    }
    dict get $benches $name
}

# ----------------------------------------------------------------------------
# Simulated curves
# ----------------------------------------------------------------------------

# Points of the dc sweep of a source in a deck, with $name steps resolved
# from the deck's set lines. The plot is named after the sweep's place
# among the deck's dc lines, which holds only while each runs once and in
# the order written, as in the write bench's loop over its two sides.
proc olax::curves::sweep_of {text source what} {
    set variables {}
    set order 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*set\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set variables $name $value
        }
        if {![regexp -nocase {^\s*dc\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> swept start stop step]} {
            continue
        }
        incr order
        if {![string equal -nocase $swept $source]} {
            continue
        }
        if {[llength $found]} {
            error "$what: the deck sweeps $source twice"
        }
        set numbers {}
        foreach field [list $start $stop $step] {
            if {[regexp {^\$(\w+)$} $field -> name]} {
                if {![dict exists $variables $name]} {
                    error "$what: the sweep of $source uses \$$name, which the deck never sets"
                }
                set field [dict get $variables $name]
            }
            if {![olax::tables::finite $field]} {
                error "$what: the sweep of $source has '$field' where a number belongs"
            }
            lappend numbers $field
        }
        lassign $numbers start stop step
        if {$step <= 0 || $stop <= $start} {
            error "$what: the sweep of $source from $start to $stop in steps of $step does not rise"
        }
        set count [expr {int(floor(($stop - $start) / $step + 1e-6)) + 1}]
        set found [list plot dc$order start $start stop $stop step $step count $count]
    }
    if {![llength $found]} {
        error "$what: the deck has no dc sweep of $source"
    }
    return $found
}

# Reads a wrdata file of one sweep with a single scale and vector names.
# Every line must hold the scale and one finite number per vector, and the
# scale must run over the sweep. Returns a dict of vector lists.
proc olax::curves::read_vectors {path vectors sweep what} {
    if {![file exists $path]} {
        error "$what: ngspice wrote no curve file $path"
    }
    set text [olax::input::slurp $path "curve file"]
    set lines [split [string trimright $text \n] \n]
    set header [string tolower [string trim [lindex $lines 0]]]
    if {[lrange $header 1 end] ne [string tolower $vectors]} {
        error "$what: $path names '[lrange $header 1 end]' where it must name '$vectors'"
    }
    set width [expr {[llength $vectors] + 1}]
    for {set column 0} {$column < $width} {incr column} {
        set values($column) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$what: $path line $number has [llength $fields] fields where $width belong: '$line'"
        }
        set column 0
        foreach value $fields {
            if {![olax::tables::finite $value]} {
                error "$what: $path line $number has '$value' where a number belongs"
            }
            lappend values($column) $value
            incr column
        }
    }
    set columns {}
    for {set column 0} {$column < $width} {incr column} {
        lappend columns $values($column)
    }
    set count [dict get $sweep count]
    if {$number - 1 != $count} {
        error "$what: $path holds [expr {$number - 1}] points where the sweep has $count"
    }
    set scale [lindex $columns 0]
    set step [dict get $sweep step]
    if {abs([lindex $scale 0] - [dict get $sweep start]) > 0.01 * $step ||
        abs([lindex $scale end] - [dict get $sweep start] - ($count - 1) * $step) > 0.01 * $step} {
        error "$what: $path runs from [lindex $scale 0] to [lindex $scale end], not over the sweep"
    }
    set result {}
    foreach vector $vectors column [lrange $columns 1 end] {
        dict set result [string tolower $vector] $column
    }
    return $result
}

# Value of a "name = value" line, which the log must hold once
proc olax::curves::printed {log name what} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log]
    if {[llength $values] != 2} {
        error "$what: the run prints [expr {[llength $values] / 2}] values of $name where it must print one"
    }
    set value [lindex $values 1]
    if {![olax::tables::finite $value]} {
        error "$what: $name is '$value', not a number"
    }
    return $value
}

# Reruns a sign-off bench at one corner in its own folder, with a control
# block added that writes the curves, and returns them.
proc olax::curves::simulated {bench corner signoff scratch} {
    set entry [bench $bench]
    set what "$bench curves at $corner"
    set source [file join $signoff spec $bench $corner]
    if {![file isdirectory $source]} {
        error "$what: the sign-off has no run folder $source"
    }
    foreach name {run.sp cells.spice} {
        if {![file isfile [file join $source $name]]} {
            error "$what: the run folder $source has no $name"
        }
    }

    # copy and added control block
    set folder [file join $scratch ${bench}_$corner]
    file delete -force $folder
    file mkdir $folder
    foreach name {run.sp cells.spice} {
        file copy [file join $source $name] [file join $folder $name]
    }
    set text [olax::input::slurp [file join $folder run.sp] "sign-off deck"]
    set lines [split [string trimright $text \n] \n]
    set end [lsearch -regexp $lines {^\s*\.(end|END)\s*$}]
    if {$end < 0} {
        error "$what: the deck [file join $source run.sp] has no .end line"
    }
    set block [list ".control" "set wr_singlescale" "set wr_vecnames"]
    set sweeps {}
    dict for {name sweep} [dict get $entry sweeps] {
        set found [sweep_of $text [dict get $sweep source] $what]
        dict set sweeps $name [dict merge $sweep $found]
        lappend block "setplot [dict get $found plot]" \
            "wrdata $name.txt [join [dict get $sweep vectors] { }]"
    }
    lappend block ".endc"
    set lines [linsert $lines $end {*}$block]
    olax::sweep::write_text [file join $folder run.sp] "[join $lines \n]\n"

    # run and read back
    set log [olax::sweep::ngspice $folder run.sp $what]
    set result [dict create bench $bench corner $corner \
        figure [printed $log [dict get $entry figure] $what]]
    dict for {name sweep} $sweeps {
        dict set result $name [read_vectors [file join $folder $name.txt] \
            [dict get $sweep vectors] $sweep $what]
    }
    if {$bench eq "write"} {
        foreach side {0 1} {
            set trips [regexp -all -inline -line "^write side $side trip (\\S+)\\s*$" $log]
            if {[llength $trips] != 2 || ![olax::tables::finite [lindex $trips 1]]} {
                error "$what: the run prints no single trip of side $side"
            }
            dict set result side$side trip [lindex $trips 1]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Predicted curves
# ----------------------------------------------------------------------------

# Node voltages of the write-mode butterfly with BL at one level: the
# stable point that keeps QL high while one is left, else the new data
proc olax::curves::write_point {inputs right_curve sizes bitline} {
    set vdd [olax::engine::setting vdd]
    set left_curve [olax::engine::curve [olax::engine::half_cell $sizes write $bitline] $vdd]
    set wings [olax::engine::butterfly $inputs $right_curve $left_curve $vdd]
    set found [olax::engine::crossings $wings]
    if {[llength $found] % 2 == 0} {
        error "write butterfly undecided at bitline $bitline V: [llength $found] crossings"
    }
    set stable ""
    foreach crossing $found {
        lassign $crossing where sense
        if {$sense eq "rise" && ($stable eq "" || $where > $stable)} {
            set stable $where
        }
    }
    if {$stable eq ""} {
        error "write butterfly at bitline $bitline V has no stable point"
    }
    set qr [olax::engine::resample [lmap d [dict get $wings d] qr [dict get $wings qr_a] {list $d $qr}] \
        [list $stable]]
    list [expr {$stable + $qr}] $qr
}

# Engine curves at a corner with the given sizes. Hold and read give the
# two halves' transfer curves; one curve serves both, as in the engine's
# own margin. Write gives the stored nodes as BL falls from VDD with BLB
# at VDD, and the two write-mode curves at the predicted trip.
proc olax::curves::predicted {bench corner design sweeps sizes} {
    variable levels
    bench $bench
    olax::engine::configure $design
    olax::tables::open_corner $sweeps $corner
    set vdd [olax::engine::setting vdd]
    set inputs [olax::engine::inputs $vdd]
    set result [dict create bench $bench corner $corner]

    if {$bench ne "write"} {
        set curve [olax::engine::curve [olax::engine::half_cell $sizes $bench $vdd] $vdd]
        set wings [olax::engine::butterfly $inputs $curve $curve $vdd]
        dict set result figure [dict get [olax::engine::noise_margin $wings $vdd] snm]
        dict set result curves [dict create \
            v(xa.ql) $inputs v(xa.qr) $curve v(xb.ql) $curve v(xb.qr) $inputs]
        return $result
    }

    # trip and the curves there
    set trip [olax::engine::write_trip $sizes]
    set right_curve [olax::engine::curve [olax::engine::half_cell $sizes write $vdd] $vdd]
    set left_curve [olax::engine::curve [olax::engine::half_cell $sizes write $trip] $vdd]
    dict set result figure $trip
    dict set result trip_curves [dict create \
        v(xa.ql) $inputs v(xa.qr) $right_curve v(xb.ql) $left_curve v(xb.qr) $inputs]

    # The trip itself joins the levels, so the jump to the new data is
    # drawn where the engine puts it and not at the next level down.
    set bitlines [list $trip]
    for {set index 0} {$index < $levels} {incr index} {
        lappend bitlines [expr {$vdd * $index / ($levels - 1.0)}]
    }
    set bitlines [lsort -real -decreasing -unique $bitlines]
    set ql {}
    set qr {}
    foreach bitline $bitlines {
        lassign [write_point $inputs $right_curve $sizes $bitline] high low
        lappend ql $high
        lappend qr $low
    }
    dict set result sweep [dict create bitline $bitlines ql $ql qr $qr]
    return $result
}

# ----------------------------------------------------------------------------
# Figure data
# ----------------------------------------------------------------------------

# Every k-th point, with the last, so a curve keeps at most limit points
proc olax::curves::decimate {count} {
    variable limit
    set stride [expr {max(1, ($count + $limit - 1) / $limit)}]
    set kept {}
    for {set index 0} {$index < $count} {incr index $stride} {
        lappend kept $index
    }
    if {[lindex $kept end] != $count - 1} {
        lappend kept [expr {$count - 1}]
    }
    return $kept
}

proc olax::curves::data_text {names columns {kept {}}} {
    set lines [list "# [join $names { }]"]
    if {![llength $kept]} {
        set kept [decimate [llength [lindex $columns 0]]]
    }
    foreach index $kept {
        lappend lines [join [lmap column $columns {format %.6f [lindex $column $index]}] " "]
    }
    return "[join $lines \n]\n"
}

# Side of the write bench that sets the figure (the lower trip, the BL
# side on a tie), as {side swept held_one held_zero}
proc olax::curves::write_side {simulated} {
    if {[dict get $simulated side1 trip] < [dict get $simulated side0 trip]} {
        return {side1 BLB v(xr.qr) v(xr.ql) v(blbr)}
    }
    return {side0 BL v(xl.ql) v(xl.qr) v(bll)}
}

# Writes FOLDER/BENCH_simulated.dat and BENCH_predicted.dat and returns
# their paths. A butterfly file holds QL and QR of curve A (QR from QL),
# then of curve B (QL from QR). A write file holds the falling bitline
# and the nodes that held 1 and 0, from the last point with the bitline
# still at VDD.
proc olax::curves::write_data {bench simulated predicted folder} {
    bench $bench
    file mkdir $folder
    set paths [list [file join $folder ${bench}_simulated.dat] [file join $folder ${bench}_predicted.dat]]
    if {$bench ne "write"} {
        set names {ql_a qr_a ql_b qr_b}
        set vectors {v(xa.ql) v(xa.qr) v(xb.ql) v(xb.qr)}
        set texts [list \
            [data_text $names [lmap vector $vectors {dict get $simulated curves $vector}]] \
            [data_text $names [lmap vector $vectors {dict get $predicted curves $vector}]]]
    } else {
        lassign [write_side $simulated] side swept high low line
        set bitline [dict get $simulated $side $line]
        set top [lindex $bitline 0]
        set first 0
        while {$first < [llength $bitline] - 1 && [lindex $bitline $first+1] > $top - 1e-6} {
            incr first
        }
        set count [llength $bitline]
        set falling [lmap index [decimate [expr {$count - $first}]] {expr {$index + $first}}]
        set names {bitline held_one held_zero}
        set sweep [dict get $predicted sweep]
        set texts [list \
            [data_text $names [list $bitline [dict get $simulated $side $high] \
                [dict get $simulated $side $low]] $falling] \
            [data_text $names [list [dict get $sweep bitline] [dict get $sweep ql] [dict get $sweep qr]]]]
    }
    foreach path $paths text $texts {
        olax::sweep::write_text $path $text
    }
    return $paths
}

proc olax::curves::heading {bench simulated predicted} {
    set corner [dict get $simulated corner]
    set values [format "%.3f V simulated, %.3f V predicted" \
        [dict get $simulated figure] [dict get $predicted figure]]
    switch -- $bench {
        hold  {return "Hold butterfly at $corner, SNM $values"}
        read  {return "Read butterfly at $corner, SNM $values"}
        write {
            set swept [lindex [write_side $simulated] 1]
            return "Write sweep at $corner, $swept falling, trip $values"
        }
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# The gnuplot command of a figure, as words and as the text a reader runs
# from the project's root
proc olax::curves::command {bench simulated_path predicted_path heading svg} {
    variable root
    set script [file join doc figures [dict get [bench $bench] script]]
    foreach value [list $simulated_path $predicted_path $heading $svg] {
        if {[string first ' $value] >= 0 || [string first \" $value] >= 0} {
            error "$bench figure: '$value' holds a quote, which the gnuplot command cannot carry"
        }
    }
    set variables [format "simulated='%s'; predicted='%s'; heading='%s'; out='%s'" \
        $simulated_path $predicted_path $heading $svg]
    list [list gnuplot -e $variables [file join $root $script]] \
        "gnuplot -e \"$variables\" $script"
}

proc olax::curves::draw {bench simulated_path predicted_path heading svg} {
    if {[auto_execok gnuplot] eq ""} {
        error "$bench figure: gnuplot is not installed"
    }
    lassign [command $bench $simulated_path $predicted_path $heading $svg] words text
    file delete $svg
    if {[catch {exec {*}$words 2>@1} message]} {
        error "$bench figure: gnuplot failed: $message"
    }
    if {![file exists $svg] || [file size $svg] == 0} {
        error "$bench figure: gnuplot wrote no $svg"
    }
    return $text
}

# One figure from the sign-off to the SVG: the worst corner of the bench's
# row, both sets of curves, their data files and the drawing. Returns the
# corner, both figures, the data files and the gnuplot command.
# The figure of a bench at the corner where the sign-off found its row's
# worst value WORST
proc olax::curves::figure {bench corner worst signoff design sweeps sizes scratch folder svg} {
    bench $bench
    set simulated [simulated $bench $corner $signoff $scratch]
    if {abs([dict get $simulated figure] - $worst) > 1e-6 * max(abs($worst), 1e-3)} {
        error "$bench figure: the rerun at $corner gives [dict get $simulated figure] where the sign-off has $worst"
    }
    set predicted [predicted $bench $corner $design $sweeps $sizes]
    lassign [write_data $bench $simulated $predicted $folder] simulated_path predicted_path
    set heading [heading $bench $simulated $predicted]
    set text [draw $bench $simulated_path $predicted_path $heading $svg]
    dict create corner $corner simulated [dict get $simulated figure] \
        predicted [dict get $predicted figure] data [list $simulated_path $predicted_path] \
        command $text
}
