# ============================================================================
# olax_senseamp.tcl    Magic layout of the latch sense amplifier
# ============================================================================

source design/olax_bitcell.sizes.tcl
source design/olax_senseamp.sizes.tcl
source layout/olax_bitcell_outline.tcl
source layout/draw.tcl

namespace import olax::outline::on_grid olax::outline::cuts olax::outline::middle

# ----------------------------------------------------------------------------
# Sizes (nm)
# ----------------------------------------------------------------------------

# Every size is checked before anything is drawn, with the refusals of the
# bit cell: a size drawn rounded would leave the layout unlike the netlist.
proc sense_sizes {sizes} {
    set drawn {}
    dict for {device size} [olax::outline::checked $sizes {PAIR LATCH TAIL ISO OUTN OUTP}] {
        dict for {key value} $size {
            dict set drawn [string tolower $device]_$key $value
        }
    }

    # The pair and the tail are drawn as two fingers each.
    foreach device {PAIR TAIL} {
        set name  [string tolower $device]
        set whole [dict get $drawn ${name}_w]
        if {$whole % 10 != 0} {
            error "$device w = [dict get $sizes $device w] um does not split into two fingers on the 5 nm grid"
        }
        dict set drawn ${name}_finger [expr {$whole / 2}]
    }

    # One poly column is the gate of a pair device and of a latch device.
    if {[dict get $drawn pair_l] != [dict get $drawn latch_l]} {
        error "PAIR l and LATCH l differ, but the pair and latch gates share one poly column"
    }
    return $drawn
}

set sizes [sense_sizes $olax_senseamp_sizes]
dict with sizes {}

# ----------------------------------------------------------------------------
# Rules and column (nm)
# ----------------------------------------------------------------------------

set rules [olax::outline::rules]
dict with rules {}
set poly_space 210
set poly_width 150
set hvi_width  840

# The amplifier takes the bit cell's width and bit line tracks, so that it
# abuts the foot of a column.
set column [olax::outline::plan $olax_bitcell_sizes]
set width  [on_grid [expr {1000.0 * [lindex [olax::outline::size $olax_bitcell_sizes] 0]}]]
set bl_x   [expr {[dict get $column a_out_cut] + $cut / 2}]
set centre [expr {$width / 2}]
set half   [expr {$sd_end / 2}]

# ----------------------------------------------------------------------------
# Floor plan, x (left half; the right half is its mirror image)
# ----------------------------------------------------------------------------
# The inner gate of every strip sits one contacted region left of the centre
# line, where the tail node and the latch source lie.

set gate_right [expr {$centre - $half}]

# A region between two gates of unequal widths is longer, so that the wider
# diffusion still reaches a full diffusion width past its gate after the step.
proc between {width_a width_b} {
    global sd_end poly_diff mv_width
    expr {$width_a == $width_b ? $sd_end : max($sd_end, $poly_diff + $mv_width)}
}

# input pair, latch and isolation
set pair_left  [expr {$gate_right - $pair_l}]
set node_left  [expr {$pair_left - $sd_end}]
set iso_right  [expr {$pair_left - [between $iso_w $latch_w]}]
set iso_left   [expr {$iso_right - $iso_l}]
set bl_left    [expr {$iso_left - $sd_end}]

# pair dummies
set dummy_right      [expr {$node_left - $mv_space}]
set dummy_gate_right [expr {$dummy_right - $sd_end}]
set dummy_gate_left  [expr {$dummy_gate_right - $pair_l}]
set dummy_left       [expr {$dummy_gate_left - $sd_end}]

# tail strip: output NMOS | VSS | tail
set tail_left  [expr {$gate_right - $tail_l}]
set outn_right [expr {$tail_left - [between $outn_w $tail_finger]}]
set outn_left  [expr {$outn_right - $outn_l}]
set out_left   [expr {$outn_left - $sd_end}]

# Output PMOS, turned so that its width runs along x at the cell edge. Its
# gate turns down beside the bit line diffusion to a contact in the well gap.
set outp_left  $nwell_pdiff
set outp_right [expr {$outp_left + $outp_w}]
set turn_left  [expr {$outp_right + $poly_diff}]
set turn_right [expr {$bl_left - $poly_diff}]
set turn_cut   [expr {$turn_left + $pc_poly}]
set turn_pad   [expr {$turn_cut + $cut + $pc_poly}]

# contact columns
set node_cut    [expr {$pair_left - $cut_gate - $cut}]
set bl_cut      [expr {$bl_left + $cut_end}]
set out_cut     [expr {$out_left + $cut_end}]
set vss_cut     [expr {$tail_left - $cut_gate - $cut}]
set centre_cut  [expr {$centre - $cut / 2}]
set dummy_cut   [expr {$dummy_left + $cut_end}]
set dummy_inner [expr {$dummy_right - $cut_end - $cut}]
set pair_cut    [on_grid [expr {($pair_left + $gate_right - $cut) / 2.0}]]
set dummy_pc    [on_grid [expr {($dummy_gate_left + $dummy_gate_right - $cut) / 2.0}]]
set iso_pc      [on_grid [expr {($iso_left + $iso_right - $cut) / 2.0}]]
set outn_pc     [on_grid [expr {($outn_left + $outn_right - $cut) / 2.0}]]
set mirror_pc   [expr {$width - $pair_cut - $cut}]

foreach {what edge limit} [list \
        "the pair dummy"       $dummy_left $diff_edge \
        "the tail strip"       $out_left   $diff_edge \
        "the output PMOS gate" $turn_right [expr {$turn_left + $poly_width}]] {
    if {$edge < $limit} {
        error "$what does not fit in the column width of [expr {$width / 1000.0}] um"
    }
}

# ----------------------------------------------------------------------------
# Floor plan, y (bottom to top)
# ----------------------------------------------------------------------------

proc li_top {edges} {
    global cut li_ext
    expr {[lindex $edges end] + $cut + $li_ext}
}

proc li_bottom {edges} {
    global li_ext
    expr {[lindex $edges 0] - $li_ext}
}

# p-tap and VSS rail. Magic widens a thick-oxide area narrower than 0.84 um
# to that width, so the lone tap strip sits high enough to keep it inside.
set ptap_y     [expr {max($diff_edge, ($hvi_width - $ptap_h) / 2)}]
set ptap_top   [expr {$ptap_y + $ptap_h}]
set ptap_cut_y [expr {$ptap_y + ($ptap_h - $cut) / 2}]
set vss_top    [expr {$ptap_cut_y + $cut + $m1_cut}]

# gate contacts of the tail strip, below it
set pad_half [expr {$via_pad - $m1_cut / 2}]
set low_pc [expr {max($ptap_top + $pc_pdiff,
                      $ptap_cut_y + $cut + $li_space + $li_ext,
                      $vss_top + $m1_space + $pad_half - $cut / 2)}]

# tail strip
set tail_y     [expr {max($ptap_top + $ndiff_ptap,
                          $low_pc + $cut + $pc_ndiff,
                          $low_pc + $cut + $li_space - [li_bottom [cuts 0 $tail_finger]])}]
set out_cuts   [cuts $tail_y [expr {$tail_y + $outn_w}]]
set vss_cuts   [cuts $tail_y [expr {$tail_y + min($outn_w, $tail_finger)}]]
set tail_cuts  [cuts $tail_y [expr {$tail_y + $tail_finger}]]

# Below the lower pair row: its gate contacts, clear of the tail gates'
# end caps in the same columns.
set row2_pc    [expr {max(max([li_top $out_cuts], [li_top $vss_cuts], [li_top $tail_cuts]) + $li_space + $li_ext,
                          $tail_y + $tail_finger + $poly_ext + $poly_space + $pc_poly)}]
set row2_y     [expr {max($row2_pc + $cut + $pc_ndiff,
                          $row2_pc + $cut + $li_space - [li_bottom [cuts 0 $pair_finger]])}]
set row2_top   [expr {$row2_y + $pair_finger}]
set row2_cuts  [cuts $row2_y $row2_top]

# Between the rows: the one crossing of SL and SLB. Each lower-row drain
# meets the upper-row gate of its own net on li, and two metal 1 arms, one
# above the other, take each pair to its trunk on the far side. The upper
# row's gate contacts clear the lower row's gate end caps.
set arm_step   [expr {$cut + 4 * $m1_cut + $m1_space}]
set link_pc    [expr {$row2_top + $poly_ext + $poly_space + $pc_poly}]
set sl_arm     [expr {$link_pc + $cut / 2 - ($arm_step + $cut) / 2}]
set slb_arm    [expr {$sl_arm + $arm_step}]
set link_top   [expr {$slb_arm + $cut}]
set row1_y     [expr {max($link_pc + $cut + $pc_ndiff,
                          $link_top + $li_space - [li_bottom [cuts 0 $pair_finger]])}]
set row1_top   [expr {$row1_y + $pair_finger}]
set row1_cuts  [cuts $row1_y $row1_top]

# Well gap: the output PMOS gate contacts, clear of the dummy gates' end caps.
set turn_pc [expr {max($row1_top + $pc_ndiff,
                       [li_top $row1_cuts] + $li_space,
                       $row1_top + $poly_ext + $poly_space + $pc_poly_end)}]

# PMOS strip and output PMOS
set p_y        [expr {max($turn_pc + $cut + $pc_pdiff,
                          $row1_top + $nwell_ndiff + $nwell_pdiff,
                          $turn_pc + $cut + $li_space - [li_bottom [cuts 0 [expr {min($iso_w, $latch_w)}]]])}]
set bl_cuts    [cuts $p_y [expr {$p_y + $iso_w}]]
set node_cuts  [cuts $p_y [expr {$p_y + min($iso_w, $latch_w)}]]
set vdd_cuts   [cuts $p_y [expr {$p_y + $latch_w}]]
set outp_drain [expr {$p_y + $cut_end}]
set outp_gate  [expr {$p_y + $sd_end}]
set outp_top   [expr {$outp_gate + $outp_l + $sd_end}]
set outp_vdd   [expr {$outp_top - $cut_end - $cut}]
set p_top      [expr {max($p_y + $iso_w, $p_y + $latch_w, $outp_top)}]

# SAE line, n-tap and VDD rail
set sae_pc  [expr {$p_top + $pc_pdiff}]
set sae_via [expr {$sae_pc + $cut / 2}]
set ntap_y  [expr {max($sae_via + $pad_half + $m1_space + $m1_cut,
                       $sae_pc + $cut + $m1_cut + $m1_space + $m1_cut,
                       $p_top + $ntap_pdiff)}]
set height  [expr {$ntap_y + $cut + $nwell_ntap}]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# A rectangle that straddles the centre line, given by its left half.
proc across {layer x1 y1 y2} {
    global width
    rect $layer $x1 $y1 [expr {$width - $x1}] $y2
}

# Contacts and their li column, one region.
proc contacts {type x edges} {
    global cut li_ext
    foreach y $edges {
        square $type $x $y
    }
    rect li $x [expr {[lindex $edges 0] - $li_ext}] [expr {$x + $cut}] [expr {[lindex $edges end] + $cut + $li_ext}]
}

# A gate contact with its li pad, stretched along the given direction.
proc gate_contact {x y along} {
    global cut li_ext
    square pc $x $y
    if {$along eq "x"} {
        rect li [expr {$x - $li_ext}] $y [expr {$x + $cut + $li_ext}] [expr {$y + $cut}]
    } else {
        rect li $x [expr {$y - $li_ext}] [expr {$x + $cut}] [expr {$y + $cut + $li_ext}]
    }
}

# An mcon with its metal, stretched along the given direction.
proc mcon_at {x y along} {
    global cut m1_cut
    set long [expr {2 * $m1_cut}]
    square mcon $x $y
    if {$along eq "x"} {
        rect m1 [expr {$x - $long}] [expr {$y - $m1_cut}] [expr {$x + $cut + $long}] [expr {$y + $cut + $m1_cut}]
    } else {
        rect m1 [expr {$x - $m1_cut}] [expr {$y - $long}] [expr {$x + $cut + $m1_cut}] [expr {$y + $cut + $long}]
    }
}

# A via1 centred on (cx, cy) with its metal 1 and metal 2 pads.
proc via_at {cx cy} {
    global via via_pad pad_half
    rect m1 [expr {$cx - $via_pad}] [expr {$cy - $pad_half}] [expr {$cx + $via_pad}] [expr {$cy + $pad_half}]
    rect via [expr {$cx - $via / 2}] [expr {$cy - $via / 2}] [expr {$cx + $via / 2}] [expr {$cy + $via / 2}]
    rect m2 [expr {$cx - $via_pad}] [expr {$cy - $via / 2}] [expr {$cx + $via_pad}] [expr {$cy + $via / 2}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
cellname create olax_senseamp
load olax_senseamp

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------

rect nwell 0 [expr {$p_y - $nwell_pdiff}] $width $height

# n-tap under the VDD rail
rect mvnsd $nwell_ntap $ntap_y [expr {$width - $nwell_ntap}] [expr {$ntap_y + $cut}]
set ntap_cuts [tap_cuts mvnsc $nwell_ntap $ntap_y]

# p-tap under the VSS rail
rect mvpsd $diff_edge $ptap_y [expr {$width - $diff_edge}] $ptap_top
set ptap_cuts [tap_cuts mvpsc $diff_edge $ptap_cut_y]

# ----------------------------------------------------------------------------
# Diffusion
# ----------------------------------------------------------------------------

# tail strip: QB | OUTNL | VSS | tail | TAIL | tail | VSS | OUTNR | Q
strip mvndiff $tail_y $out_left $outn_right $tail_left $centre $outn_w $tail_finger

# Pair rows between their dummies, upper SL | PAIRL | TAIL | PAIRR | SLB and
# lower SLB | PAIRR | TAIL | PAIRL | SL: each device has one finger in each
# row and the two share one centroid.
foreach y [list $row2_y $row1_y] {
    across mvndiff $node_left $y [expr {$y + $pair_finger}]
    pair mvndiff $dummy_left $y $dummy_right [expr {$y + $pair_finger}]
}

# PMOS strip: BL | ISOL | SL | LATCHL | VDD | LATCHR | SLB | ISOR | BLB
strip mvpdiff $p_y $bl_left $iso_right $pair_left $centre $iso_w $latch_w

# output PMOS: QB below the gate, VDD above
pair mvpdiff $outp_left $p_y $outp_right $outp_top

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

set low_bar  [expr {$low_pc - $pc_poly}]
set low_high [expr {$low_pc + $cut + $pc_poly}]

# tail gates on one bar, output NMOS gates to their own contacts
pair poly $tail_left $low_bar $gate_right [expr {$tail_y + $tail_finger + $poly_ext}]
across poly $tail_left $low_bar $low_high
pair poly $outn_left $low_bar $outn_right [expr {$tail_y + $outn_w + $poly_ext}]

# lower pair row: gates down to their contacts
pair poly $pair_left [expr {$row2_pc - $pc_poly}] $gate_right [expr {$row2_top + $poly_ext}]

# upper pair row and latch: one column per gate, from its contact below
# the upper row through the well gap
set latch_top [expr {$p_y + $latch_w + $poly_ext}]
pair poly $pair_left [expr {$link_pc - $pc_poly}] $gate_right $latch_top

# dummies: both rows on one column, tied down below the lower row
pair poly $dummy_gate_left [expr {$row2_pc - $pc_poly}] $dummy_gate_right [expr {$row1_top + $poly_ext}]

# isolation gates up to the SAE line
pair poly $iso_left [expr {$p_y - $poly_ext}] $iso_right [expr {$sae_pc + $cut + $pc_poly}]

# output PMOS gates across the turned strip, then down to their contacts
set gate_top [expr {$outp_gate + $outp_l}]
pair poly [expr {$outp_left - $poly_ext}] $outp_gate $turn_right $gate_top
pair poly $turn_left [expr {$turn_pc - $pc_poly_end}] $turn_right $gate_top
pair poly $turn_left [expr {$turn_pc - $pc_poly_end}] $turn_pad [expr {$turn_pc + $cut + $pc_poly_end}]

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

# tail strip
contacts mvndc $out_cut $out_cuts
contacts mvndc [expr {$width - $out_cut - $cut}] $out_cuts
contacts mvndc $vss_cut $vss_cuts
contacts mvndc [expr {$width - $vss_cut - $cut}] $vss_cuts
contacts mvndc $centre_cut $tail_cuts

# pair rows and dummies
foreach edges [list $row2_cuts $row1_cuts] {
    contacts mvndc $node_cut $edges
    contacts mvndc [expr {$width - $node_cut - $cut}] $edges
    contacts mvndc $centre_cut $edges
    foreach x [list $dummy_cut $dummy_inner] {
        foreach y $edges {
            pair mvndc $x $y [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

# PMOS strip
contacts mvpdc $bl_cut $bl_cuts
contacts mvpdc [expr {$width - $bl_cut - $cut}] $bl_cuts
contacts mvpdc $node_cut $node_cuts
contacts mvpdc [expr {$width - $node_cut - $cut}] $node_cuts
contacts mvpdc $centre_cut $vdd_cuts

# output PMOS, QB and VDD rows
set outp_cuts [cuts $outp_left $outp_right]
foreach y [list $outp_drain $outp_vdd] {
    foreach x $outp_cuts {
        pair mvpdc $x $y [expr {$x + $cut}] [expr {$y + $cut}]
    }
    pair li [expr {[lindex $outp_cuts 0] - $li_ext}] $y [expr {[lindex $outp_cuts end] + $cut + $li_ext}] [expr {$y + $cut}]
}

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

# tail bar (SAE) and output NMOS gates (SL, SLB)
gate_contact $centre_cut $low_pc x
gate_contact $outn_pc $low_pc y
gate_contact [expr {$width - $outn_pc - $cut}] $low_pc y

# lower pair row: left gate SL, right gate SLB; dummies VSS
gate_contact $pair_cut $row2_pc y
gate_contact $mirror_pc $row2_pc y
gate_contact $dummy_pc $row2_pc x
gate_contact [expr {$width - $dummy_pc - $cut}] $row2_pc x

# pair and latch columns: left column SLB, right column SL
gate_contact $pair_cut $link_pc y
gate_contact $mirror_pc $link_pc y

# output PMOS gates: left SL, right SLB
gate_contact $turn_cut $turn_pc x
gate_contact [expr {$width - $turn_cut - $cut}] $turn_pc x

# isolation gates
gate_contact $iso_pc $sae_pc x
gate_contact [expr {$width - $iso_pc - $cut}] $sae_pc x

# ----------------------------------------------------------------------------
# Local interconnect
# ----------------------------------------------------------------------------

set mirror_node [expr {$width - $node_cut - $cut}]

# VSS: tail strip sources and dummy columns down to the p-tap
rect li [expr {[lindex $ptap_cuts 0] - $li_ext}] $ptap_cut_y [expr {[lindex $ptap_cuts end] + $cut + $li_ext}] [expr {$ptap_cut_y + $cut}]
pair li $vss_cut $ptap_cut_y [expr {$vss_cut + $cut}] [lindex $vss_cuts 0]
pair li $dummy_cut $ptap_cut_y [expr {$dummy_cut + $cut}] [li_top $row1_cuts]
pair li $dummy_inner $row2_pc [expr {$dummy_inner + $cut}] [li_top $row1_cuts]
pair li $dummy_cut $row2_pc [expr {$dummy_inner + $cut}] [expr {$row2_pc + $cut}]

# VDD: latch source and output PMOS sources up to the n-tap
rect li [expr {[lindex $ntap_cuts 0] - $li_ext}] $ntap_y [expr {[lindex $ntap_cuts end] + $cut + $li_ext}] [expr {$ntap_y + $cut}]
rect li $centre_cut [lindex $vdd_cuts end] [expr {$centre_cut + $cut}] $ntap_y
set vdd_column [lindex $outp_cuts 0]
pair li $vdd_column $outp_vdd [expr {$vdd_column + $cut}] $ntap_y

# TAIL: the three centre regions
rect li $centre_cut [lindex $tail_cuts 0] [expr {$centre_cut + $cut}] [expr {[lindex $row1_cuts end] + $cut}]

# lower row's gates and output PMOS gates out to the trunks
pair li $node_cut $row2_pc $pair_cut [expr {$row2_pc + $cut}]
pair li [expr {$turn_cut - $li_ext}] $turn_pc [expr {$node_cut + $cut}] [expr {$turn_pc + $cut}]

# Crossing links: each lower-row drain (left SLB, right SL) up to the
# upper-row gate column of the same net beside it.
pair li $node_cut [li_top $row2_cuts] [expr {$node_cut + $cut}] [expr {$sl_arm + $cut}]
pair li $node_cut $sl_arm [expr {$pair_cut + $cut}] [expr {$sl_arm + $cut}]
pair li $pair_cut $sl_arm [expr {$pair_cut + $cut}] $link_top

# ----------------------------------------------------------------------------
# Metal 1
# ----------------------------------------------------------------------------

set sae_y [expr {$sae_pc - $m1_cut}]
set vdd_y [expr {$ntap_y - $m1_cut}]
set band  [expr {$cut + 2 * $m1_cut}]

rect m1 0 0 $width $vss_top
rect m1 0 $sae_y $width [expr {$sae_y + $band}]
rect m1 0 $vdd_y $width [expr {$vdd_y + $band}]

foreach x $ptap_cuts {
    square mcon $x $ptap_cut_y
}
foreach x $ntap_cuts {
    square mcon $x $ntap_y
}
foreach x [list $iso_pc [expr {$width - $iso_pc - $cut}]] {
    square mcon $x $sae_pc
}

# SL and SLB trunks, from the output NMOS gates to the PMOS strip
set trunk_low  [expr {$low_pc - $m1_cut}]
set trunk_high [expr {[lindex $node_cuts end] + $cut + 2 * $m1_cut}]
pair m1 [expr {$node_cut - $m1_cut}] $trunk_low [expr {$node_cut + $cut + $m1_cut}] $trunk_high
foreach x [list $node_cut $mirror_node] {
    square mcon $x [middle $node_cuts]
    square mcon $x [middle $row1_cuts]
}
pair mcon $node_cut $row2_pc [expr {$node_cut + $cut}] [expr {$row2_pc + $cut}]
pair mcon $node_cut $turn_pc [expr {$node_cut + $cut}] [expr {$turn_pc + $cut}]

# output NMOS gates onto the trunks
mcon_at $outn_pc $low_pc x
mcon_at [expr {$width - $outn_pc - $cut}] $low_pc x
pair m1 $outn_pc [expr {$low_pc - $m1_cut}] $node_cut [expr {$low_pc + $cut + $m1_cut}]

# Crossing arms: SL from the right link to its trunk, SLB from the left
# link to its trunk one metal space higher. The mcon at an arm's end takes
# its longer metal overlap along y, since along x it would reach the other
# trunk.
mcon_at $mirror_pc $sl_arm y
rect m1 [expr {$node_cut - $m1_cut}] [expr {$sl_arm - 2 * $m1_cut}] \
    [expr {$mirror_pc + $cut + $m1_cut}] [expr {$sl_arm + $cut + 2 * $m1_cut}]
mcon_at $pair_cut $slb_arm y
rect m1 [expr {$pair_cut - $m1_cut}] [expr {$slb_arm - 2 * $m1_cut}] \
    [expr {$mirror_node + $cut + $m1_cut}] [expr {$slb_arm + $cut + 2 * $m1_cut}]

# Q and QB: output NMOS drain up to the output PMOS drain
set out_mcon [middle $out_cuts]
set drain_x  [lindex $outp_cuts end]
pair mcon $out_cut $out_mcon [expr {$out_cut + $cut}] [expr {$out_mcon + $cut}]
pair mcon $drain_x $outp_drain [expr {$drain_x + $cut}] [expr {$outp_drain + $cut}]
pair m1 [expr {$out_cut - $m1_cut}] [expr {$out_mcon - 2 * $m1_cut}] \
    [expr {$out_cut + $cut + $m1_cut}] [expr {$outp_drain + $cut + $m1_cut}]
pair m1 [expr {$drain_x - 2 * $m1_cut}] [expr {$outp_drain - $m1_cut}] \
    [expr {$out_cut + $cut + $m1_cut}] [expr {$outp_drain + $cut + $m1_cut}]

# ----------------------------------------------------------------------------
# Metal 2
# ----------------------------------------------------------------------------

# SAE from the tail bar up to the SAE line
set low_via [expr {$low_pc + $cut / 2}]
square mcon $centre_cut $low_pc
via_at $centre $low_via
via_at $centre $sae_via
rect m2 [expr {$centre - $via_pad}] [expr {$low_via - $via / 2}] [expr {$centre + $via_pad}] [expr {$sae_via + $via / 2}]

# bit lines: the isolation drains, then up to the top edge
set bl_via [expr {[middle $bl_cuts] + $cut / 2}]
set bl_cx  [expr {$bl_cut + $cut / 2}]
pair mcon $bl_cut [middle $bl_cuts] [expr {$bl_cut + $cut}] [expr {[middle $bl_cuts] + $cut}]
via_at $bl_cx $bl_via
via_at [expr {$width - $bl_cx}] $bl_via
pair m2 [expr {$bl_x - $via_pad}] [expr {$bl_via - $via / 2}] [expr {$bl_cx + $via_pad}] [expr {$bl_via + $via / 2}]
pair m2 [expr {$bl_x - $via_pad}] [expr {$bl_via - $via / 2}] [expr {$bl_x + $via_pad}] $height

# ----------------------------------------------------------------------------
# Pins and labels
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index use class} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
    port use $use
    port class $class
}

proc node_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

set bl_low    [expr {$bl_via + $via / 2}]
set mirror_bl [expr {$width - $bl_x}]
set q_x       [expr {$width - $out_cut - $cut}]
set q_low     [expr {$out_mcon + $cut}]
set q_high    [expr {$outp_drain - 2 * $m1_cut}]

pin BL   metal2 [expr {$bl_x - $via_pad}] $bl_low [expr {$bl_x + $via_pad}] $height 1 signal inout
pin BLB  metal2 [expr {$mirror_bl - $via_pad}] $bl_low [expr {$mirror_bl + $via_pad}] $height 2 signal inout
pin SAE  metal1 0 $sae_y $width [expr {$sae_y + $band}] 3 signal input
pin Q    metal1 $q_x $q_low [expr {$q_x + $cut}] $q_high 4 signal output
pin QB   metal1 $out_cut $q_low [expr {$out_cut + $cut}] $q_high 5 signal output
pin VDD  metal1 0 $vdd_y $width [expr {$vdd_y + $band}] 6 power inout
pin VSS  metal1 0 0 $width $vss_top 7 ground inout

# Inner nodes carry plain labels on their trunks, so that benches reach
# them by name under any layout fault.
node_label SL   metal1 $node_cut $row2_y [expr {$node_cut + $cut}] $row2_top
node_label SLB  metal1 $mirror_node $row2_y [expr {$mirror_node + $cut}] $row2_top

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

write_views olax_senseamp
quit -noprompt
