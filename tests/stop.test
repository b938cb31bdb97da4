# ------------------------------------------------------------------------------
# stop.test    stop rule and in-place values of the session decks
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set stop_folder [file join $root build test stop]
file delete -force $stop_folder
file mkdir $stop_folder

# Scratch cache
set stop_cache [file join $stop_folder cache]
proc irpec::cache::folder {} [list return $stop_cache]

set typical [irpec::kit::corner typ_1p20V_25C]

# One arc point of a cell at a slew and load, with its times
proc point_of {cell_name corner slew load {estimate ""}} {
    set cell [irpec::characterise::at_corner [irpec::cells::cell $cell_name] $corner]
    set arc [lindex [irpec::cells::arcs $cell_name] 0]
    if {$estimate eq ""} {
        set estimate [irpec::characterise::estimate $cell $slew $load]
    }
    set times [irpec::characterise::times [dict get $corner attributes] $slew $estimate [dict get $cell intrinsic]]
    list $cell [dict create id p0 state 0 tag p0 arc $arc slew $slew load $load estimate $estimate repeat 1 times $times]
}

# Session deck of one point, with the stop rule or with its lines taken out
proc point_deck {cell corner point stop} {
    set lines [list [irpec::characterise::stop_start] {*}[irpec::characterise::arc_point $cell $corner $point]]
    if {!$stop} {
        set lines [lsearch -all -inline -not -regexp $lines {^stop |irpec_break}]
    }
    irpec::deck::fill [irpec::deck::template arc] [dict merge [irpec::deck::circuit $cell $corner] \
        [dict create RUNS [join $lines \n]]]
}

proc run_point {name deck} {
    set folder [file join $::stop_folder $name]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    lindex [irpec::characterise::run_deck $folder $name $deck [dict create p0 $irpec::characterise::arc_names]] 0
}

# ------------------------------------------------------------------------------
# Stop lines
# ------------------------------------------------------------------------------
test stop-line-1.0 {a rising output stops above the upper level and a falling one below the lower, on a cell of each sense} -body {
    set lines {}
    foreach cell_name {sg13g2_inv_1 sg13g2_buf_8} {
        lassign [point_of $cell_name $typical 100e-12 10e-15] cell point
        set stops [lsearch -all -inline -glob [irpec::characterise::arc_point $cell $typical $point] "stop *"]
        lappend lines [list $cell_name {*}[lrange $stops 0 1]]
    }
    set lines
} -result {{sg13g2_inv_1 {stop when v(y) < 0.024} {stop when v(y) > 1.176}} {sg13g2_buf_8 {stop when v(x) > 1.176} {stop when v(x) < 0.024}}}

test stop-line-1.1 {each stop is deleted by the number that the session's count gives it, after its transient} -body {
    lassign [point_of sg13g2_inv_1 $typical 100e-12 10e-15] cell point
    set lines [irpec::characterise::arc_point $cell $typical $point]
    set first [lsearch -glob $lines "stop *"]
    lrange $lines $first $first+4
} -match glob -result {{stop when v(y) < 0.024} {let irpec_breaks = $irpec_break + 1} {set irpec_break = "$&irpec_breaks"} {tran *} {delete $irpec_break}}

test stop-level-1.0 {the stop level lies beyond the later slew threshold of both edges at every corner} -body {
    set beyond {}
    foreach name [irpec::kit::corner_names] {
        set corner [irpec::kit::corner $name]
        set attributes [dict get $corner attributes]
        set vdd [dict get $corner vdd]
        lappend beyond [expr {[irpec::characterise::stop_level $corner rise] > $vdd * [irpec::characterise::fraction $attributes slew_upper_threshold_pct_rise]
            && [irpec::characterise::stop_level $corner fall] < $vdd * [irpec::characterise::fraction $attributes slew_lower_threshold_pct_fall]}]
    }
    lsort -unique $beyond
} -result 1

test stop-level-1.1 {a level just inside the later slew threshold is refused, one just beyond is not} -body {
    set upper [irpec::characterise::fraction [dict get $typical attributes] slew_upper_threshold_pct_rise]
    list [catch {irpec::characterise::stop_level $typical rise [expr {$upper - 0.001}]} message] $message \
        [catch {irpec::characterise::stop_level $typical rise [expr {$upper + 0.001}]}] \
        [catch {irpec::characterise::stop_level $typical fall [expr {$upper - 0.001}]}]
} -result {1 {characterise: a stop at 0.799 of the rise swing does not lie beyond its later slew threshold (0.8) and before the rail} 0 1}

# ------------------------------------------------------------------------------
# In-place values
# ------------------------------------------------------------------------------
test stop-alter-1.0 {a point sets its load and side pins by alter, with no reset} -body {
    lassign [point_of sg13g2_o21ai_1 $typical 100e-12 10e-15] cell point
    set lines [irpec::characterise::arc_point $cell $typical $point]
    list [llength [lsearch -all -exact $lines reset]] [llength [lsearch -all -glob $lines alterparam*]] \
        [lmap line [lsearch -all -inline -regexp $lines {^alter (@va2|@vb1|cload)}] {
            regsub -all {[0-9.]+e-1[01]} $line T
        }]
} -result {0 0 {{alter @va2[pwl] = [ 0 0 T 0 T 0 1 0 1.00000000016667 0 ]} {alter @vb1[pwl] = [ 0 1.2 T 1.2 T 1.2 1 1.2 1.00000000016667 1.2 ]} {alter cload = 1e-14}}}

test stop-alter-2.0 {an alter of an element that the netlist lacks fails the session with the element named} -body {
    lassign [point_of sg13g2_inv_1 $typical 100e-12 10e-15] cell point
    set deck [string map {{alter cload =} {alter cmissing =}} [point_deck $cell $typical $point 1]]
    run_point missing $deck
} -returnCodes error -match glob -result {*cmissing*deck *missing.sp, log *missing.log}

# ------------------------------------------------------------------------------
# Against the same point without the stop rule
# ------------------------------------------------------------------------------
test stop-run-1.0 {a point run with and without the stop rule gives the same delays and slews within 1e-6} -body {
    lassign [point_of sg13g2_inv_1 $typical 100e-12 10e-15] cell point
    set stopped [run_point stopped [point_deck $cell $typical $point 1]]
    set full [run_point full [point_deck $cell $typical $point 0]]
    set moved {}
    foreach name $irpec::characterise::arc_names {
        set a [dict get $stopped p0 $name]
        set b [dict get $full p0 $name]
        if {abs($a - $b) > 1e-6 * abs($b)} {
            lappend moved "$name $a $b"
        }
    }
    set moved
} -result {}

test stop-run-1.1 {the stopped transient ends before its stop time, and the full one runs to it} -body {
    set lines {}
    foreach name {stopped full} {
        set log [irpec::read_file [file join $stop_folder $name $name.log]]
        lappend lines [regexp -all {condition met} $log]
    }
    set lines
} -result {2 0}

test stop-run-2.0 {a deck keeps the same vectors with and without the stop rule} -body {
    lassign [point_of sg13g2_inv_1 $typical 100e-12 10e-15] cell point
    set vectors {}
    foreach stop {1 0} name {kept_stopped kept_full} {
        set deck [string map {{destroy all} display} [point_deck $cell $typical $point $stop]]
        run_point $name $deck
        set log [irpec::read_file [file join $stop_folder $name $name.log]]
        lappend vectors [lsort [regexp -all -inline -line {^\s+(\S+)\s+: (?:voltage|current|time)} $log]]
    }
    list [expr {[lindex $vectors 0] eq [lindex $vectors 1]}] [expr {[llength [lindex $vectors 0]] > 4}]
} -result {1 1}

# An estimate a thousand times too low stops each transient long before the
# output crosses its slew thresholds, so the point cannot give its values
# from the first runs.
test stop-run-3.0 {a point whose output cannot reach its levels before the stop time repeats or fails with the deck named} -body {
    lassign [point_of sg13g2_inv_1 $typical 100e-12 200e-15 1e-14] cell point
    if {[catch {run_point short [point_deck $cell $typical $point 1]} found]} {
        expr {[string match "*deck *short.sp*" $found] ? "failed with the deck named" : $found}
    } else {
        expr {[dict exists $found p0 repeated] ? "repeated" : "neither repeated nor failed"}
    }
} -match regexp -result {^(repeated|failed with the deck named)$}

cleanupTests
