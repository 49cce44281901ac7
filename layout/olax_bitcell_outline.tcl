# ============================================================================
# olax_bitcell_outline.tcl    rules, floor plan and outline of the bit cell
# ============================================================================
# No Magic command may appear here: tool/olax sources this file in a plain
# tclsh to predict the area that the layout script will draw.

namespace eval olax::outline {
    namespace export on_grid cuts middle
}

# Every variable of the caller's scope, as a dict.
proc olax::outline::locals {} {
    set values {}
    foreach name [uplevel 1 {info locals}] {
        dict set values $name [uplevel 1 [list set $name]]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Sizes (nm)
# ----------------------------------------------------------------------------

proc olax::outline::on_grid {value} {
    expr {int(round($value / 5.0)) * 5}
}

# A size off the 5 nm grid stops the script, because drawing it rounded
# would leave the layout different from the netlist. Returns the sizes in
# nm, {device {w W l L}}.
proc olax::outline::checked {sizes devices} {
    set checked {}
    foreach device $devices {
        foreach key {w l} {
            if {![dict exists $sizes $device $key]} {
                error "sizes file has no $device $key"
            }
            set given [dict get $sizes $device $key]
            if {![string is double -strict $given] || $given <= 0} {
                error "$device $key = $given is not a positive size in um"
            }
            set value [expr {1000.0 * $given}]
            if {abs($value - [on_grid $value]) > 1e-6} {
                error "$device $key = $given um is off the 5 nm grid"
            }
            dict set checked $device $key [on_grid $value]
        }
    }
    return $checked
}

proc olax::outline::devices {sizes} {
    set drawn {}
    dict for {device size} [checked $sizes {Q1 Q2 Q3 Q4 Q5}] {
        set index [string index $device 1]
        dict for {key value} $size {
            dict set drawn $key$index $value
        }
    }
    return $drawn
}

# ----------------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------------

proc olax::outline::rules {} {
    set cut          170    ;# licon and mcon
    set cut_space    170
    set cut_gate      60
    set cut_end       60
    set diff_cut      40
    set sd_end       [expr {$cut_gate + $cut + $cut_end}]
    set mv_space     300
    set mv_width     290
    set ndiff_ptap   370
    set hvntm_space  700
    set ptap_h       [expr {$hvntm_space - $ndiff_ptap}]
    set tap_cut      120
    set ntap_pdiff   270
    set poly_ext     130
    set poly_diff     75
    set pc_ndiff     190
    set pc_pdiff     235
    set pc_poly       50
    set pc_poly_end   80
    set li_space     170
    set li_ext        80
    set li_pad        85    ;# pads one step over the minimum area
    set m1_space     140
    set m1_cut        30
    set via           260
    set via_pad      160
    set nwell_pdiff  330
    set nwell_ndiff  340
    set nwell_ntap   330
    set diff_edge    185    ;# HVI grows this far past mv diffusion
    set poly_edge    105
    set m1_edge       70
    return [locals]
}

# Bottom edges of the contacts centred in a diffusion span. The contact
# rules are read from the caller's scope, which is the plan being built or,
# in the layout script, the global one.
proc olax::outline::cuts {bottom top} {
    upvar 1 cut cut cut_space cut_space diff_cut diff_cut
    set count [expr {max(1, ($top - $bottom - 2 * $diff_cut - $cut) / ($cut + $cut_space) + 1)}]
    set span  [expr {$count * $cut + ($count - 1) * $cut_space}]
    set first [on_grid [expr {$bottom + ($top - $bottom - $span) / 2.0}]]
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {$first + $i * ($cut + $cut_space)}]
    }
    return $edges
}

proc olax::outline::middle {edges} {
    lindex $edges [expr {[llength $edges] / 2}]
}

# ----------------------------------------------------------------------------
# Floor plan, x
# ----------------------------------------------------------------------------
# xm is the storage node column of the left half; gate A lies outside it,
# gate B towards the cell centre.

proc olax::outline::plan_x {plan} {
    dict with plan {}

    set mid_p [expr {$w2 == $w3 ? $sd_end / 2 : ($poly_diff + $mv_width + 5) / 2}]
    set mid_a [expr {$w4 == $w5 ? $sd_end / 2 : ($poly_diff + $mv_width + 5) / 2}]
    set mid_n [expr {$sd_end / 2}]

    set xm [expr {max($nwell_pdiff + $sd_end + $l2 + $mid_p,
                      $diff_edge + $sd_end + $l1 + $mid_n,
                      $diff_edge + $sd_end + $l4 + $mid_a)}]
    set centre [expr {max($xm + $mid_p + $l3 + $cut / 2 + $cut_gate,
                          $xm + $mid_a + $l5 + $sd_end + $mv_space / 2,
                          $xm + $mid_n + $mv_space / 2)}]
    set width [expr {2 * $centre}]

    set p_a_right [expr {$xm - $mid_p}]
    set p_a_left  [expr {$p_a_right - $l2}]
    set p_b_left  [expr {$xm + $mid_p}]
    set p_b_right [expr {$p_b_left + $l3}]
    set p_out     [expr {$p_a_left - $sd_end}]

    set n_a_right [expr {$xm - $mid_n}]
    set n_a_left  [expr {$n_a_right - $l1}]
    set n_out     [expr {$n_a_left - $sd_end}]

    set a_a_right [expr {$xm - $mid_a}]
    set a_a_left  [expr {$a_a_right - $l4}]
    set a_b_left  [expr {$xm + $mid_a}]
    set a_b_right [expr {$a_b_left + $l5}]
    set a_out     [expr {$a_a_left - $sd_end}]
    set a_in      [expr {$a_b_right + $sd_end}]

    set p_out_cut  [expr {$p_out + $cut_end}]
    set n_out_cut  [expr {$n_out + $cut_end}]
    set a_out_cut  [expr {$a_out + $cut_end}]
    set a_in_cut   [expr {$a_b_right + $cut_gate}]
    set mid_cut    [expr {$xm - $cut / 2}]
    set centre_cut [expr {$centre - $cut / 2}]

    # Gate contacts of the cross coupling sit at the inner end of gate B.
    set gate_cut [expr {$p_b_right - $pc_poly_end - $cut}]
    set wl1_cut  [on_grid [expr {($a_a_left + $a_a_right - $cut) / 2.0}]]
    set wl2_cut  [on_grid [expr {($a_b_left + $a_b_right - $cut) / 2.0}]]

    # The p-tap reaches as far out as the longer of the two n rows beside it,
    # which keeps a long pull-down within the latch-up distance of a tap
    # (LU.2). It never goes past both rows, because a step of the thick-oxide
    # area there grows a sliver of HVI past the cell edge.
    set ptap_cut [expr {min($a_out, $n_out) + $tap_cut}]

    return [dict remove [locals] plan]
}

# ----------------------------------------------------------------------------
# Floor plan, y
# ----------------------------------------------------------------------------

proc olax::outline::plan_y {plan} {
    dict with plan {}

    set band        [expr {$cut + 2 * $m1_cut}]
    set wl1_y       [expr {max($m1_edge, $poly_edge + $pc_poly - $m1_cut)}]
    set wl2_y       [expr {$wl1_y + $band + $m1_space}]

    set a_height    [expr {max($w4, $w5)}]
    set a_out_cuts  [cuts 0 $w4]
    set a_mid_cuts  [cuts 0 [expr {min($w4, $w5)}]]
    set a_in_cuts   [cuts 0 $w5]
    set a_pad_low   [expr {min([middle $a_out_cuts], [middle $a_in_cuts]) + $cut / 2 - $via_pad + $m1_cut / 2}]
    set a_y [expr {max($wl2_y + $m1_cut + $cut + $pc_ndiff,
                       $wl2_y + $band + $m1_space - $a_pad_low)}]

    set ptap_y      [expr {$a_y + $a_height + $ndiff_ptap}]
    set ptap_cut_y  [expr {$ptap_y + ($ptap_h - $cut) / 2}]

    set n_y         [expr {$ptap_y + $ptap_h + $ndiff_ptap}]
    set n_top       [expr {$n_y + $w1}]
    set n_cuts      [cuts $n_y $n_top]
    set n_li_top    [expr {[lindex $n_cuts end] + $cut + $li_ext}]

    set low         [expr {max($n_top + $pc_ndiff, $n_li_top + $li_space)}]
    set p_y         [expr {max($n_top + $nwell_ndiff + $nwell_pdiff, $low + $cut + $pc_pdiff)}]
    set gate_cut_y  [on_grid [expr {($low + $p_y - $pc_pdiff - $cut) / 2.0}]]

    set p_height    [expr {max($w2, $w3)}]
    set p_top       [expr {$p_y + $p_height}]
    set p_out_cuts  [cuts $p_y [expr {$p_y + $w2}]]
    set p_mid_cuts  [cuts $p_y [expr {$p_y + min($w2, $w3)}]]
    set p_in_cuts   [cuts $p_y [expr {$p_y + $w3}]]
    set p_li_top    [expr {max([lindex $p_mid_cuts end], [lindex $p_in_cuts end]) + $cut + $li_pad}]

    set node_cut_y  [expr {max($p_top + $pc_pdiff, $p_li_top + $li_space)}]
    set ntap_y      [expr {max($node_cut_y + $cut + $pc_ndiff, $p_top + $ntap_pdiff)}]
    set height      [expr {$ntap_y + $cut + $nwell_ntap}]

    return [dict remove [locals] plan]
}

# ----------------------------------------------------------------------------
# Plan and outline
# ----------------------------------------------------------------------------

# Every size, rule and floor-plan value of the drawing (nm), from the
# sizes dict of design/olax_bitcell.sizes.tcl (um).
proc olax::outline::plan {sizes} {
    plan_y [plan_x [dict merge [devices $sizes] [rules]]]
}

# {width_um height_um area_um2} of the drawn cell
proc olax::outline::size {sizes} {
    set plan   [plan $sizes]
    set width  [dict get $plan width]
    set height [dict get $plan height]
    list [expr {$width / 1000.0}] [expr {$height / 1000.0}] [expr {$width * $height / 1.0e6}]
}
