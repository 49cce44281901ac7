# ============================================================================
# harness.tcl    case bookkeeping and listed misses for test suites
# ============================================================================

# the project's text is UTF-8, whatever the locale
encoding system utf-8

namespace eval harness {
    namespace export read_text write_text
    variable results {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Sources the tool's parts and returns the committed design dict, checked
# against the limits file
proc harness::committed_design {} {
    variable root
    foreach part {input sweep tables engine size} {
        uplevel #0 [list source [file join $root tool lib $part.tcl]]
    }
    uplevel #0 [list source [file join $root layout olax_bitcell_outline.tcl]]
    set limits [olax::input::read_limits [file join $root signoff olax.limits.toml]]
    olax::input::check [olax::input::read_dict [file join $root design olax.dict]] $limits
}

# Files are read and written as bytes, so that a copy with a planted change
# differs from its source only there.
proc harness::read_text {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc harness::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# One ngspice run of a deck built from its lines as signoff builds a bench,
# in its own folder; returns the log
proc harness::simulate {design folder title corner cells lines} {
    file mkdir $folder
    set text [join [list $title {*}$lines] \n]
    olax::sweep::write_text [file join $folder deck.sp] \
        [olax::size::bench_deck $design $text $title $corner {*}$cells]
    olax::sweep::ngspice $folder deck.sp $title
}

proc harness::record {suite name ok detail} {
    variable results
    lappend results [list $suite $name $ok $detail]
    puts [format "%-4s %s/%s  %s" [expr {$ok ? "ok" : "FAIL"}] $suite $name $detail]
}

# Rows `miss:SUITE/CASE` of signoff/pending name cases that fail and stay in.
proc harness::listed_misses {} {
    variable root
    set path [file join $root signoff pending]
    if {![file exists $path]} {
        error "signoff/pending is missing"
    }
    set channel [open $path]
    set misses {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^miss:(\S+)} $line -> key]} {
            lappend misses $key
        }
    }
    close $channel
    return $misses
}

# Prints the closing line; exits 1 on an unlisted failure or a listed miss
# that now passes, because its pending row would then be stale.
proc harness::finish {suite} {
    variable results
    set misses [listed_misses]
    set passed 0
    set failed 0
    set broken {}
    foreach result $results {
        lassign $result group name ok
        set key $group/$name
        set listed [expr {$key in $misses}]
        if {$ok} {
            incr passed
            if {$listed} {
                lappend broken "$key passes but is listed as a miss"
            }
        } else {
            incr failed
            if {!$listed} {
                lappend broken "$key fails and is not listed as a miss"
            }
        }
    }
    if {$passed + $failed == 0} {
        lappend broken "no case ran"
    }
    foreach line $broken {
        puts "error: $line"
    }
    puts "$suite: $passed passed, $failed failed"
    exit [expr {[llength $broken] > 0}]
}
