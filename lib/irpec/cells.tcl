# ------------------------------------------------------------------------------
# cells.tcl    cell table and arc derivation
# ------------------------------------------------------------------------------
namespace eval irpec::cells {
    # Pins follow the kit's .subckt line. Drive (kohm) and intrinsic delay (ps)
    # are rough first estimates at the slow corner that only set the step and
    # stop times. A low one costs a repeated run, a high one a finer step.
    # cell            pins                      output  function          drive  intrinsic
    variable table {
        sg13g2_inv_1    {Y A VDD VSS}             Y       {!A}              4.5     40
        sg13g2_nand2_2  {Y A B VDD VSS}           Y       {!(A&B)}          3.4     60
        sg13g2_o21ai_1  {Y A1 A2 B1 VDD VSS}      Y       {!((A1|A2)&B1)}   7.0    120
        sg13g2_mux2_1   {X A0 A1 S VDD VSS}       X       {(A0&!S)|(A1&S)}  5.0    250
        sg13g2_xnor2_1  {Y A B VDD VSS}           Y       {!(A^B)}          7.0    150
        sg13g2_buf_8    {X A VDD VSS}             X       {A}               0.6    120
    }
    variable supplies {VDD VSS}
}

proc irpec::cells::names {} {
    variable table
    set names {}
    foreach {cell pins output function drive intrinsic} $table {
        lappend names $cell
    }
    return $names
}

proc irpec::cells::cell {name} {
    variable table
    variable supplies
    foreach {cell pins output function drive intrinsic} $table {
        if {$cell eq $name} {
            set inputs [lmap pin $pins {
                expr {$pin eq $output || $pin in $supplies ? [continue] : $pin}
            }]
            return [dict create name $cell pins $pins output $output inputs $inputs \
                function $function drive $drive intrinsic [expr {$intrinsic * 1e-12}]]
        }
    }
    error "cells: unknown cell $name"
}

# ------------------------------------------------------------------------------
# Boolean function
# ------------------------------------------------------------------------------
proc irpec::cells::evaluate {function levels} {
    set text [string map {& && | ||} $function]
    set text [regsub -all {\m([A-Za-z_]\w*)\M} $text {[dict get $levels \1]}]
    if {[catch {expr [subst $text]} value]} {
        error "cells: cannot evaluate $function at $levels ($value)"
    }
    return [expr {$value ? 1 : 0}]
}

# Liberty form of a side state, such as "A1&!A2"
proc irpec::cells::when {side} {
    set terms {}
    dict for {pin level} $side {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------
# One record per input and per assignment of the other inputs under which the
# output follows that input.
proc irpec::cells::arcs {name} {
    set cell [cell $name]
    set inputs [dict get $cell inputs]
    set function [dict get $cell function]
    set arcs {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set count [llength $others]
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set side [dict create]
            for {set bit 0} {$bit < $count} {incr bit} {
                dict set side [lindex $others $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
            }
            set low  [evaluate $function [dict merge $side [dict create $pin 0]]]
            set high [evaluate $function [dict merge $side [dict create $pin 1]]]
            if {$low == $high} {
                continue
            }
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            lappend arcs [dict create pin $pin side $side sense $sense when [when $side]]
        }
    }
    return $arcs
}

# Arcs of one input pin, in derivation order
proc irpec::cells::pin_arcs {name pin} {
    lmap arc [arcs $name] {
        expr {[dict get $arc pin] eq $pin ? $arc : [continue]}
    }
}
