# ------------------------------------------------------------------------------
# grid.test    midpoint errors, insertion and rounds of irpec grid
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# Kit-like axes in seconds and farads
set base [dict create \
    slews {18.6e-12 96.6e-12 174e-12} \
    loads {1e-15 23.4e-15 39e-15 64.8e-15 108e-15 180e-15 300e-15}]

# A delay that is linear in slew and load, with a bend of bend_ps per fF
# past 30 fF, inside the second load interval (23.4 to 39 fF)
proc synthetic {bend_ps slew load} {
    set femto [expr {$load * 1e15}]
    expr {100e-12 + 0.5 * $slew + 1e-12 * $femto + $bend_ps * 1e-12 * max(0.0, $femto - 30.0)}
}

# Evaluate command of irpec::grid::refine: one corner a cell
proc evaluate {bend_ps round wanted} {
    set measured [dict create]
    dict for {cell pairs} $wanted {
        set values [dict create]
        foreach pair $pairs {
            dict set values [irpec::grid::key {*}$pair] [dict create s0/delay_rise [synthetic $bend_ps {*}$pair]]
        }
        dict set measured $cell [list $values]
    }
    return $measured
}

proc femto {axis} {
    lmap value $axis {format %.4g [expr {$value * 1e15}]}
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
test grid-needed-1.0 {grid points and every midpoint along the grid lines} -body {
    llength [irpec::grid::needed [dict create slews {1 2 3} loads {1 2 3}]]
} -result 21

test grid-base-1.0 {buf_8 runs on to 600 fF, inv_1 stops at the kit's 300 fF} -body {
    set attributes [dict get [irpec::kit::corner typ_1p20V_25C] attributes]
    list [femto [dict get [irpec::grid::base $attributes sg13g2_inv_1] loads]] \
        [femto [dict get [irpec::grid::base $attributes sg13g2_buf_8] loads]]
} -result {{1 23.4 39 64.8 108 180 300} {1 23.4 39 64.8 108 180 300 600}}

test grid-base-1.1 {every cell's slews start at 6 ps before the kit's 18.6 ps, the line's at the kit's} -body {
    set attributes [dict get [irpec::kit::corner typ_1p20V_25C] attributes]
    list [lmap value [lrange [dict get [irpec::grid::base $attributes sg13g2_inv_1] slews] 0 2] {format %.4g [expr {$value * 1e12}]}] \
        [format %.4g [expr {[lindex [dict get [irpec::grid::base $attributes line] slews] 0] * 1e12}]]
} -result {{6 18.6 96.6} 18.6}

# ------------------------------------------------------------------------------
# Insertion
# ------------------------------------------------------------------------------
test grid-insert-1.0 {an error just past 1.5% inserts, 1.5% itself does not} -body {
    irpec::grid::insert {0.0 2.0 4.0} {1.5 1.5001}
} -result {0.0 2.0 3.0 4.0}

set fifteen {}
for {set k 0} {$k < 15} {incr k} {
    lappend fifteen [expr {double($k)}]
}
set quiet [lrepeat 14 0.0]

test grid-insert-2.0 {at 15 points only the worse of two intervals is inserted} -body {
    set errors [lreplace $quiet 2 2 3.0]
    set errors [lreplace $errors 9 9 2.0]
    set axis [irpec::grid::insert $fifteen $errors]
    list [llength $axis] [lsearch -real $axis 2.5] [lsearch -real $axis 9.5]
} -result {16 3 -1}

test grid-insert-2.1 {the same with the worse interval second} -body {
    set errors [lreplace $quiet 2 2 2.0]
    set errors [lreplace $errors 9 9 3.0]
    set axis [irpec::grid::insert $fifteen $errors]
    list [llength $axis] [lsearch -real $axis 2.5] [lsearch -real $axis 9.5]
} -result {16 -1 10}

test grid-insert-2.3 {with a cap of 17, an axis of 16 points gains the worse interval only} -body {
    set axis [irpec::grid::insert [concat $fifteen 15.0] [lreplace [lrepeat 15 0.0] 0 1 9.0 9.5] 17]
    list [llength $axis] [lindex $axis 2]
} -result {17 1.5}

test grid-insert-2.2 {an axis of 16 points gains none} -body {
    llength [irpec::grid::insert [concat $fifteen 15.0] [lreplace [lrepeat 15 0.0] 0 0 9.0]]
} -result 16

# ------------------------------------------------------------------------------
# Midpoint errors
# ------------------------------------------------------------------------------
# The bend adds 1.2 fF * 2 ps at 31.2 fF and 9 fF * 2 ps at 39 fF, so the
# interpolated midpoint is 3.3 fF * 2 = 6.6 ps high.
test grid-scores-1.0 {the bend's interval misses by the hand-calculated 6.6 ps} -body {
    set measured [dict get [evaluate 2.0 1 [dict create cell [irpec::grid::needed $base]]] cell]
    set scores [irpec::grid::scores $base $measured]
    set worst [dict get $scores worst]
    list [dict get $worst axis] [dict get $worst interval] \
        [format %.4g [expr {([dict get $worst interpolated] - [dict get $worst ngspice]) * 1e12}]] \
        [lmap pct [dict get $scores loads] {expr {$pct > 1e-9}}] \
        [lmap pct [dict get $scores slews] {expr {$pct > 1e-9}}]
} -result {loads 1 6.6 {0 1 0 0 0 0} {0 0}}

test grid-scores-2.0 {the worse of two corners is picked in either order} -body {
    set pairs [irpec::grid::needed $base]
    set mild [lindex [dict get [evaluate 2.0 1 [dict create cell $pairs]] cell] 0]
    set sharp [lindex [dict get [evaluate 4.0 1 [dict create cell $pairs]] cell] 0]
    set first [irpec::grid::scores $base [list $mild $sharp]]
    set second [irpec::grid::scores $base [list $sharp $mild]]
    list [format %.4g [dict get $first worst pct]] [dict get $first worst corner] \
        [format %.4g [dict get $second worst pct]] [dict get $second worst corner]
} -match glob -result {* 1 * 0}

test grid-scores-3.0 {a midpoint that was not simulated is refused} -body {
    set measured [dict get [evaluate 2.0 1 [dict create cell [irpec::grid::needed $base]]] cell]
    set values [lindex $measured 0]
    dict unset values [irpec::grid::key 57.6e-12 1e-15]
    irpec::grid::scores $base [list $values]
} -returnCodes error -match glob -result {grid: no simulated point at slew 5.76e-11 and load 1e-15*}

test grid-scores-3.1 {a table missing beside a midpoint is refused} -body {
    set measured [dict get [evaluate 2.0 1 [dict create cell [irpec::grid::needed $base]]] cell]
    set values [lindex $measured 0]
    dict set values [irpec::grid::key 18.6e-12 1e-15] {s0/delay_fall 1e-11}
    irpec::grid::scores $base [list $values]
} -returnCodes error -match glob -result {*table s0/delay_rise is missing*}

# ------------------------------------------------------------------------------
# Rounds
# ------------------------------------------------------------------------------
test grid-refine-1.0 {a flat table gains no point in one round} -body {
    lassign [irpec::grid::refine [dict create cell $base] {evaluate 0.0}] axes report
    list [expr {[dict get $axes cell] eq $base}] [llength [dict get $report cell]]
} -result {1 1}

# With 2 ps per fF the second round misses by 1.2 ps at about 150 ps, under
# 1.5%, so the bend's interval gains exactly one point.
test grid-refine-2.0 {the bend's interval gains a point and flat intervals none} -body {
    lassign [irpec::grid::refine [dict create cell $base] {evaluate 2.0}] axes report
    list [femto [dict get $axes cell loads]] [llength [dict get $axes cell slews]] [llength [dict get $report cell]]
} -result {{1 23.4 31.2 39 64.8 108 180 300} 3 2}

# With 10 ps per fF a fourth round would still insert (3.75 ps at about
# 140 ps), but refinement stops after three, and a closing round measures.
test grid-refine-3.0 {a table that needs a fourth round stops after three} -body {
    lassign [irpec::grid::refine [dict create cell $base] {evaluate 10.0}] axes report
    set last [lindex [dict get $report cell] end]
    list [llength [dict get $axes cell loads]] [llength [dict get $report cell]] \
        [dict get $last round] [expr {[dict get $last worst pct] > 1.5}]
} -result {10 4 4 1}

cleanupTests
