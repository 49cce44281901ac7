# ============================================================================
# sense.tcl    latch sense amplifier sizing from the I-V tables
# ============================================================================
# Table conventions follow sweep.tcl: an NMOS table has a = VGS and b = VDS,
# a PMOS table a = VSG and b = VSD, both with the current flowing through
# the channel as a positive number. Voltages are in V, currents in A,
# capacitances in F and times in s inside this file.

namespace eval olax::sense {
    # role of the sense grid, device name in the sizes file and netlist
    variable devices {
        pair   PAIR
        latch  LATCH
        tail   TAIL
        iso    ISO
        out_n  OUTN
        out_p  OUTP
    }
    variable settings {}
    variable known    {}
}

# ----------------------------------------------------------------------------
# Settings and kit data
# ----------------------------------------------------------------------------

proc olax::sense::configure {design} {
    variable settings
    set entry [olax::input::require $design sense "the dict"]
    foreach key {latch_ratio tail_drop iso_tau input swing sae_edge bitline_wire node_wire} {
        olax::input::number [olax::input::require $entry $key "sense"] "sense $key" 1
    }
    olax::input::count [dict get $entry rows] "sense rows" 1
    olax::input::count [olax::input::require $entry solve_steps "sense"] "sense solve_steps" 20
    olax::input::require $entry mismatch "sense"
    if {[dict get $entry swing] >= 1.0} {
        error "design dict: sense swing must be a fraction of vdd under 1"
    }
    foreach role [dict keys $olax::sense::devices] {
        olax::input::require $design [list sense_grid $role] "the dict"
    }
    set settings $entry
    return $entry
}

proc olax::sense::setting {key} {
    variable settings
    if {![dict exists $settings $key]} {
        error "sense settings are not configured ($key)"
    }
    dict get $settings $key
}

# Threshold sigma of one device times the square root of its area (V um),
# the kit's sw_mm_vth0_<model>, which its model multiplies by a unit
# gaussian over sqrt(l w mult) to shift vth0
proc olax::sense::coefficient {design model} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) [dict get $design kit] [dict get $design sense mismatch]]
    set text [olax::input::slurp $path "kit [dict get $design kit] mismatch file"]
    set name sw_mm_vth0_$model
    set found [regexp -all -inline -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $found] != 2} {
        error "kit mismatch file $path defines $name [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0} {
        error "kit mismatch file $path gives $name a garbled value '$value'"
    }
    return $value
}

# Sigma of the threshold difference of a matched pair (V)
proc olax::sense::pelgrom {coefficient w l} {
    if {$w <= 0 || $l <= 0} {
        error "pelgrom: W and L must be positive ($w, $l)"
    }
    expr {sqrt(2.0) * $coefficient / sqrt($w * $l)}
}

# ----------------------------------------------------------------------------
# Table lookups
# ----------------------------------------------------------------------------

proc olax::sense::table {role w l} {
    olax::tables::key $role $w $l
}

# Bilinear lookup from the table's grid rows
proc olax::sense::current {name a b} {
    set step $olax::tables::step
    set last [expr {[olax::tables::points] - 1}]
    set position_a [expr {$a / $step}]
    set position_b [expr {$b / $step}]
    if {$position_a < -1e-9 || $position_a > $last + 1e-9 ||
        $position_b < -1e-9 || $position_b > $last + 1e-9} {
        error "lookup of $name at ($a V, $b V) is outside the swept range of corner $olax::tables::corner"
    }
    set index_a [expr {max(0, min(int($position_a), $last - 1))}]
    set index_b [expr {max(0, min(int($position_b), $last - 1))}]
    set fraction_a [expr {$position_a - $index_a}]
    set fraction_b [expr {$position_b - $index_b}]
    set low  [olax::tables::grid_row $name $index_a]
    set high [olax::tables::grid_row $name [expr {$index_a + 1}]]
    set next [expr {$index_b + 1}]
    set low_value  [expr {[lindex $low $index_b] + $fraction_b * ([lindex $low $next] - [lindex $low $index_b])}]
    set high_value [expr {[lindex $high $index_b] + $fraction_b * ([lindex $high $next] - [lindex $high $index_b])}]
    expr {$low_value + $fraction_a * ($high_value - $low_value)}
}

# Slopes by central differences of one table step, one-sided at the edges,
# of the current that the command prefix CURRENT gives at {A B}
proc olax::sense::slope_of {current a b axis} {
    set step $olax::tables::step
    set vdd [dict get $olax::tables::meta vdd]
    set here [expr {$axis eq "a" ? $a : $b}]
    set low  [expr {max(0.0, $here - $step)}]
    set high [expr {min($vdd, $here + $step)}]
    if {$axis eq "a"} {
        expr {([{*}$current $high $b] - [{*}$current $low $b]) / ($high - $low)}
    } else {
        expr {([{*}$current $a $high] - [{*}$current $a $low]) / ($high - $low)}
    }
}

proc olax::sense::slope {name a b axis} {
    slope_of [list current $name] $a $b $axis
}

# Gate voltage at which the current at full drain voltage reaches 100 nA
# per square, a constant-current threshold
proc olax::sense::threshold {name w l} {
    set vdd [dict get $olax::tables::meta vdd]
    set wanted [expr {1e-7 * $w / $l}]
    if {[current $name $vdd $vdd] <= $wanted} {
        error "table $name never reaches the threshold current"
    }
    set low 0.0
    set high $vdd
    for {set step 0} {$step < [setting solve_steps]} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[current $name $middle $vdd] < $wanted} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# The pair's source sits on the tail node, so its current and slopes are
# taken between the table at zero source-body bias and the one at the
# dict's tail drop, linear in the bias and held at the drop beyond it.
proc olax::sense::pair {w l} {
    list [table pair $w $l] [olax::tables::key pairvsb $w $l] [setting tail_drop]
}

proc olax::sense::pair_current {pair a b vsb} {
    lassign $pair grounded biased swept
    set share [expr {min(max($vsb, 0.0), $swept) / $swept}]
    set low [current $grounded $a $b]
    expr {$low + $share * ([current $biased $a $b] - $low)}
}

proc olax::sense::pair_slope {pair a b axis vsb} {
    slope_of [list apply {{pair vsb a b} {pair_current $pair $a $b $vsb} ::olax::sense} $pair $vsb] $a $b $axis
}

# ----------------------------------------------------------------------------
# Trip point
# ----------------------------------------------------------------------------

# Latch node voltage where the latch pull-up carries the pair's current,
# for a given tail voltage, which is also the pair's source-body bias
proc olax::sense::node_voltage {pair latch vdd vtail} {
    set low $vtail
    set high $vdd
    for {set step 0} {$step < [setting solve_steps]} {incr step} {
        set vm [expr {0.5 * ($low + $high)}]
        set drive [expr {$vm - $vtail}]
        if {[current $latch [expr {$vdd - $vm}] [expr {$vdd - $vm}]] > [pair_current $pair $drive $drive $vtail]} {
            set low $vm
        } else {
            set high $vm
        }
    }
    expr {0.5 * ($low + $high)}
}

# Trip point of the enabled latch: both nodes at vm, the tail node at vtail
# where the tail switch carries both pair currents
proc olax::sense::trip {sizes} {
    set vdd   [dict get $olax::tables::meta vdd]
    set pair  [pair {*}[dict get $sizes pair]]
    set latch [table latch {*}[dict get $sizes latch]]
    set tail  [table tail  {*}[dict get $sizes tail]]
    set low 0.0
    set high [expr {0.5 * $vdd}]
    set vm [node_voltage $pair $latch $vdd $high]
    if {[current $tail $vdd $high] < 2.0 * [pair_current $pair [expr {$vm - $high}] [expr {$vm - $high}] $high]} {
        error "tail switch $tail cannot carry the pair's current at half the supply"
    }
    for {set step 0} {$step < [setting solve_steps]} {incr step} {
        set vtail [expr {0.5 * ($low + $high)}]
        set vm [node_voltage $pair $latch $vdd $vtail]
        set drive [expr {$vm - $vtail}]
        if {[current $tail $vdd $vtail] < 2.0 * [pair_current $pair $drive $drive $vtail]} {
            set low $vtail
        } else {
            set high $vtail
        }
    }
    set vtail [expr {0.5 * ($low + $high)}]
    set vm [node_voltage $pair $latch $vdd $vtail]
    set drive [expr {$vm - $vtail}]
    dict create vm $vm vtail $vtail current [pair_current $pair $drive $drive $vtail]
}

# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

proc olax::sense::capacitance {role sizes param bias} {
    olax::tables::capacitance [table $role {*}[dict get $sizes $role]] $param $bias
}

# Bitline of the column: every row adds its wire and the drains of its two
# access devices, off and at the precharge level
proc olax::sense::bitline {cell} {
    set vdd [dict get $olax::tables::meta vdd]
    set access [olax::tables::capacitance [format "axbl_w%.3f_l%.3f" {*}$cell] cdd $vdd]
    expr {[setting rows] * ([setting bitline_wire] * 1e-15 + 2.0 * $access)}
}

proc olax::sense::figures {design sizes cell} {
    set vdd [dict get $design vdd]
    set pair  [pair {*}[dict get $sizes pair]]
    set latch [table latch {*}[dict get $sizes latch]]
    set tail  [table tail  {*}[dict get $sizes tail]]
    set iso   [table iso   {*}[dict get $sizes iso]]
    set point [trip $sizes]
    set vm    [dict get $point vm]
    set vtail [dict get $point vtail]
    set drive [expr {$vm - $vtail}]
    set rise  [expr {$vdd - $vm}]

    # small signal at the trip point
    set gm_n  [pair_slope $pair $drive $drive a $vtail]
    set gds_n [pair_slope $pair $drive $drive b $vtail]
    set gm_p  [slope $latch $rise $rise a]
    set gds_p [slope $latch $rise $rise b]
    set gain [expr {$gm_n + $gm_p - $gds_n - $gds_p}]
    if {$gm_n <= 0 || $gain <= 0} {
        error "latch has no regenerative gain at its trip point ($vm V)"
    }

    # latch node: gates of the other half and of the output inverter, the
    # drains on the node, the pair and latch gate-drain capacitance once
    # more because the far node swings the other way, and the wire. The
    # isolation device is off at the trip point, so its drain is taken at
    # the lowest bias of the sweep, where its gate is near its threshold.
    set low [lindex [dict get $design sweep caps] 0]
    set node [expr {[capacitance pair $sizes cgg $drive] + [capacitance latch $sizes cgg $rise] +
        [capacitance out_n $sizes cgg $vm] + [capacitance out_p $sizes cgg $rise] +
        [capacitance pair $sizes cdd $drive] + [capacitance latch $sizes cdd $rise] +
        [capacitance iso $sizes cdd $low] +
        2.0 * ([capacitance pair $sizes cgd $drive] + [capacitance latch $sizes cgd $rise]) +
        [setting node_wire] * 1e-15}]
    set column [bitline $cell]

    # Both nodes fall together at first, so the capacitance between them,
    # counted twice in the node's figure, carries no current then.
    set coupling [expr {2.0 * ([capacitance pair $sizes cgd $drive] + [capacitance latch $sizes cgd $rise])}]
    set common_node [expr {$node - 2.0 * $coupling}]

    # regeneration from the input to the output swing
    set tau [expr {$node / $gain}]
    set regenerate [expr {$tau * log([setting swing] * $vdd / [setting input])}]

    # common-mode fall from the precharge level to the trip point, with the
    # bitline on the node until the isolation devices open
    set edge [expr {[setting sae_edge] * 1e-9}]
    set on  [expr {$edge * [threshold $tail {*}[dict get $sizes tail]] / $vdd}]
    set off [expr {$edge * ($vdd - [threshold $iso {*}[dict get $sizes iso]]) / $vdd}]
    set start [expr {$vdd - $vtail}]
    set fall_current [expr {0.5 * ([pair_current $pair $start $start $vtail] + [dict get $point current])}]
    set loaded_fall [expr {$fall_current * max(0.0, $off - $on) / ($common_node + $column)}]
    if {$loaded_fall >= $rise} {
        set common [expr {$on + $rise * ($common_node + $column) / $fall_current}]
    } else {
        set common [expr {max($on, $off) + ($rise - $loaded_fall) * $common_node / $fall_current}]
    }
    set resolve [expr {$common + $regenerate - 0.5 * $edge}]

    # tracking of the bitline through the open isolation device
    set conductance [slope $iso $vdd 0.0 b]
    set tracking [expr {$node / $conductance}]

    # offset of a pair that differs by its threshold mismatch, with the
    # latch pull-ups weighted by their share of the regenerative gm
    set sigma_pair  [pelgrom [coefficient $design [dict get $design sense_grid pair model]] \
        {*}[dict get $sizes pair]]
    set sigma_latch [pelgrom [coefficient $design [dict get $design sense_grid latch model]] \
        {*}[dict get $sizes latch]]
    set sigma [expr {hypot($sigma_pair, $gm_p / $gm_n * $sigma_latch)}]

    # one device of the pair one grid step wider: XPAIRL, on the BL side,
    # pulls SL down harder, so BL must start higher
    set wider [next_width pair [lindex [dict get $sizes pair] 0]]
    set wide_pair [pair $wider [lindex [dict get $sizes pair] 1]]
    set step_offset [expr {([pair_current $wide_pair $drive $drive $vtail] - [dict get $point current]) / $gm_n}]

    dict create vm $vm vtail $vtail gm_n $gm_n gm_p $gm_p node $node bitline $column \
        tau $tau resolve $resolve tracking $tracking sigma $sigma sigma_pair $sigma_pair \
        step_offset $step_offset step_width $wider
}

proc olax::sense::next_width {role w} {
    variable widths
    set grid [dict get $widths $role]
    set index [lsearch -real $grid $w]
    if {$index < 0 || $index == [llength $grid] - 1} {
        error "pair width $w um has no wider grid step"
    }
    lindex $grid [expr {$index + 1}]
}

# Figures of a candidate at one corner, kept for repeated questions
proc olax::sense::known_figures {design sweeps corner sizes cell} {
    variable known
    set key [list $olax::sense::settings $sweeps $corner $sizes $cell]
    if {![dict exists $known $key]} {
        olax::tables::open_corner $sweeps $corner
        dict set known $key [figures $design $sizes $cell]
    }
    dict get $known $key
}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

# Greatest value of one figure over corners, returned as {corner value}
proc olax::sense::worst {design sweeps sizes cell name} {
    set by_corner {}
    foreach corner [dict keys [dict get $design corners]] {
        dict set by_corner $corner [dict get [known_figures $design $sweeps $corner $sizes $cell] $name]
    }
    olax::size::worst $by_corner max
}

proc olax::sense::first_width {role at_least} {
    variable widths
    foreach w [dict get $widths $role] {
        if {$w >= $at_least - 1e-9} {
            return $w
        }
    }
    error "sense grid $role has no width of $at_least um or more"
}

proc olax::sense::choose {design sweeps cell} {
    variable widths
    set sigma_target   [expr {[dict get $design targets sense_offset_sigma value] * 1e-3}]
    set resolve_target [expr {[dict get $design targets sense_resolve value] * 1e-9}]
    set fixed {}
    foreach role {pair latch tail iso out_n out_p} {
        set l [lindex [dict get $design sense_grid $role l] 0]
        dict set fixed $role $l
    }

    foreach w_pair [dict get $widths pair] {
        set sizes [dict create pair [list $w_pair [dict get $fixed pair]] \
            latch [list [first_width latch [expr {[setting latch_ratio] * $w_pair}]] [dict get $fixed latch]] \
            out_n [list [lindex [dict get $widths out_n] 0] [dict get $fixed out_n]] \
            out_p [list [lindex [dict get $widths out_p] 0] [dict get $fixed out_p]]]

        # smallest tail that keeps the tail node low at the trip point
        set chosen ""
        foreach w_tail [dict get $widths tail] {
            dict set sizes tail [list $w_tail [dict get $fixed tail]]
            dict set sizes iso [list [lindex [dict get $widths iso] end] [dict get $fixed iso]]
            if {[lindex [worst $design $sweeps $sizes $cell vtail] 1] <= [setting tail_drop]} {
                set chosen $w_tail
                break
            }
        }
        if {$chosen eq ""} {
            error "no tail width keeps the tail node under [setting tail_drop] V at pair width $w_pair um"
        }

        # smallest isolation device that tracks the bitline fast enough
        set chosen ""
        foreach w_iso [dict get $widths iso] {
            dict set sizes iso [list $w_iso [dict get $fixed iso]]
            if {[lindex [worst $design $sweeps $sizes $cell tracking] 1] <= [setting iso_tau] * 1e-9} {
                set chosen $w_iso
                break
            }
        }
        if {$chosen eq ""} {
            error "no isolation width tracks the bitline within [setting iso_tau] ns at pair width $w_pair um"
        }

        lassign [worst $design $sweeps $sizes $cell sigma] corner sigma
        puts [format "  pair %-5s latch %-5s tail %-5s iso %-5s  offset sigma %6.2f mV at %s" \
            $w_pair [lindex [dict get $sizes latch] 0] [lindex [dict get $sizes tail] 0] \
            [lindex [dict get $sizes iso] 0] [expr {$sigma * 1e3}] $corner]
        if {$sigma <= $sigma_target} {
            lassign [worst $design $sweeps $sizes $cell resolve] corner resolve
            if {$resolve > $resolve_target} {
                error [format "predicted resolve time %.3f ns at %s misses the target of %s ns" \
                    [expr {$resolve * 1e9}] $corner [expr {$resolve_target * 1e9}]]
            }
            return $sizes
        }
    }
    error [format "no pair width of the grid meets the offset sigma target of %s mV" \
        [expr {$sigma_target * 1e3}]]
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

proc olax::sense::rows {design sweeps sizes cell} {
    set rows {}
    foreach corner [dict keys [dict get $design corners]] {
        set figures [known_figures $design $sweeps $corner $sizes $cell]
        lappend rows [list $corner \
            [format %.3f [dict get $figures vm]] \
            [format %.3f [dict get $figures vtail]] \
            [format %.1f [expr {[dict get $figures gm_n] * 1e6}]] \
            [format %.1f [expr {[dict get $figures gm_p] * 1e6}]] \
            [format %.2f [expr {[dict get $figures node] * 1e15}]] \
            [format %.2f [expr {[dict get $figures bitline] * 1e15}]] \
            [format %.1f [expr {[dict get $figures tau] * 1e12}]] \
            [format %.3f [expr {[dict get $figures resolve] * 1e9}]] \
            [format %.2f [expr {[dict get $figures sigma] * 1e3}]] \
            [format %.2f [expr {[dict get $figures step_offset] * 1e3}]]]
    }
    return $rows
}

proc olax::sense::table_text {rows} {
    set header {corner trip_v tail_v gm_n_us gm_p_us node_ff bitline_ff tau_ps resolve_ns sigma_mv step_offset_mv}
    set lines [list [join $header \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    join $lines \n
}

proc olax::sense::sizes_text {sizes summary} {
    variable devices
    set rule [string repeat = 76]
    set lines [list "# $rule" \
        "# olax_senseamp.sizes.tcl    sense amplifier sizes chosen by olax size-sense" \
        "# $rule" \
        "# Generated by `olax size-sense` (tool/olax) from design/olax.dict and the" \
        "# per-corner I-V sweeps. Change the dict and rerun the tool; CI fails" \
        "# when this file differs from the tool's output." \
        {*}[lmap line $summary {string cat "# " $line}] \
        "" \
        "# device  W (um)  L (um)" \
        "set olax_senseamp_sizes \{"]
    dict for {role device} $devices {
        lassign [dict get $sizes $role] w l
        lappend lines [format "    %-7s \{w %-6s l %s\}" $device \
            [olax::size::size_text $w] [olax::size::size_text $l]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc olax::sense::read_sizes {path} {
    variable devices
    if {![file exists $path]} {
        error "sizes file $path does not exist"
    }
    set olax_senseamp_sizes {}
    if {[catch {source $path} message]} {
        error "sizes file $path cannot be read: $message"
    }
    set sizes {}
    dict for {role device} $devices {
        foreach key {w l} {
            if {![dict exists $olax_senseamp_sizes $device $key] ||
                ![string is double -strict [dict get $olax_senseamp_sizes $device $key]]} {
                error "sizes file $path has no numeric $device $key"
            }
        }
        dict set sizes $role [list [dict get $olax_senseamp_sizes $device w] \
            [dict get $olax_senseamp_sizes $device l]]
    }
    return $sizes
}

proc olax::sense::prepare {design} {
    variable widths
    variable known
    configure $design
    set known {}
    set widths {}
    foreach role [dict keys $olax::sense::devices] {
        dict set widths $role [dict get $design sense_grid $role w]
    }
}

proc olax::sense::run {design sweeps bitcell_path sizes_path tsv_path} {
    prepare $design
    set bitcell [olax::size::read_sizes $bitcell_path]
    set cell [list [dict get $bitcell Q4 w] [dict get $bitcell Q4 l]]
    if {[dict get $bitcell Q5 w] != [lindex $cell 0] || [dict get $bitcell Q5 l] != [lindex $cell 1]} {
        error "bit cell Q5 differs from Q4, and the bitline load assumes one access size"
    }

    puts "olax size-sense: pair width against the offset sigma target"
    set sizes [choose $design $sweeps $cell]
    set rows [rows $design $sweeps $sizes $cell]
    set table [table_text $rows]

    lassign [worst $design $sweeps $sizes $cell sigma] sigma_corner sigma
    lassign [worst $design $sweeps $sizes $cell resolve] resolve_corner resolve
    set step [dict get [known_figures $design $sweeps tt_27 $sizes $cell] step_offset]
    set wider [dict get [known_figures $design $sweeps tt_27 $sizes $cell] step_width]
    set summary [list \
        [format "Predicted offset sigma %.2f mV (%s), resolve %.3f ns (%s)." \
            [expr {$sigma * 1e3}] $sigma_corner [expr {$resolve * 1e9}] $resolve_corner] \
        [format "XPAIRL one step wider (%s um) moves the offset %+.2f mV at tt_27." \
            [olax::size::size_text $wider] [expr {$step * 1e3}]]]

    file mkdir [file dirname $tsv_path]
    olax::sweep::write_text $tsv_path "$table\n"
    file mkdir [file dirname $sizes_path]
    olax::sweep::write_text $sizes_path [sizes_text $sizes $summary]

    puts ""
    puts "predicted sense amplifier figures"
    puts $table
    puts "sizes written to $sizes_path, predictions to $tsv_path"
}
