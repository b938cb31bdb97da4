# ------------------------------------------------------------------------------
# table.test    linear and bilinear lookups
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

# One row over the same slews, its entries all different
set row {10 16 70}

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
# Lines
# ------------------------------------------------------------------------------
test table-line-1.0 {a grid point returns its entry} -body {
    irpec::table::line $slews $row 100
} -result 16.0

# At 60: (60-20)/80 = 0.5, so 10 + 0.5 * 6
test table-line-2.0 {off the grid in the first interval} -body {
    near [irpec::table::line $slews $row 60] 13.0
} -result near

# At 325: (325-100)/300 = 0.75, so 16 + 0.75 * 54
test table-line-2.1 {off the grid in the last interval} -body {
    near [irpec::table::line $slews $row 325] 56.5
} -result near

test table-line-2.2 {both ends return their entries} -body {
    list [irpec::table::line $slews $row 20] [irpec::table::line $slews $row 400]
} -result {10.0 70.0}

test table-line-3.0 {just under the first and just past the last index are refused} -body {
    lmap value {19.999 400.001} {
        catch {irpec::table::line $slews $row $value} message
        set message
    }
} -result {{table: 19.999 lies outside 20 to 400} {table: 400.001 lies outside 20 to 400}}

# At 10: 10 + 6 * (10-20)/80 = 9.25. At 500: 16 + 54 * (500-100)/300 = 88.
test table-line-3.1 {with extrapolate the end intervals go on} -body {
    list [near [irpec::table::line $slews $row 10 1] 9.25] [near [irpec::table::line $slews $row 500 1] 88.0]
} -result {near near}

test table-line-4.0 {one value fewer or more than the axis is refused} -body {
    lmap entries {{10 16} {10 16 70 95}} {
        catch {irpec::table::line $slews $entries 60} message
        set message
    }
} -result {{table: 2 values for 3 index values} {table: 4 values for 3 index values}}

test table-line-4.1 {an entry that is no number is refused} -body {
    irpec::table::line $slews {10 x 70} 60
} -returnCodes error -result {table: entry x is not a number}

test table-line-4.2 {a point that is no number is refused} -body {
    irpec::table::line $slews $row {}
} -returnCodes error -result {table:  is not a number}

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
