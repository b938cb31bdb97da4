#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# all.tcl    runs every unit test file in one process
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
configure -testdir $tests_folder {*}$argv

# Totals
# Each file's cleanupTests resets the counts, so they are summed on the way.
array set totals {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach outcome {Passed Failed Skipped} {
        incr ::totals($outcome) $numTests($outcome)
    }
}

# Files
set files {}
foreach pattern [matchFiles] {
    foreach file [glob -nocomplain -types f -directory $tests_folder $pattern] {
        set skipped 0
        foreach skip [skipFiles] {
            if {[string match $skip [file tail $file]]} {
                set skipped 1
            }
        }
        if {!$skipped && $file ni $files} {
            lappend files $file
        }
    }
}
if {[llength $files] == 0} {
    puts "all.tcl: no test file matches [matchFiles]"
}

# Run
# A file that stops while loading is flushed under its own name, so its
# finished tests still count.
set broken {}
foreach file [lsort $files] {
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "[file tail $file]: error while loading: $message"
        lappend broken [file tail $file]
        info script $file
        cleanupTests
        info script [file join $tests_folder all.tcl]
    }
}

# Summary
if {[llength $broken]} {
    puts "Files that stopped while loading: [join $broken {, }]"
}
set summary "tcltest: $totals(Passed) passed, $totals(Failed) failed"
if {$totals(Skipped) > 0} {
    append summary ", $totals(Skipped) skipped"
}
puts $summary
flush stdout
exit [expr {$totals(Failed) > 0 || [llength $broken] > 0 || [llength $files] == 0}]
