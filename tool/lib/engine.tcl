# ============================================================================
# engine.tcl    load-line transfer curves, butterflies and cell figures
# ============================================================================
# A half cell is a list of terms {table coefficient a_kind a_value b_kind
# ?shift?}. a_kind is input (a = V1), supply (a = supply - V1) or fixed
# (a = a_value), and b_kind is node (b = V2) or supply (b = supply - V2).
# A shift (V) raises the device's threshold by moving a down, so it acts
# on terms whose a is the gate drive. Each term adds coefficient times the
# table's current into the output node, and V2 is where the sum is zero.

namespace eval olax::engine {
    variable settings {}
}

proc olax::engine::configure {design} {
    variable settings
    set settings [dict get $design engine]
    dict set settings vdd [dict get $design vdd]
    dict set settings shift [dict get $design mismatch shift]
}

proc olax::engine::setting {key} {
    variable settings
    dict get $settings $key
}

# ----------------------------------------------------------------------------
# Half cells
# ----------------------------------------------------------------------------

# mode is hold, read or write; bitline is the level on this side's bitline.
# shifts gives threshold shifts (V) of Q1 to Q4 in read mode; Q4's shift
# picks the access table swept at a gate that much lower or higher, so it
# must be the dict's mismatch shift either way.
proc olax::engine::half_cell {sizes mode bitline {shifts {}}} {
    foreach device {Q1 Q2 Q3 Q4 Q5} {
        set w($device) [dict get $sizes $device w]
        set l($device) [dict get $sizes $device l]
    }
    set terms [list \
        [list [olax::tables::key pd $w(Q1) $l(Q1)] -1 input 0 node] \
        [list [olax::tables::key pu $w(Q2) $l(Q2)] 1 supply 0 supply]]
    if {$mode eq "write"} {
        lappend terms [list [olax::tables::key pu2off $w(Q3) $l(Q3)] 1 input 0 node]
    } else {
        lappend terms [list [olax::tables::key pu2on $w(Q3) $l(Q3)] 1 supply 0 supply]
    }
    set q4 [expr {$mode eq "hold" ? "axoff" : "axon"}]
    set q5 [expr {$mode eq "write" ? "axon" : "axoff"}]
    if {[dict size $shifts]} {
        if {$mode ne "read"} {
            error "threshold shifts are predicted in read mode only, not in $mode"
        }
        set q4 [access_table [dict get $shifts Q4]]
        foreach index {0 1 2} device {Q1 Q2 Q3} {
            lset terms $index [linsert [lindex $terms $index] end [dict get $shifts $device]]
        }
    }
    lappend terms [list [olax::tables::key $q4 $w(Q4) $l(Q4)] 1 fixed $bitline node]
    lappend terms [list [olax::tables::key $q5 $w(Q5) $l(Q5)] 1 fixed $bitline node]
    return $terms
}

# Access table of a read-mode threshold shift: the gate lower by the
# shift for a higher threshold
proc olax::engine::access_table {shift} {
    set step [setting shift]
    if {abs($shift) < 1e-12} {
        return axon
    }
    if {abs($shift - $step) < 1e-12} {
        return axonlo
    }
    if {abs($shift + $step) < 1e-12} {
        return axonhi
    }
    error "Q4 threshold shift $shift V is not 0 or the swept shift of ±$step V"
}

# ----------------------------------------------------------------------------
# Node solution
# ----------------------------------------------------------------------------

# Rows of the terms at input V1, added into one row along V2 and one
# along supply - V2, each starting from the given sums. On the sweep grid
# (supply = VDD) a row along supply - V2 is the reversed row along V2, so
# every term lands in the node row.
proc olax::engine::rows_at {terms supply input {node {}} {mirrored {}}} {
    set folded [expr {abs($supply - [setting vdd]) < 1e-12}]
    foreach term $terms {
        lassign $term name coefficient a_kind a_value b_kind shift
        switch -- $a_kind {
            input  {set a $input}
            supply {set a [expr {$supply - $input}]}
            fixed  {set a $a_value}
        }
        if {$shift ne "" && $shift != 0} {
            set a [expr {$a - $shift}]
        }
        if {$b_kind eq "node"} {
            set node [accumulate $node $name $a $coefficient 0]
        } elseif {$folded} {
            set node [accumulate $node $name $a $coefficient 1]
        } else {
            set mirrored [accumulate $mirrored $name $a $coefficient 0]
        }
    }
    return [list $node $mirrored]
}

# Adds coefficient times the table's row at a to a sum, reversed along b
# where asked
proc olax::engine::accumulate {sum name a coefficient reversed} {
    lassign [olax::tables::bracket_beyond $name $a] low high fraction
    if {$reversed} {
        set low [lreverse $low]
        set high [lreverse $high]
    }
    if {$fraction == 0} {
        if {![llength $sum]} {
            return [lmap value $low {expr {$coefficient * $value}}]
        }
        return [lmap total $sum value $low {expr {$total + $coefficient * $value}}]
    }
    if {![llength $sum]} {
        return [lmap first $low second $high {expr {$coefficient * ($first + $fraction * ($second - $first))}}]
    }
    lmap total $sum first $low second $high {expr {$total + $coefficient * ($first + $fraction * ($second - $first))}}
}

proc olax::engine::node_current {nodes mirrored_rows supply v2} {
    set total 0.0
    foreach row $nodes {
        set total [expr {$total + [olax::tables::along $row $v2]}]
    }
    set b [expr {$supply - $v2}]
    foreach row $mirrored_rows {
        set total [expr {$total + [olax::tables::along $row $b]}]
    }
    return $total
}

# The current into the node falls as V2 rises. Where the sum keeps one
# sign the node sits at that rail. The rows of the second pair are added
# to the first. The sum is linear between the grid points of V2 and of
# supply - V2, so the balance is bracketed on those points and solved in
# its interval.
proc olax::engine::solve {node mirrored supply {extra_node {}} {extra_mirrored {}}} {
    if {![llength $mirrored] && ![llength $extra_mirrored] && abs($supply - [setting vdd]) < 1e-12} {
        if {![llength $extra_node]} {
            set extra_node [lrepeat [llength $node] 0.0]
        }
        return [grid_root $node $extra_node]
    }
    set nodes {}
    set mirrored_rows {}
    foreach row [list $node $extra_node] {
        if {[llength $row]} {
            lappend nodes $row
        }
    }
    foreach row [list $mirrored $extra_mirrored] {
        if {[llength $row]} {
            lappend mirrored_rows $row
        }
    }
    set at_low [node_current $nodes $mirrored_rows $supply 0.0]
    if {$at_low <= 0} {
        return 0.0
    }
    set at_high [node_current $nodes $mirrored_rows $supply $supply]
    if {$at_high >= 0} {
        return $supply
    }
    set bounds [list 0.0 $at_low $supply $at_high]
    set step $olax::tables::step
    set first 0
    set last [expr {int(ceil($supply / $step - 1e-9))}]
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        set bounds [narrow $nodes $mirrored_rows $supply [expr {$middle * $step}] $bounds]
        if {[lindex $bounds 0] == $middle * $step} {
            set first $middle
        } else {
            set last $middle
        }
    }

    # a grid point of supply - V2 inside the interval
    lassign $bounds low
    set offset [expr {$supply - $step * floor($supply / $step + 1e-9)}]
    if {$offset > 1e-12 && $low + $offset < [lindex $bounds 2] - 1e-12} {
        set bounds [narrow $nodes $mirrored_rows $supply [expr {$low + $offset}] $bounds]
    }
    lassign $bounds low at_low high at_high
    expr {$low + ($high - $low) * $at_low / ($at_low - $at_high)}
}

# The interval {low current high current} with V2 as its new low end when
# the current there is still positive, else as its new high end
proc olax::engine::narrow {nodes mirrored_rows supply v2 bounds} {
    set current [node_current $nodes $mirrored_rows $supply $v2]
    if {$current > 0} {
        return [lreplace $bounds 0 1 $v2 $current]
    }
    lreplace $bounds 2 3 $v2 $current
}

# Zero of the sum of two rows on the sweep grid, linear between points
proc olax::engine::grid_root {first second} {
    set low 0
    set high [expr {[llength $first] - 1}]
    set at_low [expr {[lindex $first $low] + [lindex $second $low]}]
    if {$at_low <= 0} {
        return 0.0
    }
    set at_high [expr {[lindex $first $high] + [lindex $second $high]}]
    if {$at_high >= 0} {
        return [expr {$high * $olax::tables::step}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set current [expr {[lindex $first $middle] + [lindex $second $middle]}]
        if {$current > 0} {
            set low $middle
            set at_low $current
        } else {
            set high $middle
            set at_high $current
        }
    }
    expr {($low + $at_low / ($at_low - $at_high)) * $olax::tables::step}
}

proc olax::engine::output {terms supply input} {
    set input [expr {min(max($input, 0.0), $supply)}]
    solve {*}[rows_at $terms $supply $input] $supply
}

# Rows of the terms that follow the input, at every input of a curve. The
# write trip draws a dozen curves that differ only in their bitline, so
# the last set is kept.
proc olax::engine::input_rows {terms supply} {
    variable last_rows
    set key [list $olax::tables::corner $olax::tables::folder $terms $supply [setting inputs]]
    if {[info exists last_rows] && [lindex $last_rows 0] eq $key} {
        return [lindex $last_rows 1]
    }
    set count [setting inputs]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set input [expr {min(max($supply * $index / ($count - 1.0), 0.0), $supply)}]
        lappend rows [rows_at $terms $supply $input]
    }
    set last_rows [list $key $rows]
    return $rows
}

# Transfer curve on inputs evenly spaced from 0 to the supply. Terms of a
# fixed level are looked up once for the whole curve.
proc olax::engine::curve {terms supply} {
    set fixed {}
    set varying {}
    foreach term $terms {
        if {[lindex $term 2] eq "fixed"} {
            lappend fixed $term
        } else {
            lappend varying $term
        }
    }
    lassign [rows_at $fixed $supply 0.0] fixed_node fixed_mirrored
    set outputs {}
    foreach pair [input_rows $varying $supply] {
        lassign $pair node mirrored
        lappend outputs [solve $node $mirrored $supply $fixed_node $fixed_mirrored]
    }
    return $outputs
}

# ----------------------------------------------------------------------------
# Butterfly and noise margin
# ----------------------------------------------------------------------------

# Inputs beyond the rails keep the output at the rail, so the outer
# crossings at the stable points fall inside the sampled range.
proc olax::engine::extended {inputs outputs supply} {
    set step [expr {[lindex $inputs 1] - [lindex $inputs 0]}]
    set extra [expr {int(ceil([setting extend] * $supply / $step))}]
    set before {}
    set after {}
    set first [lindex $outputs 0]
    set last [lindex $outputs end]
    for {set index $extra} {$index >= 1} {incr index -1} {
        lappend before [list [expr {[lindex $inputs 0] - $index * $step}] $first]
    }
    for {set index 1} {$index <= $extra} {incr index} {
        lappend after [list [expr {[lindex $inputs end] + $index * $step}] $last]
    }
    concat $before [lmap input $inputs output $outputs {list $input $output}] $after
}

# Resamples points {d sum} with rising d at the given abscissae
proc olax::engine::resample {points abscissae} {
    set values {}
    set index 0
    set last [expr {[llength $points] - 2}]
    foreach d $abscissae {
        while {$index < $last && [lindex $points $index+1 0] < $d} {
            incr index
        }
        lassign [lindex $points $index] d0 s0
        lassign [lindex $points $index+1] d1 s1
        lappend values [expr {$s0 + ($d - $d0) * ($s1 - $s0) / ($d1 - $d0)}]
    }
    return $values
}

# Curve A holds QR against QL, curve B QL against QR, both sampled on the
# same inputs. Returns {d gap ql_a qr_a ql_b qr_b} on a common abscissa
# d = QL - QR, with gap the rotated distance divided by sqrt(2).
proc olax::engine::butterfly {inputs curve_a curve_b supply} {
    set points_a {}
    foreach point [extended $inputs $curve_a $supply] {
        lassign $point x y
        lappend points_a [list [expr {$x - $y}] [expr {$x + $y}]]
    }
    set points_b {}
    foreach point [lreverse [extended $inputs $curve_b $supply]] {
        lassign $point x y
        lappend points_b [list [expr {$y - $x}] [expr {$x + $y}]]
    }
    foreach points [list $points_a $points_b] {
        for {set index 1} {$index < [llength $points]} {incr index} {
            if {[lindex $points $index 0] <= [lindex $points $index-1 0]} {
                error "a transfer curve rises with its input, so the butterfly cannot be resampled"
            }
        }
    }
    set low [expr {max([lindex $points_a 0 0], [lindex $points_b 0 0])}]
    set high [expr {min([lindex $points_a end 0], [lindex $points_b end 0])}]
    set count [setting abscissa]
    set abscissae {}
    for {set index 0} {$index < $count} {incr index} {
        lappend abscissae [expr {$low + ($high - $low) * $index / ($count - 1.0)}]
    }
    set sum_a [resample $points_a $abscissae]
    set sum_b [resample $points_b $abscissae]
    set result [dict create d $abscissae]
    dict set result gap [lmap a $sum_a b $sum_b {expr {0.5 * ($a - $b)}}]
    dict set result ql_a [lmap d $abscissae a $sum_a {expr {0.5 * ($a + $d)}}]
    dict set result qr_a [lmap d $abscissae a $sum_a {expr {0.5 * ($a - $d)}}]
    dict set result ql_b [lmap d $abscissae b $sum_b {expr {0.5 * ($b + $d)}}]
    dict set result qr_b [lmap d $abscissae b $sum_b {expr {0.5 * ($b - $d)}}]
    return $result
}

# Crossings of the gap with their abscissa and sense: rise is a stable
# point (gap from negative to positive), fall the metastable one.
proc olax::engine::crossings {wings} {
    set found {}
    set last_sense 0
    set last_d 0
    set last_gap 0
    foreach d [dict get $wings d] gap [dict get $wings gap] {
        set sense [expr {$gap > 0 ? 1 : ($gap < 0 ? -1 : 0)}]
        if {$sense != 0} {
            if {$last_sense != 0 && $sense != $last_sense} {
                set where [expr {$last_d + ($d - $last_d) * $last_gap / ($last_gap - $gap)}]
                lappend found [list $where [expr {$sense > 0 ? "rise" : "fall"}]]
            }
            set last_sense $sense
            set last_d $d
            set last_gap $gap
        }
    }
    return $found
}

# The smaller lobe's largest square, searched between consecutive
# crossings; negative when monostable (the largest gap of the wrong sign
# inside the supply square). Returns {snm crossings lobes}.
proc olax::engine::noise_margin {wings supply} {
    set slack 1e-3
    set low [expr {-$slack}]
    set high [expr {$supply + $slack}]
    set lobes {}
    set count 0
    set last_sense 0
    set peak 0.0
    set wrong -1.0
    foreach d [dict get $wings d] gap [dict get $wings gap] \
            ql_a [dict get $wings ql_a] qr_a [dict get $wings qr_a] \
            ql_b [dict get $wings ql_b] qr_b [dict get $wings qr_b] {
        set sense [expr {$gap > 0 ? 1 : ($gap < 0 ? -1 : 0)}]
        if {$sense != 0} {
            if {$last_sense != 0 && $sense != $last_sense} {
                if {$count > 0} {
                    lappend lobes $peak
                }
                incr count
                set peak 0.0
            }
            set last_sense $sense
        }
        set inside 1
        foreach value [list $ql_a $qr_a $ql_b $qr_b] {
            if {$value < $low || $value > $high} {
                set inside 0
            }
        }
        if {$inside} {
            if {abs($gap) > abs($peak)} {
                set peak $gap
            }
            if {$d * $gap > 0 && abs($gap) > $wrong} {
                set wrong [expr {abs($gap)}]
            }
        }
    }
    if {$count < 1} {
        error "butterfly undecided: the curves never cross"
    }
    if {$count >= 3} {
        set snm 1e9
        set index 0
        foreach lobe $lobes {
            set expect [expr {1 - 2 * ($index % 2)}]
            if {$lobe * $expect <= 0} {
                error "butterfly undecided: lobe $index has the wrong orientation"
            }
            set snm [expr {min($snm, abs($lobe))}]
            incr index
        }
    } else {
        if {$wrong <= 0} {
            error "butterfly undecided: monostable with no gap of the wrong sign"
        }
        set snm [expr {-$wrong}]
    }
    return [list snm $snm crossings $count lobes $lobes]
}

proc olax::engine::inputs {supply} {
    set count [setting inputs]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$supply * $index / ($count - 1.0)}]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Cell figures at the open corner
# ----------------------------------------------------------------------------

# Both halves are drawn alike, so one curve serves as A and as B.
proc olax::engine::symmetric_snm {sizes mode supply bitline} {
    set terms [half_cell $sizes $mode $bitline]
    set curve [curve $terms $supply]
    set wings [butterfly [inputs $supply] $curve $curve $supply]
    noise_margin $wings $supply
}

proc olax::engine::hold_snm {sizes} {
    set vdd [setting vdd]
    dict get [symmetric_snm $sizes hold $vdd $vdd] snm
}

proc olax::engine::read_snm {sizes} {
    set vdd [setting vdd]
    dict get [symmetric_snm $sizes read $vdd $vdd] snm
}

# Writing 0 into QL over the old 1: BL at the trial level, BLB at VDD,
# VDD2 at 0. The old state survives while the butterfly keeps a stable
# crossing with QL above QR.
proc olax::engine::old_state_kept {inputs right_curve sizes bitline} {
    set vdd [setting vdd]
    set left_curve [curve [half_cell $sizes write $bitline] $vdd]
    set wings [butterfly $inputs $right_curve $left_curve $vdd]
    set found [crossings $wings]
    if {[llength $found] % 2 == 0} {
        error "write butterfly undecided at bitline $bitline V: [llength $found] crossings"
    }
    foreach crossing $found {
        lassign $crossing where sense
        if {$sense eq "rise" && $where > 0} {
            return 1
        }
    }
    return 0
}

proc olax::engine::write_trip {sizes} {
    set vdd [setting vdd]
    set inputs [inputs $vdd]
    set right_curve [curve [half_cell $sizes write $vdd] $vdd]
    if {![old_state_kept $inputs $right_curve $sizes $vdd]} {
        return $vdd
    }
    if {[old_state_kept $inputs $right_curve $sizes 0.0]} {
        error "write fails: the old state holds with the bitline at 0 V"
    }
    set low 0.0
    set high $vdd
    for {set step 0} {$step < [setting write_steps]} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[old_state_kept $inputs $right_curve $sizes $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $low
}

# Hold with VDD = VDD2 = BL = BLB at the trial supply
proc olax::engine::lobes_open {sizes supply} {
    set margin [symmetric_snm $sizes hold $supply $supply]
    expr {[dict get $margin crossings] >= 3 && [dict get $margin snm] > [setting retention_lobe]}
}

proc olax::engine::retention_voltage {sizes} {
    set vdd [setting vdd]
    set step [setting retention_step]
    if {![lobes_open $sizes $vdd]} {
        error "the hold lobes are closed at VDD"
    }
    set low $step
    if {[lobes_open $sizes $low]} {
        return $low
    }
    set high $vdd
    while {$high - $low > $step + 1e-12} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lobes_open $sizes $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# The stored state with QL low in a mode, settled by turns through the two
# halves. Returns {QL QR}.
proc olax::engine::stored_state {sizes mode} {
    set vdd [setting vdd]
    set terms [half_cell $sizes $mode $vdd]
    set low 0.0
    set high $vdd
    for {set step 0} {$step < 60} {incr step} {
        set new_high [output $terms $vdd $low]
        set new_low [output $terms $vdd $new_high]
        set change [expr {abs($new_high - $high) + abs($new_low - $low)}]
        set high $new_high
        set low $new_low
        if {$change < 1e-9} {
            break
        }
    }
    if {$change >= 1e-9 || $high - $low < 0.5 * $vdd} {
        error "the $mode state did not settle (QL $low V, QR $high V)"
    }
    list $low $high
}

# The currents that reach VSS in hold: both pull-downs (channel and drain
# junction) and the bodies of the four access devices. Returns nA.
proc olax::engine::leakage {sizes} {
    set vdd [setting vdd]
    lassign [stored_state $sizes hold] low high
    set pd [olax::tables::key pd [dict get $sizes Q1 w] [dict get $sizes Q1 l]]
    set total [expr {[olax::tables::value $pd $high $low] + [olax::tables::value $pd $low $high]}]
    foreach device {Q4 Q5} {
        set body [olax::tables::key axb [dict get $sizes $device w] [dict get $sizes $device l]]
        foreach node [list $low $high] {
            set total [expr {$total + [olax::tables::value $body $vdd $node]}]
        }
    }
    expr {$total * 1e9}
}

# The current out of BL at VDD through the access devices of the low side
# in read mode. Returns uA.
proc olax::engine::read_current {sizes} {
    set vdd [setting vdd]
    set low [lindex [stored_state $sizes read] 0]
    set total 0.0
    foreach device {Q4 Q5} table {axon axoff} {
        set key [olax::tables::key $table [dict get $sizes $device w] [dict get $sizes $device l]]
        set total [expr {$total + [olax::tables::value $key $vdd $low]}]
    }
    expr {$total * 1e6}
}
