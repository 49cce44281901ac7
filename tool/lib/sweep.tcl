# ============================================================================
# sweep.tcl    per-corner I-V sweeps in ngspice, packed tables
# ============================================================================
# Every table is a grid of points x points currents in A, first axis a and
# second axis b, both from 0 to vdd, b running fastest. Currents are in
# NMOS coordinates: for a pull-up a is VSG and b is VSD, and the value is
# -ID, so ID_P = -ID_N with VGS_P = V1 - VDD and VDS_P = V2 - VDD.
#
#   table   device        a             b             value
#   pd      Q1            gate          drain         current into the drain
#   pu      Q2            VDD - gate    VDD - drain   current out of the drain
#   pu2on   Q3, VDD2 on   VDD - gate    VDD - drain   current out of the drain
#   pu2off  Q3, VDD2 off  gate          drain         current out of the drain
#   axon    Q4, Q5 on     bitline       storage node  current into the node
#   axoff   Q4, Q5 off    bitline       storage node  current into the node
#   axb     Q4, Q5 off    bitline       storage node  current out of the body

namespace eval olax::sweep {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable tables {
        pd      {role pd}
        pu      {role pu}
        pu2on   {role pu}
        pu2off  {role pu}
        axon    {role ax}
        axoff   {role ax}
    }
}

proc olax::sweep::key {table w l} {
    format "%s_w%.3f_l%.3f" $table $w $l
}

proc olax::sweep::geometry {design role w} {
    set parts {}
    foreach terminal {drain source} prefix {d s} {
        lassign [dict get $design grid $role $terminal] length share
        lappend parts [format "a%s=%.6g p%s=%.6g" $prefix [expr {$w * $length * $share}] \
            $prefix [expr {2.0 * ($w + $length) * $share}]]
    }
    join $parts " "
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc olax::sweep::deck {design corner} {
    variable tables
    set vdd    [dict get $design vdd]
    set points [dict get $design sweep points]
    set step   [expr {$vdd / ($points - 1)}]
    set info   [dict get $design corners $corner]

    set lines [list "olax sweep $corner" \
        ".lib \"[olax::input::model_library $design]\" [dict get $info process]" \
        ".temp [dict get $info temp]" \
        ".option gmin=[dict get $design sweep gmin]" \
        "" \
        "* terminal voltages" \
        "Vvdd  vdd  0  $vdd" \
        "Vwl   wl   0  $vdd" \
        "Va    a    0  0" \
        "Vb    b    0  0" \
        "Eag   ag   0  vdd a 1" \
        "Ebd   bd   0  vdd b 1"]

    set saved {}
    set map {}
    set index 0
    dict for {table entry} $tables {
        set role  [dict get $entry role]
        set model [dict get $design grid $role model]
        lappend lines "" "* $table"
        foreach l [dict get $design grid $role l] {
            foreach w [dict get $design grid $role w] {
                incr index
                set size "w=$w l=$l [geometry $design $role $w]"
                set node n$index
                switch -- $table {
                    pd {
                        lappend lines "Vs$index b $node 0" "X$index $node a 0 0 $model $size"
                    }
                    pu - pu2on {
                        lappend lines "Vs$index bd $node 0" "X$index $node ag vdd vdd $model $size"
                    }
                    pu2off {
                        lappend lines "Vs$index b $node 0" "X$index $node a 0 vdd $model $size"
                    }
                    axon - axoff {
                        set gate [expr {$table eq "axon" ? "wl" : "0"}]
                        lappend lines "Vs$index b $node 0" "X$index $node $gate a body$index $model $size" \
                            "Vbody$index body$index 0 0"
                    }
                }
                # i(Vs) flows into the device terminal
                lappend saved "vs$index#branch"
                dict set map [key $table $w $l] [list i(vs$index) [expr {$table eq "pd" ? 1 : -1}] $w $l]
                if {$table eq "axoff"} {
                    lappend saved "vbody$index#branch"
                    dict set map [key axb $w $l] [list i(vbody$index) 1 $w $l]
                }
            }
        }
    }
    set sweep [format "%.9g" $step]
    lappend lines "" ".control" "set num_threads=1" "save [join $saved { }]" \
        "dc Vb 0 $vdd $sweep Va 0 $vdd $sweep" "set filetype=binary" "write sweep.raw" "quit" ".endc" ".end"
    return [list [join $lines \n] $map]
}

# ----------------------------------------------------------------------------
# Run and pack
# ----------------------------------------------------------------------------

proc olax::sweep::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a deck in its folder with one thread and returns the log. An error
# line or a non-zero exit fails the run. ROOT names the project, because the
# benches include their control scripts through $ROOT, also from inside
# other included files, where only the environment reaches.
proc olax::sweep::ngspice {folder deck what} {
    variable root
    # The deck keeps ngspice's default mode; the hsa mode doubles a sweep's time.
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $folder
    set failed [catch {exec env ROOT=$root ngspice -b $deck >& ngspice.log} message]
    cd $here
    set log [olax::input::slurp [file join $folder ngspice.log] "ngspice log"]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M} $line]} {
            error "$what: ngspice: [string trim $line]"
        }
    }
    if {$failed} {
        error "$what: ngspice failed: $message"
    }
    return $log
}

proc olax::sweep::run {design corner folder} {
    if {![dict exists $design corners $corner]} {
        error "no corner $corner in the design dict"
    }
    file delete -force $folder
    file mkdir $folder
    lassign [deck $design $corner] text map
    write_text [file join $folder sweep.sp] $text
    ngspice $folder sweep.sp "sweep $corner"
    pack $design $corner $folder $map
    file delete [file join $folder sweep.raw]
}

proc olax::sweep::read_raw {path} {
    if {![file exists $path]} {
        error "no raw file $path: the sweep produced no data"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set start [string first "Binary:\n" $data]
    if {$start < 0} {
        error "raw file $path has no binary section"
    }
    set header [encoding convertfrom utf-8 [string range $data 0 [expr {$start - 1}]]]
    set body [string range $data [expr {$start + 8}] end]
    if {![regexp {No\. Variables:\s*(\d+)} $header -> count] ||
        ![regexp {No\. Points:\s*(\d+)} $header -> rows]} {
        error "raw file $path has no variable or point count"
    }
    set names {}
    set listing [lindex [regexp -inline {Variables:\n(.*)$} $header] 1]
    foreach line [split [string trim $listing] \n] {
        lassign [string trim $line] position name
        lappend names [string tolower $name]
    }
    if {[llength $names] != $count} {
        error "raw file $path lists [llength $names] of $count variables"
    }
    if {[string length $body] != 8 * $count * $rows} {
        error "raw file $path is short: [string length $body] bytes for $rows points of $count variables"
    }
    return [list $names $rows $body]
}

proc olax::sweep::pack {design corner folder map} {
    set points [dict get $design sweep points]
    set vdd    [dict get $design vdd]
    lassign [read_raw [file join $folder sweep.raw]] names rows body
    if {$rows != $points * $points} {
        error "sweep $corner: $rows points, the dict asks for [expr {$points * $points}]"
    }
    set count [llength $names]
    binary scan $body d* values

    # b runs fastest, so the scale repeats the axis once per a
    set scale [lsearch -exact $names v(v-sweep)]
    if {$scale < 0} {
        error "sweep $corner: no sweep scale in the raw file"
    }
    set step [expr {$vdd / ($points - 1)}]
    foreach probe [list 0 [expr {$points - 1}] [expr {$points + 1}] [expr {$rows - 1}]] {
        set want [expr {($probe % $points) * $step}]
        if {abs([lindex $values [expr {$probe * $count + $scale}]] - $want) > 1e-9} {
            error "sweep $corner: sweep order differs from the one the tables assume"
        }
    }

    # One pass splits the points into columns. The loop is built with one
    # named variable per column, so that it compiles to local slots; a
    # lindex per value takes ten times as long.
    set loop_variables {}
    set appends {}
    for {set column 0} {$column < $count} {incr column} {
        lappend loop_variables v$column
        append appends "lappend c$column \$v$column\n"
    }
    set columns [apply [list {values} "
        foreach {$loop_variables} \$values {$appends}
        list [join [lmap name $loop_variables {string cat {$c} [string range $name 1 end]}] { }]
    "] $values]
    unset values

    set index {}
    dict for {name entry} $map {
        lassign $entry vector sign w l
        set column [lsearch -exact $names $vector]
        if {$column < 0} {
            error "sweep $corner: $vector is missing from the raw file"
        }
        set table [lindex $columns $column]
        if {$sign < 0} {
            set table [lmap value $table {expr {-$value}}]
        }
        if {[llength $table] != $rows} {
            error "sweep $corner: table $name is short"
        }
        set file $name.d
        write_binary [file join $folder $file] [binary format d* $table]
        dict set index $name [list file $file w $w l $l \
            min [tcl::mathfunc::min {*}$table] max [tcl::mathfunc::max {*}$table]]
    }
    set meta [list corner $corner process [dict get $design corners $corner process] \
        temp [dict get $design corners $corner temp] vdd $vdd points $points tables $index]
    write_text [file join $folder tables.tcl] "$meta\n"
}

proc olax::sweep::write_binary {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}
