# ============================================================================
# models.tcl    kit model sections cut down to the project's devices
# ============================================================================
# Loading a whole section of the kit's combined library takes ngspice about
# 6 s in the mode of the benches, far longer than a short bench itself, and
# nearly all of it goes into subcircuits and models of devices that no deck
# of the project names. The project's own decks therefore include the
# section written out into one file that keeps every parameter and drops
# only subcircuits and models that nothing kept can reach. The model cards
# that remain are the kit's own lines, unchanged, so every figure is the
# one that the whole section gives. The sign-off loads the kit itself.

namespace eval olax::models {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable format 1
}

# Path of the cut-down section of a process (tt, ss, tt_mm and so on),
# written under build/models when it is missing or was written from other
# inputs. Several runs may ask at once, so a new file is written under a
# name of its own and then renamed into place.
proc olax::models::section {design process} {
    variable root
    variable format
    set library [olax::input::model_library $design]
    set names [device_models $design]
    set stamp [format "* olax model section %s, format %d, %s of %d bytes at %d, models %s" \
        $process $format [file normalize $library] [file size $library] [file mtime $library] [join $names { }]]
    set folder [file join $root build models]
    set path [file join $folder $process.spice]
    if {[file exists $path] && [first_line $path] eq $stamp} {
        return $path
    }
    file mkdir $folder
    set lines [cut [expand $library $process] $names]
    set text "[join [concat [list $stamp] $lines] \n]\n"
    set temporary "$path.[pid]"
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

# The model names of every device of the dict's grids
proc olax::models::device_models {design} {
    set names {}
    foreach section {grid sense_grid column_grid} {
        dict for {role entry} [dict get $design $section] {
            lappend names [string tolower [dict get $entry model]]
        }
    }
    lsort -unique $names
}

proc olax::models::first_line {path} {
    set channel [open $path]
    gets $channel line
    close $channel
    return $line
}

# ----------------------------------------------------------------------------
# Expansion
# ----------------------------------------------------------------------------

# Lines of one section of a library file, with every .include and .lib
# written out in place, each file's paths taken from its own folder
proc olax::models::expand {path section} {
    set text [olax::input::slurp $path "model library"]
    if {![regexp -nocase -line "^\\.lib\\s+[string map {. \\.} $section]\\s*\$" $text]} {
        error "model library $path has no section $section"
    }
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+(\\S+)\\s*\$" $line -> name] && [string equal -nocase $name $section]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            return $lines
        }
        lappend lines {*}[statement [file dirname $path] $line]
    }
    error "section $section of $path has no .endl"
}

proc olax::models::file_lines {path} {
    set lines {}
    set folder [file dirname $path]
    foreach line [split [olax::input::slurp $path "model file" 1] \n] {
        lappend lines {*}[statement $folder $line]
    }
    return $lines
}

# One line of a model file, or the lines that its .include or .lib stands for
proc olax::models::statement {folder line} {
    if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> name]} {
        return [file_lines [file normalize [file join $folder $name]]]
    }
    if {[regexp -nocase {^\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $line -> name section]} {
        return [expand [file normalize [file join $folder $name]] $section]
    }
    list $line
}

# ----------------------------------------------------------------------------
# Cut
# ----------------------------------------------------------------------------

# Keeps every line outside a subcircuit except the cards of models that no
# kept line names, and the subcircuits of the given models together with
# those that their instances call. Names are compared in lower case, as
# ngspice does.
proc olax::models::cut {lines names} {
    # statements: continuation lines join the line they continue
    set statements {}
    foreach line $lines {
        if {[string index $line 0] eq "+" && [llength $statements]} {
            lset statements end [concat [lindex $statements end] [list $line]]
        } else {
            lappend statements [list $line]
        }
    }

    # subcircuit blocks and top-level model cards
    set blocks {}
    set block ""
    set parts {}
    foreach statement $statements {
        set first [lindex $statement 0]
        if {$block eq "" && [regexp -nocase {^\.subckt\s+(\S+)} $first -> name]} {
            set block [string tolower $name]
            dict set blocks $block {}
            lappend parts [list subckt $block]
        }
        if {$block ne ""} {
            dict lappend blocks $block $statement
            if {[regexp -nocase {^\.ends} $first]} {
                set block ""
            }
            continue
        }
        if {[regexp -nocase {^\.model\s+(\S+)} $first -> name]} {
            lappend parts [list model [string tolower [lindex [split $name .] 0]] $statement]
        } else {
            lappend parts [list line "" $statement]
        }
    }
    if {$block ne ""} {
        error "model subcircuit $block has no .ends"
    }

    # subcircuits that the kept ones call, until none is added
    set kept {}
    set queue $names
    while {[llength $queue]} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $kept $name] || ![dict exists $blocks $name]} {
            continue
        }
        dict set kept $name 1
        foreach statement [dict get $blocks $name] {
            if {[regexp -nocase {^x} [lindex $statement 0]]} {
                foreach word [split [string tolower [join $statement " "]] " \t+()"] {
                    if {[dict exists $blocks $word]} {
                        lappend queue $word
                    }
                }
            }
        }
    }
    foreach name $names {
        if {![dict exists $kept $name]} {
            error "the kit's model section defines no subcircuit $name"
        }
    }

    # words of the kept lines, so that a model card they name stays
    set words {}
    foreach name [dict keys $kept] {
        foreach statement [dict get $blocks $name] {
            foreach word [split [string tolower [join $statement " "]] " \t+(){}=,"] {
                dict set words $word 1
            }
        }
    }

    set out {}
    foreach part $parts {
        lassign $part kind name statement
        switch -- $kind {
            subckt {
                if {[dict exists $kept $name]} {
                    foreach one [dict get $blocks $name] {
                        lappend out {*}$one
                    }
                }
            }
            model {
                if {[dict exists $words $name]} {
                    lappend out {*}$statement
                }
            }
            default {
                lappend out {*}$statement
            }
        }
    }
    return $out
}
