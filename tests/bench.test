# ------------------------------------------------------------------------------
# bench.test    driver bench: errors, worst pick, unseen points and excuses
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# ------------------------------------------------------------------------------
# Errors and worst
# ------------------------------------------------------------------------------
test bench-error-1.0 {over 40 ps the error is a share of the reference} -body {
    format %.3f [irpec::bench::error_pct 105e-12 100e-12]
} -result 5.000

test bench-error-1.1 {under 40 ps it is a share of 40 ps} -body {
    format %.3f [irpec::bench::error_pct 12e-12 10e-12]
} -result 5.000

test bench-worst-1.0 {the largest magnitude wins, a negative one first} -body {
    dict get [irpec::bench::worst {{item a delay -4.2} {item b delay 3.9}} delay] item
} -result a

test bench-worst-1.1 {the same rows in the other order} -body {
    dict get [irpec::bench::worst {{item b delay 3.9} {item a delay -4.2}} delay] item
} -result a

test bench-worst-1.2 {no rows is refused} -body {
    irpec::bench::worst {} delay
} -returnCodes error -result {bench: no rows to pick a worst from}

# ------------------------------------------------------------------------------
# Unseen points
# ------------------------------------------------------------------------------
set grid [dict create slews {10.0 20.0 40.0 80.0 160.0} loads {1.0 2.0 4.0 8.0}]

test bench-unseen-1.0 {first, middle and last intervals of each axis} -body {
    list [irpec::bench::chosen_intervals [dict get $grid slews]] [irpec::bench::chosen_intervals [dict get $grid loads]]
} -result {{0 1 3} {0 1 2}}

test bench-unseen-1.1 {no unseen point is a grid point or the midpoint of an interval} -body {
    set hits 0
    foreach pair [irpec::bench::unseen $grid] {
        lassign $pair slew load
        foreach {axis value} [list slews $slew loads $load] {
            set line [dict get $grid $axis]
            foreach known [concat $line [irpec::grid::midpoints $line]] {
                if {abs($value - $known) < 1e-9 * $known} {
                    incr hits
                }
            }
        }
    }
    list [llength [irpec::bench::unseen $grid]] $hits
} -result {9 0}

test bench-unseen-1.2 {the last interval of both axes is visited} -body {
    set last 0
    foreach pair [irpec::bench::unseen $grid] {
        lassign $pair slew load
        if {$slew > 80.0 && $load > 4.0} {
            incr last
        }
    }
    return $last
} -result 1

# ------------------------------------------------------------------------------
# Reference keys and excuses
# ------------------------------------------------------------------------------
test bench-key-1.0 {a pin with one side state takes its state, with several its slowest} -body {
    list [irpec::bench::reference_key sg13g2_inv_1 A ""] [irpec::bench::reference_key sg13g2_xnor2_1 A ""] \
        [irpec::bench::reference_key sg13g2_xnor2_1 B [dict get [lindex [irpec::cells::arcs sg13g2_xnor2_1] 3] when]]
} -result {s0 A/slowest s3}

test bench-key-1.1 {a when that no side state has is refused} -body {
    irpec::bench::reference_key sg13g2_xnor2_1 A "B&!B"
} -returnCodes error -match glob -result {*no side state of A when B&!B*}

test bench-excuse-1.0 {a row for every corner, one for a corner and none} -body {
    set excused [dict create inv_1_3mm/* {all corners} buf_8_5mm/slow_1p08V_125C {one corner}]
    list [irpec::bench::excuse $excused inv_1_3mm typ_1p20V_25C] \
        [irpec::bench::excuse $excused buf_8_5mm slow_1p08V_125C] \
        [irpec::bench::excuse $excused buf_8_5mm typ_1p20V_25C]
} -result {{all corners} {one corner} {}}

test bench-excuse-1.1 {a row for one corner leaves the net judged at the others} -body {
    set excused [dict create inv_1_3mm/fast_1p32V_m40C {Ceff -5.11%}]
    list [irpec::bench::excuse $excused inv_1_3mm fast_1p32V_m40C] [irpec::bench::excuse $excused inv_1_3mm slow_1p08V_125C]
} -result {{Ceff -5.11%} {}}

test bench-ceff-1.0 {the ceff bench on a corner without driver models is refused} -body {
    irpec::bench::ceff nokit_corner [file join $root build test bench]
} -returnCodes error -match glob -result {driver: no model at *nokit_corner.tcl*}

test bench-driver-1.0 {a corner without driver models is refused} -body {
    irpec::bench::driver nokit_corner [file join $root build test bench]
} -returnCodes error -match glob -result {driver: no model at *nokit_corner.tcl*}

cleanupTests
