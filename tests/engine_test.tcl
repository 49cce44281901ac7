# ============================================================================
# engine_test.tcl    load-line engine arithmetic on known inputs
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
source [file join $here cases snm_cases.tcl]
set root $harness::root

set scratch [file join $root build tests engine]
file delete -force $scratch
file mkdir $scratch

set design [harness::committed_design]

# ----------------------------------------------------------------------------
# Noise margin of the inverter pairs that the hold bench is tested on
# ----------------------------------------------------------------------------
# The transitions of those pairs are 1 mV wide, so the curves are sampled
# far finer than the sizing run samples them.
set fine $design
dict set fine engine inputs 6601
dict set fine engine abscissa 6601
olax::engine::configure $fine
set tolerance 0.003

proc inverter {x vm vol voh dl} {
    expr {$vol + ($voh - $vol) * min(max(($vm + $dl - $x) / (2.0 * $dl), 0.0), 1.0)}
}

proc pair_snm {parameters} {
    set values [dict merge {vdd 3.3 vmr 1.65 vml 1.65 volr 0 voll 0 vohr 3.3 vohl 3.3 dl 0.0005} $parameters]
    dict with values {}
    set inputs [olax::engine::inputs $vdd]
    set right [lmap x $inputs {inverter $x $vmr $volr $vohr $dl}]
    set left [lmap x $inputs {inverter $x $vml $voll $vohl $dl}]
    set wings [olax::engine::butterfly $inputs $right $left $vdd]
    dict get [olax::engine::noise_margin $wings $vdd] snm
}

foreach {name cell parameters expect} $snm_cases {
    if {$cell ne "snm_pair" || [dict exists $parameters vdd]} {
        continue
    }
    if {[catch {pair_snm $parameters} snm]} {
        harness::record engine snm_$name 0 "failed: $snm"
        continue
    }
    harness::record engine snm_$name [expr {abs($snm - $expect) <= $tolerance}] \
        [format "%.4f V against %.3f V by hand" $snm $expect]
}

# A pair of buffers has no butterfly
set inputs [olax::engine::inputs 3.3]
set buffer [lmap x $inputs {expr {3.3 - [inverter $x 1.65 0 3.3 0.0005]}}]
if {[catch {olax::engine::noise_margin [olax::engine::butterfly $inputs $buffer $buffer 3.3] 3.3} message]} {
    harness::record engine snm_buffers 1 "refused: $message"
} else {
    harness::record engine snm_buffers 0 "gave $message where it must fail"
}

# ----------------------------------------------------------------------------
# Targets, one step either side
# ----------------------------------------------------------------------------
dict for {name target} [dict get $design targets] {
    set bound [dict get $target value]
    set step [expr {$name eq "leakage" ? 0.01 : 0.001}]
    set inward [expr {[dict get $target sense] eq "min" ? $step : -$step}]
    set inside [expr {$bound + $inward}]
    set outside [expr {$bound - $inward}]
    set ok [expr {[olax::size::meets $inside $target] && ![olax::size::meets $outside $target]}]
    harness::record engine target_$name $ok \
        [format "%s meets, %s misses the %s %s" $inside $outside [dict get $target sense] $bound]
}

# ----------------------------------------------------------------------------
# Worst corner, unequal values in both orders
# ----------------------------------------------------------------------------
foreach {label values sense expect} {
    least_first   {tt_27 0.40 ss_m40 0.50}  min  tt_27
    least_last    {tt_27 0.50 ss_m40 0.40}  min  ss_m40
    greatest_first {ff_150 1.9 sf_150 1.2}  max  ff_150
    greatest_last {ff_150 1.2 sf_150 1.9}   max  sf_150
} {
    lassign [olax::size::worst $values $sense] corner value
    harness::record engine worst_$label [expr {$corner eq $expect}] "picked $corner ($value) for $sense"
}
if {[catch {olax::size::worst {tt_27 0.4 ss_m40 nan?} min} message]} {
    harness::record engine worst_garbled 1 "refused: $message"
} else {
    harness::record engine worst_garbled 0 "picked $message from a garbled value"
}

# ----------------------------------------------------------------------------
# Worst margins on set values
# ----------------------------------------------------------------------------
# Least value for a min row, greatest for a max row, with the worst corner
# first and last in corner order
foreach {label name values corner margin} {
    read_worst_first   read_snm          {tt_m40 0.40 ss_m40 0.50}   tt_m40  0.04
    read_worst_last    read_snm          {tt_m40 0.50 ss_m40 0.40}   ss_m40  0.04
    retention_first    retention_voltage {tt_m40 0.85 ss_m40 0.60}   tt_m40  0.05
    retention_last     retention_voltage {tt_m40 0.60 ss_m40 0.85}   ss_m40  0.05
} {
    set olax::size::known {}
    set cell [olax::size::cell 1.00 0.42 0.42 0.42]
    dict for {at value} $values {
        dict set olax::size::known [olax::size::key {} $at $name $cell] $value
    }
    lassign [olax::size::worst_margin $design {} [dict keys $values] $name $cell] found_corner found_margin
    harness::record engine margin_$label [expr {$found_corner eq $corner && abs($found_margin - $margin) < 1e-9}] \
        "worst at $found_corner, margin [format %.3f $found_margin] V"
}
dict set olax::size::known [olax::size::key {} ss_m40 write_trip $cell] nowrite
dict set olax::size::known [olax::size::key {} tt_m40 write_trip $cell] 0.70
lassign [olax::size::worst_margin $design {} {tt_m40 ss_m40} write_trip $cell] found_corner found_margin
harness::record engine margin_nowrite [expr {$found_margin eq "nowrite"}] "a corner without a write trip gives $found_margin at $found_corner"
set olax::size::known {}


# ----------------------------------------------------------------------------
# Tables and sweeps that are missing, short or garbled
# ----------------------------------------------------------------------------
proc expect_error {name pattern script} {
    if {[catch {uplevel #0 $script} message]} {
        set ok [regexp -- $pattern $message]
        harness::record engine $name $ok [expr {$ok ? "refused: $message" : "refused for another reason: $message"}]
    } else {
        harness::record engine $name 0 "accepted where it must fail"
    }
}

proc write_file {path data {mode w}} {
    file mkdir [file dirname $path]
    set channel [open $path $mode]
    puts -nonewline $channel $data
    close $channel
}

# a three-point corner of one table
set points 3
set table [binary format d9 {0 1 2 3 4 5 6 7 8}]
set index_text [list corner tt_27 process tt temp 27 vdd 3.3 points 3 \
    tables [list pd_w0.420_l1.000 {file pd_w0.420_l1.000.d w 0.42 l 1.0 min 0 max 8}]]
write_file [file join $scratch sweep tt_27 tables.tcl] $index_text
write_file [file join $scratch sweep tt_27 pd_w0.420_l1.000.d] $table wb
olax::tables::open_corner [file join $scratch sweep] tt_27
set value [olax::tables::value pd_w0.420_l1.000 2.475 0.825]
harness::record engine bilinear [expr {abs($value - 5.0) < 1e-12}] "value $value at a 1.5 steps, b 0.5 steps, 5 by hand"
expect_error outside_range {outside the swept range} {olax::tables::value pd_w0.420_l1.000 3.4 0.0}
expect_error size_not_swept {not in the sweep of this corner} {olax::tables::key pd 0.5 1.0}

set olax::tables::corner ""
write_file [file join $scratch sweep tt_27 pd_w0.420_l1.000.d] [string range $table 0 63] wb
olax::tables::open_corner [file join $scratch sweep] tt_27
expect_error truncated_table {is short: 64 bytes for 3 x 3 points} {olax::tables::value pd_w0.420_l1.000 1.0 1.0}

set olax::tables::corner ""
file delete [file join $scratch sweep tt_27 pd_w0.420_l1.000.d]
olax::tables::open_corner [file join $scratch sweep] tt_27
expect_error missing_table {table pd_w0.420_l1.000 of corner tt_27 is missing} {olax::tables::value pd_w0.420_l1.000 1.0 1.0}

set olax::tables::corner ""
write_file [file join $scratch sweep tt_27 tables.tcl] "corner tt_27 points \{3"
expect_error garbled_index {sweep index .* is garbled} {olax::tables::open_corner [file join $scratch sweep] tt_27}
set olax::tables::corner ""
expect_error missing_corner {corner ss_m40 has no sweep} {olax::tables::open_corner [file join $scratch sweep] ss_m40}

# capacitances of a corner: linear between biases, then broken files
set caps_text [join [list "corner ff_27" "bias {1.0 2.0 3.0}" "devices \{" \
    "    pair_w1.900_l0.500 {cgg {1e-15 2e-15 4e-15} cdd {3e-16 2e-16 1e-16} cgd {1e-17 1e-17 1e-17}}" "\}"] \n]
proc caps_corner {text} {
    global scratch index_text
    set olax::tables::corner ""
    write_file [file join $scratch sweep ff_27 tables.tcl] [dict replace $index_text corner ff_27]
    set path [file join $scratch sweep ff_27 caps.tcl]
    file delete $path
    if {$text ne ""} {
        write_file $path $text
    }
    olax::tables::open_corner [file join $scratch sweep] ff_27
}
caps_corner $caps_text
set value [olax::tables::capacitance pair_w1.900_l0.500 cgg 2.5]
harness::record engine caps_linear [expr {abs($value - 3e-15) < 1e-27}] "cgg $value F at 2.5 V, 3e-15 F by hand"
expect_error caps_outside_range {at 3.1 V is outside the biases 1.0 to 3.0 V} \
    {olax::tables::capacitance pair_w1.900_l0.500 cgg 3.1}
expect_error caps_unknown_key {has no capacitances of pair_w1.800_l0.500} \
    {olax::tables::capacitance pair_w1.800_l0.500 cgg 2.0}
caps_corner ""
expect_error caps_missing {caps.tcl is missing} {olax::tables::capacitance pair_w1.900_l0.500 cgg 2.0}
caps_corner [string range $caps_text 0 80]
expect_error caps_truncated {capacitance file .*caps.tcl is garbled} {olax::tables::capacitance pair_w1.900_l0.500 cgg 2.0}
caps_corner [string map {4e-15 4e-l5} $caps_text]
expect_error caps_garbled {capacitance file .*caps.tcl is garbled: cgg of pair_w1.900_l0.500} \
    {olax::tables::capacitance pair_w1.900_l0.500 cgg 2.0}

# printed capacitances with a value missing or not finite
set devices {pair_w1.900_l0.500 {m.x1.msky130_fd_pr__nfet_g5v0d10v5 1 1}}
set twice $design
dict set twice sweep caps {1.0 2.0}
set printed {}
foreach bias {1.0 2.0} {
    lappend printed "bias $bias"
    foreach parameter {cgg cdd cgd} {
        lappend printed "@m.x1.msky130_fd_pr__nfet_g5v0d10v5\[$parameter\] = 1.5e-15"
    }
}
write_file [file join $scratch caps caps.txt] [join [lrange $printed 0 end-1] \n]
expect_error caps_print_missing {has no cgd of pair_w1.900_l0.500 .* at 2.0 V} \
    {olax::sweep::pack_caps $twice tt_27 [file join $scratch caps] $devices}
write_file [file join $scratch caps caps.txt] [join [lreplace $printed end end "@m.x1.msky130_fd_pr__nfet_g5v0d10v5\[cgd\] = nan"] \n]
expect_error caps_print_nan {cgd of pair_w1.900_l0.500 .* at 2.0 V is 'nan', not a finite number} \
    {olax::sweep::pack_caps $twice tt_27 [file join $scratch caps] $devices}

# raw files of a sweep: none, short and a wrong point count
set header "Title: test\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(vs1)\tcurrent\nBinary:\n"
write_file [file join $scratch raw whole.raw] "$header[binary format d8 {0 1 1 2 2 3 3 4}]" wb
write_file [file join $scratch raw short.raw] "$header[binary format d7 {0 1 1 2 2 3 3}]" wb
write_file [file join $scratch raw nobinary.raw] "Title: test\nNo. Variables: 2\n" wb
lassign [olax::sweep::read_raw [file join $scratch raw whole.raw]] names rows
harness::record engine raw_whole [expr {$names eq {v(v-sweep) i(vs1)} && $rows == 4}] "read $names, $rows points"
expect_error raw_missing {the sweep produced no data} {olax::sweep::read_raw [file join $scratch raw none.raw]}
expect_error raw_short {is short} {olax::sweep::read_raw [file join $scratch raw short.raw]}
expect_error raw_no_data {has no binary section} {olax::sweep::read_raw [file join $scratch raw nobinary.raw]}
set tiny $design
dict set tiny sweep points 3
expect_error raw_point_count {4 points in sweep.raw, the dict asks for 9} {
    file copy -force [file join $scratch raw whole.raw] [file join $scratch raw sweep.raw]
    olax::sweep::pack $tiny tt_27 [file join $scratch raw] {sweep.raw {}}
}

# Two tables of one vector share one file and one index entry
set header "Title: test\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(vs1)\tcurrent\nBinary:\n"
set body {}
foreach a {0 1.65 3.3} {
    foreach b {0 1.65 3.3} {
        lappend body $b [expr {$a + $b}]
    }
}
write_file [file join $scratch shared sweep.raw] "$header[binary format d* $body]" wb
set index [olax::sweep::pack_raw $tiny tt_27 [file join $scratch shared sweep.raw] \
    {pu_w1.000_l1.000 {i(vs1) -1 1.0 1.0} pu2on_w1.000_l1.000 {i(vs1) -1 1.0 1.0} pd_w1.000_l1.000 {i(vs1) 1 1.0 1.0}}]
set files [lsort [glob -tails -directory [file join $scratch shared] *.d]]
harness::record engine pack_shared [expr {[dict get $index pu2on_w1.000_l1.000] eq [dict get $index pu_w1.000_l1.000] &&
    [dict get $index pu_w1.000_l1.000 file] eq "pu_w1.000_l1.000.d" && $files eq {pd_w1.000_l1.000.d pu_w1.000_l1.000.d}}] \
    "files $files, pu2on [dict get $index pu2on_w1.000_l1.000]"

# Lengths of the sweep: the dict's lengths at every corner, the others at
# the leakage corners for the hold tables alone
set leakage_corner [lindex [dict get $design targets leakage corners] 0]
set other_corner [lindex [lmap corner [dict keys [dict get $design corners]] {
    expr {$corner in [dict get $design targets leakage corners] ? [continue] : $corner}}] 0]
set grid_lengths [dict get $design grid pd l]
set every [dict get $design sweep lengths]
set cases [list \
    pd     $leakage_corner $grid_lengths \
    axoff  $leakage_corner $grid_lengths \
    pu2on  $leakage_corner $grid_lengths \
    pu2off $leakage_corner $every \
    axon   $leakage_corner $every \
    pd     $other_corner   $every \
    axoff  $other_corner   $every]
foreach {table corner expected} $cases {
    set got [olax::sweep::lengths $design $corner $table]
    harness::record engine lengths_${table}_$corner [expr {$got eq $expected}] "$table at $corner: $got, expected $expected"
}

# The deck of a corner outside the leakage row sweeps no other length, and
# Q3 with VDD2 on reads the devices of Q2
lassign [olax::sweep::deck $design $other_corner] text sense parts
set map [dict get $parts sweep.raw]
set short [lsearch -all -inline -regexp [dict keys $map] {_l0\.}]
set pu_key [olax::sweep::key pu 1.25 1.00]
set pu2on_key [olax::sweep::key pu2on 1.25 1.00]
harness::record engine deck_other_corner [expr {![llength $short] && [dict exists $map $pu2on_key] &&
    [lindex [dict get $map $pu2on_key] 0] eq [lindex [dict get $map $pu_key] 0] && ![string match "*\n* pu2on*" $text]}] \
    "[dict size $map] tables at $other_corner, [llength $short] of another length, pu2on from [lindex [dict get $map $pu2on_key] 0]"

# a deck that ngspice cannot read
write_file [file join $scratch deck broken.sp] "broken deck\nR1 a 0 nonsense\n.control\nop\n.endc\n.end\n"
expect_error ngspice_error {broken deck run: ngspice} {olax::sweep::ngspice [file join $scratch deck] broken.sp "broken deck run"}

harness::finish engine
