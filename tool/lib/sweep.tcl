# ============================================================================
# sweep.tcl    per-corner I-V sweeps in ngspice, packed tables
# ============================================================================
# Every table is a grid of points x points currents in A, first axis a and
# second axis b, both from 0 to vdd, b running fastest. Currents are in
# NMOS coordinates: for a pull-up a is VSG and b is VSD, and the value is
# -ID, so ID_P = -ID_N with VGS_P = V1 - VDD and VDS_P = V2 - VDD.
#
#   table   device             a             b             value
#   pd      Q1                 gate          drain         current into the drain
#   pu      Q2                 VDD - gate    VDD - drain   current out of the drain
#   pu2on   Q3, VDD2 on        VDD - gate    VDD - drain   current out of the drain
#   pu2off  Q3, VDD2 off       gate          drain         current out of the drain
#   axon    Q4, Q5 on          bitline       storage node  current into the node
#   axoff   Q4, Q5 off         bitline       storage node  current into the node
#   axb     Q4, Q5 off         bitline       storage node  current out of the body
#   ROLE    sense NMOS         gate          drain         current into the drain
#   ROLE    sense PMOS         VDD - gate    VDD - drain   current out of the drain
#
#   axonlo  Q4, Q5 on          bitline       storage node  as axon, gate at vdd - shift
#   axonhi  Q4, Q5 on          bitline       storage node  as axon, gate at vdd + shift
#   pairvsb sense pair         gate          drain         as pair, body at -vsb
#
# A sense table is named after its sense_grid role (pair, latch, tail, iso,
# out_n, out_p) and takes the bias of pd or pu by the model's polarity, as
# does a column table after its column_grid role (pre, wd, inv_n, inv_p,
# buf_n, buf_p). The column devices form a fourth circuit (column.sp),
# sourced last.
# The access tables at a shifted gate give the read-mode threshold shift
# of section mismatch, and the pair at a source-body bias its body effect
# on the tail node; both form a third circuit (shift.sp), so the tables of
# the first two are not moved by a larger matrix.
# The sense devices form a second circuit (sense.sp) that the same ngspice
# run sources after the bit cell's sweep. After each DC sweep, Va and Vb are
# set to every bias of `sweep caps` and driven in turn by a small signal.
# cgg, cdd and cgd (F) of every sense device, and cdd of the bitline end of
# every access device (key axbl), go to caps.tcl under the table key.

source [file join [file dirname [info script]] models.tcl]

namespace eval olax::sweep {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable tables {
        pd      {role pd}
        pu      {role pu}
        pu2on   {role pu same pu}
        pu2off  {role pu}
        axon    {role ax}
        axoff   {role ax}
    }

    # Tables of the hold state and its leakage. Lengths outside the dict's
    # sweep lengths are swept for these alone, at the leakage corners.
    variable hold_tables {pd pu pu2on axoff}

    # .spiceinit of each kind of run. Benches run in the mode that signoff
    # sets for its own runs, so a bench judged here is judged alike there.
    # The sweeps keep the default mode, in which a deck takes half the time.
    variable modes {
        sweep {
            "set num_threads=1"
        }
        bench {
            "set num_threads=1"
            "set ng_nomodcheck"
            "set norefvalue"
            "set numdgt=10"
            "set ngbehavior=hsa"
        }
    }
}

proc olax::sweep::key {table w l} {
    format "%s_w%.3f_l%.3f" $table $w $l
}

proc olax::sweep::geometry {design role w {section grid}} {
    set parts {}
    foreach terminal {drain source} prefix {d s} {
        lassign [dict get $design $section $role $terminal] length share
        lappend parts [format "a%s=%.6g p%s=%.6g" $prefix [expr {$w * $length * $share}] \
            $prefix [expr {2.0 * ($w + $length) * $share}]]
    }
    join $parts " "
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Lengths of a bit cell table at one corner. Only the leakage screen
# reads lengths outside the dict's sweep lengths, so those are swept at
# the leakage row's corners, and only for the hold tables.
proc olax::sweep::lengths {design corner table} {
    variable tables
    variable hold_tables
    set grid [dict get $design grid [dict get $tables $table role] l]
    if {$table in $hold_tables && $corner in [dict get $design targets leakage corners]} {
        return $grid
    }
    set swept {}
    foreach l $grid {
        foreach every [dict get $design sweep lengths] {
            if {abs($l - $every) < 1e-9} {
                lappend swept $l
            }
        }
    }
    return $swept
}

# Swept device sets in deck order: {table section role context}. A table
# that is the same circuit as another (Q3 with VDD2 on is Q2) is not swept
# again.
proc olax::sweep::device_sets {design} {
    variable tables
    set sets {}
    dict for {table entry} $tables {
        if {![dict exists $entry same]} {
            lappend sets [list $table grid [dict get $entry role] $table]
        }
    }
    foreach role $olax::input::sense_roles {
        lappend sets [list $role sense_grid $role [sense_context $design $role]]
    }
    foreach role $olax::input::column_roles {
        lappend sets [list $role column_grid $role [sense_context $design $role column_grid]]
    }
    return $sets
}

# Bias of a sense or column role: that of pd for an NMOS, of pu for a PMOS
proc olax::sweep::sense_context {design role {section sense_grid}} {
    set model [dict get $design $section $role model]
    expr {[olax::input::polarity $model] eq "n" ? "pd" : "pu"}
}

# Title, models and terminal voltages of one circuit
proc olax::sweep::prelude {design corner title} {
    set vdd  [dict get $design vdd]
    set info [dict get $design corners $corner]
    list $title \
        ".include \"[olax::models::section $design [dict get $info process]]\"" \
        ".temp [dict get $info temp]" \
        ".option gmin=[dict get $design sweep gmin]" \
        "" \
        "* terminal voltages" \
        "Vvdd  vdd  0  $vdd" \
        "Vwl   wl   0  $vdd" \
        "Va    a    0  0" \
        "Vb    b    0  0" \
        "Eag   ag   0  vdd a 1" \
        "Ebd   bd   0  vdd b 1"
}

# Control lines that print the small-signal capacitances of each device at
# every bias. The gate and drain are driven in turn at 1 MHz, and each
# capacitance is the imaginary part of a branch current over omega, so the
# overlap and junction capacitances that the operating-point values leave
# out are counted. cgg is the gate's total, cdd the drain's total and cgd
# the gate current per drain voltage. Devices without a gate source (the
# access device probes) give cdd only.
proc olax::sweep::caps_lines {design devices} {
    set omega 6.283185307179586e6
    set gated [dict filter $devices script {key entry} {lindex $entry 2}]
    set lines [list "foreach bias [dict get $design sweep caps]" \
        "alter Va dc = \$bias" "alter Vb dc = \$bias" "echo bias \$bias >> caps.txt"]
    if {[dict size $gated]} {
        lappend lines "alter Va ac = 1" "ac lin 1 1e6 1e6"
        dict for {key entry} $gated {
            lassign $entry instance index
            lappend lines "let c = abs(imag(vg$index#branch)) / $omega" \
                "echo @$instance\[cgg\] = \$&c >> caps.txt"
        }
        lappend lines "alter Va ac = 0"
    }
    lappend lines "alter Vb ac = 1" "ac lin 1 1e6 1e6"
    dict for {key entry} $devices {
        lassign $entry instance index gate
        lappend lines "let c = abs(imag(vs$index#branch)) / $omega" \
            "echo @$instance\[cdd\] = \$&c >> caps.txt"
        if {$gate} {
            lappend lines "let c = abs(imag(vg$index#branch)) / $omega" \
                "echo @$instance\[cgd\] = \$&c >> caps.txt"
        }
    }
    lappend lines "alter Vb ac = 0" "end"
}

proc olax::sweep::cap_parameters {gate} {
    expr {$gate ? {cgg cdd cgd} : {cdd}}
}

# Device lines of the swept sets {table section role context}, appended
# to each set's circuit, with the saved vectors, the map of tables to
# vectors and the capacitance devices, numbered on from the variable
# INDEX_NAME. Devices of the sense and column grids are driven through a
# gate source.
proc olax::sweep::add_devices {design corner groups index_name circuits_name saved_name map_name devices_name} {
    upvar 1 $index_name index $circuits_name circuits $saved_name saved $map_name map $devices_name devices
    foreach group $groups {
        lassign $group table section role context
        set model [dict get $design $section $role model]
        set lines [list "" "* $table"]
        set swept [expr {$section eq "grid" ? [lengths $design $corner $table] : [dict get $design $section $role l]}]
        foreach l $swept {
            foreach w [dict get $design $section $role w] {
                incr index
                set size "w=$w l=$l [geometry $design $role $w $section]"
                set node n$index
                set gated [expr {$section ne "grid"}]
                switch -- $context {
                    pd {
                        if {$gated} {
                            lappend lines "Vs$index b $node 0" "Vg$index a g$index 0" \
                                "X$index $node g$index 0 0 $model $size"
                        } else {
                            lappend lines "Vs$index b $node 0" "X$index $node a 0 0 $model $size"
                        }
                    }
                    pu - pu2on {
                        if {$gated} {
                            lappend lines "Vs$index bd $node 0" "Vg$index ag g$index 0" \
                                "X$index $node g$index vdd vdd $model $size"
                        } else {
                            lappend lines "Vs$index bd $node 0" "X$index $node ag vdd vdd $model $size"
                        }
                    }
                    pu2off {
                        lappend lines "Vs$index b $node 0" "X$index $node a 0 vdd $model $size"
                    }
                    axon - axoff {
                        set gate [expr {$context eq "axon" ? "wl" : "0"}]
                        lappend lines "Vs$index b $node 0" "X$index $node $gate a body$index $model $size" \
                            "Vbody$index body$index 0 0"
                    }
                }
                # i(Vs) flows into the device terminal
                dict lappend saved $section "vs$index#branch"
                set key [key $table $w $l]
                dict set map $section $key [list i(vs$index) [expr {$context eq "pd" ? 1 : -1}] $w $l]
                if {$table eq "axoff"} {
                    dict lappend saved $section "vbody$index#branch"
                    dict set map $section [key axb $w $l] [list i(vbody$index) 1 $w $l]
                }
                if {$gated} {
                    dict lappend saved $section "vg$index#branch"
                    dict set devices $section $key [list [string tolower "m.x$index.m$model"] $index $gated]
                }
            }
        }
        dict set circuits $section [concat [dict get $circuits $section] $lines]
    }
}

# Returns the text of sweep.sp and sense.sp, the vectors of each raw file
# and the capacitance devices. The sense devices stay out of the bit cell's
# circuit, because a larger matrix changes the solver's iterations. In one
# shared circuit, bit cell table points moved by up to 0.1 % and two
# predicted hold SNMs by 0.1 mV.
proc olax::sweep::deck {design corner} {
    variable tables
    set vdd    [dict get $design vdd]
    set points [dict get $design sweep points]
    set step   [expr {$vdd / ($points - 1)}]
    set circuits [dict create \
        grid        [prelude $design $corner "olax sweep $corner"] \
        sense_grid  [prelude $design $corner "olax sweep $corner sense amplifier"] \
        column_grid [prelude $design $corner "olax sweep $corner column devices"]]
    set saved   {grid {} sense_grid {} column_grid {}}
    set map     {grid {} sense_grid {} column_grid {}}
    set devices {grid {} sense_grid {} column_grid {}}

    # The column devices are numbered after every other device, so the
    # other circuits stay as they were before the column was swept.
    set index 0
    set sets [device_sets $design]
    add_devices $design $corner [lsearch -all -inline -not -index 1 $sets column_grid] \
        index circuits saved map devices

    # tables read from another table's devices
    dict for {table entry} $tables {
        if {[dict exists $entry same]} {
            set source [dict get $entry same]
            foreach l [lengths $design $corner $table] {
                foreach w [dict get $design grid [dict get $entry role] w] {
                    dict set map grid [key $table $w $l] [dict get $map grid [key $source $w $l]]
                }
            }
        }
    }

    # The access devices' bitline end is their source in the ax tables, so
    # each ax size of the sweep lengths is probed once more in the sense
    # circuit, drawn the other way round and off, for the bitline
    # capacitance of a column.
    set lines [list "" "* axbl"]
    set model [dict get $design grid ax model]
    lassign [dict get $design grid ax source] bitline_length bitline_share
    lassign [dict get $design grid ax drain] node_length node_share
    foreach l [lengths $design $corner axon] {
        foreach w [dict get $design grid ax w] {
            incr index
            set size [format "w=%s l=%s ad=%.6g pd=%.6g as=%.6g ps=%.6g" $w $l \
                [expr {$w * $bitline_length * $bitline_share}] [expr {2.0 * ($w + $bitline_length) * $bitline_share}] \
                [expr {$w * $node_length * $node_share}] [expr {2.0 * ($w + $node_length) * $node_share}]]
            lappend lines "Vs$index b n$index 0" "X$index n$index 0 a 0 $model $size"
            dict lappend saved sense_grid "vs$index#branch"
            dict set devices sense_grid [key axbl $w $l] [list [string tolower "m.x$index.m$model"] $index 0]
        }
    }
    dict set circuits sense_grid [concat [dict get $circuits sense_grid] $lines]

    # access devices at a shifted gate, the pair on a biased body
    set shift [dict get $design mismatch shift]
    set vsb [dict get $design sense tail_drop]
    set lines [prelude $design $corner "olax sweep $corner shifted devices"]
    lappend lines "Vwllo wllo 0 [format %.6g [expr {$vdd - $shift}]]" \
        "Vwlhi wlhi 0 [format %.6g [expr {$vdd + $shift}]]" \
        "Vvsb  vsb  0 [format %.6g [expr {-$vsb}]]"
    dict set saved shift {}
    dict set map shift {}
    dict set devices shift {}
    # the shifted access tables serve the spread prediction alone, which
    # runs at the mismatch corners
    set model [dict get $design grid ax model]
    set shifted [expr {$corner in [dict get $design mismatch corners] ? [lengths $design $corner axon] : {}}]
    foreach table {axonlo axonhi} gate {wllo wlhi} {
        lappend lines "" "* $table"
        foreach l $shifted {
            foreach w [dict get $design grid ax w] {
                incr index
                lappend lines "Vs$index b n$index 0" \
                    "X$index n$index $gate a 0 $model w=$w l=$l [geometry $design ax $w]"
                dict lappend saved shift "vs$index#branch"
                dict set map shift [key $table $w $l] [list i(vs$index) -1 $w $l]
            }
        }
    }
    set model [dict get $design sense_grid pair model]
    lappend lines "" "* pairvsb"
    foreach l [dict get $design sense_grid pair l] {
        foreach w [dict get $design sense_grid pair w] {
            incr index
            lappend lines "Vs$index b n$index 0" \
                "X$index n$index a 0 vsb $model w=$w l=$l [geometry $design pair $w sense_grid]"
            dict lappend saved shift "vs$index#branch"
            dict set map shift [key pairvsb $w $l] [list i(vs$index) 1 $w $l]
        }
    }
    dict set circuits shift $lines

    # column devices
    add_devices $design $corner [lsearch -all -inline -index 1 $sets column_grid] \
        index circuits saved map devices

    # sweep, then capacitances at operating points
    set sweep [format "%.9g" $step]
    set control [list "" ".control" "set num_threads=1" "set filetype=binary" "set numdgt=10"]
    set sources {sense_grid sense.sp shift shift.sp column_grid column.sp}
    foreach section {grid sense_grid shift column_grid} raw {sweep.raw sense.raw shift.raw column.raw} {
        if {$section ne "grid"} {
            lappend control "source [dict get $sources $section]"
        }
        lappend control "save [join [dict get $saved $section] { }]" \
            "dc Vb 0 $vdd $sweep Va 0 $vdd $sweep" "write $raw"
        if {[dict size [dict get $devices $section]]} {
            lappend control {*}[caps_lines $design [dict get $devices $section]]
        }
    }
    lappend control "quit" ".endc"
    set deck  [concat [dict get $circuits grid] $control [list ".end"]]
    set sense [concat [dict get $circuits sense_grid] [list ".end"]]
    set shifted [concat [dict get $circuits shift] [list ".end"]]
    set column [concat [dict get $circuits column_grid] [list ".end"]]
    return [list "[join $deck \n]\n" "[join $sense \n]\n" \
        [list sweep.raw [dict get $map grid] sense.raw [dict get $map sense_grid] \
            shift.raw [dict get $map shift] column.raw [dict get $map column_grid]] \
        [dict merge [dict get $devices grid] [dict get $devices sense_grid] [dict get $devices column_grid]] \
        "[join $shifted \n]\n" "[join $column \n]\n"]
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
proc olax::sweep::ngspice {folder deck what {mode bench}} {
    variable root
    variable modes
    if {![dict exists $modes $mode]} {
        error "$what: no ngspice mode $mode"
    }
    write_text [file join $folder .spiceinit] "[join [dict get $modes $mode] \n]\n"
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
    lassign [deck $design $corner] text sense parts devices shifted column
    write_text [file join $folder sweep.sp] $text
    write_text [file join $folder sense.sp] $sense
    write_text [file join $folder shift.sp] $shifted
    write_text [file join $folder column.sp] $column
    ngspice $folder sweep.sp "sweep $corner" sweep
    pack $design $corner $folder $parts
    foreach raw [dict keys $parts] {
        file delete [file join $folder $raw]
    }
    pack_caps $design $corner $folder $devices
    file delete [file join $folder caps.txt]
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

# parts holds each raw file with its map of tables to vectors
proc olax::sweep::pack {design corner folder parts} {
    set points [dict get $design sweep points]
    set vdd    [dict get $design vdd]
    set index {}
    dict for {raw map} $parts {
        set index [dict merge $index [pack_raw $design $corner [file join $folder $raw] $map]]
    }
    set meta [list corner $corner process [dict get $design corners $corner process] \
        temp [dict get $design corners $corner temp] vdd $vdd points $points tables $index]
    write_text [file join $folder tables.tcl] "$meta\n"
}

# Writes the tables of one raw file and returns their index entries
proc olax::sweep::pack_raw {design corner path map} {
    set points [dict get $design sweep points]
    set vdd    [dict get $design vdd]
    set folder [file dirname $path]
    lassign [read_raw $path] names rows body
    if {$rows != $points * $points} {
        error "sweep $corner: $rows points in [file tail $path], the dict asks for [expr {$points * $points}]"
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

    # tables of one vector share its file
    set index {}
    set written {}
    dict for {name entry} $map {
        lassign $entry vector sign w l
        if {[dict exists $written $vector $sign]} {
            dict set index $name [dict get $index [dict get $written $vector $sign]]
            continue
        }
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
        dict set written $vector $sign $name
    }
    return $index
}

proc olax::sweep::write_binary {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# ----------------------------------------------------------------------------
# Capacitances
# ----------------------------------------------------------------------------

# Reads the printed small-signal capacitances and writes caps.tcl. A
# value that is missing, repeated or not finite fails the sweep, because a
# zero load would pass unnoticed into the sense amplifier's resolve time.
proc olax::sweep::pack_caps {design corner folder devices} {
    set path [file join $folder caps.txt]
    if {![file exists $path]} {
        error "sweep $corner: no capacitance file $path"
    }
    set text [olax::input::slurp $path "capacitance file" 1]

    # Each circuit prints its own pass over the biases.
    set biases [dict get $design sweep caps]
    set printed {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^bias\s+(\S+)$} $line -> value]} {
            set current ""
            if {[string is double -strict $value]} {
                for {set position 0} {$position < [llength $biases]} {incr position} {
                    if {abs($value - [lindex $biases $position]) < 1e-9} {
                        set current $position
                    }
                }
            }
            if {$current eq ""} {
                error "sweep $corner: $path line $number: bias $value is not one of $biases"
            }
            continue
        }
        if {![regexp {^@(\S+)\[(\w+)\]\s*=\s*(\S+)$} $line -> instance parameter value] || $current eq ""} {
            error "sweep $corner: $path line $number: cannot read '$line'"
        }
        if {[dict exists $printed $instance $parameter $current]} {
            error "sweep $corner: $path line $number: $instance $parameter printed twice at [lindex $biases $current] V"
        }
        dict set printed $instance $parameter $current $value
    }

    set packed {}
    dict for {key entry} $devices {
        lassign $entry instance index gate
        foreach parameter [cap_parameters $gate] {
            set values {}
            for {set position 0} {$position < [llength $biases]} {incr position} {
                set bias [lindex $biases $position]
                if {![dict exists $printed $instance $parameter $position]} {
                    error "sweep $corner: $path has no $parameter of $key ($instance) at $bias V"
                }
                set value [dict get $printed $instance $parameter $position]
                if {![finite $value]} {
                    error "sweep $corner: $parameter of $key ($instance) at $bias V is '$value', not a finite number"
                }
                lappend values $value
            }
            dict set packed $key $parameter $values
        }
    }

    set lines [list "corner $corner" "bias {$biases}" "devices \{"]
    dict for {key entry} $packed {
        lappend lines "    $key {$entry}"
    }
    lappend lines "\}"
    write_text [file join $folder caps.tcl] "[join $lines \n]\n"
}

proc olax::sweep::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}
