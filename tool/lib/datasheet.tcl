# ============================================================================
# datasheet.tcl    datasheet of the bit cell, amplifier and array
# ============================================================================

package require json
package require csv
package require sha256

namespace eval olax::datasheet {
    # committed inputs of each source, digested into the datasheet
    variable sources {
        signoff {signoff/olax.toml signoff/olax.limits.toml cells/*.spice benches/*
                 layout/*.tcl design/olax_bitcell.sizes.tcl design/olax_senseamp.sizes.tcl
                 tests/faults/* tests/cases/array_pattern.vec}
        size    {design/olax.dict signoff/olax.limits.toml tool/olax tool/lib/*.tcl
                 design/olax_bitcell.sizes.tcl design/olax_senseamp.sizes.tcl}
        lef     {lef/*.lef}
        study   {runs/crossings.md runs/sense_mc.md}
        figures {doc/figures/*.gp runs/sizing_map.gp layout/render.py tool/array}
        text    {tool/lib/datasheet.tcl tool/lib/report.tcl}
    }
    variable commands {
        signoff {"signoff run signoff/olax.toml"}
        size    {"olax size" "olax size-sense"}
        lef     {"make layout"}
        study   {"tclsh runs/crossings.tcl" "tclsh runs/sense_mc.tcl"}
        figures {gnuplot}
        text    {"olax datasheet"}
    }
    variable ports {
        olax_bitcell {
            BL   "bitline, true side"
            BLB  "bitline, complement side"
            WL1  "first wordline, raised alone in a read"
            WL2  "second wordline, raised with WL1 in a write"
            VDD  "supply of the main pull-ups"
            VDD2 "supply of the second pull-ups, dropped to 0 V in a write"
            VSS  "ground"
        }
        olax_senseamp {
            BL   "bitline input, true side"
            BLB  "bitline input, complement side"
            SAE  "sense enable, high to evaluate"
            Q    "output, high when BL was the higher bitline"
            QB   "complement output"
            VDD  "supply"
            VSS  "ground"
        }
    }
    # rows that sum several corners into one figure are shown beside their
    # per-corner rows, not in the corner figures
    variable corner_rows {hold_snm read_snm write_trip retention_voltage leakage sense_offset sense_resolve}
    variable array_corner tt_27
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc olax::datasheet::files_of {root patterns} {
    set files {}
    foreach pattern $patterns {
        set found [lsort [glob -nocomplain -directory $root -types f $pattern]]
        if {![llength $found]} {
            error "no committed input matches $pattern"
        }
        foreach path $found {
            lappend files [string range $path [string length $root]+1 end]
        }
    }
    lsort -unique $files
}

# First 12 hex digits of the SHA-256 of every file's name and bytes
proc olax::datasheet::digest {root patterns} {
    set token [sha2::SHA256Init]
    foreach name [files_of $root $patterns] {
        set channel [open [file join $root $name] rb]
        set bytes [read $channel]
        close $channel
        sha2::SHA256Update $token "$name\0[string length $bytes]\0"
        sha2::SHA256Update $token $bytes
    }
    string range [sha2::Hex [sha2::SHA256Final $token]] 0 11
}

proc olax::datasheet::command_text {name} {
    variable commands
    join [lmap command [dict get $commands $name] {string cat "`" $command "`"}] " and "
}

proc olax::datasheet::source_line {digests names} {
    set parts {}
    foreach name $names {
        lappend parts "[command_text $name] (inputs [dict get $digests $name])"
    }
    return "Source: [join $parts {, }]."
}

# Size and pins of a LEF macro: {width W height H pins {NAME {direction D use U}}}
proc olax::datasheet::read_lef {path macro} {
    set text [olax::input::slurp $path "LEF of $macro"]
    if {![regexp "MACRO $macro\\s" $text]} {
        error "LEF $path has no macro $macro"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "LEF $path gives no SIZE of $macro"
    }
    set pins {}
    set name ""
    foreach line [split $text \n] {
        if {$name eq ""} {
            regexp {^\s*PIN\s+(\S+)\s*$} $line -> name
            set body {}
            continue
        }
        if {[regexp {^END\s+(\S+)$} [string trim $line] -> ended] && $ended eq $name} {
            if {![regexp {DIRECTION\s+(\w+)\s*;} $body -> direction] ||
                ![regexp {USE\s+(\w+)\s*;} $body -> use]} {
                error "LEF $path: pin $name has no DIRECTION or USE"
            }
            dict set pins $name [dict create direction $direction use $use]
            set name ""
            continue
        }
        append body $line \n
    }
    if {$name ne ""} {
        error "LEF $path: pin $name has no END"
    }
    if {![dict size $pins]} {
        error "LEF $path has no pins"
    }
    dict create \
        width [olax::report::number $width "width of $macro in $path"] \
        height [olax::report::number $height "height of $macro in $path"] \
        pins $pins
}

# Arrays of tables of one kind from the project's sign-off configuration,
# each a dict; other tables are passed over
proc olax::datasheet::configuration_tables {path kind} {
    set entries {}
    set current ""
    set entry {}
    set number 0
    foreach line [split [olax::input::slurp $path "sign-off configuration"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$current eq $kind} {
                lappend entries $entry
            }
            set current $name
            set entry {}
            continue
        }
        if {$current ne $kind} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*("[^"]*"|[^#]*?)\s*(#.*)?$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        dict set entry $key [olax::input::toml_value $value $path $number]
    }
    if {$current eq $kind} {
        lappend entries $entry
    }
    return $entries
}

# The specification's limits with the project's own rows added
proc olax::datasheet::project_limits {limits configuration} {
    set rows [dict get $limits spec]
    foreach row [configuration_tables $configuration spec] {
        lappend rows $row
    }
    dict set limits spec $rows
    return $limits
}

# Every value of the sign-off's values.csv: {row {where value}}, with the
# units and netlists checked against the specification
proc olax::datasheet::read_values {path limits} {
    set lines [olax::report::lines_of $path "sign-off values"]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "sign-off values $path has the header '[lindex $lines 0]', not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        set where "sign-off values $path line $number"
        if {[llength $fields] != 5} {
            error "$where has [llength $fields] fields, not 5"
        }
        lassign $fields row place value unit netlist
        if {[catch {olax::input::spec_row $limits $row} spec]} {
            error "$where: $spec"
        }
        if {$unit ne [dict get $spec unit]} {
            error "$where: row $row is in '$unit', not [dict get $spec unit]"
        }
        if {$netlist ne "layout"} {
            error "$where: row $row comes from the $netlist netlist, not the extracted layout"
        }
        dict lappend values $row [list $place [olax::report::number $value "$where: row $row"]]
    }
    return $values
}

# Corners of a row: its own list or every corner of the specification
proc olax::datasheet::row_corners {limits spec} {
    if {[dict exists $spec corners]} {
        return [dict get $spec corners]
    }
    lmap corner [dict get $limits corner] {dict get $corner name}
}

# ----------------------------------------------------------------------------
# Specification table
# ----------------------------------------------------------------------------

# Margin of a value against a row's bounds, negative when it is outside
proc olax::datasheet::margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {![llength $margins]} {
        error "row [dict get $spec name] has no bound"
    }
    tcl::mathfunc::min {*}$margins
}

# Worst value of a row over its places: the least margin, the first place
# on a tie. Returns {place value margin}.
proc olax::datasheet::worst {spec entries} {
    set pick {}
    foreach entry $entries {
        lassign $entry place value
        set margin [margin $spec $value]
        if {![llength $pick] || $margin < [lindex $pick 2]} {
            set pick [list $place $value $margin]
        }
    }
    if {![llength $pick]} {
        error "row [dict get $spec name] has no value"
    }
    return $pick
}

# Worst figure, place and margin of every row of the specification. A row
# with corners must have exactly one value at each and no other.
proc olax::datasheet::spec_rows {limits values} {
    set rows {}
    foreach spec [dict get $limits spec] {
        set name [dict get $spec name]
        if {![dict exists $values $name]} {
            error "the sign-off values hold no row $name"
        }
        set entries [dict get $values $name]
        if {![dict exists $spec samples] && $name ne "area"} {
            set corners [row_corners $limits $spec]
            set seen {}
            foreach entry $entries {
                set place [lindex $entry 0]
                if {$place ni $corners} {
                    error "row $name has a value at '$place', which is not one of its corners"
                }
                if {$place in $seen} {
                    error "row $name has a second value at $place"
                }
                lappend seen $place
            }
            foreach corner $corners {
                if {$corner ni $seen} {
                    error "row $name has no value at $corner"
                }
            }
        }
        dict set rows $name [dict create spec $spec worst [worst $spec $entries]]
    }
    return $rows
}

proc olax::datasheet::margin_text {spec value} {
    set unit [dict get $spec unit]
    return "[figure_text [margin $spec $value] $unit] [unit_text $unit]"
}

proc olax::datasheet::limit_text {spec} {
    set unit [unit_text [dict get $spec unit]]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max] $unit"
    }
    if {[dict exists $spec min]} {
        return "≥ [dict get $spec min] $unit"
    }
    return "≤ [dict get $spec max] $unit"
}

proc olax::datasheet::unit_text {unit} {
    string map {um2 µm² uA µA} $unit
}

proc olax::datasheet::figure_text {value unit} {
    switch -- $unit {
        V       {format %.4f $value}
        mV      {format %.2f $value}
        ns      {format %.3f $value}
        nA      {format %.3f $value}
        uA      {format %.1f $value}
        um2     {format %.3f $value}
        reads   {format %.0f $value}
        default {format %.4g $value}
    }
}

# ----------------------------------------------------------------------------
# Reports of the studies
# ----------------------------------------------------------------------------

# Rows of the first markdown table whose header starts with the given
# cells, each a list of trimmed cells
proc olax::datasheet::report_table {path header} {
    set lines [split [olax::input::slurp $path "report"] \n]
    set start -1
    set index 0
    foreach line $lines {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lrange $cells 0 [llength $header]-1] eq $header} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "report $path has no table headed '[join $header {, }]'"
    }
    set width [llength [split [lindex $lines $start] |]]
    if {![regexp {^\|[-|]+\|$} [lindex $lines $start+1]]} {
        error "report $path: the table headed '[join $header {, }]' has no rule line"
    }
    set rows {}
    foreach line [lrange $lines $start+2 end] {
        if {[string trim $line] eq ""} {
            break
        }
        if {[llength [split $line |]] != $width || [string index $line 0] ne "|"} {
            error "report $path: cannot read table line '$line'"
        }
        lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    }
    if {![llength $rows]} {
        error "report $path: the table headed '[join $header {, }]' is empty"
    }
    return $rows
}

# Faults of the sign-off report: {name {status S check C text T}}
proc olax::datasheet::faults {report_path} {
    set report [json::json2dict [olax::input::slurp $report_path "sign-off report"]]
    if {![dict exists $report checks faults items]} {
        error "sign-off report $report_path has no faults section"
    }
    set faults {}
    foreach item [dict get $report checks faults items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                error "sign-off report $report_path: a fault has no $key"
            }
        }
        if {![regexp {^caught by (\S+): (.*)$} [dict get $item text] -> check what]} {
            error "sign-off report $report_path: fault [dict get $item name] was not caught: [dict get $item text]"
        }
        dict set faults [dict get $item name] [dict create status [dict get $item status] check $check text $what]
    }
    return $faults
}

proc olax::datasheet::report_figures {report_path names} {
    set report [json::json2dict [olax::input::slurp $report_path "sign-off report"]]
    set figures {}
    foreach name $names {
        if {![dict exists $report figures $name]} {
            error "sign-off report $report_path has no figure $name"
        }
        dict set figures $name [olax::report::number [dict get $report figures $name] "figure $name of $report_path"]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc olax::datasheet::gnuplot {script variables} {
    set settings {}
    dict for {name value} $variables {
        lappend settings "$name='$value'"
    }
    if {[catch {exec gnuplot -e [join $settings {; }] $script 2>@1} message]} {
        error "gnuplot $script failed: $message"
    }
}

proc olax::datasheet::write_data {path rows} {
    olax::report::write $path "[join $rows \n]\n"
}

# One row's value at each corner against its bounds
proc olax::datasheet::corner_figure {root name spec entries corners data out} {
    set rows {}
    set index 0
    foreach corner $corners {
        foreach entry $entries {
            if {[lindex $entry 0] eq $corner} {
                lappend rows [format "%d %s %.6f" $index $corner [lindex $entry 1]]
            }
        }
        incr index
    }
    write_data $data $rows
    set low NaN
    set high NaN
    if {[dict exists $spec min]} {
        set low [dict get $spec min]
    }
    if {[dict exists $spec max]} {
        set high [dict get $spec max]
    }
    gnuplot [file join $root doc figures corners.gp] [dict create \
        data $data out $out title "$name over the corners" \
        label "$name ([dict get $spec unit])" low $low high $high]
}

# Histogram of samples with a normal curve of the predicted mean and sigma,
# all scaled into the figure's unit
proc olax::datasheet::histogram_figure {root title label values scale mean sigma bins data out} {
    set values [lmap value $values {expr {$value * $scale}}]
    set mean [expr {$mean * $scale}]
    set sigma [expr {$sigma * $scale}]
    set low [expr {min([tcl::mathfunc::min {*}$values], $mean - 3.0 * $sigma)}]
    set high [expr {max([tcl::mathfunc::max {*}$values], $mean + 3.0 * $sigma)}]
    set width [expr {($high - $low) / $bins}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        set bin [expr {min($bins - 1, int(($value - $low) / $width))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set rows {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        lappend rows [format "%.6f %d" [expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin]]
    }
    write_data $data $rows
    gnuplot [file join $root doc figures histogram.gp] [dict create \
        data $data out $out title $title label $label width [format %.6f $width] \
        mean [format %.6f $mean] sigma [format %.6f $sigma] count [llength $values]]
}

# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

proc olax::datasheet::caption {number title path source} {
    list "!\[Figure $number. $title\]($path)" "" "Figure $number. $title. $source"
}

proc olax::datasheet::port_rows {macro lef} {
    variable ports
    set described [dict get $ports $macro]
    set rows {}
    dict for {name pin} [dict get $lef pins] {
        if {![dict exists $described $name]} {
            error "LEF pin $name of $macro has no description"
        }
        lappend rows [list $name [string tolower [dict get $pin direction]] \
            [string tolower [dict get $pin use]] [dict get $described $name]]
    }
    foreach name [dict keys $described] {
        if {![dict exists $lef pins $name]} {
            error "the LEF of $macro has no pin $name"
        }
    }
    return $rows
}

# Ports of the array from its schematic, grouped by name pattern
proc olax::datasheet::array_ports {path} {
    set text [olax::input::slurp $path "array schematic"]
    if {![regexp {\n\.subckt olax_array8x8 ([^\n]+)} $text -> names]} {
        error "array schematic $path has no .subckt olax_array8x8 line"
    }
    set groups {
        {BL[0-7]}      "BL0 to BL7"       "bitlines, true side, one per column"
        {BLB[0-7]}     "BLB0 to BLB7"     "bitlines, complement side"
        {WL1_[0-7]}    "WL1_0 to WL1_7"   "first wordline of each row"
        {WL2_[0-7]}    "WL2_0 to WL2_7"   "second wordline of each row"
        {VDD2_[0-7]}   "VDD2_0 to VDD2_7" "second pull-up supply of each row"
        {SAE}          "SAE"              "sense enable of all eight amplifiers"
        {Q[0-7]}       "Q0 to Q7"         "amplifier outputs"
        {QB[0-7]}      "QB0 to QB7"       "complement outputs"
        {VDD}          "VDD"              "supply"
        {VSS}          "VSS"              "ground"
    }
    set rows {}
    set placed {}
    foreach {pattern label about} $groups {
        set count 0
        foreach name $names {
            if {[regexp "^${pattern}\$" $name]} {
                incr count
                lappend placed $name
            }
        }
        if {!$count} {
            error "array schematic $path has no port $label"
        }
        lappend rows [list $label $count $about]
    }
    foreach name $names {
        if {$name ni $placed} {
            error "array port $name is in no group of the datasheet"
        }
    }
    return $rows
}

proc olax::datasheet::text {data} {
    variable corner_rows
    dict with data {}
    set lines {}
    set figure 0

    lappend lines "# olax-ratio datasheet" ""
    lappend lines "olax-ratio holds three blocks for a 3.3 V memory on the thick-oxide devices of SKY130, sized by load lines and signed off on their extracted layouts from -40 to 150 °C. This datasheet is generated by `make datasheet` (`olax datasheet`, tool/lib/datasheet.tcl) from the sign-off's values and report, the sizing outputs and the study reports in runs/, and is not edited by hand. Every table and figure names the command that made it and the digest of the committed inputs, which section 11 lists."

    # description
    lappend lines "" "## 1. Description" ""
    lappend lines "olax_bitcell is a ten-transistor static cell. Each side has a pull-down, a pull-up on VDD, a second pull-up on VDD2, an access device on WL1 and a second access device on WL2. A read raises WL1 alone, and a write raises both wordlines and drops the row's VDD2, which weakens the cell while the bitlines overwrite it. The sizes are given in the following table." ""
    set rows {}
    foreach device {Q1 Q2 Q3 Q4 Q5} role {"pull-down" "pull-up on VDD" "pull-up on VDD2" "access on WL1" "access on WL2"} {
        lappend rows [list $device $role [format %.2f [dict get $bitcell $device w]] [format %.2f [dict get $bitcell $device l]]]
    }
    lappend lines {*}[olax::report::table {Device Function "W (µm)" "L (µm)"} $rows] "" [source_line $digests size] ""
    lappend lines "olax_senseamp is a latch-type voltage sense amplifier with PMOS isolation devices. While SAE is low the latch nodes follow the bitlines. When SAE rises the tail switch enables the cross-coupled pair and the isolation devices open, so the latch resolves without discharging the bitlines. The sizes are given in the following table." ""
    set rows {}
    dict for {role size} $sense {
        lappend rows [list [dict get $olax::sense::devices $role] [format %.2f [lindex $size 0]] [format %.2f [lindex $size 1]]]
    }
    lappend lines {*}[olax::report::table {Device "W (µm)" "L (µm)"} $rows] "" [source_line $digests size] ""
    lappend lines "olax_array8x8 tiles eight columns of eight bit cells with one amplifier at the foot of each column. Even rows are mirrored top to bottom and odd columns left to right, so neighbouring rows share their VDD rail and neighbouring columns face each other with their BL or their BLB tracks."

    # ports
    lappend lines "" "## 2. Ports" ""
    foreach macro {olax_bitcell olax_senseamp} {
        lappend lines "The ports of $macro, as its LEF gives them, are listed in the following table." ""
        lappend lines {*}[olax::report::table {Port Direction Use Function} [port_rows $macro [dict get $lefs $macro]]] "" [source_line $digests lef] ""
    }
    lappend lines "The ports of olax_array8x8 are given in the following table, grouped as its schematic orders them." ""
    lappend lines {*}[olax::report::table {Ports Count Function} $array_ports] "" [source_line $digests signoff]

    # modes and conditions
    lappend lines "" "## 3. Operating modes and conditions" ""
    lappend lines "The operating modes of a row are given in the following table. Logic high is VDD." ""
    lappend lines {*}[olax::report::table {Mode WL1 WL2 VDD2 "BL, BLB" SAE} {
        {Hold 0 0 VDD "precharged to VDD" 0}
        {Read VDD 0 VDD "precharged, then floating" "0, then VDD to sense"}
        {Write VDD VDD "0 V, driven" "data and its complement" 0}
    }] "" [source_line $digests text] ""
    lappend lines "VDD2 must never exceed VDD, also while the supplies ramp up or down, because the pull-ups on VDD2 sit in the n-well that VDD biases, so each row's VDD2 is driven from a driver supplied by VDD." ""
    lappend lines "Every figure of this datasheet holds at the corners given in the following table, on the extracted layouts. The wire settings choose the kit's passive-device sections, which the extracted wires do not use, so every corner runs nominal wires; the crossing study of section 7 scales the wires." ""
    set rows {}
    foreach corner [dict get $limits corner] {
        set wires [expr {[dict exists $corner res] ? "[dict get $corner res] R, [dict get $corner cap] C" : "typical"}]
        lappend rows [list [dict get $corner name] [dict get $corner process] "[dict get $corner temp] °C" "[dict get $corner vdd] V" $wires]
    }
    lappend lines {*}[olax::report::table {Corner Devices Temperature VDD Wires} $rows] "" [source_line $digests signoff]

    # specification
    lappend lines "" "## 4. Specification" ""
    lappend lines "The rows of the specification with the worst figure over their corners are given in the following table. The margin is the distance to the nearer bound, negative when the figure lies outside. Stretch rows are measured and printed but gate nothing." ""
    set rows {}
    dict for {name entry} $specification {
        set spec [dict get $entry spec]
        lassign [dict get $entry worst] place value margin
        set unit [dict get $spec unit]
        lappend rows [list $name [expr {[dict exists $spec stretch] && [dict get $spec stretch] ? "stretch" : "binding"}] \
            [limit_text $spec] "[figure_text $value $unit] [unit_text $unit]" $place \
            [margin_text $spec $value] [expr {$margin >= 0 ? "met" : "missed"}]]
    }
    lappend lines {*}[olax::report::table {Row Kind Limit "Worst figure" Where Margin Result} $rows] "" [source_line $digests signoff] ""
    lappend lines "Each row's figure at its corners is drawn against its bounds in the following figures."
    foreach name $corner_rows {
        lappend lines "" {*}[caption [incr figure] "$name at each corner" "figures/corners_$name.svg" [source_line $digests {signoff figures}]]
    }

    # prediction
    lappend lines "" "## 5. Predicted beside simulated" ""
    lappend lines "`olax size` predicts the bit cell's figures by load lines on the I-V tables of each corner. A prediction is within when it lies no more than [format %g [expr {$olax::compare::bound * 1000}]] mV from the simulated value, and the proof asks that the hold SNM, the read SNM and the write trip be within at $olax::compare::required or more of the [dict size [dict get $design corners]] corners. The same tables are written to runs/prediction.md by `olax compare`."
    set section 0
    foreach entry $prediction_sections {
        lassign $entry title body
        lappend lines "" "### 5.[incr section] $title" "" {*}$body "" [source_line $digests {signoff size}]
    }
    lappend lines "" "### 5.[incr section] Curves" ""
    lappend lines "The predicted curves are drawn dashed over the simulated ones, each at the corner where its row's figure is least."
    foreach {name title} {hold "Hold butterfly" read "Read butterfly" write "Write sweep"} {
        lappend lines "" {*}[caption [incr figure] "$title at [dict get $curve_corners $name]" "figures/curves_$name.svg" [source_line $digests {signoff size figures}]]
    }

    # mismatch
    lappend lines "" "## 6. Mismatch" ""
    lappend lines "The read bench and the sense offset bench run 40 fixed-seed mismatch samples at tt_m40, tt_27 and tt_150. `olax spread` predicts the read SNM's mean and sigma from the threshold sigmas of the kit's mismatch model and the slope of each lobe to each device, and `olax size-sense` predicts the offset sigma by Pelgrom's law. Both are given beside the samples in the following table, in mV." ""
    set rows {}
    dict for {corner result} $spread {
        set predicted [dict get $result predicted]
        lassign [dict get $result sampled] mean sigma
        set predicted_mean [expr {[dict get $predicted mean] * 1000}]
        set predicted_sigma [expr {[dict get $predicted sigma] * 1000}]
        lappend rows [list "read SNM" $corner \
            [format %.2f $predicted_mean] [format %.2f [expr {$mean * 1000}]] \
            [format %.2f $predicted_sigma] [format %.2f [expr {$sigma * 1000}]] \
            [format %.2f [expr {$predicted_mean - 3 * $predicted_sigma}]] [format %.2f [expr {($mean - 3 * $sigma) * 1000}]] \
            [expr {[dict get $result judged within] ? "within" : "outside"}]]
    }
    dict for {corner result} $offsets {
        lassign [dict get $result sampled] mean sigma
        lappend rows [list "sense offset" $corner "" [format %.2f $mean] \
            [format %.2f [dict get $result predicted]] [format %.2f $sigma] "" "" \
            [expr {[dict get $result within] ? "within" : "outside"}]]
    }
    lappend lines {*}[olax::report::table {Figure Corner "Mean, predicted" "Mean, sampled" "σ, predicted" "σ, sampled" "Mean − 3σ, predicted" "Mean − 3σ, sampled" Result} $rows] "" [source_line $digests {signoff size}] ""
    lappend lines "A prediction is within when its sigma lies inside ±[format %.0f [expr {$olax::spread::sigma_band * 100}]] % of the sampled sigma, the 95 % band of a sigma from 40 samples, and its mean (where it predicts one) inside one sampled sigma. The offset model predicts no mean. A corner outside its band stands in signoff/pending as miss:spread/CORNER for the read SNM and as miss:sense_sigma/CORNER for the offset." ""
    set outside {}
    foreach row $rows {
        if {[lindex $row end] eq "outside"} {
            lappend outside "[lindex $row 0] at [lindex $row 1]"
        }
    }
    if {[llength $outside]} {
        lappend lines "On 40 samples the prediction lies outside its band for [join $outside {, }]. The amplifier's offset sigma was also drawn on 400 samples at tt_27 on both netlists, with the figures given in the following table." ""
    } else {
        lappend lines "On 40 samples every prediction lies inside its band. The amplifier's offset sigma was also drawn on 400 samples at tt_27 on both netlists, with the figures given in the following table." ""
    }
    lappend lines {*}[olax::report::table {Netlist "Mean (mV)" "σ (mV)" "95 % band of σ (mV)" "Predicted σ (mV)" "Predicted / sampled"} $mc400] "" [source_line $digests study] ""
    set verdicts {}
    foreach row $mc400 {
        if {![regexp {^(\S+) to (\S+)$} [lindex $row 3] -> low high]} {
            error "the 400-sample table gives the band '[lindex $row 3]', not LOW to HIGH"
        }
        set predicted [olax::report::number [lindex $row 4] "predicted sigma of the 400-sample table"]
        set inside [expr {$predicted >= [olax::report::number $low "band of the 400-sample table"] &&
            $predicted <= [olax::report::number $high "band of the 400-sample table"]}]
        lappend verdicts "[expr {$inside ? "inside" : "outside"}] the band of the [lindex $row 0] netlist"
    }
    lappend lines "On 400 samples the prediction lies [join $verdicts { and }]."
    lappend lines "" {*}[caption [incr figure] "Read SNM of 40 samples at tt_27 with the predicted normal curve" "figures/histogram_read_snm.svg" [source_line $digests {signoff size figures}]]
    lappend lines "" {*}[caption [incr figure] "Sense offset of 40 samples at tt_27 with the predicted normal curve about zero" "figures/histogram_sense_offset.svg" [source_line $digests {signoff size figures}]]

    # crossings
    lappend lines "" "## 7. Crossing study" ""
    lappend lines "The crossing study runs each block's shortest benches once more, outside CI, at the supply's ±10 % with slow devices cold, fast devices hot and the skewed devices at both ends, and with the extracted wires scaled high and low. The least margin of each row there is given beside its least at the sign-off corners in the following table." ""
    lappend lines {*}[olax::report::table {Row Limit "Least margin, crossings" Crossing "Least margin, sign-off" Corner} $crossings] "" [source_line $digests study]

    # read timing
    lappend lines "" "## 8. Read current and resolve time" ""
    lassign [dict get $specification read_current worst] place value
    lappend lines "The cell's read current at $place, the row's one corner, is [figure_text $value uA] µA on the extracted cell, and the engine predicts [figure_text $read_current_predicted uA] µA from the tables of that corner, with QL held at the low node of the read state and BL at VDD. The amplifier's resolve time from SAE at 50 % to an output difference of 0.9 VDD at 100 mV input is given beside the prediction of `olax size-sense` in the following table." ""
    set rows {}
    foreach corner [dict keys [dict get $design corners]] {
        set simulated [dict get $resolve $corner]
        set predicted [dict get $sense_predicted $corner resolve_ns]
        lappend rows [list $corner [format %.3f $predicted] [format %.3f $simulated] [format %+.3f [expr {$predicted - $simulated}]]]
    }
    lappend lines {*}[olax::report::table {Corner "Predicted (ns)" "Simulated (ns)" "Error (ns)"} $rows] "" [source_line $digests {signoff size}]
    lappend lines "" {*}[caption [incr figure] "Bitlines, SAE and outputs of column 0 around the first read of row 0 at $olax::datasheet::array_corner, from the array bench's own output" "figures/array_read.svg" [source_line $digests {signoff figures}]]

    # layout
    lappend lines "" "## 9. Layout and views" ""
    lassign $outline width height area
    lappend lines "The cells are drawn by Magic scripts from the sizes files. Their outlines are given in the following table, with the bit cell's and the amplifier's from their LEF and every area from the sign-off. The outline procedure that `olax size` uses for the bit cell's area predicts [format %.3f $width] × [format %.3f $height] µm ([format %.3f $area] µm²)." ""
    set rows {}
    foreach macro {olax_bitcell olax_senseamp} {
        set lef [dict get $lefs $macro]
        lappend rows [list $macro [format %.3f [dict get $lef width]] [format %.3f [dict get $lef height]] \
            [format %.3f [dict get $areas $macro.area_um2]] [dict size [dict get $lef pins]]]
    }
    lappend rows [list olax_array8x8 "" "" [format %.3f [dict get $areas olax_array8x8.area_um2]] [llength $array_ports]]
    lappend lines {*}[olax::report::table {Cell "Width (µm)" "Height (µm)" "Area (µm²)" "Pins or pin groups"} $rows] "" [source_line $digests {lef signoff}] ""
    lappend lines "The bit cell pitch is its width across a row and its height down a column, and the amplifier is one bit cell wide. The views are the SPICE netlists in cells/, the Magic scripts in layout/, the LEF in lef/, the behavioural column model verilog/olax_column8.v and this datasheet. GDS and extracted netlists are built and not committed."
    foreach macro {olax_bitcell olax_senseamp olax_array8x8} {
        lappend lines "" {*}[caption [incr figure] "$macro as drawn" "figures/$macro.png" "Source: `make layout` and `layout/render.py` (inputs [dict get $digests signoff]). The picture is rendered by KLayout, and CI compares its image size only."]
    }
    lappend lines "" {*}[caption [incr figure] "Score of every cell of the sizing grid at the chosen length" "../runs/sizing_map.svg" [source_line $digests {size figures}]]

    # faults
    lappend lines "" "## 10. Planted faults" ""
    lappend lines "The sign-off applies each planted fault to a copy of the project and must see the check fail. Each fault, the check that caught it and the figure it moved are given in the following table." ""
    set rows {}
    dict for {name fault} $faults {
        lappend rows [list $name [dict get $fault check] [dict get $fault text]]
    }
    lappend lines {*}[olax::report::table {Fault "Caught by" "What the check saw"} $rows] "" [source_line $digests signoff]

    # sources
    lappend lines "" "## 11. Sources" ""
    lappend lines "The digest of a source is the first 12 hex digits of the SHA-256 over the names and contents of the committed files that match its patterns, sorted by name. The sources are given in the following table." ""
    set rows {}
    dict for {name digest} $digests {
        lappend rows [list $name [command_text $name] $digest [join [dict get $olax::datasheet::sources $name] { }]]
    }
    lappend lines {*}[olax::report::table {Source Command Digest Files} $rows]

    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Verb
# ----------------------------------------------------------------------------

# Values of one row at its corners as {corner value}
proc olax::datasheet::by_corner {values row} {
    set result {}
    foreach entry [dict get $values $row] {
        dict set result {*}$entry
    }
    return $result
}

proc olax::datasheet::collect {root design limits paths} {
    variable sources
    dict with paths {}
    set data [dict create design $design limits $limits]

    set digests {}
    dict for {name patterns} $sources {
        dict set digests $name [digest $root $patterns]
    }
    dict set data digests $digests

    set sizes [olax::size::read_sizes $bitcell_sizes]
    dict set data bitcell $sizes
    dict set data sense [olax::sense::read_sizes $sense_sizes]
    foreach macro {olax_bitcell olax_senseamp} {
        dict set data lefs $macro [read_lef [file join $root lef $macro.lef] $macro]
    }
    dict set data array_ports [array_ports [file join $root cells olax_array8x8.spice]]

    set values [read_values [file join $signoff spec values.csv] $limits]
    set specification [spec_rows $limits $values]
    dict set data values $values
    dict set data specification $specification
    dict set data areas [report_figures [file join $signoff report.json] \
        {olax_bitcell.area_um2 olax_senseamp.area_um2 olax_array8x8.area_um2}]
    dict set data faults [faults [file join $signoff report.json]]

    set result [olax::compare::collect $design $limits [file join $signoff report.json] $predicted]
    dict set data prediction_sections [olax::report::prediction_sections $design $result]
    dict set data comparison $result

    set corners [dict keys [dict get $design corners]]
    dict set data sense_predicted [olax::report::read_predicted $sense_predicted $corners {resolve_ns sigma_mv}]
    dict set data resolve [by_corner $values sense_resolve]

    olax::engine::configure $design
    set corner [lindex [dict get $specification read_current worst] 0]
    olax::tables::open_corner $sweeps $corner
    dict set data read_current_predicted [olax::engine::read_current $sizes]
    dict set data outline [olax::outline::size $sizes]

    lassign [olax::spread::collect $design $limits $sweeps $sizes [file join $signoff spec read]] spread count
    dict set data spread $spread
    set offsets {}
    set outside {}
    foreach corner [dict get $design mismatch corners] {
        set samples [olax::spread::samples [file join $signoff spec sense_offset] $corner $count offset_mv sense_offset]
        set sampled [olax::spread::sampled $samples "sense offset samples at $corner"]
        set predicted [dict get $data sense_predicted $corner sigma_mv]
        set within [expr {abs($predicted / [lindex $sampled 1] - 1.0) <= $olax::spread::sigma_band}]
        dict set offsets $corner [dict create values $samples sampled $sampled predicted $predicted within $within]
        if {!$within} {
            lappend outside $corner
        }
    }
    dict set data offsets $offsets
    dict set data failures [olax::spread::pending_failures $outside $pending sense_sigma]

    dict set data mc400 [report_table $sense_mc {Netlist}]
    dict set data crossings [report_table $crossings {Row Limit}]

    return $data
}

# Draws every figure; returns the corner of each curve figure
proc olax::datasheet::figures {root data paths folder scratch} {
    variable corner_rows
    variable array_corner
    set limits [dict get $data limits]
    file mkdir $folder $scratch

    set curve_corners {}
    foreach bench {hold read write} {
        set row [dict get [olax::curves::bench $bench] row]
        lassign [dict get $data specification $row worst] corner worst
        set drawn [olax::curves::figure $bench $corner $worst [dict get $paths signoff] [dict get $data design] \
            [dict get $paths sweeps] [dict get $data bitcell] [file join $scratch curves] \
            $scratch [file join $folder curves_$bench.svg]]
        dict set curve_corners $bench [dict get $drawn corner]
    }

    foreach name $corner_rows {
        set spec [olax::input::spec_row $limits $name]
        corner_figure $root $name $spec [dict get $data values $name] [row_corners $limits $spec] \
            [file join $scratch corners_$name.dat] [file join $folder corners_$name.svg]
    }

    set corner tt_27
    set read [dict get $data spread $corner]
    histogram_figure $root "Read SNM at $corner, 40 samples" "read SNM (mV)" \
        [dict get $read values] 1000.0 [dict get $read predicted mean] [dict get $read predicted sigma] 12 \
        [file join $scratch histogram_read_snm.dat] [file join $folder histogram_read_snm.svg]
    set offset [dict get $data offsets $corner]
    histogram_figure $root "Sense offset at $corner, 40 samples" "offset (mV)" \
        [dict get $offset values] 1.0 0.0 [dict get $offset predicted] 12 \
        [file join $scratch histogram_sense_offset.dat] [file join $folder histogram_sense_offset.svg]

    set wave [file join $scratch array_read.dat]
    if {[catch {exec tclsh [file join $root tool array] wave \
            -log [file join [dict get $paths signoff] spec array $array_corner run.log] -out $wave 2>@1} message]} {
        error "array wave failed: $message"
    }
    gnuplot [file join $root doc figures array_read.gp] [dict create data $wave out [file join $folder array_read.svg]]

    foreach macro {olax_bitcell olax_senseamp olax_array8x8} {
        if {[catch {exec [dict get $paths python] [file join $root layout render.py] \
                [file join [dict get $paths layout] $macro.gds] $macro [file join $folder $macro.png] 400 2>@1} message]} {
            error "layout picture of $macro failed: $message"
        }
    }
    return $curve_corners
}

proc olax::datasheet::run {root design limits paths out folder scratch} {
    set data [collect $root $design $limits $paths]
    dict set data curve_corners [figures $root $data $paths $folder $scratch]
    set text [text $data]
    if {[llength [dict get $data failures]]} {
        error [join [dict get $data failures] "; "]
    }
    olax::report::write $out $text
    puts "datasheet written to $out, figures in $folder"
}
