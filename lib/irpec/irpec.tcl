# ------------------------------------------------------------------------------
# irpec.tcl    package loader
# ------------------------------------------------------------------------------
namespace eval irpec {
    variable library [file dirname [file normalize [info script]]]
    variable root    [file dirname [file dirname $library]]
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
proc irpec::read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# The words of every line of a file that is neither blank nor a comment, as
# {number words} with the line's number
proc irpec::file_words {path comment} {
    set lines {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] && [string index [lindex $words 0] 0] ne $comment} {
            lappend lines [list $number $words]
        }
    }
    return $lines
}

# Written under a temporary name and renamed, so a broken write leaves nothing
proc irpec::write_file {path text} {
    set partial $path.[pid].partial
    set stream [open $partial w]
    puts -nonewline $stream $text
    close $stream
    file rename -force $partial $path
    return $path
}

foreach part {kit cells waveform deck cache measure table wire nets reduce characterise grid degradation liberty driver ceff far_end reference study bench rings spef stages closed sta path_spice split dcalc period compare pending mapping histogram datasheet} {
    source [file join $irpec::library $part.tcl]
}

# Refined index of each cell, written by irpec grid
if {[file exists [file join $irpec::library grids.tcl]]} {
    source [file join $irpec::library grids.tcl]
}

package provide irpec 0.1
