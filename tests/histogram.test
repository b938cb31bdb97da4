# ------------------------------------------------------------------------------
# histogram.test    kit error histograms and their refusals
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set histogram_folder [file join $root build test histogram]
file delete -force $histogram_folder
file mkdir $histogram_folder

proc case {name} {
    file join $::root tests cases histogram $name
}

# Bins of one class that hold an entry, as label count pairs
proc filled {summary class} {
    set filled {}
    foreach label [irpec::histogram::labels] count [dict get $summary $class bins] {
        if {$count} {
            lappend filled $label $count
        }
    }
    return $filled
}

# A sign-off folder of the case CSV at every shipped corner
proc signoff_folder {name report} {
    set folder [file join $::histogram_folder $name]
    file mkdir [file join $folder models]
    foreach corner [irpec::histogram::corners] {
        file copy -force [case counts.csv] [file join $folder models reference.$corner.csv]
    }
    irpec::write_file [file join $folder report.json] $report
    return $folder
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
test histogram-read-1.0 {entries by class, with the constraint rows left out} -body {
    set data [irpec::histogram::reference [case counts.csv]]
    list {*}[lmap class $irpec::histogram::classes {llength [dict get $data entries $class]}] \
        [dict get $data left_out]
} -result {4 3 2 2 2}

test histogram-read-1.1 {quoted fields with doubled quotes are read} -body {
    lindex [dict get [irpec::histogram::reference [case quoted.csv]] entries cell_rise] 0 2
} -result {S-X@(A0|"A1")}

test histogram-read-1.2 {the error is signed and in percent} -body {
    lmap entry [dict get [irpec::histogram::reference [case counts.csv]] entries cell_rise] {
        format %.6f [lindex $entry 0]
    }
} -result {1.000000 3.000000 -4.000000 25.000000}

test histogram-shipped-1.0 {the three shipped corners} -body {
    irpec::histogram::corners
} -result {typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
test histogram-refuse-1.0 {a missing CSV is refused} -body {
    irpec::histogram::reference [case absent.csv]
} -returnCodes error -result "histogram: cannot read [case absent.csv]"

test histogram-refuse-1.1 {an empty CSV is refused} -body {
    irpec::histogram::reference [case empty.csv]
} -returnCodes error -result "histogram: [case empty.csv] is empty"

test histogram-refuse-1.2 {a wrong header is refused} -body {
    irpec::histogram::reference [case wrong_header.csv]
} -returnCodes error -result "histogram: line 1 of [case wrong_header.csv] is not the header cell,arc,timing_type,table,index,own_ps,kit_ps"

test histogram-refuse-1.3 {a row cut short is refused} -body {
    irpec::histogram::reference [case short_row.csv]
} -returnCodes error -result "histogram: line 3 of [case short_row.csv] has 6 fields, not 7"

test histogram-refuse-1.4 {an open quote is refused} -body {
    irpec::histogram::reference [case open_quote.csv]
} -returnCodes error -result "histogram: line 3 of [case open_quote.csv] is not a CSV row"

test histogram-refuse-1.5 {a value with a unit is no number} -body {
    irpec::histogram::reference [case not_number.csv]
} -returnCodes error -result "histogram: line 3 of [case not_number.csv] has own_ps 12.5ps, which is not a number"

test histogram-refuse-1.6 {nan is no number} -body {
    irpec::histogram::reference [case nan.csv]
} -returnCodes error -result "histogram: line 3 of [case nan.csv] has own_ps nan, which is not a number"

test histogram-number-1.0 {numbers as Python writes them, and no octal} -body {
    lmap text {-3.2 0 0.5 1e-05 1.5e+06 12.5ps nan inf 010 {} .} {irpec::histogram::number $text}
} -result {1 1 1 1 1 0 0 0 0 0 0}

test histogram-refuse-1.7 {a zero kit value in a timing table is refused} -body {
    irpec::histogram::reference [case zero_kit.csv]
} -returnCodes error -result "histogram: line 3 of [case zero_kit.csv] has a kit_ps of zero"

test histogram-refuse-1.8 {constraint rows alone are refused} -body {
    irpec::histogram::reference [case no_timing.csv]
} -returnCodes error -result "histogram: [case no_timing.csv] has no row of cell_rise, cell_fall, rise_transition, fall_transition"

test histogram-refuse-1.9 {an index of one integer is refused} -body {
    irpec::histogram::reference [case bad_index.csv]
} -returnCodes error -result "histogram: line 3 of [case bad_index.csv] has no index of two integers: 0"

test histogram-refuse-1.10 {a table of neither kind is refused} -body {
    irpec::histogram::reference [case other_table.csv]
} -returnCodes error -match glob -result "histogram: line 3 of * names the table rise_power, *"

# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------
test histogram-bins-1.0 {bin counts of the case against the hand calculation} -body {
    set summary [irpec::histogram::summary [irpec::histogram::reference [case counts.csv]]]
    lmap class $irpec::histogram::classes {filled $summary $class}
} -result {{{[-4, -2)} 1 {[0, 2)} 1 {[2, 4)} 1 {>= 20} 1} {{< -20} 1 {[0, 2)} 1 {[2, 4)} 1} {{[-8, -6)} 1 {[0, 2)} 1} {{[4, 6)} 1 {[10, 12)} 1}}

test histogram-bins-1.1 {an error just past an edge lands in the next bin} -body {
    set summary [irpec::histogram::summary [irpec::histogram::reference [case edges.csv]]]
    list [filled $summary cell_rise] [filled $summary cell_fall]
} -result {{{[-4, -2)} 1 {[-2, 0)} 1 {[0, 2)} 1 {[2, 4)} 1} {{< -20} 1 {[-20, -18)} 1 {[18, 20)} 1 {>= 20} 1}}

test histogram-bins-1.2 {a bin holds its lower edge, with underflow and overflow} -body {
    lmap error {-20.000001 -20 -0.000001 0 19.999999 20 1e6} {irpec::histogram::bin $error}
} -result {0 1 10 11 20 21 21}

test histogram-bins-1.3 {every entry is counted} -body {
    set summary [irpec::histogram::summary [irpec::histogram::reference [case counts.csv]]]
    lmap class $irpec::histogram::classes {
        expr {[tcl::mathop::+ {*}[dict get $summary $class bins]] == [dict get $summary $class count]}
    }
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Largest error and medians
# ------------------------------------------------------------------------------
test histogram-largest-1.0 {the largest |error| is found in the first row} -body {
    set summary [irpec::histogram::summary [irpec::histogram::reference [case largest_first.csv]]]
    lrange [dict get $summary cell_rise largest] 1 end
} -result {sg13g2_buf_8 A-X {6 6} 280 400}

test histogram-largest-1.1 {the largest |error| is found in the last row} -body {
    set summary [irpec::histogram::summary [irpec::histogram::reference [case largest_last.csv]]]
    lrange [dict get $summary cell_rise largest] 1 end
} -result {sg13g2_buf_8 A-X {6 6} 280 400}

test histogram-largest-1.2 {of equal sizes the first entry stands} -body {
    list [lindex [irpec::histogram::largest {{-3 a} {3 b}}] 1] [lindex [irpec::histogram::largest {{3 b} {-3 a}}] 1]
} -result {a b}

test histogram-largest-1.3 {each class of the case has its largest entry} -body {
    set summary [irpec::histogram::summary [irpec::histogram::reference [case counts.csv]]]
    lmap class $irpec::histogram::classes {format %.3f [lindex [dict get $summary $class largest] 0]}
} -result {25.000 -30.000 -7.500 10.000}

test histogram-median-1.0 {medians of |error| of the case against the hand calculation} -body {
    set summary [irpec::histogram::summary [irpec::histogram::reference [case counts.csv]]]
    list {*}[lmap class $irpec::histogram::classes {format %.6f [dict get $summary $class median]}] \
        [format %.6f [dict get $summary median]]
} -result {3.500000 2.000000 3.750000 7.500000 4.000000}

test histogram-median-1.1 {odd and even counts in both orders} -body {
    lmap values {{5 1 3} {1 3 5} {1 3 5 9} {9 5 3 1}} {irpec::histogram::median $values}
} -result {3 3 4.0 4.0}

test histogram-median-1.2 {no values have no median} -body {
    irpec::histogram::median {}
} -returnCodes error -result {histogram: no value to take the median of}

# ------------------------------------------------------------------------------
# Sign-off report
# ------------------------------------------------------------------------------
test histogram-report-1.0 {verdict and kit median of a report} -body {
    set report [irpec::histogram::run_report [case report.json] irpec]
    list [dict get $report verdict] [irpec::histogram::kit_figure $report typ_1p20V_25C]
} -result {PASS {kit_median_error_typ_1p20V_25C_plain_pct 4.0}}

test histogram-report-1.1 {a missing report is refused} -body {
    irpec::histogram::run_report [case absent.json] irpec
} -returnCodes error -result "histogram: cannot read [case absent.json]"

test histogram-report-1.2 {a report cut short is refused} -body {
    irpec::histogram::run_report [case report_garbled.json] irpec
} -returnCodes error -match glob -result "histogram: [case report_garbled.json] is not JSON: *"

test histogram-report-1.3 {another configuration's report is refused} -body {
    irpec::histogram::run_report [case report_other.json] irpec
} -returnCodes error -result "histogram: [case report_other.json] is the report of irpec-corners, not of irpec"

test histogram-report-1.4 {a report without a verdict is refused} -body {
    irpec::histogram::run_report [case report_no_verdict.json] irpec
} -returnCodes error -result "histogram: [case report_no_verdict.json] has no verdict"

test histogram-figure-1.0 {a corner without a kit median is refused} -body {
    irpec::histogram::kit_figure {figures {kit_median_error_typ_1p20V_25C_constraints_pct 13.8}} typ_1p20V_25C
} -returnCodes error -match glob -result {histogram: the sign-off report has no kit_median_error_typ_1p20V_25C_plain_pct*}

test histogram-figure-1.1 {plain and extracted medians at one corner are refused} -body {
    irpec::histogram::kit_figure {figures {
        kit_median_error_typ_1p20V_25C_plain_pct 2.4 kit_median_error_typ_1p20V_25C_extracted_pct 3.1
    }} typ_1p20V_25C
} -returnCodes error -match glob -result {*plain and extracted kit medians at typ_1p20V_25C*}

test histogram-agrees-1.0 {the median agrees within the rounding of the CSV, in both orders} -body {
    list [irpec::histogram::agrees 4.0 4.00105] [irpec::histogram::agrees 4.00105 4.0] \
        [irpec::histogram::agrees 4.0 4.00106] [irpec::histogram::agrees 4.00106 4.0]
} -result {1 1 0 0}

# ------------------------------------------------------------------------------
# Report and plot
# ------------------------------------------------------------------------------
# The one test that runs gnuplot, which fails when gnuplot is missing
test histogram-write-1.0 {text and PNG from a sign-off folder of the case} -body {
    set folder [signoff_folder signoff/irpec [irpec::read_file [case report.json]]]
    lassign [irpec::histogram::write irpec $folder [file join $histogram_folder doc] \
        [file join $histogram_folder plot]] text png
    set lines [split [irpec::read_file $text] \n]
    set stream [open $png rb]
    set signature [read $stream 8]
    close $stream
    list [lindex $lines 0] [llength [lsearch -all $lines {>= 20 *}]] \
        [llength [lsearch -all -glob $lines {Median |error| of the four classes: 4.000%*}]] \
        [expr {$signature eq "\x89PNG\r\n\x1a\n"}] [file exists [file join $histogram_folder plot kit_histograms.gp]]
} -result {{Generated by irpec histogram -config irpec} 3 3 1 1}

test histogram-write-1.1 {a median that differs from sign-off's figure fails} -body {
    set report [string map {"_plain_pct\": 3.9995" "_plain_pct\": 3.9985"} [irpec::read_file [case report.json]]]
    set folder [signoff_folder off/irpec $report]
    irpec::histogram::write irpec $folder [file join $histogram_folder off_doc] [file join $histogram_folder off_plot]
} -returnCodes error -match glob -result {histogram: the median |error| at slow_1p08V_125C is 4.0000% in *, against 3.9985% for kit_median_error_slow_1p08V_125C_plain_pct}

test histogram-write-1.2 {a missing corner CSV fails} -body {
    set folder [signoff_folder missing/irpec [irpec::read_file [case report.json]]]
    file delete [file join $folder models reference.fast_1p32V_m40C.csv]
    irpec::histogram::write irpec $folder [file join $histogram_folder missing_doc] [file join $histogram_folder missing_plot]
} -returnCodes error -match glob -result {histogram: cannot read */reference.fast_1p32V_m40C.csv}

cleanupTests
