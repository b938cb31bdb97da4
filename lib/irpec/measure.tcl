# ------------------------------------------------------------------------------
# measure.tcl    ngspice log reader
# ------------------------------------------------------------------------------
namespace eval irpec::measure {
    variable errors {^\s*(error|fatal)\M|\merror:|failed!|timestep too small|simulation\(s\) aborted|no such vector|cannot open|unable to open|undefined (parameter|subcircuit)|singular matrix|too (few|many) parameters|non-increasing PWL time points}
}

# Point blocks of a log as "POINT NAME VALUE" lines, one per measure. A
# point's repeat block replaces its first values and adds "POINT repeated 1".
# Every point must hold every name it expects, and any error voids the log.
proc irpec::measure::read_log {text expected} {
    variable errors
    set found [dict create]
    set repeated {}
    set point ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp -nocase -- $errors $line]} {
            error "measure: ngspice reports \"[string trim $line]\" at line $line_number"
        }
        if {[regexp {^irpec-point\s+(\S+)\s*$} $line -> point]} {
            if {[dict exists $found $point]} {
                error "measure: point $point appears twice"
            }
            if {![dict exists $expected $point]} {
                error "measure: point $point is not in the deck's list"
            }
            dict set found $point [dict create]
            continue
        }
        if {[regexp {^irpec-repeat\s+(\S+)\s*$} $line -> again]} {
            if {$again ne $point} {
                error "measure: repeat of point $again outside its own block at line $line_number"
            }
            if {$again in $repeated} {
                error "measure: point $again repeats twice at line $line_number"
            }
            lappend repeated $point
            dict set found $point [dict create]
            continue
        }
        if {$point ne "" && [regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]
                && $name in [dict get $expected $point]} {
            if {![string is double -strict $value]} {
                error "measure: $name of point $point is not a number ($value)"
            }
            dict set found $point $name $value
        }
    }
    dict for {point names} $expected {
        if {![dict exists $found $point]} {
            error "measure: no result for point $point"
        }
        foreach name $names {
            if {![dict exists $found $point $name]} {
                error "measure: $name missing at point $point"
            }
        }
    }
    return [format_table $found $expected $repeated]
}

proc irpec::measure::format_table {found expected repeated} {
    set lines {}
    dict for {point names} $expected {
        foreach name $names {
            lappend lines "$point $name [dict get $found $point $name]"
        }
        if {$point in $repeated} {
            lappend lines "$point repeated 1"
        }
    }
    join $lines \n
}

# Cache entry text back into a dict point -> name -> value
proc irpec::measure::parse {text} {
    set found [dict create]
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            error "measure: garbled measurement line \"$line\""
        }
        dict set found {*}$line
    }
    return $found
}
