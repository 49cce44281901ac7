# ============================================================================
# array_test.tcl    ports and instances of the committed array schematic
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib harness.tcl]

set channel [open [file join $harness::root cells olax_array8x8.spice]]
set lines [split [read $channel] \n]
close $channel

# expected ports and instance lines, built apart from the generator
set ports {}
foreach c {0 1 2 3 4 5 6 7} { lappend ports BL$c BLB$c }
foreach r {0 1 2 3 4 5 6 7} { lappend ports WL1_$r WL2_$r VDD2_$r }
lappend ports SAE
foreach c {0 1 2 3 4 5 6 7} { lappend ports Q$c QB$c }
lappend ports VDD VSS

set wanted {}
foreach r {0 1 2 3 4 5 6 7} {
    foreach c {0 1 2 3 4 5 6 7} {
        dict set wanted XR${r}C$c [list BL$c BLB$c WL1_$r WL2_$r VDD VDD2_$r VSS olax_bitcell]
    }
}
foreach c {0 1 2 3 4 5 6 7} {
    dict set wanted XSA$c [list BL$c BLB$c SAE Q$c QB$c VDD VSS olax_senseamp]
}

set found {}
set subckt {}
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+olax_array8x8\s+(.*)$} $line -> names]} {
        set subckt [regexp -all -inline {\S+} $names]
    } elseif {[regexp {^(X\S+)\s+(.*)$} $line -> name nodes]} {
        dict set found $name [regexp -all -inline {\S+} $nodes]
    }
}

harness::record array ports [expr {$subckt eq $ports}] "[llength $subckt] ports"
harness::record array instances [expr {$found eq $wanted}] \
    "[llength [lsearch -all [dict values $found] *olax_bitcell]] bit cells, [llength [lsearch -all [dict values $found] *olax_senseamp]] amplifiers"
harness::finish array
