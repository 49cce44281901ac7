# ============================================================================
# sense_step_offset.tcl    one-step pair offset at every corner, schematic
# ============================================================================
# Run from the project's root after `make sweep`:
#   tclsh runs/sense_step_offset.tcl
# Prints the offset bench on the schematic with XPAIRL one grid step wider
# beside the prediction of olax size-sense, corner by corner.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {input sweep tables engine size sense} {
    source [file join $root tool lib $part.tcl]
}
set limits [olax::input::read_limits [file join $root signoff olax.limits.toml]]
set design [olax::input::check [olax::input::read_dict [file join $root design olax.dict]] $limits]
olax::sense::prepare $design
set sweeps  [file join $root build sweep]
set scratch [file join $root build runs sense_step]
file delete -force $scratch
file mkdir $scratch

set bitcell [olax::size::read_sizes [file join $root design olax_bitcell.sizes.tcl]]
set cell    [list [dict get $bitcell Q4 w] [dict get $bitcell Q4 l]]
set sizes   [olax::sense::read_sizes [file join $root design olax_senseamp.sizes.tcl]]

# netlist with XPAIRL one grid step wider
set wider [olax::sense::next_width pair [lindex [dict get $sizes pair] 0]]
set text [olax::input::slurp [file join $root cells olax_senseamp.spice] "sense amplifier netlist"]
if {![regsub {(\nXPAIRL[^\n]* w=)[0-9.]+} $text "\\1[olax::size::size_text $wider]" text]} {
    error "no XPAIRL width in cells/olax_senseamp.spice"
}
set variant [file join $scratch olax_senseamp_wider.spice]
olax::sweep::write_text $variant $text
set bench [olax::input::slurp [file join $root benches sense_offset.sp] "offset bench"]

puts "corner\tpredicted_mv\tsimulated_mv\tratio"
foreach corner [dict keys [dict get $design corners]] {
    set predicted [expr {1e3 * [dict get [olax::sense::known_figures $design $sweeps $corner $sizes $cell] step_offset]}]
    set folder [file join $scratch $corner]
    file mkdir $folder
    olax::sweep::write_text [file join $folder deck.sp] \
        [olax::size::bench_deck $design $bench "one-step offset $corner" $corner $variant]
    set log [olax::sweep::ngspice $folder deck.sp "one-step offset $corner"]
    set simulated [olax::size::bench_figure $log offset_mv "one-step offset $corner"]
    puts [format "%s\t%.2f\t%.2f\t%.2f" $corner $predicted $simulated [expr {$predicted / $simulated}]]
}
