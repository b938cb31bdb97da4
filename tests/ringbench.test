# ------------------------------------------------------------------------------
# ringbench.test    closed rings, ring bench and stage bench
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# ------------------------------------------------------------------------------
# Closed rings
# ------------------------------------------------------------------------------
test ringbench-seconds-1.0 {each ring's seconds are summed and a cached run is marked} -body {
    set rings [dict create \
        bare   {timing {} predicted 1e-9 closed {seconds 12.34 how run}} \
        loaded {timing {} predicted 2e-9 closed {seconds 40.0 how cached}}]
    irpec::bench::closed_seconds $rings typ_1p20V_25C
} -result {closed rings at typ_1p20V_25C: 52.3 s of one core in ngspice (bare 12.3 s, loaded 40.0 s (from the cache))}

# ------------------------------------------------------------------------------
# Ring bench
# ------------------------------------------------------------------------------
test ringbench-period-1.0 {a period error is a share of the closed ring's period} -body {
    # 100 * (90 - 100) / 100
    format %.3f [irpec::bench::period_pct 90e-12 100e-12]
} -result -10.000

test ringbench-period-1.1 {a period of zero, below zero or no number is refused} -body {
    lmap pair {{90e-12 0} {-90e-12 100e-12} {abc 100e-12}} {
        catch {irpec::bench::period_pct {*}$pair} message
        set message
    }
} -result {{bench: a period of 0 is not a positive time} {bench: a period of -90e-12 is not a positive time}\
    {bench: a period of abc is not a positive time}}

test ringbench-ring-text-1.0 {a ring row reads in picoseconds with its signed error} -body {
    irpec::bench::ring_text [dict create item "bare irpec" ring bare source irpec closed 100e-12 \
        predicted 90e-12 period -10.0]
} -result {bare irpec: 90.000 ps against the closed ring's 100.000 ps, -10.000%}

# ------------------------------------------------------------------------------
# Stage bench
# ------------------------------------------------------------------------------
# Figures of one stage and edge, given in ps
proc stage_figures {cell wire {delay ""}} {
    if {$delay eq ""} {
        set delay [expr {$cell + $wire}]
    }
    dict create delay [expr {$delay * 1e-12}] cell_delay [expr {$cell * 1e-12}] wire_delay [expr {$wire * 1e-12}]
}

# Delay error, parts, their sum and the cause, to 3 places
proc split_text {split} {
    set parts [dict get $split parts]
    set sum [expr {[dict get $parts slew] + [dict get $parts cell] + [dict get $parts wire]}]
    list [format %.3f [dict get $split delay]] [lmap part {slew cell wire} {format %.3f [dict get $parts $part]}] \
        [format %.3f $sum] [dict get $split cause]
}

test ringbench-split-1.0 {the parts add up to the delay error and the cell is the cause} -body {
    # ring 80 + 20 = 100 ps, at the ring's slew 72 + 23 = 95 ps, own 97 ps: 2, -8, +3 of 100
    split_text [irpec::bench::stage_split [stage_figures 72 23 97] [stage_figures 72 23] [stage_figures 80 20]]
} -result {-3.000 {2.000 -8.000 3.000} -3.000 cell}

test ringbench-split-1.1 {with the magnitudes the other way round the wire is the cause} -body {
    # ring 100 ps, at the ring's slew 77 + 28 = 105 ps, own 107 ps: 2, -3, +8 of 100
    split_text [irpec::bench::stage_split [stage_figures 77 28 107] [stage_figures 77 28] [stage_figures 80 20]]
} -result {7.000 {2.000 -3.000 8.000} 7.000 wire}

test ringbench-split-1.2 {under 40 ps the parts are shares of 40 ps} -body {
    # ring 15 + 5 = 20 ps, at the ring's slew 13 + 5 = 18 ps, own 19 ps: 1, -2, 0 of 40
    split_text [irpec::bench::stage_split [stage_figures 13 5 19] [stage_figures 13 5] [stage_figures 15 5]]
} -result {-2.500 {2.500 -5.000 0.000} -2.500 cell}

test ringbench-split-1.3 {the cause is named in words} -body {
    dict get [irpec::bench::stage_split [stage_figures 72 23 97] [stage_figures 72 23] [stage_figures 80 20]] cause_words
} -result {cell table at the stage's own slew and Ceff}

test ringbench-split-2.0 {figures without a cell delay are refused} -body {
    irpec::bench::stage_split [stage_figures 72 23 97] [dict remove [stage_figures 72 23] cell_delay] [stage_figures 80 20]
} -returnCodes error -result {bench: the irpec at the ring's slew holds no cell_delay}

test ringbench-stated-1.0 {the measured error of a row of signoff/pending is read} -body {
    list [irpec::bench::stated_error "not met; measured -14.80% at worst, the fall delay of s2 (inv_1)"] \
        [irpec::bench::stated_error "not met; measured +3.25% at worst"]
} -result {-14.80 +3.25}

test ringbench-stated-1.2 {a row's own figure for the corner comes before its worst, whose figure stands for a corner it lacks} -body {
    set reason "not met; measured -9.44% at worst, ...: typ_1p20V_25C -6.20%, fast_1p32V_m40C -3.51% (irpec bench stage)"
    list [irpec::bench::stated_error $reason fast_1p32V_m40C] [irpec::bench::stated_error $reason typ_1p20V_25C] \
        [irpec::bench::stated_error $reason slow_1p08V_125C]
} -result {-3.51 -6.20 -9.44}

test ringbench-stated-1.1 {a reason without a measured error is refused} -body {
    irpec::bench::stated_error "not met; see the ring bench"
} -returnCodes error -result {bench: the row "not met; see the ring bench" states no measured error}

# A row of s2 in the bare ring as stage_rows gives it, the whole error in the cell
proc excused_row {edge delay} {
    dict create item "bare s2 $edge" key bare.s2.$edge cell sg13g2_inv_1 irpec 50e-12 ring 55e-12 \
        irpec_slew 30e-12 ring_slew 32e-12 delay $delay parts [dict create slew 0.0 cell $delay wire 0.0] \
        cause cell cause_words "cell table at the stage's own slew and Ceff"
}

# Items kept, items left out and problems
proc kept_text {rows excused {bound ""}} {
    lassign [irpec::bench::stage_kept $rows $excused typ_1p20V_25C $bound] kept left problems
    list [lmap row $kept {dict get $row item}] [lmap row $left {dict get $row item}] $problems
}

set stated [dict create bare.s2.fall/typ_1p20V_25C "not met; measured -10.00% at worst"]

test ringbench-kept-1.0 {a stage that signoff/pending does not name at the corner is kept} -body {
    kept_text [list [excused_row rise -12.0] [excused_row fall -12.0]] \
        [dict create bare.s2.fall/fast_1p32V_m40C "not met; measured -12.00% at worst"]
} -output "" -result {{{bare s2 rise} {bare s2 fall}} {} {}}

test ringbench-kept-1.1 {a named stage within its stated error is left out and printed} -body {
    kept_text [list [excused_row fall -9.5]] [dict create bare.s2.fall/* "not met; measured -10.00% at worst"] 10
} -output "left out by signoff/pending: bare s2 fall (inv_1): irpec 50.000 ps at 30.000 ps, closed ring 55.000 ps\
at 32.000 ps, -9.500%; input slew +0.000, cell -9.500, wire +0.000; cause: cell table at the stage's own slew\
and Ceff; now within the bound, so its row can go\n" -result {{} {{bare s2 fall}} {}}

test ringbench-kept-1.2 {just inside the stated error and the margin is left out} -body {
    # 10.99 against 10.00 + 1.0
    kept_text [list [excused_row fall -10.99]] $stated
} -output "left out by signoff/pending: bare s2 fall (inv_1): irpec 50.000 ps at 30.000 ps, closed ring 55.000 ps\
at 32.000 ps, -10.990%; input slew +0.000, cell -10.990, wire +0.000; cause: cell table at the stage's own slew\
and Ceff\n" -result {{} {{bare s2 fall}} {}}

test ringbench-kept-2.0 {just past the stated error and the margin is a problem} -body {
    # 11.01 against 10.00 + 1.0
    kept_text [list [excused_row fall -11.01]] $stated
} -output "" -result {{} {} {{bare.s2.fall/typ_1p20V_25C: -11.010%, past the -10.000% that signoff/pending states}}}

test ringbench-kept-2.3 {past the corner's own figure and the margin is a problem though within the worst} -body {
    # 8.21 against 7.20 + 1.0 at typ_1p20V_25C, where the worst is 12.00
    kept_text [list [excused_row fall -8.21]] \
        [dict create bare.s2.fall/* "not met; measured -12.00% at worst: typ_1p20V_25C -7.20%, slow_1p08V_125C -12.00%"]
} -output "" -result {{} {} {{bare.s2.fall/typ_1p20V_25C: -8.210%, past the -7.200% that signoff/pending states}}}

test ringbench-kept-2.1 {an error of the other sense than the stated one is a problem} -body {
    kept_text [list [excused_row fall 2.0]] $stated
} -output "" -result {{} {} {{bare.s2.fall/typ_1p20V_25C: +2.000%, of the other sense from the -10.000% that signoff/pending states}}}

test ringbench-kept-2.2 {a row that states no measured error is a problem} -body {
    kept_text [list [excused_row fall -3.0]] [dict create bare.s2.fall/* "not met; see the ring bench"]
} -output "" -result {{} {} {{bare.s2.fall/typ_1p20V_25C: bench: the row "not met; see the ring bench" states no measured error}}}

test ringbench-own-1.0 {irpec's rows of both launches are keyed by stage and output edge} -body {
    set rows [irpec::bench::own_rows [dict create \
        rise {{inst s1 edge rise delay 1} {inst s2 edge fall delay 2}} \
        fall {{inst s1 edge fall delay 3} {inst s2 edge rise delay 4}}]]
    list [dict keys $rows] [dict keys [dict get $rows s1]] [dict get $rows s1 fall delay] [dict get $rows s2 rise delay]
} -result {{s1 s2} {rise fall} 3 4}

cleanupTests
