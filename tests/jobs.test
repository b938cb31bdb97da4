# ------------------------------------------------------------------------------
# jobs.test    job list, runners and cells left out
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set jobs_folder [file join $root build test jobs]
set jobs_corner typ_1p20V_25C
file delete -force $jobs_folder
file mkdir $jobs_folder

# ------------------------------------------------------------------------------
# Copy with a broken nand2_2 deck
# ------------------------------------------------------------------------------
set copy [file join $jobs_folder tree]
file mkdir $copy
foreach part {bin lib templates signoff} {
    file copy [file join $root $part] $copy
}
exec patch -s -p1 -d $copy < [file join $root tests cases broken_nand2_deck.patch]

# Output and exit code of irpec characterise in the copy
proc characterise_copy {args} {
    set code [catch {exec tclsh [file join $::copy bin irpec] characterise \
        -cells {sg13g2_inv_1 sg13g2_nand2_2} -corners $::jobs_corner -jobs 2 {*}$args 2>@1} output]
    list $code $output
}

proc copy_library {} {
    set path [file join $::copy build liberty $::jobs_corner.lib]
    if {![file exists $path]} {
        return ""
    }
    regexp -all -inline {cell \((\w+)\)} [irpec::read_file $path]
}

proc copy_cache {} {
    llength [glob -nocomplain -directory [file join $::copy build cache] *.meas]
}

# ------------------------------------------------------------------------------
# Job list
# ------------------------------------------------------------------------------
test jobs-list-1.0 {cells with more side states come first, every corner of a cell together, lines last} -body {
    set saved $irpec::root
    set irpec::root $copy
    set path [irpec::characterise::job_list {sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_2} {typ_1p20V_25C slow_1p08V_125C}]
    set irpec::root $saved
    lmap line [split [string trim [irpec::read_file $path]] \n] {lrange $line end-1 end}
} -result {{sg13g2_mux2_1 typ_1p20V_25C} {sg13g2_mux2_1 slow_1p08V_125C} {sg13g2_nand2_2 typ_1p20V_25C} {sg13g2_nand2_2 slow_1p08V_125C} {sg13g2_inv_1 typ_1p20V_25C} {sg13g2_inv_1 slow_1p08V_125C} {line typ_1p20V_25C} {line slow_1p08V_125C}}

test jobs-list-1.1 {an unknown corner is refused} -body {
    irpec::characterise::job_list {sg13g2_inv_1} {nokit_corner}
} -returnCodes error -result {characterise: unknown corner nokit_corner}

test jobs-runner-1.0 {a runner other than xargs or parallel is refused} -body {
    irpec::characterise::runner make 2
} -returnCodes error -result {characterise: -runner takes xargs or parallel, not make}

# ------------------------------------------------------------------------------
# A session that fails
# ------------------------------------------------------------------------------
test jobs-failed-1.0 {the run fails and names the deck, the log and the missing row} -body {
    lassign [characterise_copy] code output
    set folder [file join $copy build run sg13g2_nand2_2 $jobs_corner]
    list $code \
        [expr {[string first "deck [file join $folder session.sp], log [file join $folder session.log]" $output] >= 0}] \
        [string match "*no row in signoff/pending, for irpec:liberty:sg13g2_nand2_2/$jobs_corner/present*" $output]
} -result {1 1 1}

test jobs-failed-1.1 {the library is written without the failed cell} -body {
    copy_library
} -result {{cell (sg13g2_inv_1)} sg13g2_inv_1}

test jobs-failed-1.2 {nothing of the failed session is cached, only inv_1 and the line} -body {
    copy_cache
} -result 2

test jobs-failed-1.3 {a row in signoff/pending leaves the cell out and the run passes} -setup {
    set pending [file join $copy signoff pending]
    set saved_pending [irpec::read_file $pending]
    irpec::write_file $pending "$saved_pending\nirpec:liberty:sg13g2_nand2_2/$jobs_corner/present  its session fails in ngspice\n"
} -body {
    lassign [characterise_copy -runner parallel] code output
    list $code [string match "*left out sg13g2_nand2_2 at $jobs_corner: its session fails in ngspice*" $output] \
        [copy_library] [copy_cache]
} -cleanup {
    irpec::write_file $pending $saved_pending
} -result {0 1 {{cell (sg13g2_inv_1)} sg13g2_inv_1} 2}

test jobs-failed-1.4 {a row for the whole corner writes no library} -setup {
    irpec::write_file $pending "$saved_pending\nirpec:liberty:$jobs_corner/present  the corner is left out here\n"
} -body {
    lassign [characterise_copy] code output
    list $code [string match "*liberty $jobs_corner not written*" $output] [copy_library]
} -cleanup {
    irpec::write_file $pending $saved_pending
} -result {0 1 {}}

test jobs-failed-1.5 {a corner without its line result fails and writes no library} -setup {
    set saved $irpec::root
    set irpec::root $copy
    set line_result [file join [irpec::degradation::folder $jobs_corner] result.tcl]
    file rename -force $line_result $line_result.saved
    irpec::write_file [file join $copy build liberty $jobs_corner.lib] "library (stale) \{\n  cell (stale) \{\n  \}\n\}\n"
} -body {
    list [catch {irpec::characterise::write_libraries sg13g2_inv_1 $jobs_corner} message] $message [copy_library]
} -cleanup {
    file rename -force $line_result.saved $line_result
    set irpec::root $saved
} -output "liberty $jobs_corner not written\n" -result [list 1 "characterise: no line result at $jobs_corner" {}]

cleanupTests
