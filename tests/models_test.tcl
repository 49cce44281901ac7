# ============================================================================
# models_test.tcl    cut-down model sections of the project's decks
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]
set root $harness::root

set design [harness::committed_design]
set scratch [file join $root build tests models]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root tests cases models]

proc expect_error {name pattern script} {
    if {[catch {uplevel #0 $script} message]} {
        set ok [regexp -- $pattern $message]
        harness::record models $name $ok [expr {$ok ? "refused: $message" : "refused for another reason: $message"}]
    } else {
        harness::record models $name 0 "accepted where it must fail"
    }
}

# ----------------------------------------------------------------------------
# Expansion and cut of a made-up library
# ----------------------------------------------------------------------------
set lines [olax::models::cut [olax::models::expand [file join $cases lib.spice] one] {kept_fet}]
set text [join $lines \n]
foreach {name pattern expected} {
    parameter       {\.param global_a=1}      1
    called_param    {\.param card_c=3}        1
    kept            {\.subckt kept_fet}       1
    continuation    {\n\+ w=1 l=1\n}          1
    helper          {\.subckt helper_fet}     1
    named_card      {\.model shared_card\.1}  1
    card_continued  {shared_card\.1 nmos\n\+ level=54} 1
    other_subckt    {other_fet}               0
    other_card      {other_card}              0
    other_section   {global_b}                0
} {
    set found [regexp -- $pattern $text]
    harness::record models cut_$name [expr {$found == $expected}] \
        [format "%s %s" $pattern [expr {$found ? "kept" : "dropped"}]]
}

expect_error no_section {has no section three} {olax::models::expand [file join $cases lib.spice] three}
expect_error no_endl {section two of .* has no \.endl} {olax::models::expand [file join $cases lib.spice] two}
expect_error no_subckt {defines no subcircuit missing_fet} \
    {olax::models::cut [olax::models::expand [file join $cases lib.spice] one] {kept_fet missing_fet}}
expect_error no_ends {model subcircuit open_fet has no \.ends} \
    {olax::models::cut {".subckt open_fet d g s b" "m1 d g s b card"} {open_fet}}
harness::write_text [file join $scratch broken.spice] ".lib one\n.include \"no_such_file.spice\"\n.endl one\n"
expect_error missing_include {no_such_file\.spice} {olax::models::expand [file join $scratch broken.spice] one}

# ----------------------------------------------------------------------------
# Section of the kit
# ----------------------------------------------------------------------------
# Written once and then reused; a file written from other inputs is
# written again.
set path [olax::models::section $design sf]
set first [olax::models::first_line $path]
set stamped [string match "* olax model section sf, format *" $first]
set before [file mtime $path]
after 1100
olax::models::section $design sf
harness::record models section_reused [expr {$stamped && [file mtime $path] == $before}] "first line: $first"
set stale [string map {"format " "format 0"} [harness::read_text $path]]
harness::write_text $path $stale
olax::models::section $design sf
harness::record models section_stale [expr {[olax::models::first_line $path] eq $first}] \
    "a file with another first line is written again"

# The leakage bench on the committed cell at sf_150 with the kit's whole
# section and with the cut one: every printed figure must be the same.
set bench [harness::read_text [file join $root benches leakage.sp]]
set cell [file join $root cells olax_bitcell.spice]
set logs {}
foreach form {cut whole} {
    set folder [file join $scratch leakage_$form]
    file mkdir $folder
    set deck [olax::size::bench_deck $design $bench "models test $form" sf_150 $cell]
    if {$form eq "whole"} {
        set deck [regsub -line {^\.include ".*/build/models/sf\.spice"$} $deck \
            ".lib \"[olax::input::model_library $design]\" sf"]
    }
    harness::write_text [file join $folder deck.sp] $deck
    dict set logs $form [olax::sweep::ngspice $folder deck.sp "leakage bench, $form section"]
}
set figures {}
foreach form {cut whole} {
    dict set figures $form [regexp -all -inline -line {^\S+ = \S+$} [dict get $logs $form]]
}
harness::record models leakage_same [expr {[llength [dict get $figures cut]] &&
    [dict get $figures cut] eq [dict get $figures whole]}] \
    "cut: [dict get $figures cut]; whole: [dict get $figures whole]"

harness::finish models
