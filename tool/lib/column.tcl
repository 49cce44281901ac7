# ============================================================================
# column.tcl    column model runs and read sequence comparison
# ============================================================================

namespace eval olax::column {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable closing {^column testbench: (\d+) reads of (\d+) cycles$}
}

# ----------------------------------------------------------------------------
# Read sequences
# ----------------------------------------------------------------------------

# Lines "R ROW DATA" as `tool/array reads` prints them, DATA eight bits of
# 0, 1 or X from column 0. Returns a list of {row data}.
proc olax::column::parse {text source} {
    set sequence {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^R ([0-7]) ([01X]{8})$} $line -> row data]} {
            error "$source:$number: not a read line: '$line'"
        }
        lappend sequence [list $row $data]
    }
    return $sequence
}

# Every way in which two sequences differ, bit by bit, as lines of text.
# An X matches only an X. Two equal sequences give an empty list.
proc olax::column::differences {model spice} {
    set found {}
    foreach {name sequence} [list model $model SPICE $spice] {
        if {![llength $sequence]} {
            lappend found "the $name sequence holds no read"
        }
    }
    if {[llength $model] != [llength $spice]} {
        lappend found "the model gives [llength $model] reads and SPICE [llength $spice]"
    }
    set index 0
    foreach ours $model theirs $spice {
        incr index
        if {$ours eq "" || $theirs eq ""} {
            continue
        }
        lassign $ours row data
        lassign $theirs spice_row spice_data
        if {$row ne $spice_row} {
            lappend found "read $index: the model reads row $row and SPICE row $spice_row"
            continue
        }
        for {set column 0} {$column < 8} {incr column} {
            set bit [string index $data $column]
            set spice_bit [string index $spice_data $column]
            if {$bit ne $spice_bit} {
                lappend found "read $index, row $row, column $column: model $bit, SPICE $spice_bit"
            }
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# Compiles the model with the column testbench into its own folder and
# runs it on a vector file. Returns the read sequence.
proc olax::column::simulate {vectors folder {model ""}} {
    variable root
    if {$model eq ""} {
        set model [file join $root verilog olax_column8.v]
    }
    set testbench [file join $root verilog olax_column8_tb.v]
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    foreach path [list $model $testbench] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set image [file join $folder column.vvp]
    if {[catch {exec iverilog -g2005 -o $image $model $testbench 2>@1} output]} {
        error "iverilog refused the model: $output"
    }
    if {[catch {exec vvp -n $image +vectors=[file normalize $vectors] 2>@1} output]} {
        error "the column testbench failed: $output"
    }
    return [model_reads $output]
}

# The testbench's output is its reads and then exactly one closing line,
# which only a run to the end of the vectors prints.
proc olax::column::model_reads {output} {
    variable closing
    set lines [split [string trimright $output \n] \n]
    if {![regexp $closing [lindex $lines end] -> reads cycles]} {
        error "the column testbench printed no closing line: [lindex $lines end]"
    }
    set sequence [parse [join [lrange $lines 0 end-1] \n] "column testbench"]
    if {[llength $sequence] != $reads} {
        error "the column testbench printed [llength $sequence] reads and counted $reads"
    }
    return $sequence
}
