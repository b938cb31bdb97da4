# ------------------------------------------------------------------------------
# study.test    driver study: worst row and kept rule
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

proc row {error {net n}} {
    dict create net $net edge rise kind delay error $error
}

# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------
test study-worst-1.0 {the larger magnitude wins in either order, whatever its sign} -body {
    list [dict get [irpec::study::worst [list [row -5.0 a] [row 4.0 b]]] net] \
        [dict get [irpec::study::worst [list [row 4.0 b] [row -5.0 a]]] net]
} -result {a a}

test study-worst-1.1 {just past a tie the larger magnitude wins in either order} -body {
    list [dict get [irpec::study::worst [list [row 4.0 a] [row -4.000001 b]]] net] \
        [dict get [irpec::study::worst [list [row -4.000001 b] [row 4.0 a]]] net]
} -result {b b}

test study-worst-1.2 {of two equal magnitudes the first row is kept} -body {
    list [dict get [irpec::study::worst [list [row 4.0 a] [row -4.0 b]]] net] \
        [dict get [irpec::study::worst [list [row -4.0 b] [row 4.0 a]]] net]
} -result {a b}

test study-worst-2.0 {no rows are refused} -body {
    irpec::study::worst {}
} -returnCodes error -result {reference: no rows to pick a worst from}

test study-worst-2.1 {a row whose error is no number is refused} -body {
    irpec::study::worst [list [row 1.0] [row nan]]
} -returnCodes error -result {reference: row {net n edge rise kind delay error nan} holds no error}

# ------------------------------------------------------------------------------
# Kept rule
# ------------------------------------------------------------------------------
test study-kept-1.0 {the rule with the smaller worst error is kept in either order} -body {
    set step [list [row 1.0] [row -6.0]]
    set slope [list [row 3.0] [row -2.0]]
    list [irpec::study::kept [dict create step $step slope $slope]] \
        [irpec::study::kept [dict create slope $slope step $step]]
} -result {slope slope}

test study-kept-1.1 {just past a tie the smaller worst error is kept in either order} -body {
    set dmp [list [row 3.0] [row -3.000001]]
    set slope [list [row -3.0] [row 1.0]]
    list [irpec::study::kept [dict create dmp $dmp slope $slope]] \
        [irpec::study::kept [dict create slope $slope dmp $dmp]]
} -result {slope slope}

test study-kept-1.2 {on an exact tie the rule listed first is kept} -body {
    set dmp [list [row 3.0] [row 1.0]]
    set slope [list [row -3.0] [row 1.0]]
    list [irpec::study::kept [dict create dmp $dmp slope $slope]] \
        [irpec::study::kept [dict create slope $slope dmp $dmp]]
} -result {dmp slope}

test study-kept-2.0 {no rules are refused} -body {
    irpec::study::kept {}
} -returnCodes error -result {study: no rules to pick from}

test study-kept-2.1 {a rule without rows is refused} -body {
    irpec::study::kept [dict create step [list [row 1.0]] slope {}]
} -returnCodes error -result {reference: no rows to pick a worst from}

cleanupTests
