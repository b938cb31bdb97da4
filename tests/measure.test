# ------------------------------------------------------------------------------
# measure.test    ngspice log reader and cache entry parser
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set log_text [irpec::read_file [file join $root tests cases arc_two_points.txt]]
set repeat_text [irpec::read_file [file join $root tests cases arc_repeat_block.txt]]
set log_names $irpec::characterise::arc_names
set log_expected [dict create s0_i0_j0 $log_names s0_i0_j1 $log_names]

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------
test measure-log-1.0 {a complete log gives one line per point and measure} -body {
    set table [irpec::measure::read_log $log_text $log_expected]
    set lines [split $table \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {16 {s0_i0_j0 in1 2.500000e-11} {s0_i0_j1 high2 2.500000e-10}}

test measure-log-1.1 {the table parses back to the logged values} -body {
    set found [irpec::measure::parse [irpec::measure::read_log $log_text $log_expected]]
    list [dict get $found s0_i0_j0 low1] [dict get $found s0_i0_j1 mid2]
} -result {4.800000e-11 2.380000e-10}

test measure-log-2.0 {a failed measure voids the log} -body {
    set text [string map {"mid1                =  5.100000e-11"
        " meas tran mid1 when v(y)=0.6 fall=1 td=1.000000e-11 failed!"} $log_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: ngspice reports "meas tran mid1 when v(y)=0.6 fall=1 td=1.000000e-11 failed!" at line 36}

test measure-log-2.1 {a missing measure voids the log} -body {
    set text [string map {"low2                =  2.290000e-10\n" ""} $log_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: low2 missing at point s0_i0_j1}

test measure-log-2.2 {an ngspice error line voids the log} -body {
    set text [string map {"No. of Data Rows : 402\n"
        "No. of Data Rows : 402\nError: measure  mid2  when(WHEN) : out of interval\n"} $log_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: ngspice reports "Error: measure  mid2  when(WHEN) : out of interval" at line 35}

test measure-log-2.3 {a point that never ran voids the log} -body {
    irpec::measure::read_log $log_text [dict merge $log_expected [dict create s0_i0_j2 $log_names]]
} -returnCodes error -result {measure: no result for point s0_i0_j2}

test measure-log-2.4 {a point that is not expected voids the log} -body {
    irpec::measure::read_log $log_text [dict create s0_i0_j0 $log_names]
} -returnCodes error -result {measure: point s0_i0_j1 is not in the deck's list}

test measure-log-2.5 {a measure that is not a number voids the log} -body {
    set text [string map {"mid2                =  2.380000e-10" "mid2                =  2.380000e-"} $log_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: mid2 of point s0_i0_j1 is not a number (2.380000e-)}

# ------------------------------------------------------------------------------
# Repeat blocks
# ngspice 45 takes a PWL whose times fall back with this warning alone and
# steps the source there.
test measure-log-2.6 {a non-increasing PWL warning voids the log} -body {
    set text [string map {"No. of Data Rows : 402\n"
        "No. of Data Rows : 402\nWarning : voltage source va has non-increasing PWL time points.\n"} $log_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: ngspice reports "Warning : voltage source va has non-increasing PWL time points." at line 35}

# ------------------------------------------------------------------------------
# Point s0_i0_j0 runs again after its first values, s0_i0_j1 runs once.
test measure-repeat-1.0 {a repeat block replaces the point's values and is marked} -body {
    set found [irpec::measure::parse [irpec::measure::read_log $repeat_text $log_expected]]
    list [dict get $found s0_i0_j0 in2] [dict get $found s0_i0_j0 high2] [dict get $found s0_i0_j0 repeated] \
        [dict exists $found s0_i0_j1 repeated] [dict get $found s0_i0_j1 in2]
} -result {1.962630e-10 2.218928e-10 1 0 1.697770e-09}

test measure-repeat-1.1 {the repeated line follows the point's own measures} -body {
    set lines [split [irpec::measure::read_log $repeat_text $log_expected] \n]
    list [llength $lines] [lindex $lines 7] [lindex $lines 8]
} -result {17 {s0_i0_j0 high2 2.218928e-10} {s0_i0_j0 repeated 1}}

test measure-repeat-2.0 {a repeat marker for the next point fails} -body {
    set text [string map {"irpec-repeat s0_i0_j0" "irpec-repeat s0_i0_j1"} $repeat_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: repeat of point s0_i0_j1 outside its own block at line 39}

test measure-repeat-2.1 {a repeat marker for an earlier point fails} -body {
    set text [string map {"ngspice-45 done" "irpec-repeat s0_i0_j0\nngspice-45 done"} $repeat_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: repeat of point s0_i0_j0 outside its own block at line 103}

test measure-repeat-2.2 {a second repeat of the same point fails} -body {
    set text [string map {"irpec-point s0_i0_j1" "irpec-repeat s0_i0_j0\nirpec-point s0_i0_j1"} $repeat_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: point s0_i0_j0 repeats twice at line 71}

test measure-repeat-2.3 {a repeat block short of a measure fails though the first run had it} -body {
    set text [string map {"high2               =  2.218928e-10\n" ""} $repeat_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: high2 missing at point s0_i0_j0}

test measure-repeat-2.4 {a failed measure inside a repeat block voids the log} -body {
    set text [string map {"mid2                =  2.156547e-10"
        "meas tran mid2 when v(y)=0.6 rise=1 td=1.80763E-10 failed!"} $repeat_text]
    irpec::measure::read_log $text $log_expected
} -returnCodes error -result {measure: ngspice reports "meas tran mid2 when v(y)=0.6 rise=1 td=1.80763E-10 failed!" at line 68}

# ------------------------------------------------------------------------------
# Cache entry parser
# ------------------------------------------------------------------------------
test measure-parse-1.0 {a cache entry cut short is refused} -body {
    irpec::measure::parse "s0_i0_j0 in1 2.5e-11\ns0_i0_j0 mid1"
} -returnCodes error -result {measure: garbled measurement line "s0_i0_j0 mid1"}

test measure-parse-1.1 {a cache entry with a broken number is refused} -body {
    irpec::measure::parse "s0_i0_j0 in1 2.5e-11\ns0_i0_j0 mid1 4.3e-"
} -returnCodes error -result {measure: garbled measurement line "s0_i0_j0 mid1 4.3e-"}

cleanupTests
