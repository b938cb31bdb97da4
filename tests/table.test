# ------------------------------------------------------------------------------
# table.test    bilinear lookup
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# Three slews by three loads whose entries all differ, the corners included
set slews  {20 100 400}
set loads  {1 10 100}
set values {{10 16 70} {14 22 90} {30 41 130}}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9 ? "near" : $value}
}

# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------
test table-lookup-1.0 {a grid point returns its entry} -body {
    irpec::table::lookup $slews $loads $values 100 10
} -result 22.0

# At slew 60 and load 4: (60-20)/80 = 0.5, (4-1)/9 = 1/3. Load first:
# 10 + 6/3 = 12 and 14 + 8/3 = 16.6667, then 12 + 0.5 * 4.6667 = 14.3333.
test table-lookup-2.0 {off the grid in both axes, first intervals} -body {
    near [irpec::table::lookup $slews $loads $values 60 4] [expr {12 + 0.5 * (14 + 8.0 / 3 - 12)}]
} -result near

# At slew 325 and load 77.5: (325-100)/300 = 0.75, (77.5-10)/90 = 0.75.
# 22 + 0.75 * 68 = 73 and 41 + 0.75 * 89 = 107.75, then 73 + 0.75 * 34.75.
test table-lookup-2.1 {off the grid in both axes, last intervals} -body {
    near [irpec::table::lookup $slews $loads $values 325 77.5] 99.0625
} -result near

test table-lookup-2.2 {off the grid in one axis, on a grid line of the other} -body {
    near [irpec::table::lookup $slews $loads $values 400 55] [expr {41 + 0.5 * 89}]
} -result near

test table-lookup-2.3 {the last entry of both axes} -body {
    irpec::table::lookup $slews $loads $values 400 100
} -result 130.0

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
test table-refuse-1.0 {a slew just past the last index} -body {
    irpec::table::lookup $slews $loads $values 400.001 10
} -returnCodes error -match glob -result {*outside 20 to 400*}

test table-refuse-1.1 {a load just under the first index} -body {
    irpec::table::lookup $slews $loads $values 100 0.999
} -returnCodes error -match glob -result {*outside 1 to 100*}

test table-refuse-2.0 {an entry that is no number} -body {
    irpec::table::lookup $slews $loads {{10 16 70} {14 x 90} {30 41 130}} 60 4
} -returnCodes error -result {table: entry x is not a number}

test table-refuse-2.1 {a row of the wrong length} -body {
    irpec::table::lookup $slews $loads {{10 16 70} {14 22} {30 41 130}} 60 4
} -returnCodes error -match glob -result {*a row of 2 values for 3*}

test table-refuse-2.2 {an axis that does not rise} -body {
    irpec::table::lookup {20 100 100} $loads $values 60 4
} -returnCodes error -match glob -result {*does not rise*}

test table-refuse-2.3 {a point that is no number} -body {
    irpec::table::lookup $slews $loads $values 60 {}
} -returnCodes error -result {table:  is not a number}

cleanupTests
