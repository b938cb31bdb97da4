# ------------------------------------------------------------------------------
# measure.test    ngspice log reader and cache entry parser
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set stream [open [file join $root tests cases arc_two_points.txt]]
set log_text [read $stream]
close $stream
set log_points {s0_i0_j0 s0_i0_j1}
set log_names $irpec::characterise::arc_names

# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------
test measure-log-1.0 {a complete log gives one line per point and measure} -body {
    set table [irpec::measure::read_log $log_text $log_points $log_names]
    set lines [split $table \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {16 {s0_i0_j0 in1 2.500000e-11} {s0_i0_j1 high2 2.500000e-10}}

test measure-log-1.1 {the table parses back to the logged values} -body {
    set found [irpec::measure::parse [irpec::measure::read_log $log_text $log_points $log_names]]
    list [dict get $found s0_i0_j0 low1] [dict get $found s0_i0_j1 mid2]
} -result {4.800000e-11 2.380000e-10}

test measure-log-2.0 {a failed measure voids the log} -body {
    set text [string map {"mid1                =  5.100000e-11"
        " meas tran mid1 when v(y)=0.6 fall=1 td=1.000000e-11 failed!"} $log_text]
    irpec::measure::read_log $text $log_points $log_names
} -returnCodes error -result {measure: ngspice reports "meas tran mid1 when v(y)=0.6 fall=1 td=1.000000e-11 failed!" at line 36}

test measure-log-2.1 {a missing measure voids the log} -body {
    set text [string map {"low2                =  2.290000e-10\n" ""} $log_text]
    irpec::measure::read_log $text $log_points $log_names
} -returnCodes error -result {measure: low2 missing at point s0_i0_j1}

test measure-log-2.2 {an ngspice error line voids the log} -body {
    set text [string map {"No. of Data Rows : 402\n"
        "No. of Data Rows : 402\nError: measure  mid2  when(WHEN) : out of interval\n"} $log_text]
    irpec::measure::read_log $text $log_points $log_names
} -returnCodes error -result {measure: ngspice reports "Error: measure  mid2  when(WHEN) : out of interval" at line 35}

test measure-log-2.3 {a point that never ran voids the log} -body {
    irpec::measure::read_log $log_text [concat $log_points s0_i0_j2] $log_names
} -returnCodes error -result {measure: no result for point s0_i0_j2}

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
