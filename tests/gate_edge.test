# ------------------------------------------------------------------------------
# gate_edge.test    arc point under the gate edge against a plain PWL deck
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec
source [file join $root tests edge.tcl]
set test_edge [use_test_edge]

set edge_folder    [file join $root build test gate_edge]
set edge_tolerance 0.005
file delete -force $edge_folder
file mkdir $edge_folder

# Scratch cache
proc irpec::cache::folder {} [list return [file join $edge_folder cache]]

# ------------------------------------------------------------------------------
# irpec's point
# ------------------------------------------------------------------------------
# inv_1 at typ_1p20V_25C, 100 ps into 10 fF, delay and slew of the rising and
# the falling input
proc irpec_point {} {
    set corner [irpec::kit::corner typ_1p20V_25C]
    set cell [irpec::characterise::at_corner [irpec::cells::cell sg13g2_inv_1] $corner]
    set arc [lindex [irpec::cells::arcs sg13g2_inv_1] 0]
    set point [lindex [irpec::characterise::arc_points $cell $corner [list $arc] {{edge 100e-12 10e-15}}] 0]
    dict set point repeat 0
    set values [irpec::deck::circuit $cell $corner]
    dict set values RUNS [join [concat [list [irpec::characterise::stop_start]] \
        [irpec::characterise::arc_point $cell $corner $point]] \n]
    set folder [file join $::edge_folder irpec]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    lassign [irpec::characterise::run_deck $folder point [irpec::deck::fill [irpec::deck::template arc] $values] \
        [dict create s0_edge {in1 mid1 low1 high1 in2 mid2 low2 high2}]] measured
    irpec::characterise::edge_figures [dict get $measured s0_edge] [dict get $corner attributes]
}

# ------------------------------------------------------------------------------
# Separate deck
# ------------------------------------------------------------------------------
# The test edge's shares at its times in spans, each time plus the lead of
# 0.2518 spans, times the span of 100 ps, after the edge's start at 10 ps,
# with the rails at 10 ps and 0.252 spans after the last share. The rising
# and the falling input each run in a transient of their own.
proc plain_pwl {from to} {
    set times [dict get $::test_edge times]
    set shares [concat 0 [dict get $::test_edge shares] 1]
    set spans [concat -0.2518 $times [expr {[lindex $times end] + 0.252}]]
    set values [list 0 $from]
    foreach span $spans share $shares {
        lappend values [format %.6gp [expr {10.0 + 100.0 * (0.2518 + $span)}]] \
            [format %.6g [expr {$from + $share * ($to - $from)}]]
    }
    join $values
}

set plain_deck {* inv_1 under the test edge written as a plain PWL
.lib "@MODELS@" mos_tt
.include "@NETLIST@"
.temp 25

vvdd vdd 0 1.2
vvss vss 0 0
va a 0 pwl(@RISE@)
xdut y a vdd vss sg13g2_inv_1
cload y 0 10f

.control
set num_threads=1
tran 0.05p 1n 0 0.05p
meas tran inrise when v(a)=0.6 rise=1
meas tran midfall when v(y)=0.6 fall=1
meas tran highfall when v(y)=0.96 fall=1
meas tran lowfall when v(y)=0.24 fall=1
alter @va[pwl] = [ @FALL@ ]
tran 0.05p 1n 0 0.05p
meas tran infall when v(a)=0.6 fall=1
meas tran midrise when v(y)=0.6 rise=1
meas tran lowrise when v(y)=0.24 rise=1
meas tran highrise when v(y)=0.96 rise=1
quit
.endc
.end
}

proc plain_point {} {
    set folder [file join $::edge_folder plain]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] $folder
    irpec::write_file [file join $folder plain.sp] [string map [list \
        @MODELS@ [irpec::kit::path models] @NETLIST@ [irpec::kit::path netlist] \
        @RISE@ [plain_pwl 0 1.2] @FALL@ [plain_pwl 1.2 0]] $::plain_deck]
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec ngspice -b plain.sp > plain.log 2>&1} sh $folder
    set log [file join $folder plain.log]
    set text [irpec::read_file $log]
    if {[regexp -line -nocase {^.*(error|failed|warning).*$} $text line]} {
        error "ngspice reports \"$line\" in $log"
    }
    foreach name {inrise midfall highfall lowfall infall midrise lowrise highrise} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
            error "no $name in $log"
        }
        set $name $value
    }
    list [expr {$midfall - $inrise}] [expr {$lowfall - $highfall}] [expr {$midrise - $infall}] [expr {$highrise - $lowrise}]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
set irpec_figures [irpec_point]
set plain_figures [plain_point]

proc compared {index} {
    set written [lindex $::irpec_figures $index]
    set separate [lindex $::plain_figures $index]
    set error [expr {abs($written - $separate) / $separate}]
    expr {$error < $::edge_tolerance ? "within" : "off by [format %.2f%% [expr {100 * $error}]]"}
}

test gate_edge-point-1.0 {fall delay and slew of the rising input within 0.5% of the plain PWL deck} -body {
    list [compared 0] [compared 1]
} -result {within within}

test gate_edge-point-1.1 {rise delay and slew of the falling input within 0.5% of the plain PWL deck} -body {
    list [compared 2] [compared 3]
} -result {within within}

# A swapped edge must miss the plain deck by more than the tolerance, so the
# two edges must differ enough.
test gate_edge-point-2.0 {the fall and rise figures differ by more than twice the tolerance} -body {
    lassign $plain_figures fall_delay fall_slew rise_delay rise_slew
    list [expr {abs($fall_delay - $rise_delay) / $rise_delay > 2 * $edge_tolerance}] \
         [expr {abs($fall_slew - $rise_slew) / $rise_slew > 2 * $edge_tolerance}]
} -result {1 1}

cleanupTests
