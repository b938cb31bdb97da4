# ------------------------------------------------------------------------------
# pending.test    open items and the accuracy rule
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

proc case {name} {
    file join $::root tests cases pending $name.txt
}

test pending-rows-1.0 {plan rows, a left-out cell and another configuration's row stand} -body {
    irpec::pending::report [case plan] irpec
} -output {*} -match glob -result 3

test pending-rows-1.1 {the project's own list reads} -body {
    expr {[llength [irpec::pending::rows [file join $root signoff pending]]] > 0}
} -result 1

test pending-accuracy-1.0 {an arcs row of this configuration fails} -body {
    irpec::pending::report [case arcs] irpec
} -output {*} -match glob -returnCodes error -result {*accuracy check stands open: irpec:arcs:sg13g2_inv_1*}

test pending-accuracy-1.1 {a reference row fails} -body {
    irpec::pending::accuracy_rows [irpec::pending::rows [case reference]] irpec
} -result {irpec:reference:typ_1p20V_25C/plain}

test pending-accuracy-1.2 {a row for every configuration fails} -body {
    irpec::pending::accuracy_rows [irpec::pending::rows [case wildcard]] irpec
} -result {*:goals}

test pending-left-1.0 {cell and corner rows of this configuration and its variants leave parts out} -body {
    irpec::pending::left_out [irpec::pending::rows [case left_out]] irpec
} -result {{sg13g2_mux2_1 slow_1p08V_125C {left out; its session fails at one point.}} {sg13g2_buf_8 typ_1p20V_m40C {left out; slew 5.4% over ngspice.}} {{} fast_1p32V_125C {the whole corner is left out here.}}}

test pending-left-1.1 {a cell row leaves out that cell at that corner alone} -body {
    set left_out [irpec::pending::left_out [irpec::pending::rows [case left_out]] irpec]
    lmap pair {
        {sg13g2_mux2_1 slow_1p08V_125C} {sg13g2_mux2_1 typ_1p20V_25C}
        {sg13g2_inv_1 slow_1p08V_125C} {sg13g2_inv_1 fast_1p32V_125C}
    } {
        expr {[irpec::characterise::left_out_reason $left_out {*}$pair] ne ""}
    }
} -result {1 0 0 1}

test pending-garbled-1.0 {a reason of two words is refused} -body {
    irpec::pending::rows [case short_reason]
} -returnCodes error -result "pending: line 1 of [case short_reason] has no reason of three words or more"

test pending-garbled-1.1 {a key without a name is refused} -body {
    irpec::pending::rows [case no_key]
} -returnCodes error -match glob -result {*no key of the form NAME:ITEM}

test pending-missing-1.0 {a missing list is refused} -body {
    irpec::pending::rows [case absent]
} -returnCodes error -match glob -result {pending: cannot read *}

cleanupTests
