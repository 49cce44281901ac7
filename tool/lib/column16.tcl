# ============================================================================
# column16.tcl    16-row column and replica timer sizing from the tables
# ============================================================================
# Table conventions follow sweep.tcl. Voltages are in V, currents in A,
# capacitances in F and times in s inside this file; the dict's column
# section gives fF and ns.

namespace eval olax::column16 {
    # device of the sizes file and the grid role whose tables it reads
    variable devices {
        PRE     pre
        EQ      pre
        WD      wd
        DINVN   inv_n
        DINVP   inv_p
        INVN    inv_n
        INVP    inv_p
        BUF1N   buf_n
        BUF1P   buf_p
        BUF2N   buf_n
        BUF2P   buf_p
    }
    variable numbers {bitline_wire amplifier_bl amplifier_sae sae_wire precharge_time
                      precharge_level write_time write_level eq_ratio threshold p_ratio
                      fanout sae_rise step span}
    # targets and the factor from the dict's unit (V, ns) to the tool's
    variable target_units {split 1.0 access 1e-9 split_max 1.0}
    variable settings {}
    variable known    {}

    # share of the extracted wire that the loads carry: 1, or 0 for the
    # schematic
    variable wire_share 1.0
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc olax::column16::configure {design} {
    variable settings
    variable numbers
    variable target_units
    set entry [olax::input::require $design column "the dict"]
    foreach key {rows amplifiers} {
        olax::input::count [olax::input::require $entry $key "column"] "column $key" 1
    }
    foreach key $numbers {
        olax::input::number [olax::input::require $entry $key "column"] "column $key" 1
    }
    foreach key {threshold eq_ratio} {
        if {[dict get $entry $key] >= 1.0} {
            error "design dict: column $key must be a fraction under 1"
        }
    }
    if {[dict get $entry precharge_level] >= [dict get $design vdd] ||
        [dict get $entry write_level] >= [dict get $design vdd]} {
        error "design dict: column precharge_level and write_level must lie under vdd"
    }
    set steps [expr {[dict get $entry span] / [dict get $entry step]}]
    if {$steps < 100 || $steps > 100000} {
        error "design dict: column span over step gives [format %.0f $steps] steps, outside 100 to 100000"
    }

    # targets: limit plus guard band, never looser than the limit
    set targets [olax::input::require $entry targets "column"]
    foreach name [dict keys $target_units] {
        set target [olax::input::require $targets $name "column targets"]
        foreach key {limit value} {
            olax::input::number [olax::input::require $target $key "column target $name"] \
                "column target $name $key" 1
        }
        set sense [olax::input::require $target sense "column target $name"]
        set limit [dict get $target limit]
        set value [dict get $target value]
        switch -- $sense {
            min     { set guard [expr {$value - $limit}] }
            max     { set guard [expr {$limit - $value}] }
            default { error "design dict: column target $name sense '$sense' is neither min nor max" }
        }
        if {$guard < -1e-12} {
            error "design dict: column target $name $value is looser than its limit, $sense $limit"
        }
        dict set entry targets $name guard $guard
    }
    foreach role [dict values $olax::column16::devices] {
        olax::input::require $design [list column_grid $role] "the dict"
    }
    set settings $entry
    return $entry
}

proc olax::column16::setting {key} {
    variable settings
    if {![dict exists $settings $key]} {
        error "column settings are not configured ($key)"
    }
    dict get $settings $key
}

proc olax::column16::target {name} {
    dict get [setting targets] $name
}

# Whether a figure in the tool's unit meets its target
proc olax::column16::meets {name value} {
    variable target_units
    set target [target $name]
    set bound [expr {[dict get $target value] * [dict get $target_units $name]}]
    if {[dict get $target sense] eq "min"} {
        return [expr {$value >= $bound}]
    }
    expr {$value <= $bound}
}

# ----------------------------------------------------------------------------
# Tables of the open corner
# ----------------------------------------------------------------------------

proc olax::column16::key {role size} {
    olax::tables::key $role {*}$size
}

proc olax::column16::current {role size a b} {
    set vdd [dict get $olax::tables::meta vdd]
    olax::sense::current [key $role $size] [expr {min(max($a, 0.0), $vdd)}] [expr {min(max($b, 0.0), $vdd)}]
}

# An extracted wire of VALUE fF, in F, as the loads carry it
proc olax::column16::wire {value} {
    variable wire_share
    expr {$value * 1e-15 * $wire_share}
}

proc olax::column16::cap {role size parameter bias} {
    olax::tables::capacitance [key $role $size] $parameter $bias
}

# biases of the capacitance tables: an off device, a switching node, full
proc olax::column16::bias {which} {
    set biases [dict get [olax::tables::caps] bias]
    set vdd [dict get $olax::tables::meta vdd]
    switch -- $which {
        off  { return [lindex $biases 0] }
        full { return [lindex $biases end] }
        half {
            set best [lindex $biases 0]
            foreach bias $biases {
                if {abs($bias - 0.5 * $vdd) < abs($best - 0.5 * $vdd)} {
                    set best $bias
                }
            }
            return $best
        }
    }
    error "no bias '$which'"
}

# Current into an inverter's output from its PMOS and NMOS
proc olax::column16::stage {sizes n p vin vout} {
    set vdd [dict get $olax::tables::meta vdd]
    expr {[current [role_of $p] [dict get $sizes $p] [expr {$vdd - $vin}] [expr {$vdd - $vout}]] -
          [current [role_of $n] [dict get $sizes $n] $vin $vout]}
}

proc olax::column16::role_of {device} {
    dict get $olax::column16::devices $device
}

# ----------------------------------------------------------------------------
# Read path of one cell
# ----------------------------------------------------------------------------

# Current out of BL at each grid voltage of the table step, with WL1 on,
# WL2 off and QR at VDD: QL settles where the access devices and the
# pull-down carry the same current.
proc olax::column16::cell_currents {cell} {
    set vdd   [dict get $olax::tables::meta vdd]
    set step  $olax::tables::step
    set on    [olax::tables::key axon  {*}[cell_size $cell Q4]]
    set off   [olax::tables::key axoff {*}[cell_size $cell Q5]]
    set down  [olax::tables::key pd    {*}[cell_size $cell Q1]]
    set currents {}
    for {set index 0} {$index < [olax::tables::points]} {incr index} {
        set bitline [expr {min($index * $step, $vdd)}]
        set low 0.0
        set high $bitline
        for {set round 0} {$round < 40} {incr round} {
            set node [expr {0.5 * ($low + $high)}]
            set access [expr {[olax::sense::current $on $bitline $node] + [olax::sense::current $off $bitline $node]}]
            if {$access > [olax::sense::current $down $vdd $node]} {
                set low $node
            } else {
                set high $node
            }
        }
        set node [expr {0.5 * ($low + $high)}]
        lappend currents [expr {[olax::sense::current $on $bitline $node] + [olax::sense::current $off $bitline $node]}]
    }
    return $currents
}

proc olax::column16::cell_size {cell device} {
    list [dict get $cell $device w] [dict get $cell $device l]
}

proc olax::column16::interpolate {values v} {
    set step $olax::tables::step
    set last [expr {[llength $values] - 1}]
    set position [expr {min(max($v / $step, 0.0), $last)}]
    set index [expr {min(int($position), $last - 1)}]
    set low [lindex $values $index]
    expr {$low + ($position - $index) * ([lindex $values [expr {$index + 1}]] - $low)}
}

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

# Both lines of a column carry the rows' wire and access drains, the
# precharge and equaliser drains and the top write device, all off; a data
# line also carries the amplifier's wire and isolation device, and a
# replica line the threshold inverter's gate. The latch node follows the
# data line through the open isolation device, but with the tail off the
# latch devices hang on the floating tail node and move with it, so only
# the node's wire is counted. The whole node, as the amplifier's resolve
# time takes it, made the predicted slope half the simulated one.
proc olax::column16::line_common {sizes cell} {
    set vdd [dict get $olax::tables::meta vdd]
    set access [olax::tables::capacitance [format "axbl_w%.3f_l%.3f" {*}[cell_size $cell Q4]] cdd $vdd]
    set off [bias off]
    expr {[setting rows] * ([wire [setting bitline_wire]] + 2.0 * $access) +
          [cap pre [dict get $sizes PRE] cdd $off] + [cap pre [dict get $sizes EQ] cdd $off] +
          [cap wd [dict get $sizes WD] cdd $off]}
}

proc olax::column16::data_line {sizes cell sense} {
    expr {[line_common $sizes $cell] + [wire [setting amplifier_bl]] +
          [olax::tables::capacitance [olax::tables::key iso {*}[dict get $sense iso]] cdd [bias full]] +
          [wire [olax::sense::setting node_wire]]}
}

proc olax::column16::replica_line {sizes cell} {
    expr {[line_common $sizes $cell] + [cap inv_n [dict get $sizes INVN] cgg [bias full]] +
          [cap inv_p [dict get $sizes INVP] cgg [bias off]]}
}

proc olax::column16::chain_loads {sizes sense} {
    set half [bias half]
    set inverter [expr {[cap inv_n [dict get $sizes INVN] cdd $half] + [cap inv_p [dict get $sizes INVP] cdd $half] +
                        [cap buf_n [dict get $sizes BUF1N] cgg $half] + [cap buf_p [dict get $sizes BUF1P] cgg $half]}]
    set first [expr {[cap buf_n [dict get $sizes BUF1N] cdd $half] + [cap buf_p [dict get $sizes BUF1P] cdd $half] +
                     [cap buf_n [dict get $sizes BUF2N] cgg $half] + [cap buf_p [dict get $sizes BUF2P] cgg $half]}]
    set amplifier [expr {[olax::tables::capacitance [olax::tables::key tail {*}[dict get $sense tail]] cgg $half] +
                         2.0 * [olax::tables::capacitance [olax::tables::key iso {*}[dict get $sense iso]] cgg $half] +
                         [wire [setting amplifier_sae]] + [wire [setting sae_wire]]}]
    set sae [expr {[cap buf_n [dict get $sizes BUF2N] cdd $half] + [cap buf_p [dict get $sizes BUF2P] cdd $half] +
                   [setting amplifiers] * $amplifier}]
    list $inverter $first $sae
}

# ----------------------------------------------------------------------------
# Precharge, write and threshold
# ----------------------------------------------------------------------------

# Time for the precharge to lift a line from 0 V to its level under VDD
proc olax::column16::restore_time {sizes line} {
    set vdd [dict get $olax::tables::meta vdd]
    set top [expr {$vdd - [setting precharge_level]}]
    set parts 60
    set time 0.0
    for {set part 0} {$part < $parts} {incr part} {
        set v [expr {($part + 0.5) * $top / $parts}]
        set time [expr {$time + $line * $top / $parts / [current pre [dict get $sizes PRE] $vdd [expr {$vdd - $v}]]}]
    }
    return $time
}

# Current of the write stack at line voltage V, the node between the two
# devices solved where both carry the same current. The top device's
# source sits above VSS, and the tables hold no body effect.
proc olax::column16::stack_current {sizes v} {
    set vdd [dict get $olax::tables::meta vdd]
    set size [dict get $sizes WD]
    set low 0.0
    set high $v
    for {set round 0} {$round < 24} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[current wd $size [expr {$vdd - $middle}] [expr {$v - $middle}]] > [current wd $size $vdd $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set middle [expr {0.5 * ($low + $high)}]
    current wd $size $vdd $middle
}

# Time for the write stack to pull a precharged line to the write level
proc olax::column16::write_time {sizes line} {
    set vdd [dict get $olax::tables::meta vdd]
    set bottom [setting write_level]
    set parts 60
    set span [expr {$vdd - $bottom}]
    set time 0.0
    for {set part 0} {$part < $parts} {incr part} {
        set v [expr {$bottom + ($part + 0.5) * $span / $parts}]
        set time [expr {$time + $line * $span / $parts / [stack_current $sizes $v]}]
    }
    return $time
}

# Input at which the inverter's output equals its input
proc olax::column16::switching_point {sizes n p} {
    set vdd [dict get $olax::tables::meta vdd]
    set low 0.0
    set high $vdd
    for {set round 0} {$round < 40} {incr round} {
        set v [expr {0.5 * ($low + $high)}]
        if {[stage $sizes $n $p $v $v] > 0} {
            set low $v
        } else {
            set high $v
        }
    }
    expr {0.5 * ($low + $high)}
}

# 10 to 90 % rise of SAE behind a falling step on the last stage's input
proc olax::column16::sae_rise {sizes sense} {
    set vdd [dict get $olax::tables::meta vdd]
    set load [lindex [chain_loads $sizes $sense] 2]
    set parts 60
    set time 0.0
    for {set part 0} {$part < $parts} {incr part} {
        set v [expr {$vdd * (0.1 + 0.8 * ($part + 0.5) / $parts)}]
        set time [expr {$time + $load * 0.8 * $vdd / $parts / [stage $sizes BUF2N BUF2P 0.0 $v]}]
    }
    return $time
}

# ----------------------------------------------------------------------------
# Read with k replica cells
# ----------------------------------------------------------------------------

# From WL1 at 50 %, taken as a step, the data line and the replica line
# fall together, the threshold inverter and the two buffer stages follow
# the replica line, and the run ends when SAE reaches 50 %. Returns the
# instant the replica line crosses the switching point, the instant SAE
# reaches 50 % and the data line at both.
proc olax::column16::race {sizes cell_table data replica loads k vm} {
    set vdd  [dict get $olax::tables::meta vdd]
    set dt   [expr {[setting step] * 1e-9}]
    set last [expr {int(round([setting span] / [setting step]))}]
    lassign $loads c_inverter c_first c_sae
    set bitline $vdd
    set rbl $vdd
    set sn 0.0
    set sb $vdd
    set sae 0.0
    set crossed ""
    for {set index 0} {$index < $last} {incr index} {
        set time [expr {$index * $dt}]
        set next_bitline [expr {$bitline - $dt * [interpolate $cell_table $bitline] / $data}]
        set next_rbl [expr {$rbl - $dt * $k * [interpolate $cell_table $rbl] / $replica}]
        set next_sn  [expr {$sn + $dt * [stage $sizes INVN INVP $rbl $sn] / $c_inverter}]
        set next_sb  [expr {$sb + $dt * [stage $sizes BUF1N BUF1P $sn $sb] / $c_first}]
        set next_sae [expr {$sae + $dt * [stage $sizes BUF2N BUF2P $sb $sae] / $c_sae}]
        if {$crossed eq "" && $next_rbl <= $vm} {
            set share [expr {($rbl - $vm) / ($rbl - $next_rbl)}]
            set crossed [list [expr {$time + $share * $dt}] [expr {$bitline + $share * ($next_bitline - $bitline)}]]
        }
        if {$next_sae >= 0.5 * $vdd} {
            if {$crossed eq ""} {
                error "SAE reaches 50 % before the replica line crosses the switching point"
            }
            set share [expr {(0.5 * $vdd - $sae) / ($next_sae - $sae)}]
            return [list {*}$crossed [expr {$time + $share * $dt}] [expr {$bitline + $share * ($next_bitline - $bitline)}]]
        }
        set bitline $next_bitline
        set rbl $next_rbl
        set sn $next_sn
        set sb $next_sb
        set sae $next_sae
    }
    error [format "SAE does not reach 50 %% within %s ns with k = %d" [setting span] $k]
}

# ----------------------------------------------------------------------------
# Figures of one corner
# ----------------------------------------------------------------------------

proc olax::column16::corner_loads {design sweeps corner sizes cell sense} {
    olax::tables::open_corner $sweeps $corner
    dict create \
        data    [data_line $sizes $cell $sense] \
        replica [replica_line $sizes $cell] \
        chain   [chain_loads $sizes $sense]
}

# Figures that do not depend on k, kept for repeated questions
proc olax::column16::base {design sweeps corner sizes cell sense} {
    variable known
    set key [list base $sweeps $corner $sizes $cell $sense]
    if {![dict exists $known $key]} {
        set loads [corner_loads $design $sweeps $corner $sizes $cell $sense]
        set vdd [dict get $olax::tables::meta vdd]
        set cell_key [list cell $sweeps $corner $cell]
        if {![dict exists $known $cell_key]} {
            dict set known $cell_key [cell_currents $cell]
        }
        set table [dict get $known $cell_key]
        set data [dict get $loads data]
        set access [cell_size $cell Q4]
        set amplifier [olax::sense::known_figures $design $sweeps $corner $sense $access]
        # A line lifted by the precharge drags the latch node up with it
        # through the open isolation device. A read's small swing leaves the
        # node on the floating tail, and a write's fall leaves it once the
        # line drops under the isolation device's threshold.
        set swing [expr {$data + [dict get $amplifier node]}]
        dict set known $key [dict create \
            cell_table $table \
            loads      $loads \
            vm         [switching_point $sizes INVN INVP] \
            slope      [expr {[interpolate $table [expr {$vdd - 0.1}]] / $data}] \
            restore    [restore_time $sizes $swing] \
            write      [write_time $sizes $data] \
            sae_rise   [sae_rise $sizes $sense] \
            resolve    [dict get $amplifier resolve] \
            tau        [dict get $amplifier tau]]
    }
    dict get $known $key
}

proc olax::column16::figures {design sweeps corner sizes cell sense k} {
    variable known
    set key [list figures $sweeps $corner $sizes $cell $sense $k]
    if {![dict exists $known $key]} {
        set base [base $design $sweeps $corner $sizes $cell $sense]
        olax::tables::open_corner $sweeps $corner
        set vdd [dict get $olax::tables::meta vdd]
        set loads [dict get $base loads]
        lassign [race $sizes [dict get $base cell_table] [dict get $loads data] [dict get $loads replica] \
            [dict get $loads chain] $k [dict get $base vm]] t_replica at_replica t_sae at_sae
        set split [expr {$vdd - $at_sae}]

        # the amplifier's resolve time was predicted at its own input; a
        # larger split shortens the regeneration by tau ln(split / input)
        set input [olax::sense::setting input]
        set resolve [expr {[dict get $base resolve] - [dict get $base tau] * log($split / $input)}]
        dict set known $key [dict merge $base [dict create \
            k          $k \
            t_replica  $t_replica \
            t_delay    [expr {$t_sae - $t_replica}] \
            sae        $t_sae \
            replica    [expr {$vdd - $at_replica}] \
            delay      [expr {$at_replica - $at_sae}] \
            split      $split \
            resolve_at $resolve \
            access     [expr {$t_sae + $resolve}]]]
    }
    dict get $known $key
}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

proc olax::column16::first_width {role at_least} {
    variable widths
    foreach w [dict get $widths $role] {
        if {$w >= $at_least - 1e-9} {
            return $w
        }
    }
    error "column grid $role has no width of $at_least um or more"
}

proc olax::column16::length {role} {
    lindex [dict get $olax::column16::lengths $role] 0
}

proc olax::column16::size_of {role w} {
    list $w [length $role]
}

# Greatest or least of one figure over the corners: {corner value}
proc olax::column16::worst {design sweeps sizes cell sense k name sense_of_worst} {
    set by_corner {}
    foreach corner [dict keys [dict get $design corners]] {
        if {$k eq ""} {
            set value [dict get [base $design $sweeps $corner $sizes $cell $sense] $name]
        } else {
            set value [dict get [figures $design $sweeps $corner $sizes $cell $sense $k] $name]
        }
        dict set by_corner $corner $value
    }
    olax::size::worst $by_corner $sense_of_worst
}

# Greatest k whose worst split meets the split target. Entries are
# {k split} in any order; k must be whole and split a number.
proc olax::column16::pick_k {entries} {
    set best ""
    foreach entry $entries {
        if {[llength $entry] != 2} {
            error "replica candidate '$entry' is not a k and a split"
        }
        lassign $entry k split
        if {![string is integer -strict $k] || $k < 1} {
            error "replica candidate k '$k' is not a whole number of cells"
        }
        if {![string is double -strict $split]} {
            error "replica candidate k = $k has no numeric split: '$split'"
        }
        if {[meets split $split] && ($best eq "" || $k > $best)} {
            set best $k
        }
    }
    if {$best eq ""} {
        error [format "no replica count meets the split target of %.0f mV at its worst corner" \
            [expr {[dict get [target split] value] * 1e3}]]
    }
    return $best
}

# Sizes of every device but k. The precharge and the write stack are the
# smallest that meet their times at the worst corner, the equaliser a
# share of the precharge, the SAE buffer the smallest last stage whose
# rise meets its setting behind a first stage one fanout smaller, and the
# threshold inverter the least NMOS of one fanout under the first stage,
# with the PMOS that puts the switching point nearest its setting at
# tt_27.
proc olax::column16::choose {design sweeps cell sense} {
    variable widths
    set sizes [dict create \
        DINVN [size_of inv_n [lindex [dict get $widths inv_n] 0]] \
        DINVP [size_of inv_p [first_width inv_p [expr {[setting p_ratio] * [lindex [dict get $widths inv_n] 0]}]]] \
        INVN  [size_of inv_n [lindex [dict get $widths inv_n] 0]] \
        INVP  [size_of inv_p [lindex [dict get $widths inv_p] 0]] \
        BUF1N [size_of buf_n [lindex [dict get $widths buf_n] 0]] \
        BUF1P [size_of buf_p [lindex [dict get $widths buf_p] 0]] \
        BUF2N [size_of buf_n [lindex [dict get $widths buf_n] 0]] \
        BUF2P [size_of buf_p [lindex [dict get $widths buf_p] 0]] \
        WD    [size_of wd [lindex [dict get $widths wd] end]]]

    # precharge and equaliser
    set with_precharge {{sizes w} {
        dict set sizes PRE [size_of pre $w]
        dict set sizes EQ [size_of pre [first_width pre [expr {[setting eq_ratio] * $w}]]]
    } ::olax::column16}
    set w [smallest [dict get $widths pre] [setting precharge_time] "the precharge restoring the bitline" \
        [list apply {{design sweeps sizes cell sense change w} {
            worst $design $sweeps [apply $change $sizes $w] $cell $sense "" restore max
        } ::olax::column16} $design $sweeps $sizes $cell $sense $with_precharge]]
    set sizes [apply $with_precharge $sizes $w]

    # write stack
    set with_stack {{sizes w} {
        dict set sizes WD [size_of wd $w]
    } ::olax::column16}
    set w [smallest [dict get $widths wd] [setting write_time] "the write stack pulling the bitline to [setting write_level] V" \
        [list apply {{design sweeps sizes cell sense change w} {
            worst $design $sweeps [apply $change $sizes $w] $cell $sense "" write max
        } ::olax::column16} $design $sweeps $sizes $cell $sense $with_stack]]
    set sizes [apply $with_stack $sizes $w]

    # SAE buffer
    set with_buffer {{sizes w} {
        dict set sizes BUF2P [size_of buf_p $w]
        dict set sizes BUF2N [size_of buf_n [first_width buf_n [expr {$w / [setting p_ratio]}]]]
        set p_first [first_width buf_p [expr {$w / [setting fanout]}]]
        dict set sizes BUF1P [size_of buf_p $p_first]
        dict set sizes BUF1N [size_of buf_n [first_width buf_n [expr {$p_first / [setting p_ratio]}]]]
    } ::olax::column16}
    set w [smallest [dict get $widths buf_p] [setting sae_rise] "the SAE buffer raising SAE" \
        [list apply {{design sweeps sizes cell sense change w} {
            worst $design $sweeps [apply $change $sizes $w] $cell $sense "" sae_rise max
        } ::olax::column16} $design $sweeps $sizes $cell $sense $with_buffer]]
    set sizes [apply $with_buffer $sizes $w]

    # threshold inverter, one fanout under the first stage
    set first [expr {[lindex [dict get $sizes BUF1N] 0] + [lindex [dict get $sizes BUF1P] 0]}]
    set n [lindex [dict get $widths inv_n] 0]
    foreach w [dict get $widths inv_n] {
        set n $w
        if {(1.0 + [setting p_ratio]) * $w >= $first / [setting fanout] - 1e-9} {
            break
        }
    }
    dict set sizes INVN [size_of inv_n $n]
    olax::tables::open_corner $sweeps tt_27
    set vdd [dict get $olax::tables::meta vdd]
    set wanted [expr {[setting threshold] * $vdd}]
    set best ""
    foreach w [dict get $widths inv_p] {
        dict set sizes INVP [size_of inv_p $w]
        set distance [expr {abs([switching_point $sizes INVN INVP] - $wanted)}]
        if {$best eq "" || $distance < [lindex $best 1] - 1e-9} {
            set best [list $w $distance]
        }
    }
    dict set sizes INVP [size_of inv_p [lindex $best 0]]
    return $sizes
}

# First width of a rising grid whose worst time, {corner seconds} from the
# command prefix WORST, is within LIMIT ns
proc olax::column16::smallest {widths limit what worst} {
    foreach w $widths {
        lassign [{*}$worst $w] corner time
        if {![string is double -strict $time]} {
            error "$what: time at $w um is not a number: '$time'"
        }
        if {$time <= $limit * 1e-9} {
            return $w
        }
    }
    error [format "no width of %s um meets %s within %s ns" [join $widths " "] $what $limit]
}

# Summary lines of the chosen k from its worst figures, each {corner
# value}. An access time over its target stops the tool; the largest split
# is a stretch target and is only reported.
proc olax::column16::verdict {k least most access} {
    lassign $least least_corner least
    lassign $most most_corner most
    lassign $access access_corner access
    if {![meets access $access]} {
        error [format "predicted access time %.3f ns at %s with k = %d misses the target of %s ns" \
            [expr {$access * 1e9}] $access_corner $k [dict get [target access] value]]
    }
    set summary [list [format "k = %d of %d. Predicted split %.1f mV (%s) to %.1f mV (%s), access %.3f ns (%s)." \
        $k [setting rows] [expr {$least * 1e3}] $least_corner [expr {$most * 1e3}] $most_corner \
        [expr {$access * 1e9}] $access_corner]]
    if {$k == [setting rows]} {
        lappend summary "Every replica cell is on RWL, so the split is set by the buffer's delay," \
            "which does not track the cells, rather than by the replica."
    }
    if {![meets split_max $most]} {
        lappend summary [format "The largest split misses the stretch target of %.0f mV." \
            [expr {[dict get [target split_max] value] * 1e3}]]
    }
    return $summary
}

# Worst split of each k from 1 to the rows, as pick_k takes them
proc olax::column16::candidates {design sweeps sizes cell sense} {
    set entries {}
    for {set k 1} {$k <= [setting rows]} {incr k} {
        lassign [worst $design $sweeps $sizes $cell $sense $k split min] corner split
        lappend entries [list $k $split]
    }
    return $entries
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

proc olax::column16::table_text {design sweeps sizes cell sense k} {
    set header {corner vm_v slope_v_ns data_ff replica_ff sae_ff t_replica_ns t_delay_ns sae_ns
                replica_mv delay_mv split_mv resolve_ns access_ns precharge_ns write_ns sae_rise_ns}
    set lines [list [join $header \t]]
    foreach corner [dict keys [dict get $design corners]] {
        set figures [figures $design $sweeps $corner $sizes $cell $sense $k]
        set loads [dict get $figures loads]
        lappend lines [join [list $corner \
            [format %.3f [dict get $figures vm]] \
            [format %.3f [expr {[dict get $figures slope] * 1e-9}]] \
            [format %.2f [expr {[dict get $loads data] * 1e15}]] \
            [format %.2f [expr {[dict get $loads replica] * 1e15}]] \
            [format %.2f [expr {[lindex [dict get $loads chain] 2] * 1e15}]] \
            [format %.3f [expr {[dict get $figures t_replica] * 1e9}]] \
            [format %.3f [expr {[dict get $figures t_delay] * 1e9}]] \
            [format %.3f [expr {[dict get $figures sae] * 1e9}]] \
            [format %.1f [expr {[dict get $figures replica] * 1e3}]] \
            [format %.1f [expr {[dict get $figures delay] * 1e3}]] \
            [format %.1f [expr {[dict get $figures split] * 1e3}]] \
            [format %.3f [expr {[dict get $figures resolve_at] * 1e9}]] \
            [format %.3f [expr {[dict get $figures access] * 1e9}]] \
            [format %.3f [expr {[dict get $figures restore] * 1e9}]] \
            [format %.3f [expr {[dict get $figures write] * 1e9}]] \
            [format %.3f [expr {[dict get $figures sae_rise] * 1e9}]]] \t]
    }
    join $lines \n
}

proc olax::column16::sizes_text {sizes k summary} {
    variable devices
    set rule [string repeat = 76]
    set lines [list "# $rule" \
        "# olax_column16.sizes.tcl    column and replica timer sizes chosen by olax size-column" \
        "# $rule" \
        "# Generated by `olax size-column` (tool/olax) from design/olax.dict and the" \
        "# per-corner I-V sweeps. Change the dict and rerun the tool; CI fails" \
        "# when this file differs from the tool's output." \
        {*}[lmap line $summary {string cat "# " $line}] \
        "" \
        "# replica cells with WL1 on RWL" \
        "set olax_column16_k $k" \
        "" \
        "# device  W (um)  L (um)" \
        "set olax_column16_sizes \{"]
    foreach device [dict keys $devices] {
        lassign [dict get $sizes $device] w l
        lappend lines [format "    %-7s \{w %-6s l %s\}" $device \
            [olax::size::size_text $w] [olax::size::size_text $l]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# Sizes dict and k of a sizes file: {sizes k}
proc olax::column16::read_sizes {path} {
    variable devices
    if {![file exists $path]} {
        error "sizes file $path does not exist"
    }
    set olax_column16_sizes {}
    set olax_column16_k ""
    if {[catch {source $path} message]} {
        error "sizes file $path cannot be read: $message"
    }
    if {![string is integer -strict $olax_column16_k] || $olax_column16_k < 1 || $olax_column16_k > 16} {
        error "sizes file $path gives k '$olax_column16_k', not a whole number from 1 to 16"
    }
    set sizes {}
    foreach device [dict keys $devices] {
        foreach key {w l} {
            if {[catch {dict exists $olax_column16_sizes $device $key} present] || !$present ||
                ![string is double -strict [dict get $olax_column16_sizes $device $key]]} {
                error "sizes file $path has no numeric $device $key"
            }
        }
        dict set sizes $device [list [dict get $olax_column16_sizes $device w] [dict get $olax_column16_sizes $device l]]
    }
    list $sizes $olax_column16_k
}

# SHARE 0 predicts the schematic, whose lines carry no extracted wire.
# The amplifier's latch node and resolve time stay those that olax
# size-sense predicts for the extracted amplifier.
proc olax::column16::prepare {design {share 1.0}} {
    variable widths
    variable lengths
    variable known
    variable wire_share
    set wire_share $share
    olax::sense::prepare $design
    configure $design
    set known {}
    set widths {}
    set lengths {}
    foreach role [lsort -unique [dict values $olax::column16::devices]] {
        dict set widths $role [dict get $design column_grid $role w]
        dict set lengths $role [dict get $design column_grid $role l]
    }
}

proc olax::column16::run {design sweeps bitcell_path sense_path sizes_path tsv_path} {
    prepare $design
    set cell [olax::size::read_sizes $bitcell_path]
    set sense [olax::sense::read_sizes $sense_path]
    if {[dict get $cell Q5] ne [dict get $cell Q4]} {
        error "bit cell Q5 differs from Q4, and the bitline load assumes one access size"
    }

    puts "olax size-column: precharge, write stack, threshold inverter and SAE buffer"
    set sizes [choose $design $sweeps $cell $sense]
    set entries [candidates $design $sweeps $sizes $cell $sense]
    foreach entry $entries {
        lassign $entry k split
        puts [format "  k %2d  least split %6.1f mV" $k [expr {$split * 1e3}]]
    }
    set k [pick_k $entries]
    lassign [worst $design $sweeps $sizes $cell $sense $k split min] least_corner least
    lassign [worst $design $sweeps $sizes $cell $sense $k split max] most_corner most
    lassign [worst $design $sweeps $sizes $cell $sense $k access max] access_corner access
    set summary [verdict $k [list $least_corner $least] [list $most_corner $most] [list $access_corner $access]]
    set table [table_text $design $sweeps $sizes $cell $sense $k]

    file mkdir [file dirname $tsv_path]
    olax::sweep::write_text $tsv_path "$table\n"
    file mkdir [file dirname $sizes_path]
    olax::sweep::write_text $sizes_path [sizes_text $sizes $k $summary]

    puts ""
    puts [join $summary \n]
    puts ""
    puts "predicted column figures"
    puts $table
    puts "sizes written to $sizes_path, predictions to $tsv_path"
}

# Predictions of a sizes file on the schematic's loads, with no wire
proc olax::column16::predict_schematic {design sweeps bitcell_path sense_path sizes_path tsv_path} {
    prepare $design 0.0
    set cell [olax::size::read_sizes $bitcell_path]
    set sense [olax::sense::read_sizes $sense_path]
    lassign [read_sizes $sizes_path] sizes k
    set table [table_text $design $sweeps $sizes $cell $sense $k]
    file mkdir [file dirname $tsv_path]
    olax::sweep::write_text $tsv_path "$table\n"
    puts "predicted column figures of $sizes_path on schematic loads"
    puts $table
    puts "predictions written to $tsv_path"
}
