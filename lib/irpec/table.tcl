# ------------------------------------------------------------------------------
# table.tcl    linear and bilinear table lookups
# ------------------------------------------------------------------------------
namespace eval irpec::table {}

# True for a list of numbers that rises strictly
proc irpec::table::rises {values} {
    set previous ""
    foreach value $values {
        if {![string is double -strict $value] || ($previous ne "" && $value <= $previous)} {
            return 0
        }
        set previous $value
    }
    return 1
}

# Index of the interval that holds value, the last one for the upper end.
# With extrapolate, a value past either end takes the interval at that end.
proc irpec::table::interval {axis value {extrapolate 0}} {
    set count [llength $axis]
    if {$count < 2} {
        error "table: an axis needs two values or more, not {$axis}"
    }
    if {![rises $axis]} {
        error "table: axis {$axis} does not rise"
    }
    if {![string is double -strict $value]} {
        error "table: $value is not a number"
    }

    # A lookup never leaves the table, because a model that extrapolates has
    # not been compared with ngspice there.
    if {!$extrapolate && ($value < [lindex $axis 0] || $value > [lindex $axis end])} {
        error "table: $value lies outside [lindex $axis 0] to [lindex $axis end]"
    }
    for {set k 0} {$k < $count - 2} {incr k} {
        if {$value <= [lindex $axis $k+1]} {
            return $k
        }
    }
    return [expr {$count - 2}]
}

proc irpec::table::linear {x0 x1 y0 y1 x} {
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}

# A row of numbers as long as its axis, or an error that says how it is not
proc irpec::table::row {values axis what} {
    if {[llength $values] != [llength $axis]} {
        error "table: $what[llength $values] values for [llength $axis] index values"
    }
    foreach entry $values {
        if {![string is double -strict $entry]} {
            error "table: entry $entry is not a number"
        }
    }
}

# Value at a point of a table over one axis
proc irpec::table::line {axis values value {extrapolate 0}} {
    row $values $axis ""
    set k [interval $axis $value $extrapolate]
    linear [lindex $axis $k] [lindex $axis $k+1] [lindex $values $k] [lindex $values $k+1] $value
}

# Value at (first, second) of a table whose rows follow the first axis and
# whose columns follow the second
proc irpec::table::lookup {first_axis second_axis values first second {extrapolate 0}} {
    if {[llength $values] != [llength $first_axis]} {
        error "table: [llength $values] rows for [llength $first_axis] index values"
    }
    foreach values_row $values {
        row $values_row $second_axis "a row of "
    }
    set i [interval $first_axis $first $extrapolate]
    set j [interval $second_axis $second $extrapolate]
    lassign [lrange $first_axis $i $i+1] x0 x1
    lassign [lrange $second_axis $j $j+1] y0 y1
    set low  [linear $y0 $y1 [lindex $values $i $j] [lindex $values $i $j+1] $second]
    set high [linear $y0 $y1 [lindex $values $i+1 $j] [lindex $values $i+1 $j+1] $second]
    linear $x0 $x1 $low $high $first
}

# The same, beyond the table from the interval at its end, as OpenSTA's
# table lookup does. The result is the value and whether it lies outside.
proc irpec::table::extrapolate {first_axis second_axis values first second} {
    set value [lookup $first_axis $second_axis $values $first $second 1]
    set outside [expr {$first < [lindex $first_axis 0] || $first > [lindex $first_axis end]
                       || $second < [lindex $second_axis 0] || $second > [lindex $second_axis end]}]
    list $value $outside
}
