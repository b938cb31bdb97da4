# ------------------------------------------------------------------------------
# period.test    measured ring frequencies
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set period_cases [file join $root tests cases period]

# Path of a case file
proc period_case {name} {
    file join $::period_cases $name
}

# Message of a read that stops, and whether it returned anything
proc period_error {name} {
    set path [period_case $name]
    if {![catch {set measured [irpec::period::read_measured $path]} message]} {
        return "read, where it should stop: $measured"
    }
    if {[info exists measured]} {
        return "stopped, yet returned: $measured"
    }
    return $message
}

# ------------------------------------------------------------------------------
# Measured frequencies
# ------------------------------------------------------------------------------
test period-measured-1.0 {the example reads in Hz keyed by ring and corner, its note column ignored} -body {
    irpec::period::read_measured [file join $root tests cases measured_example.csv]
} -result {{bare typ_1p20V_25C} 1000000000.0 {fanout typ_1p20V_25C} 300000000.0 {long_wire slow_1p08V_125C} 80000000.0}

test period-measured-1.1 {quoted fields, CRLF line ends, columns in another order among others, a blank line and a line end inside quotes read} -body {
    # 1000.5, 2.5e2 and 0300 MHz, the last decimal and not octal
    set measured [irpec::period::read_measured [period_case quoted_crlf.csv]]
    lmap {key hz} $measured {list $key [format %.1f $hz]}
} -result {{{bare typ_1p20V_25C} 1000500000.0} {{long_wire slow_1p08V_125C} 250000000.0} {{fanout fast_1p32V_m40C} 300000000.0}}

test period-measured-1.2 {each example row is a ring of the kit at one of its corners} -body {
    set measured [irpec::period::read_measured [file join $root tests cases measured_example.csv]]
    lmap key [dict keys $measured] {
        lassign $key ring corner
        expr {$ring in [irpec::rings::names] && $corner in [irpec::kit::corner_names]}
    }
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
test period-bad-1.0 {a missing column stops at line 1 naming it} -body {
    period_error missing_corner.csv
} -result "period: line 1 of [period_case missing_corner.csv]: no column corner"

test period-bad-1.1 {an unknown ring stops with its line and value} -body {
    period_error unknown_ring.csv
} -result "period: line 3 of [period_case unknown_ring.csv]: unknown ring \"ring9\", not one of bare, long_wire, fanout"

test period-bad-1.2 {an unknown corner stops with its line and value} -body {
    period_error unknown_corner.csv
} -result "period: line 2 of [period_case unknown_corner.csv]: unknown corner \"nokit_corner\", not one of\
    typ_1p20V_m40C, typ_1p20V_25C, typ_1p20V_125C, fast_1p32V_m40C, fast_1p32V_25C, fast_1p32V_125C,\
    slow_1p08V_m40C, slow_1p08V_25C, slow_1p08V_125C"

test period-bad-1.3 {a repeated ring and corner stops at the repeat, naming the first line, past a blank line} -body {
    period_error repeated_row.csv
} -result "period: line 5 of [period_case repeated_row.csv]: bare typ_1p20V_25C repeats line 2"

test period-bad-1.4 {a frequency of zero stops} -body {
    period_error frequency_zero.csv
} -result "period: line 2 of [period_case frequency_zero.csv]: frequency_mhz \"0\" is not a positive number"

test period-bad-1.5 {a frequency below zero stops} -body {
    period_error frequency_negative.csv
} -result "period: line 2 of [period_case frequency_negative.csv]: frequency_mhz \"-5\" is not a positive number"

test period-bad-1.6 {a frequency that is no number stops} -body {
    period_error frequency_abc.csv
} -result "period: line 2 of [period_case frequency_abc.csv]: frequency_mhz \"abc\" is not a positive number"

test period-bad-1.7 {an empty frequency stops} -body {
    period_error frequency_empty.csv
} -result "period: line 3 of [period_case frequency_empty.csv]: frequency_mhz \"\" is not a positive number"

test period-bad-1.8 {a short line stops with its field count} -body {
    period_error short_line.csv
} -result "period: line 3 of [period_case short_line.csv]: 2 fields, where the header has 3"

test period-bad-1.9 {inf and nan are no positive numbers} -body {
    period_error frequency_inf.csv
} -result "period: line 2 of [period_case frequency_inf.csv]: frequency_mhz \"inf\" is not a positive number"

test period-bad-1.10 {a CRLF line end is not part of the value shown} -body {
    period_error frequency_abc_crlf.csv
} -result "period: line 3 of [period_case frequency_abc_crlf.csv]: frequency_mhz \"abc\" is not a positive number"

test period-bad-1.11 {lines are counted through a line end inside quotes} -body {
    period_error frequency_after_multiline_note.csv
} -result "period: line 5 of [period_case frequency_after_multiline_note.csv]: frequency_mhz \"abc\" is not a positive number"

test period-bad-1.12 {a quote left open stops at the line it opens on} -body {
    period_error unclosed_quote.csv
} -result "period: line 3 of [period_case unclosed_quote.csv]: a quoted field is not closed"

test period-bad-1.13 {a header repeated as a row stops at its ring} -body {
    period_error header_twice.csv
} -result "period: line 2 of [period_case header_twice.csv]: unknown ring \"ring\", not one of bare, long_wire, fanout"

test period-bad-1.14 {a missing file stops} -body {
    period_error no_such_file.csv
} -result "period: no file [period_case no_such_file.csv]"

test period-bad-1.15 {every value of frequency_mhz that is no positive finite number is refused} -body {
    lmap text {0 0.0 -5 +0 abc {} inf nan Inf 1e999 1e-999 0x10 {1 000} { 5} 5. .5 1e3} {
        expr {[irpec::period::measured_hz $text] ne ""}
    }
} -result {0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1}

test period-bad-1.16 {a header missing two columns names both} -body {
    period_error missing_ring_corner.csv
} -result "period: line 1 of [period_case missing_ring_corner.csv]: no columns ring, corner"

test period-bad-1.17 {a column named twice stops} -body {
    period_error column_twice.csv
} -result "period: line 1 of [period_case column_twice.csv]: column ring appears 2 times"

test period-bad-1.18 {text after a closing quote stops} -body {
    period_error text_after_quote.csv
} -result "period: line 2 of [period_case text_after_quote.csv]: text follows the closing quote of a field"

test period-bad-1.19 {an empty file stops} -body {
    period_error empty.csv
} -result "period: [period_case empty.csv] is empty"

test period-bad-1.20 {a header with no row below it stops} -body {
    period_error header_only.csv
} -result "period: [period_case header_only.csv] has no row below its header"

test period-bad-1.21 {a folder is not read} -body {
    catch {irpec::period::read_measured $period_cases} message
    set message
} -result "period: cannot read $period_cases"

# ------------------------------------------------------------------------------
# Period rows
# ------------------------------------------------------------------------------
# A ring of two stages whose delays irpec gives as 300 and 200 ps on the
# rising launch and 250 and 150 ps on the falling one: 900 ps in all
test period-row-1.0 {irpec's period is the hand sum of its stage delays over both launches} -body {
    set result [dict create \
        rise [list [dict create delay 300e-12] [dict create delay 200e-12]] \
        fall [list [dict create delay 250e-12] [dict create delay 150e-12]]]
    format %.3f [expr {[irpec::stages::period $result] * 1e12}]
} -result 900.000

# Closed ring 1000 ps. irpec 950 ps is -5% of it, and against 1.05 GHz
# (952.381 ps) 950 * 1.05 - 1000 = -2.5 per mille
test period-row-1.1 {errors against the closed ring and against the measured period} -body {
    set row [dict create ring bare corner typ_1p20V_25C dnet 990e-12 rnet 1010e-12 irpec 950e-12 closed 1000e-12 measured 1.05e9]
    dict map {key value} [irpec::period::errors $row] {format %.4f $value}
} -result {dnet -1.0000 rnet 1.0000 irpec -5.0000 measured_dnet 3.9500 measured_rnet 6.0500 measured_irpec -0.2500 measured_closed 5.0000}

test period-row-1.2 {a ring without a measured frequency prints blanks there, never a zero} -body {
    set row [dict create ring bare corner typ_1p20V_25C dnet 990e-12 rnet 1010e-12 irpec 950e-12 closed 1000e-12 measured ""]
    list [lindex [split [irpec::period::csv [list $row]] \n] 1] [regexp {0\.000\s*$} [lindex [split [irpec::period::table [list $row]] \n] 1]]
} -result {bare,typ_1p20V_25C,990.0000,1010.0000,950.0000,1000.0000,,-1.0000,1.0000,-5.0000,,,, 0}

cleanupTests
