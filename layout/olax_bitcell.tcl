# ============================================================================
# olax_bitcell.tcl    Magic layout of the tunable 10T bit cell
# ============================================================================

source design/olax_bitcell.sizes.tcl
source layout/olax_bitcell_outline.tcl
source layout/draw.tcl

# ----------------------------------------------------------------------------
# Plan (nm)
# ----------------------------------------------------------------------------

# The plan's values become globals, where the drawing helpers read them.
namespace import olax::outline::on_grid olax::outline::middle
set plan [olax::outline::plan $olax_bitcell_sizes]
dict with plan {}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
cellname create olax_bitcell
load olax_bitcell

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------

rect nwell 0 [expr {$p_y - $nwell_pdiff}] $width $height

# n-tap under the VDD rail
rect mvnsd $nwell_ntap $ntap_y [expr {$width - $nwell_ntap}] [expr {$ntap_y + $cut}]
set ntap_cuts [tap_cuts mvnsc $nwell_ntap $ntap_y]

# p-tap under the VSS rail
rect mvpsd [expr {$ptap_cut - $tap_cut}] $ptap_y [expr {$width - $ptap_cut + $tap_cut}] [expr {$ptap_y + $ptap_h}]
set ptap_cuts [list $ptap_cut $centre_cut [expr {$width - $ptap_cut - $cut}]]
foreach x $ptap_cuts {
    square mvpsc $x $ptap_cut_y
}

# ----------------------------------------------------------------------------
# Diffusion
# ----------------------------------------------------------------------------

# access pair: BL | WL1 | Q | WL2 | BL
strip mvndiff $a_y $a_out $a_a_right $a_b_left $a_in $w4 $w5

# pull-down: VSS | Q' | Q
pair mvndiff $n_out $n_y [expr {$xm + $mid_n}] $n_top

# pull-up pair: VDD | Q' | Q | Q' | VDD2, one strip across the cell
strip mvpdiff $p_y $p_out $p_a_right $p_b_left [expr {$width - $p_b_left}] $w2 $w3

# ----------------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------------

set bar_low   [expr {$gate_cut_y - $pc_poly}]
set bar_high  [expr {$gate_cut_y + $cut + $pc_poly}]
set top_low   [expr {$node_cut_y - $pc_poly}]
set top_high  [expr {$node_cut_y + $cut + $pc_poly}]

# word line gates, down to their straps
pair poly $a_a_left [expr {$wl1_y + $m1_cut - $pc_poly}] $a_a_right [expr {$a_y + $w4 + $poly_ext}]
pair poly $a_b_left [expr {$wl2_y + $m1_cut - $pc_poly}] $a_b_right [expr {$a_y + $w5 + $poly_ext}]
foreach {x y} [list $wl1_cut $wl1_y $wl2_cut $wl2_y] {
    pair poly [expr {$x - $pc_poly_end}] [expr {$y + $m1_cut - $pc_poly}] \
        [expr {$x + $cut + $pc_poly_end}] [expr {$y + $m1_cut + $cut + $pc_poly}]
}

# pull-down gates, up into the pull-up gates
pair poly $n_a_left [expr {$n_y - $poly_ext}] $n_a_right $bar_high

# Left half: gates strapped below the pull-ups, ends capped above.
rect poly $p_a_left $bar_low $p_a_right [expr {$p_y + $w2 + $poly_ext}]
rect poly $p_b_left $bar_low $p_b_right [expr {$p_y + $w3 + $poly_ext}]
rect poly [expr {min($n_a_left, $p_a_left)}] $bar_low $p_b_right $bar_high

# Right half: gates strapped above the pull-ups, clear of the left strap.
set mirror_a_left  [expr {$width - $p_a_right}]
set mirror_a_right [expr {$width - $p_a_left}]
set mirror_b_left  [expr {$width - $p_b_right}]
set mirror_b_right [expr {$width - $p_b_left}]
rect poly $mirror_a_left $bar_low $mirror_a_right $top_high
rect poly $mirror_b_left [expr {$p_y - $poly_ext}] $mirror_b_right $top_high
rect poly $mirror_b_left $top_low [expr {$width - min($n_a_left, $p_a_left)}] $top_high

# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

proc column {type x edges} {
    global cut
    foreach y $edges {
        pair $type $x $y [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

proc shift {edges offset} {
    lmap edge $edges {expr {$edge + $offset}}
}

column mvndc $a_out_cut [shift $a_out_cuts $a_y]
column mvndc $mid_cut   [shift $a_mid_cuts $a_y]
column mvndc $a_in_cut  [shift $a_in_cuts $a_y]

column mvndc $n_out_cut $n_cuts
column mvndc $mid_cut   $n_cuts

column mvpdc $p_out_cut $p_out_cuts
column mvpdc $mid_cut   $p_mid_cuts
foreach y $p_in_cuts {
    rect mvpdc $centre_cut $y [expr {$centre_cut + $cut}] [expr {$y + $cut}]
}

# word line and cross-coupling gate contacts
column pc $wl1_cut [list [expr {$wl1_y + $m1_cut}]]
column pc $wl2_cut [list [expr {$wl2_y + $m1_cut}]]
rect pc $gate_cut $gate_cut_y [expr {$gate_cut + $cut}] [expr {$gate_cut_y + $cut}]
set mirror_cut [expr {$width - $gate_cut - $cut}]
rect pc $mirror_cut $node_cut_y [expr {$mirror_cut + $cut}] [expr {$node_cut_y + $cut}]

# ----------------------------------------------------------------------------
# Local interconnect
# ----------------------------------------------------------------------------

proc span {edges} {
    global cut li_pad
    list [expr {[lindex $edges 0] - $li_pad}] [expr {[lindex $edges end] + $cut + $li_pad}]
}

# word line contact pads
foreach {x y} [list $wl1_cut $wl1_y $wl2_cut $wl2_y] {
    pair li [expr {$x - $li_pad}] [expr {$y + $m1_cut}] [expr {$x + $cut + $li_pad}] [expr {$y + $m1_cut + $cut}]
}

# bit line contact pads
lassign [span [shift $a_out_cuts $a_y]] low high
pair li $a_out_cut $low [expr {$a_out_cut + $cut}] $high
lassign [span [shift $a_in_cuts $a_y]] low high
pair li $a_in_cut $low [expr {$a_in_cut + $cut}] $high

# storage nodes: QL runs up to the strap above the pull-ups, QR stops at the
# strap below them
set node_low [expr {$a_y + [lindex $a_mid_cuts 0] - $li_pad}]
set node_top [expr {[lindex $p_mid_cuts end] + $cut + $li_pad}]
rect li $mid_cut $node_low [expr {$mid_cut + $cut}] [expr {$node_cut_y + $cut}]
rect li [expr {$width - $mid_cut - $cut}] $node_low [expr {$width - $mid_cut}] $node_top

# cross coupling
rect li [expr {$gate_cut - $li_pad}] $gate_cut_y [expr {$width - $mid_cut}] [expr {$gate_cut_y + $cut}]
rect li $mid_cut $node_cut_y [expr {$mirror_cut + $cut + $li_pad}] [expr {$node_cut_y + $cut}]

# VSS: pull-down sources down to the p-tap
set vss_high [expr {[lindex $n_cuts end] + $cut + $li_ext}]
pair li $n_out_cut [expr {$ptap_cut_y - $li_ext}] [expr {$n_out_cut + $cut}] $vss_high
pair li [expr {min($n_out_cut, $ptap_cut)}] [expr {$ptap_cut_y - $li_ext}] \
    [expr {max($n_out_cut, $ptap_cut) + $cut}] [expr {$ptap_cut_y + $cut + $li_ext}]
rect li $centre_cut [expr {$ptap_cut_y - $li_pad}] [expr {$centre_cut + $cut}] [expr {$ptap_cut_y + $cut + $li_pad}]

# VDD: pull-up sources up to the n-tap
pair li $p_out_cut [expr {[lindex $p_out_cuts 0] - $li_ext}] [expr {$p_out_cut + $cut}] [expr {$ntap_y + $cut}]
rect li [expr {[lindex $ntap_cuts 0] - $li_ext}] $ntap_y [expr {[lindex $ntap_cuts end] + $cut + $li_ext}] [expr {$ntap_y + $cut}]

# VDD2 strap
lassign [span $p_in_cuts] low high
rect li $centre_cut $low [expr {$centre_cut + $cut}] $high
set vdd2_cut [middle $p_in_cuts]
rect mcon $centre_cut $vdd2_cut [expr {$centre_cut + $cut}] [expr {$vdd2_cut + $cut}]

# ----------------------------------------------------------------------------
# Metal 1
# ----------------------------------------------------------------------------

set vdd2_y [expr {$vdd2_cut - $m1_cut}]
set vss_y  [expr {$ptap_cut_y - $m1_cut}]
set vdd_y  [expr {$ntap_y - $m1_cut}]

rect m1 0 $wl1_y  $width [expr {$wl1_y + $band}]
rect m1 0 $wl2_y  $width [expr {$wl2_y + $band}]
rect m1 0 $vss_y  $width [expr {$vss_y + $band}]
rect m1 0 $vdd2_y $width [expr {$vdd2_y + $band}]
rect m1 0 $vdd_y  $width $height

column mcon $wl1_cut [list [expr {$wl1_y + $m1_cut}]]
column mcon $wl2_cut [list [expr {$wl2_y + $m1_cut}]]
foreach x $ptap_cuts {
    rect mcon $x $ptap_cut_y [expr {$x + $cut}] [expr {$ptap_cut_y + $cut}]
}
foreach x $ntap_cuts {
    rect mcon $x $ntap_y [expr {$x + $cut}] [expr {$ntap_y + $cut}]
}

# ----------------------------------------------------------------------------
# Bit lines
# ----------------------------------------------------------------------------

set out_y [expr {$a_y + [middle $a_out_cuts]}]
set in_y  [expr {$a_y + [middle $a_in_cuts]}]
set bl_x  [expr {$a_out_cut + $cut / 2}]
set via_x [expr {$a_in_cut + $cut / 2}]

foreach {x y} [list $a_out_cut $out_y $a_in_cut $in_y] {
    set cx [expr {$x + $cut / 2}]
    set cy [expr {$y + $cut / 2}]
    pair mcon $x $y [expr {$x + $cut}] [expr {$y + $cut}]
    pair m1 [expr {$cx - $via_pad}] [expr {$cy - $via_pad + $m1_cut / 2}] \
        [expr {$cx + $via_pad}] [expr {$cy + $via_pad - $m1_cut / 2}]
    pair via [expr {$cx - $via / 2}] [expr {$cy - $via / 2}] [expr {$cx + $via / 2}] [expr {$cy + $via / 2}]
}
set bar_bottom [expr {min($out_y, $in_y) + $cut / 2 - $via / 2}]
set bar_top    [expr {max($out_y, $in_y) + $cut / 2 + $via / 2}]
pair m2 [expr {$bl_x - $via_pad}] $bar_bottom [expr {$via_x + $via_pad}] $bar_top
pair m2 [expr {$bl_x - $via_pad}] 0 [expr {$bl_x + $via_pad}] $height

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

set mirror_bl [expr {$width - $bl_x}]
pin BL   metal2 [expr {$bl_x - $via_pad}] 0 [expr {$bl_x + $via_pad}] $height 1 signal inout
pin BLB  metal2 [expr {$mirror_bl - $via_pad}] 0 [expr {$mirror_bl + $via_pad}] $height 2 signal inout
pin WL1  metal1 0 $wl1_y  $width [expr {$wl1_y + $band}]  3 signal input
pin WL2  metal1 0 $wl2_y  $width [expr {$wl2_y + $band}]  4 signal input
pin VDD  metal1 0 $vdd_y  $width $height                  5 power inout
pin VDD2 metal1 0 $vdd2_y $width [expr {$vdd2_y + $band}] 6 power inout
pin VSS  metal1 0 $vss_y  $width [expr {$vss_y + $band}]  7 ground inout

# Storage nodes carry plain metal labels so benches can probe them by name
# under any layout fault. The pads sit one metal space above the VSS rail.
set probe_pad_y [expr {$vss_y + $band + $m1_space}]
set probe_cut_y [expr {$probe_pad_y + 2 * $m1_cut}]
set probe_pad_h 370
foreach {name x} [list QL $mid_cut QR [expr {$width - $mid_cut - $cut}]] {
    rect mcon $x $probe_cut_y [expr {$x + $cut}] [expr {$probe_cut_y + $cut}]
    rect m1 [expr {$x - $m1_cut}] $probe_pad_y [expr {$x + $cut + $m1_cut}] [expr {$probe_pad_y + $probe_pad_h}]
    box values [um $x] [um $probe_cut_y] [um [expr {$x + $cut}]] [um [expr {$probe_cut_y + $cut}]]
    label $name center metal1
}

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

write_views olax_bitcell
quit -noprompt
