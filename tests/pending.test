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
