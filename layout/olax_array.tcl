# ============================================================================
# olax_array.tcl    Magic layout of the 8x8 array with sense amplifiers
# ============================================================================

source layout/olax_bitcell_outline.tcl
source layout/draw.tcl
source layout/olax_array_netlist.tcl

set gds_out    build/layout/olax_array8x8.gds
set spice_out  build/layout/olax_array8x8.spice
set cell_files {olax_bitcell build/layout/olax_bitcell.gds olax_senseamp build/layout/olax_senseamp.gds}

# The outputs go first, so that a stop below leaves no array of older cells.
file delete -force $gds_out $spice_out
foreach {cell path} $cell_files {
    if {![file isfile $path]} {
        error "olax_array8x8: $path is missing; draw $cell first (make layout)"
    }
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

file mkdir build/layout
set channel [open $spice_out w]
fconfigure $channel -translation lf
puts -nonewline $channel [olax::array::netlist]
close $channel

# ----------------------------------------------------------------------------
# Cells and their shapes (nm)
# ----------------------------------------------------------------------------

# The cells are read as read-only, so that Magic copies their signed-off GDS
# into the array as it stands instead of writing it anew.
drc off
units microns
gds readonly true
foreach {cell path} $cell_files {
    gds read $path
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "olax_array8x8: $path holds no cell $cell"
    }
}

proc to_nm {values} {
    lmap value $values {expr {round(1000.0 * $value)}}
}

proc outline {cell} {
    load $cell
    select top cell
    to_nm [box values]
}

# The box of a cell's port label, which covers the port's metal. findlabel
# leaves the box alone on a missing label, hence the box set off the cell.
proc label_box {cell name} {
    load $cell
    box values -7um -7um -7um -7um
    findlabel $name
    set found [to_nm [box values]]
    if {$found eq {-7000 -7000 -7000 -7000}} {
        error "olax_array8x8: $cell has no label $name"
    }
    return $found
}

lassign [outline olax_bitcell] x0 y0 width cell_height
if {$x0 != 0 || $y0 != 0} {
    error "olax_array8x8: olax_bitcell does not start at the origin"
}
lassign [outline olax_senseamp] x0 y0 amp_width amp_height
if {$x0 != 0 || $y0 != 0 || $amp_width != $width} {
    error "olax_array8x8: olax_senseamp is $amp_width nm wide at $x0 $y0, the bit cell $width nm at 0 0"
}

foreach name {BL BLB WL1 WL2 VDD VDD2 VSS} {
    set cell_pin($name) [label_box olax_bitcell $name]
}
foreach name {BL BLB SAE Q QB VDD VSS} {
    set amp_pin($name) [label_box olax_senseamp $name]
}
foreach name {BL BLB} {
    if {[lindex $amp_pin($name) 0] != [lindex $cell_pin($name) 0] || [lindex $amp_pin($name) 2] != [lindex $cell_pin($name) 2]} {
        error "olax_array8x8: $name of olax_senseamp is off the bit cell's track"
    }
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Odd columns are mirrored left to right and even rows top to bottom, so
# that only VDD, VSS and the bit lines meet at a cell edge. Row 0 turns its
# VDD rail and n-well down to those at the top of the amplifiers.

set rows    $olax::array::rows
set columns $olax::array::columns
set right   [expr {$columns * $width}]
set top     [expr {$amp_height + $rows * $cell_height}]

proc column_x {c x} {
    global width
    expr {$c % 2 ? ($c + 1) * $width - $x : $c * $width + $x}
}

proc row_y {r y} {
    global amp_height cell_height
    set bottom [expr {$amp_height + $r * $cell_height}]
    expr {$r % 2 ? $bottom + $y : $bottom + $cell_height - $y}
}

# a shape's y span in row r, lower edge first
proc row_span {r y1 y2} {
    lsort -integer [list [row_y $r $y1] [row_y $r $y2]]
}

proc column_span {c x1 x2} {
    lsort -integer [list [column_x $c $x1] [column_x $c $x2]]
}

# Magic maps the child's origin onto the parent point and then mirrors
# about it, so a mirrored cell is placed by its far corner.
proc place {cell name c y flip_y height} {
    global width
    set x [expr {$c % 2 ? ($c + 1) * $width : $c * $width}]
    if {$flip_y} {
        set y [expr {$y + $height}]
    }
    set transform [dict get {00 {} 10 h 01 v 11 180} [expr {$c % 2}]$flip_y]
    set instance [getcell $cell child 0 0 parent [um $x] [um $y] {*}$transform]
    select cell $instance
    identify $name
}

cellname create olax_array8x8
load olax_array8x8

for {set c 0} {$c < $columns} {incr c} {
    place olax_senseamp SA$c $c 0 0 $amp_height
    for {set r 0} {$r < $rows} {incr r} {
        place olax_bitcell R${r}C$c $c [expr {$amp_height + $r * $cell_height}] [expr {$r % 2 == 0}] $cell_height
    }
}
select clear

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# Each VDD and VSS rail runs past both array edges onto a metal 2 strap per
# supply and side. VSS takes the inner straps, and the VDD rails cross them
# on metal 1 to the outer ones.

set rules [olax::outline::rules]
dict with rules {}
set strap_width 500
set strap_gap   500

set strap_x(VSS) [expr {$strap_gap}]
set strap_x(VDD) [expr {2 * $strap_gap + $strap_width}]

proc strap_edges {supply} {
    global strap_x strap_width right
    set inner $strap_x($supply)
    list [expr {-$inner - $strap_width}] [expr {-$inner}] \
         [expr {$right + $inner}] [expr {$right + $inner + $strap_width}]
}

# A rail from the outer edge of its supply's left strap to that of the
# right one, with one via on each strap.
proc supply_rail {supply y1 y2} {
    global via via_pad m1_cut
    lassign [strap_edges $supply] left_out left_in right_in right_out
    rect m1 $left_out $y1 $right_out $y2
    set cy [expr {($y1 + $y2) / 2}]
    foreach cx [list [expr {($left_out + $left_in) / 2}] [expr {($right_in + $right_out) / 2}]] {
        rect m1 [expr {$cx - $via_pad}] [expr {$cy - $via_pad + $m1_cut / 2}] \
            [expr {$cx + $via_pad}] [expr {$cy + $via_pad - $m1_cut / 2}]
        rect via [expr {$cx - $via / 2}] [expr {$cy - $via / 2}] [expr {$cx + $via / 2}] [expr {$cy + $via / 2}]
    }
}

foreach supply {VDD VSS} {
    lassign [strap_edges $supply] left_out left_in right_in right_out
    rect m2 $left_out 0 $left_in $top
    rect m2 $right_in 0 $right_out $top
}

# y spans of the rails, the amplifier's VDD rail joined across the gap to
# row 0's
lassign $amp_pin(VSS) -> y1 -> y2
set spans(VSS) [list [list $y1 $y2]]
lassign $amp_pin(VDD) -> amp_vdd_low
lassign $cell_pin(VDD) -> y1 -> y2
lassign [row_span 0 $y1 $y2] -> row_vdd_high
set spans(VDD) [list [list $amp_vdd_low $row_vdd_high]]
for {set r 0} {$r < $rows} {incr r} {
    foreach supply {VDD VSS} {
        lassign $cell_pin($supply) -> y1 -> y2
        lappend spans($supply) [row_span $r $y1 $y2]
    }
}

# Rails that overlap or touch are merged first, because two vias on one
# rail would stand closer than the via spacing.
foreach supply {VDD VSS} {
    set merged {}
    foreach span [lsort -integer -index 0 $spans($supply)] {
        lassign $span y1 y2
        if {[llength $merged] && $y1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($y2, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    foreach span $merged {
        supply_rail $supply {*}$span
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every port label sits on metal painted in the top cell over the cell's
# own, and is numbered by its place in the schematic's port list.

set port_order [olax::array::ports]
set edge_pin   500

proc pin {name layer x1 y1 x2 y2 use class} {
    global port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        error "olax_array8x8: $name is not a port of the schematic"
    }
    rect [dict get {metal1 m1 metal2 m2} $layer] $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make [expr {$index + 1}]
    port use $use
    port class $class
}

# bit lines at the top edge
for {set c 0} {$c < $columns} {incr c} {
    foreach name {BL BLB} {
        lassign $cell_pin($name) x1 -> x2
        lassign [column_span $c $x1 $x2] x1 x2
        pin $name$c metal2 $x1 [expr {$top - $edge_pin}] $x2 $top signal inout
    }
}

# row lines at the left edge, where column 0 is not mirrored
for {set r 0} {$r < $rows} {incr r} {
    foreach {name use} {WL1 signal WL2 signal VDD2 power} {
        lassign $cell_pin($name) -> y1 -> y2
        lassign [row_span $r $y1 $y2] y1 y2
        set class [expr {$use eq "power" ? "inout" : "input"}]
        pin ${name}_$r metal1 0 $y1 $edge_pin $y2 $use $class
    }
}

lassign $amp_pin(SAE) -> y1 -> y2
pin SAE metal1 0 $y1 $edge_pin $y2 signal input

for {set c 0} {$c < $columns} {incr c} {
    foreach name {Q QB} {
        lassign $amp_pin($name) x1 y1 x2 y2
        lassign [column_span $c $x1 $x2] x1 x2
        pin $name$c metal1 $x1 $y1 $x2 $y2 signal output
    }
}

foreach {supply use} {VDD power VSS ground} {
    lassign [strap_edges $supply] left_out left_in
    pin $supply metal2 $left_out 0 $left_in $top $use inout
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
gds datestamp 0
gds write $gds_out

puts [format "olax_array8x8: %.3f x %.3f um of cells, %.3f um wide with the straps" \
    [expr {$right / 1000.0}] [expr {$top / 1000.0}] \
    [expr {($right + 2 * ($strap_x(VDD) + $strap_width)) / 1000.0}]]
quit -noprompt
