# ============================================================================
# draw.tcl    Magic painting helpers of the olax-ratio cells
# ============================================================================
# Coordinates are in nm. Mirrored shapes reflect about the centre line of a
# cell whose width is in the global width.

proc um {value} {
    format %.3fum [expr {$value / 1000.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A contact or via cut with its lower left corner at (x, y).
proc square {layer x y} {
    global cut
    rect $layer $x $y [expr {$x + $cut}] [expr {$y + $cut}]
}

# A rectangle of the left half and its image in the right half
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Diffusion strip of two gates sharing the middle region, bottoms aligned.
# A step in width stays one poly space clear of the narrower gate's end cap.
proc strip {layer y left gate_a middle right width_a width_b} {
    global poly_diff
    set narrow [expr {min($width_a, $width_b)}]
    pair $layer $left $y $gate_a [expr {$y + $width_a}]
    pair $layer $middle $y $right [expr {$y + $width_b}]
    pair $layer $gate_a $y $middle [expr {$y + $narrow}]
    if {$width_a > $width_b} {
        pair $layer $gate_a $y [expr {$middle - $poly_diff}] [expr {$y + $width_a}]
    } elseif {$width_b > $width_a} {
        pair $layer [expr {$gate_a + $poly_diff}] $y $middle [expr {$y + $width_b}]
    }
}

# Contacts spread along a tap strip that starts at left and ends at its
# mirror image; returns their left edges.
proc tap_cuts {type left y} {
    global width tap_cut cut
    set run   [expr {$width - 2 * ($left + $tap_cut) - $cut}]
    set count [expr {$run / 480 + 1}]
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        set x [olax::outline::on_grid [expr {$left + $tap_cut + $i * $run / double(max(1, $count - 1))}]]
        lappend edges $x
        square $type $x $y
    }
    return $edges
}

# Fixes the outline, writes the GDS and LEF of the cell and prints its size
proc write_views {cell} {
    global width height
    property FIXED_BBOX "0um 0um [um $width] [um $height]"
    file mkdir build/layout build/lef
    gds datestamp 0
    gds write build/layout/$cell.gds
    lef write build/lef/$cell.lef
    puts [format "%s: %.3f x %.3f um, %.3f um2" $cell \
        [expr {$width / 1000.0}] [expr {$height / 1000.0}] [expr {$width * $height / 1.0e6}]]
}
