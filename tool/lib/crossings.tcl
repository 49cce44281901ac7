# ============================================================================
# crossings.tcl    wire scaling and margins of the corner crossing study
# ============================================================================

namespace eval olax::crossings {
    # Drawn wiring layers and their metal number in the OpenRCX rule files
    variable layers {
        li1   1
        met1  2
        met2  3
    }

    # Block, cells and printed figures of each bench the study runs
    variable benches {
        hold           {block cell   cells olax_bitcell                 figures {snm_v}}
        read           {block cell   cells olax_bitcell                 figures {snm_v current_ua}}
        write          {block cell   cells olax_bitcell                 figures {trip_v}}
        leakage        {block cell   cells olax_bitcell                 figures {current_na}}
        sense_offset   {block sense  cells olax_senseamp                figures {offset_mv}}
        sense_resolve  {block sense  cells {olax_senseamp olax_bitcell} figures {time_ns}}
        array          {block array  cells olax_array8x8                figures {errors split_mv reads}}
    }
}

# ----------------------------------------------------------------------------
# Kit wire factors
# ----------------------------------------------------------------------------

proc olax::crossings::rule_file {folder corner} {
    file join $folder rules.openrcx.sky130A.$corner.calibre
}

# Returns {METAL {r R c C} ...}: R is the resistance per length of the
# narrowest wire (RESOVER 0, first entry) and C the capacitance per length
# to substrate of that wire with no neighbour (OVER 0, last entry, whose
# coupling column is zero).
proc olax::crossings::read_rules {path} {
    set text [olax::input::slurp $path "OpenRCX rule file"]
    set lines [split $text \n]
    set rules {}
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {![regexp {^Metal (\d+) (RESOVER|OVER) 0$} $line -> metal kind]} {
            continue
        }
        set header [string trim [lindex $lines [incr index]]]
        if {![regexp {^DIST count (\d+) width ([0-9.eE+-]+)$} $header -> entries]} {
            error "$path: Metal $metal $kind 0 has no DIST header, found '$header'"
        }
        if {$entries < 1} {
            error "$path: Metal $metal $kind 0 has no entries"
        }
        set table {}
        for {set row 0} {$row < $entries} {incr row} {
            set fields [string trim [lindex $lines [incr index]]]
            if {[llength $fields] != 4} {
                error "$path: Metal $metal $kind 0 has a garbled entry '$fields'"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    error "$path: Metal $metal $kind 0 has a garbled entry '$fields'"
                }
            }
            lappend table $fields
        }
        if {[string trim [lindex $lines [incr index]]] ne "END DIST"} {
            error "$path: Metal $metal $kind 0 holds more entries than its count"
        }
        if {$kind eq "RESOVER"} {
            set value [lindex $table 0 3]
            set key r
        } else {
            lassign [lindex $table end] distance coupling value
            if {$coupling != 0} {
                error "$path: the last entry of Metal $metal OVER 0 still has coupling $coupling"
            }
            set key c
        }
        if {$value <= 0} {
            error "$path: Metal $metal $kind 0 gives $value, which is not positive"
        }
        if {[dict exists $rules $metal $key]} {
            error "$path: Metal $metal $kind 0 appears twice"
        }
        dict set rules $metal $key $value
    }
    return $rules
}

# Returns {layers {LAYER {r {min nom max} c {min nom max}} ...}
#          r_high R r_low R c_high C c_low C}: each factor is the extreme
# ratio to nominal over the drawn layers, so high takes the largest max/nom
# and low the smallest min/nom.
proc olax::crossings::factors {folder} {
    variable layers
    set tables {}
    foreach corner {min nom max} {
        dict set tables $corner [read_rules [rule_file $folder $corner]]
    }
    set result [dict create layers {}]
    set extremes {r_high {} r_low {} c_high {} c_low {}}
    dict for {layer metal} $layers {
        foreach key {r c} {
            set values {}
            foreach corner {min nom max} {
                if {![dict exists $tables $corner $metal $key]} {
                    error "[rule_file $folder $corner] has no [expr {$key eq "r" ? "RESOVER" : "OVER"}] 0 table for Metal $metal ($layer)"
                }
                lappend values [dict get $tables $corner $metal $key]
            }
            lassign $values low nominal high
            if {!($low < $nominal && $nominal < $high)} {
                error "the $key rules of $layer are not ordered min < nom < max: $values"
            }
            dict set result layers $layer $key $values
            set up [expr {$high / $nominal}]
            set down [expr {$low / $nominal}]
            if {[dict get $extremes ${key}_high] eq "" || $up > [dict get $extremes ${key}_high]} {
                dict set extremes ${key}_high $up
            }
            if {[dict get $extremes ${key}_low] eq "" || $down < [dict get $extremes ${key}_low]} {
                dict set extremes ${key}_low $down
            }
        }
    }
    dict merge $result $extremes
}

# Factor of a corner's res or cap setting: typ is the extraction itself
proc olax::crossings::setting_factor {factors kind setting} {
    switch -- $setting {
        high    {return [dict get $factors ${kind}_high]}
        low     {return [dict get $factors ${kind}_low]}
        typ     {return 1.0}
        default {error "wire setting $kind = '$setting' is none of high, low and typ"}
    }
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

proc olax::crossings::value_of {field what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field] || $field <= 0} {
        error "$what has a garbled value '$field'"
    }
    expr {double($field)}
}

# Every R and C element of an extracted netlist scaled by its factor.
# Devices keep their geometry, so junction capacitance stays the model's.
# Returns {TEXT RESISTORS CAPACITORS}.
proc olax::crossings::scale_netlist {text rfactor cfactor what} {
    set lines {}
    set resistors 0
    set capacitors 0
    set subcircuits 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set first [string toupper [string index [string trimleft $line] 0]]
        switch -- $first {
            "" - "*" - "X" {}
            "." {
                if {[regexp -nocase {^\s*\.subckt\s} $line]} {
                    incr subcircuits
                }
            }
            "R" - "C" {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] != 4} {
                    error "$what line $number: cannot read '$line'"
                }
                set value [value_of [lindex $fields 3] "$what line $number"]
                if {$first eq "R"} {
                    set value [expr {$value * $rfactor}]
                    incr resistors
                } else {
                    set value [expr {$value * $cfactor}]
                    incr capacitors
                }
                set line [join [lreplace $fields 3 3 [format %.6g $value]] " "]
            }
            default {
                error "$what line $number: element '[lindex $line 0]' is neither a device, a resistor nor a capacitor"
            }
        }
        lappend lines $line
    }
    if {!$subcircuits} {
        error "$what holds no subcircuit"
    }
    if {!$capacitors} {
        error "$what holds no capacitor, so it is no extracted netlist"
    }
    list [join $lines \n] $resistors $capacitors
}

# Total capacitance (F) of the extracted capacitors on every piece of a net
# (NET and NET__*), counting each capacitor once; a capacitor between two
# pieces of the net adds nothing.
proc olax::crossings::net_capacitance {text net what} {
    set name [string toupper $net]
    set total 0.0
    set found 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*C} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$what line $number: cannot read '$line'"
        }
        lassign $fields element first second value
        set on 0
        foreach node [list $first $second] {
            set node [string toupper $node]
            if {$node eq $name || [string match "${name}__*" $node]} {
                incr on
            }
        }
        if {$on == 1} {
            set total [expr {$total + [value_of $value "$what line $number"]}]
            incr found
        }
    }
    if {!$found} {
        error "$what has no capacitor on net $net"
    }
    return $total
}

# The same netlist with only the capacitors on a net's pieces scaled, for
# the bitline check by simulation
proc olax::crossings::scale_net {text net factor what} {
    set name [string toupper $net]
    set lines {}
    set scaled 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*C} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4} {
                error "$what line $number: cannot read '$line'"
            }
            set on 0
            foreach node [lrange $fields 1 2] {
                set node [string toupper $node]
                if {$node eq $name || [string match "${name}__*" $node]} {
                    incr on
                }
            }
            if {$on == 1} {
                set value [value_of [lindex $fields 3] "$what line $number"]
                set line [join [lreplace $fields 3 3 [format %.6g [expr {$value * $factor}]]] " "]
                incr scaled
            }
        }
        lappend lines $line
    }
    if {!$scaled} {
        error "$what has no capacitor on net $net"
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Decks of the scaled-wire benches
# ----------------------------------------------------------------------------

# Bench deck with the given header and cells in place of signoff's. A
# relative include names a file beside the bench; one through $ROOT is left
# to ngspice, which the runner gives ROOT.
proc olax::crossings::bench_deck {root bench header cells} {
    set path [file join $root benches $bench.sp]
    set lines [split [string trimright [olax::input::slurp $path "bench $bench"] \n] \n]
    set deck [list "[lindex $lines 0] with scaled wires" ".include \"$header\"" ".include \"$cells\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file] &&
            [string index $file 0] ne "\$" && [file pathtype $file] eq "relative"} {
            set line ".include \"[file join $root benches $file]\""
        }
        lappend deck $line
    }
    return "[join $deck \n]\n"
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

# Distance beyond the limit in the row's unit, negative when it is missed;
# a row with both bounds takes the nearer one.
proc olax::crossings::margin {row value} {
    if {![string is double -strict $value]} {
        error "row [dict get $row name]: '$value' is not a number"
    }
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        error "row [dict get $row name] has no limit"
    }
    tcl::mathfunc::min {*}$margins
}

# The entry {WHERE VALUE MARGIN} with the least margin; the first one wins
# a tie, so the pick follows the given order only then.
proc olax::crossings::least {entries what} {
    if {![llength $entries]} {
        error "$what has no value"
    }
    set best ""
    foreach entry $entries {
        if {[llength $entry] != 3 || ![string is double -strict [lindex $entry 2]]} {
            error "$what: garbled entry '$entry'"
        }
        if {$best eq "" || [lindex $entry 2] < [lindex $best 2]} {
            set best $entry
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------------

# Returns {printed {CORNER {NAME VALUE ...} ...} failed {CORNER TEXT ...}
# cut {CORNER ...}} from what signoff sim prints for one bench. A run that
# failed is printed as words; a run printed as figures must give every one
# as a finite number. signoff cuts a long line of figures short with
# "and N more", so such a corner is listed in cut and its figures must be
# read from its run folder. A corner that is missing or repeated, or an
# unknown line, fails.
proc olax::crossings::sim_figures {text bench corners figures what} {
    set printed {}
    set failed {}
    set cut {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp "^$bench (\\S+): (.*)\$" $line -> corner rest]} {
            if {$corner ni $corners} {
                error "$what: $bench ran corner $corner, which was not asked for"
            }
            if {[dict exists $printed $corner] || [dict exists $failed $corner]} {
                error "$what: $bench printed corner $corner twice"
            }
            if {[regexp {^(.*) and \d+ more$} $rest -> shown]} {
                lappend cut $corner
                set rest $shown
            }
            if {![regexp {^\w+=\S*(, \w+=\S*)*$} $rest]} {
                dict set failed $corner $rest
                continue
            }
            dict set printed $corner {}
            foreach item [split $rest ,] {
                regexp {^\s*(\w+)=(\S*)\s*$} $item -> name value
                if {![string is double -strict $value] || abs($value) > 1e30} {
                    error "$what: $bench at $corner printed a garbled $name: '$value'"
                }
                if {[dict exists $printed $corner $name]} {
                    error "$what: $bench printed $name twice at $corner"
                }
                dict set printed $corner $name $value
            }
        } elseif {[regexp {^row \w+, (met|missed|not measured)( on the schematic)?: } $line]} {
            continue
        } elseif {[string match "note: *" $line] || [string match "Not a sign-off. *" $line]} {
            continue
        } elseif {[string trim $line] ne ""} {
            error "$what: cannot read the line '$line'"
        }
    }
    foreach corner $corners {
        if {[dict exists $failed $corner] || $corner in $cut} {
            continue
        }
        if {![dict exists $printed $corner]} {
            error "$what: $bench printed nothing at $corner"
        }
        foreach figure $figures {
            if {![dict exists $printed $corner $figure]} {
                error "$what: $bench printed no $figure at $corner"
            }
        }
    }
    dict create printed $printed failed $failed cut $cut
}

# ----------------------------------------------------------------------------
# Study configuration
# ----------------------------------------------------------------------------

# The [[corner]] tables of a configuration, in file order, as
# {NAME {process P temp T vdd V res R cap C} ...}; other tables are passed
# over, and res and cap default to typ as in signoff.
proc olax::crossings::read_corners {path} {
    set text [olax::input::slurp $path "study configuration"]
    set entries {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?(\w+)\]\]?$} $line -> table]} {
            set inside [expr {$table eq "corner"}]
            if {$inside} {
                lappend entries {}
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*("[^"]*"|[^#]*?)\s*(#.*)?$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {$inside} {
            set entry [lindex $entries end]
            dict set entry $key [olax::input::toml_value $value $path $number]
            lset entries end $entry
        }
    }
    set corners {}
    foreach entry $entries {
        foreach key {name process temp vdd} {
            if {![dict exists $entry $key]} {
                error "$path: a corner has no $key"
            }
        }
        set name [dict get $entry name]
        if {[dict exists $corners $name]} {
            error "$path: corner $name appears twice"
        }
        foreach key {res cap} {
            if {![dict exists $entry $key]} {
                dict set entry $key typ
            }
        }
        dict set corners $name [dict remove $entry name]
    }
    if {![dict size $corners]} {
        error "$path holds no \[\[corner\]\]"
    }
    return $corners
}

# ----------------------------------------------------------------------------
# Rows and margins
# ----------------------------------------------------------------------------

namespace eval olax::crossings {
    # Rows held at the crossings, with the bench and figure that give them.
    # A row stated at one temperature, or at one process and temperature,
    # is held only at the crossings that share them.
    variable rows {
        hold_snm       {bench hold           figure snm_v       format %.4f  where {}}
        read_snm       {bench read           figure snm_v       format %.4f  where {}}
        write_trip     {bench write          figure trip_v      format %.4f  where {}}
        leakage        {bench leakage        figure current_na  format %.3f  where {temp 150}}
        read_current   {bench read           figure current_ua  format %.1f  where {process ss temp -40}}
        sense_offset   {bench sense_offset   figure offset_mv   format %.2f  where {}}
        sense_resolve  {bench sense_resolve  figure time_ns     format %.3f  where {}}
        array_pattern  {bench array          figure errors      format %.0f  where {}}
    }
    variable blocks {
        cell   {title "Bit cell"          rows {hold_snm read_snm write_trip leakage read_current}}
        sense  {title "Sense amplifier"   rows {sense_offset sense_resolve}}
        array  {title "Array"             rows {array_pattern}}
    }
    # A scaled netlist is written to six digits, so the ratio of two sums
    # may differ from the factor by that rounding alone.
    variable ratio_tolerance 1e-4
}

proc olax::crossings::wired {corner} {
    expr {[dict get $corner res] ne "typ" || [dict get $corner cap] ne "typ"}
}

# Bench that gives a row at a crossing: the scaled-wire one at a wire
# crossing, the deck itself elsewhere
proc olax::crossings::bench_at {row corner} {
    variable rows
    set bench [dict get $rows $row bench]
    expr {[wired $corner] ? "wires_$bench" : $bench}
}

proc olax::crossings::holds_at {row corner} {
    variable rows
    dict for {key value} [dict get $rows $row where] {
        if {[dict get $corner $key] != $value} {
            return 0
        }
    }
    return 1
}

# Returns {ROW {CORNER {value V margin M} or {failed TEXT} ...} ...} over
# the given corners for every row that holds there, or for the given rows.
proc olax::crossings::margins {limits corners values failed {only {}}} {
    variable rows
    set result {}
    dict for {row entry} $rows {
        if {[llength $only] && $row ni $only} {
            continue
        }
        set spec [olax::input::spec_row $limits $row]
        dict set result $row {}
        dict for {name corner} $corners {
            if {![holds_at $row $corner]} {
                continue
            }
            set bench [bench_at $row $corner]
            set figure [dict get $entry figure]
            if {[dict exists $failed $bench $name]} {
                dict set result $row $name [list failed [dict get $failed $bench $name]]
            } elseif {[dict exists $values $bench $name $figure]} {
                set value [dict get $values $bench $name $figure]
                dict set result $row $name [list value $value margin [margin $spec $value]]
            } else {
                error "no $bench.$figure at $name for row $row"
            }
        }
    }
    return $result
}

# Least margin of a row over its entries: {WHERE VALUE MARGIN}, or
# {WHERE failed TEXT} when a run failed, which no margin outranks.
proc olax::crossings::least_of {entries what} {
    set measured {}
    dict for {where entry} $entries {
        if {[dict exists $entry failed]} {
            return [list $where failed [dict get $entry failed]]
        }
        lappend measured [list $where [dict get $entry value] [dict get $entry margin]]
    }
    least $measured $what
}

# ----------------------------------------------------------------------------
# Bitline check
# ----------------------------------------------------------------------------

# The ratio of the scaled to the extracted bitline capacitance must be the
# factor that the run says it applied, and that factor the one the corner
# asks for.
proc olax::crossings::bitline_check {original scaled applied intended} {
    variable ratio_tolerance
    foreach {name value} [list original $original scaled $scaled applied $applied intended $intended] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bitline check: $name '$value' is not a positive number"
        }
    }
    if {abs($applied / $intended - 1.0) > $ratio_tolerance} {
        error "bitline check: the run applied a capacitance factor of $applied where the corner asks for $intended"
    }
    set ratio [expr {$scaled / $original}]
    if {abs($ratio / $intended - 1.0) > $ratio_tolerance} {
        error [format "bitline check: the capacitance moved by %.5f, not by the factor %.5f" $ratio $intended]
    }
    return $ratio
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc olax::crossings::shown {row value} {
    variable rows
    format [dict get $rows $row format] $value
}

proc olax::crossings::limit_text {spec} {
    set unit [dict get $spec unit]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max] $unit"
    }
    if {[dict exists $spec min]} {
        return "≥ [dict get $spec min] $unit"
    }
    return "≤ [dict get $spec max] $unit"
}

proc olax::crossings::wires_text {corner} {
    if {![wired $corner]} {
        return nominal
    }
    return "R [dict get $corner res], C [dict get $corner cap]"
}

# Sign-off corners of a row: its own, or every corner of the specification
proc olax::crossings::row_corners {limits row} {
    set spec [olax::input::spec_row $limits $row]
    set all {}
    foreach corner [dict get $limits corner] {
        dict set all [dict get $corner name] [dict create process [dict get $corner process] \
            temp [dict get $corner temp] vdd [dict get $corner vdd] res typ cap typ]
    }
    if {![dict exists $spec corners]} {
        return $all
    }
    set own {}
    foreach name [dict get $spec corners] {
        if {![dict exists $all $name]} {
            error "row $row names corner $name, which the specification lacks"
        }
        dict set own $name [dict get $all $name]
    }
    return $own
}

# The sign-off corner with a crossing's process, temperature and supply
proc olax::crossings::base_corner {limits corner} {
    foreach entry [dict get $limits corner] {
        if {[dict get $entry process] eq [dict get $corner process] &&
            [dict get $entry temp] == [dict get $corner temp] &&
            abs([dict get $entry vdd] - [dict get $corner vdd]) < 1e-9} {
            return [dict get $entry name]
        }
    }
    error "no sign-off corner has the devices and supply of a [dict get $corner process] crossing at [dict get $corner temp] C and [dict get $corner vdd] V"
}

proc olax::crossings::report_text {results} {
    variable rows
    variable blocks
    set limits  [dict get $results limits]
    set corners [dict get $results corners]
    set values  [dict get $results values]
    set failed  [dict get $results failed]
    set factors [dict get $results factors]
    set crossing_margins [margins $limits $corners $values $failed]

    set text {}
    lappend text "# Corner crossing study" ""
    lappend text "Generated by `tclsh runs/crossings.tcl` from one run on a copy of commit [dict get $results commit], with [dict get $results cores] ngspice runs at a time, one thread each, in [format %.1f [expr {[dict get $results seconds] / 60.0}]] minutes. It is not edited by hand, and every figure below comes from that run." ""
    lappend text "Each bench ran through `signoff sim signoff/crossings.toml` on the netlists that signoff extracts from the layout. At the supply crossings and at the sign-off corners the bench decks ran unchanged, with the extracted wires at their nominal values, because signoff applies a corner's res and cap settings only to the kit's passive devices. At the wire crossings the benches of the command form (`tool/crossings wires`) ran the same decks on the extracted netlist with every R and C scaled by the kit's factors of section 2. The bit cell and the sense amplifier are extracted with capacitance only and the array with resistance as well, and the device junctions keep the model's own capacitance." ""

    # crossings
    lappend text "## 1. Crossings" ""
    lappend text "The crossings are given in the following table." ""
    set table {}
    dict for {name corner} $corners {
        lappend table [list $name [dict get $corner process] "[dict get $corner temp] °C" \
            "[format %.1f [dict get $corner vdd]] V" [wires_text $corner]]
    }
    lappend text {*}[olax::report::table {Crossing Process Temperature VDD Wires} $table] ""

    # factors
    lappend text "## 2. Wire factors" ""
    lappend text "The factors are the ratios of the kit's OpenRCX rules (rules.openrcx.sky130A.{min,nom,max}.calibre under the kit's openlane folder) to nominal, for the three wiring layers that the cells draw. R is the resistance per length of the narrowest wire and C its capacitance to substrate with no neighbour. They are given in the following table." ""
    set table {}
    dict for {layer entry} [dict get $factors layers] {
        set row [list $layer]
        foreach key {r c} {
            lassign [dict get $entry $key] low nominal high
            lappend row [format %.4f [expr {$low / $nominal}]] [format %.4f [expr {$high / $nominal}]]
        }
        lappend table $row
    }
    lappend text {*}[olax::report::table {Layer "R min/nom" "R max/nom" "C min/nom" "C max/nom"} $table] ""
    lappend text [format "The extracted elements do not carry their layer, so one factor scales every resistor and one every capacitor, poly and diffusion pieces included. High wires take the largest ratio over the three layers (R × %.4f, C × %.4f) and low wires the smallest (R × %.4f, C × %.4f)." \
        [dict get $factors r_high] [dict get $factors c_high] [dict get $factors r_low] [dict get $factors c_low]] ""

    # checks
    lappend text "## 3. Checks of the scaled-wire benches" ""
    lappend text "At [dict get $results unity_corner] the corner's settings are typ, so each scaled-wire bench runs its deck on the extracted netlist unchanged and must print the figure of the deck itself. The figures are given in the following table." ""
    set table {}
    dict for {bench entry} [dict get $results unity] {
        dict for {figure pair} $entry {
            lassign $pair deck wires
            lappend table [list $bench.$figure [format %.6g $deck] [format %.6g $wires] \
                [expr {$deck == $wires ? "equal" : "differ"}]]
        }
    }
    lappend text {*}[olax::report::table {Figure Deck "Scaled-wire bench" Result} $table] ""
    lappend text "The extracted capacitance on every piece of bitline BL0 of the array was summed from the netlist that signoff extracted and from the scaled netlist that the array bench simulated at each wire crossing. The ratio of the two must equal the capacitance factor that the corner asks for within [format %g [expr {$olax::crossings::ratio_tolerance * 100}]] %. The sums are given in the following table." ""
    set table {}
    dict for {name entry} [dict get $results bitline] {
        lappend table [list $name [format %.5f [dict get $entry intended]] \
            [format "%.3f fF" [dict get $entry original]] [format "%.3f fF" [dict get $entry scaled]] \
            [format %.5f [dict get $entry ratio]]]
    }
    lappend text {*}[olax::report::table {Crossing "C factor" "BL0 extracted" "BL0 scaled" Ratio} $table] ""
    if {[dict exists $results simulated]} {
        set simulated [dict get $results simulated]
        set extracted [dict get $simulated extracted]
        lappend text [format "As a second simulation, ngspice drove BL0 of the unpowered array at %s with a 1 MHz source, every other port grounded, and took the capacitance from the current. The figure holds the devices' junctions and gates as well as the wires. It was run on the extracted netlist, on a copy with only the capacitors on BL0 scaled, and on the scaled netlist of the bench. The results are given in the following table." \
            [dict get $simulated corner]] ""
        set table [list \
            [list "extracted" [format "%.4f fF" $extracted] -] \
            [list "BL0 capacitors scaled" [format "%.4f fF" [dict get $simulated alone]] \
                [format "%+.4f fF" [expr {[dict get $simulated alone] - $extracted}]]] \
            [list "bench netlist" [format "%.4f fF" [dict get $simulated scaled]] \
                [format "%+.4f fF" [expr {[dict get $simulated scaled] - $extracted}]]]]
        lappend text {*}[olax::report::table {Netlist "BL0 capacitance" Change} $table] ""
        lappend text [format "With only its own capacitors scaled the bitline moved by %.1f %% of the %.4f fF that the factor adds to the summed capacitance, inside the study's %.0f %% bound. The bench netlist moves it further, because the capacitors of the floating cell and amplifier nodes that couple to BL0 are scaled too." \
            [expr {100.0 * ([dict get $simulated alone] - $extracted) / [dict get $simulated expected]}] \
            [dict get $simulated expected] [expr {100 * [dict get $simulated tolerance]}]] ""
    }

    # wires against nominal
    lappend text "## 4. Wire crossings beside nominal wires" ""
    lappend text "Each wire crossing is set beside the sign-off corner of the same devices and supply, whose wires are nominal, in the following table. The bit cell's benches are DC sweeps and its extraction holds no resistance, so only the transient benches of the amplifier and the array can see the wires." ""
    set table {}
    set sources {}
    dict for {name corner} $corners {
        if {![wired $corner]} {
            continue
        }
        set base [base_corner $limits $corner]
        dict set sources $base [dict get $corner res] $name
    }
    dict for {base settings} $sources {
        foreach {row figure bench} {
            hold_snm      snm_v      hold
            read_snm      snm_v      read
            write_trip    trip_v     write
            sense_offset  offset_mv  sense_offset
            sense_resolve time_ns    sense_resolve
            array_pattern split_mv   array
        } {
            if {![dict exists $values $bench $base $figure]} {
                continue
            }
            set line [list $base $bench.$figure [format %.6g [dict get $values $bench $base $figure]]]
            foreach setting {high low} {
                if {[dict exists $settings $setting] &&
                    [dict exists $values wires_$bench [dict get $settings $setting] $figure]} {
                    lappend line [format %.6g [dict get $values wires_$bench [dict get $settings $setting] $figure]]
                } else {
                    lappend line -
                }
            }
            lappend table $line
        }
    }
    lappend text {*}[olax::report::table {Corner Figure "Nominal wires" "High wires" "Low wires"} $table] ""

    # blocks
    set section 4
    dict for {block entry} $blocks {
        incr section
        lappend text "## $section. [dict get $entry title]" ""
        set header [list Crossing]
        foreach row [dict get $entry rows] {
            set spec [olax::input::spec_row $limits $row]
            lappend header "$row ([dict get $spec unit])" margin
        }
        if {$block eq "array"} {
            lappend header reads "least split (mV)"
        }
        set table {}
        dict for {name corner} $corners {
            set line [list $name]
            foreach row [dict get $entry rows] {
                if {![dict exists $crossing_margins $row $name]} {
                    lappend line - -
                    continue
                }
                set item [dict get $crossing_margins $row $name]
                if {[dict exists $item failed]} {
                    lappend line failed -
                } else {
                    lappend line [shown $row [dict get $item value]] [shown $row [dict get $item margin]]
                }
            }
            if {$block eq "array"} {
                set bench [bench_at array_pattern $corner]
                if {[dict exists $failed $bench $name]} {
                    lappend line - -
                } else {
                    lappend line [format %.0f [dict get $values $bench $name reads]] \
                        [format %.1f [dict get $values $bench $name split_mv]]
                }
            }
            lappend table $line
        }
        lappend text "The figures of the [string tolower [dict get $entry title]] at each crossing and their margins to the rows are given in the following table. A dash marks a row that is not stated at that crossing." ""
        lappend text {*}[olax::report::table $header $table] ""
    }

    # least margins
    incr section
    lappend text "## $section. Least margins" ""
    lappend text "The least margin of each row over the crossings is set beside its least over the row's own sign-off corners, both from the run above, in the following table. A negative margin is a miss." ""
    set table {}
    set misses {}
    dict for {row entry} $rows {
        set spec [olax::input::spec_row $limits $row]
        set across [least_of [dict get $crossing_margins $row] "row $row at the crossings"]
        set own [margins $limits [row_corners $limits $row] $values $failed [list $row]]
        set home [least_of [dict get $own $row] "row $row at the sign-off corners"]
        set line [list $row [limit_text $spec]]
        foreach pick [list $across $home] {
            lassign $pick where value margin
            if {$value eq "failed"} {
                lappend line failed $where
                lappend misses "$row failed at $where: $margin"
            } else {
                lappend line [shown $row $margin] $where
                if {$margin < 0} {
                    lappend misses "$row misses by [shown $row [expr {-$margin}]] [dict get $spec unit] at $where"
                }
            }
        }
        lappend table $line
    }
    lappend text {*}[olax::report::table {Row Limit "Least margin, crossings" Crossing "Least margin, sign-off" Corner} $table] ""
    if {[llength $misses]} {
        lappend text "The following cases miss a row or stopped working, and each stands in signoff/pending." ""
        foreach miss $misses {
            lappend text "- $miss"
        }
    } else {
        lappend text "Every block met every row at every crossing and every sign-off corner of the run."
    }
    return "[join $text \n]\n"
}
