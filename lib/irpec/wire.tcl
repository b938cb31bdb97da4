# ------------------------------------------------------------------------------
# wire.tcl    Metal2 resistance, capacitance and Elmore delay
# ------------------------------------------------------------------------------
namespace eval irpec::wire {
    variable layer Metal2

    # statement                   key in the layer dict
    variable keys {
        {WIDTH}                      width
        {RESISTANCE RPERSQ}          rpersq
        {CAPACITANCE CPERSQDIST}     cpersqdist
        {EDGECAPACITANCE}            edgecapacitance
    }
}

# ------------------------------------------------------------------------------
# Technology LEF
# ------------------------------------------------------------------------------
# Drawn width (um), sheet resistance (ohm), area capacitance (pF/um2) and
# edge capacitance (pF/um) of one routing layer
proc irpec::wire::layer {name {lef ""}} {
    variable keys
    if {$lef eq ""} {
        set lef [irpec::kit::path techlef]
    }
    if {![file readable $lef]} {
        error "wire: cannot read $lef"
    }
    regsub -all -line {#.*$} [irpec::read_file $lef] {} text
    if {![regexp -lineanchor -indices "^\\s*LAYER\\s+$name\\s*\$" $text start]
            || ![regexp -lineanchor -indices -start [lindex $start 1] "^\\s*END\\s+$name\\s*\$" $text end]} {
        error "wire: no layer $name in $lef"
    }
    set body [string range $text [lindex $start 1]+1 [lindex $end 0]-1]

    set values [dict create]
    foreach statement [split $body \;] {
        set words [regexp -all -inline {\S+} $statement]
        foreach {prefix key} $keys {
            set size [llength $prefix]
            if {[lrange $words 0 $size-1] ne $prefix || [llength $words] <= $size} {
                continue
            }
            if {[dict exists $values $key]} {
                error "wire: $prefix appears twice in layer $name of $lef"
            }
            set value [lrange $words $size end]
            if {[llength $value] != 1 || ![string is double -strict $value] || $value <= 0} {
                error "wire: $prefix of layer $name in $lef is not a positive number ($value)"
            }
            dict set values $key $value
        }
    }
    foreach {prefix key} $keys {
        if {![dict exists $values $key]} {
            error "wire: layer $name of $lef has no $prefix"
        }
    }
    return $values
}

# Resistance (ohm/m) and capacitance (F/m) at the drawn width, the area part
# and both edges
proc irpec::wire::per_metre {{name ""} {lef ""}} {
    variable layer
    if {$name eq ""} {
        set name $layer
    }
    set values [layer $name $lef]
    set width [dict get $values width]
    dict create \
        resistance  [expr {[dict get $values rpersq] / $width * 1e6}] \
        capacitance [expr {([dict get $values cpersqdist] * $width + 2 * [dict get $values edgecapacitance]) * 1e-6}]
}

# ------------------------------------------------------------------------------
# Uniform line
# ------------------------------------------------------------------------------
# A ladder of pi segments has exactly the Elmore delay of the distributed line.
proc irpec::wire::elmore {resistance capacitance} {
    expr {$resistance * $capacitance / 2.0}
}

proc irpec::wire::line {length {per_metre ""}} {
    if {$per_metre eq ""} {
        set per_metre [per_metre]
    }
    set resistance [expr {[dict get $per_metre resistance] * $length}]
    set capacitance [expr {[dict get $per_metre capacitance] * $length}]
    dict create length $length resistance $resistance capacitance $capacitance \
        elmore [elmore $resistance $capacitance]
}
