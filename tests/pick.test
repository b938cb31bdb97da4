# ------------------------------------------------------------------------------
# pick.test    slowest state, timing groups, step and repeat limits
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# Two states, each larger at one entry
set first_state  {{10 40} {20 80}}
set second_state {{30 20} {20 90}}
set slowest_state {{30 40} {20 90}}

# ------------------------------------------------------------------------------
# Slowest state
# ------------------------------------------------------------------------------
test pick-slowest-1.0 {entry-wise max with the first matrix larger at one entry} -body {
    irpec::liberty::slowest [list $first_state $second_state]
} -result $slowest_state

test pick-slowest-1.1 {entry-wise max with the matrices swapped} -body {
    irpec::liberty::slowest [list $second_state $first_state]
} -result $slowest_state

test pick-slowest-2.0 {matrices with unequal row counts are refused} -body {
    irpec::liberty::slowest [list $first_state {{10 40}}]
} -returnCodes error -result {liberty: tables of unequal size}

test pick-slowest-2.1 {matrices with unequal row lengths are refused} -body {
    irpec::liberty::slowest [list $first_state {{10 40} {20}}]
} -returnCodes error -result {liberty: tables of unequal size}

test pick-slowest-2.2 {a table entry that is not a number is refused} -body {
    irpec::liberty::slowest [list $first_state {{10 40} {20 fast}}]
} -returnCodes error -match glob -result {*"fast"}

# Three states, each the largest at some entry
set three_states {{{90 20} {30 40}} {{10 80} {20 50}} {{40 30} {70 60}}}
set three_slowest {{90 80} {70 60}}
set three_orders {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}}

test pick-slowest-3.0 {entry-wise max of three states, in every order} -body {
    lmap order $three_orders {
        irpec::liberty::slowest [lmap index $order {lindex $three_states $index}]
    }
} -result [lrepeat 6 $three_slowest]

# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------
# xnor2_1 pin A alone, with both senses
proc two_state_result {} {
    set tables [dict create]
    foreach state {0 1} matrix [list $::first_state $::second_state] {
        foreach kind {delay_rise slew_rise delay_fall slew_fall} {
            dict set tables $state $kind $matrix
        }
    }
    dict create arcs [irpec::cells::pin_arcs sg13g2_xnor2_1 A] tables $tables
}

test pick-groups-1.0 {two groups with when and one without, which is non_unate} -body {
    lmap group [irpec::liberty::groups [two_state_result]] {
        list [dict get $group pin] [dict get $group when] [dict get $group sense]
    }
} -result {{A !B negative_unate} {A B positive_unate} {A {} non_unate}}

test pick-groups-1.1 {the groups with when keep their own tables} -body {
    lmap group [lrange [irpec::liberty::groups [two_state_result]] 0 1] {
        dict get $group tables delay_rise
    }
} -result [list $first_state $second_state]

test pick-groups-1.2 {the group without when holds the entry-wise max of every table} -body {
    set merged [dict get [lindex [irpec::liberty::groups [two_state_result]] end] tables]
    lmap kind {delay_rise slew_rise delay_fall slew_fall} {dict get $merged $kind}
} -result [lrepeat 4 $slowest_state]

# Every side state of a cell, each table {{1 1} {1 1}} unless given as a
# list of pin, when, kind and matrix
set kinds {delay_rise slew_rise delay_fall slew_fall}

proc cell_result {cell given} {
    set arcs [irpec::cells::arcs $cell]
    set tables [dict create]
    for {set state 0} {$state < [llength $arcs]} {incr state} {
        foreach kind $::kinds {
            dict set tables $state $kind {{1 1} {1 1}}
        }
    }
    set keys [lmap arc $arcs {list [dict get $arc pin] [dict get $arc when]}]
    foreach {pin when kind matrix} $given {
        set state [lsearch -exact $keys [list $pin $when]]
        if {$state < 0} {
            error "no state $when of $pin in $cell"
        }
        dict set tables $state $kind $matrix
    }
    dict create cell $cell arcs $arcs tables $tables
}

proc every_kind {pin when matrix} {
    concat {*}[lmap kind $::kinds {list $pin $when $kind $matrix}]
}

proc pin_groups {groups pin} {
    lmap group $groups {
        expr {[dict get $group pin] eq $pin ? $group : [continue]}
    }
}

proc group_summary {groups pin} {
    lmap group [pin_groups $groups $pin] {
        list [dict get $group when] [dict get $group sense]
    }
}

proc merged_tables {groups pin} {
    set group [lindex [pin_groups $groups $pin] end]
    if {[dict get $group when] ne ""} {
        error "the last group of $pin has when [dict get $group when]"
    }
    lmap kind $::kinds {dict get $group tables $kind}
}

test pick-groups-1.3 {a result lacking one state's tables is refused} -body {
    set result [two_state_result]
    dict unset result tables 1
    irpec::liberty::groups $result
} -returnCodes error -result {key "1" not known in dictionary}

# xnor2_1 pin B
test pick-groups-2.0 {xnor2_1 B has a group for each value of A and a non_unate group} -body {
    group_summary [irpec::liberty::groups [cell_result sg13g2_xnor2_1 {}]] B
} -result {{!A negative_unate} {A positive_unate} {{} non_unate}}

test pick-groups-2.1 {xnor2_1 B tables go to their own groups and the max to the last} -body {
    set given [concat [every_kind B !A $first_state] [every_kind B A $second_state]]
    set groups [pin_groups [irpec::liberty::groups [cell_result sg13g2_xnor2_1 $given]] B]
    list [lmap group [lrange $groups 0 1] {dict get $group tables delay_fall}] \
        [merged_tables $groups B]
} -result [list [list $first_state $second_state] [lrepeat 4 $slowest_state]]

test pick-groups-2.2 {xnor2_1 B with the states' tables swapped gives the same max} -body {
    set given [concat [every_kind B !A $second_state] [every_kind B A $first_state]]
    merged_tables [irpec::liberty::groups [cell_result sg13g2_xnor2_1 $given]] B
} -result [lrepeat 4 $slowest_state]

test pick-groups-2.3 {xnor2_1 A tables leave B's groups alone} -body {
    set given [concat [every_kind A !B $first_state] [every_kind A B $second_state]]
    merged_tables [irpec::liberty::groups [cell_result sg13g2_xnor2_1 $given]] B
} -result [lrepeat 4 {{1 1} {1 1}}]

# mux2_1, X = S ? A1 : A0
set number 0
foreach {pin expected} {
    A0 {{!A1&!S positive_unate} {A1&!S positive_unate} {{} positive_unate}}
    A1 {{!A0&S positive_unate} {A0&S positive_unate} {{} positive_unate}}
    S  {{!A0&A1 positive_unate} {A0&!A1 negative_unate} {{} non_unate}}
} {
    test pick-groups-3.[incr number] "mux2_1 $pin groups, when strings and senses" -body {
        group_summary [irpec::liberty::groups [cell_result sg13g2_mux2_1 {}]] $pin
    } -result $expected
}

test pick-groups-3.4 {mux2_1 pins in cell order with nine groups in all} -body {
    lmap group [irpec::liberty::groups [cell_result sg13g2_mux2_1 {}]] {dict get $group pin}
} -result {A0 A0 A0 A1 A1 A1 S S S}

# The positive state of S is the larger cell_rise at the first and last
# entries, the negative one at the other two. For cell_fall the negative state
# is larger only at the first entry.
set positive_rise {{30 10} {20 50}}
set negative_rise {{15 25} {40 35}}
set positive_fall {{12 34} {56 78}}
set negative_fall {{21 33} {55 77}}
set mux_rise {{30 25} {40 50}}
set mux_fall {{21 34} {56 78}}

test pick-groups-3.5 {mux2_1 S merged cell_rise and cell_fall take from both states} -body {
    set given [list S !A0&A1 delay_rise $positive_rise S A0&!A1 delay_rise $negative_rise \
        S !A0&A1 delay_fall $positive_fall S A0&!A1 delay_fall $negative_fall]
    set merged [merged_tables [irpec::liberty::groups [cell_result sg13g2_mux2_1 $given]] S]
    list [lindex $merged 0] [lindex $merged 2]
} -result [list $mux_rise $mux_fall]

test pick-groups-3.6 {mux2_1 S with the states' tables swapped gives the same max} -body {
    set given [list S !A0&A1 delay_rise $negative_rise S A0&!A1 delay_rise $positive_rise \
        S !A0&A1 delay_fall $negative_fall S A0&!A1 delay_fall $positive_fall]
    set merged [merged_tables [irpec::liberty::groups [cell_result sg13g2_mux2_1 $given]] S]
    list [lindex $merged 0] [lindex $merged 2]
} -result [list $mux_rise $mux_fall]

test pick-groups-3.7 {a state the cell does not have is refused} -body {
    cell_result sg13g2_mux2_1 {S A0&A1 delay_rise {{1 1} {1 1}}}
} -returnCodes error -result {no state A0&A1 of S in sg13g2_mux2_1}

# o21ai_1, Y = !((A1 | A2) & B1)
set o21ai_states {!A1&A2 A1&!A2 A1&A2}

test pick-groups-4.0 {o21ai_1 B1 has three groups with when and a negative_unate group} -body {
    group_summary [irpec::liberty::groups [cell_result sg13g2_o21ai_1 {}]] B1
} -result {{!A1&A2 negative_unate} {A1&!A2 negative_unate} {A1&A2 negative_unate} {{} negative_unate}}

test pick-groups-4.1 {o21ai_1 A1 and A2 have one state each and one group without when} -body {
    set groups [irpec::liberty::groups [cell_result sg13g2_o21ai_1 {}]]
    list [group_summary $groups A1] [group_summary $groups A2]
} -result {{{{} negative_unate}} {{{} negative_unate}}}

test pick-groups-4.2 {o21ai_1 A1 keeps its one state's tables} -body {
    merged_tables [irpec::liberty::groups [cell_result sg13g2_o21ai_1 [every_kind A1 !A2&B1 $first_state]]] A1
} -result [lrepeat 4 $first_state]

test pick-groups-4.3 {o21ai_1 B1 groups with when keep their tables, in every order} -body {
    lmap order $three_orders {
        set given {}
        foreach when $o21ai_states index $order {
            lappend given {*}[every_kind B1 $when [lindex $three_states $index]]
        }
        set groups [lrange [pin_groups [irpec::liberty::groups [cell_result sg13g2_o21ai_1 $given]] B1] 0 2]
        expr {[lmap group $groups {dict get $group tables slew_rise}] eq [lmap index $order {lindex $three_states $index}]}
    }
} -result [lrepeat 6 1]

test pick-groups-4.4 {o21ai_1 B1 merged group is the max of three states, in every order} -body {
    lmap order $three_orders {
        set given {}
        foreach when $o21ai_states index $order {
            lappend given {*}[every_kind B1 $when [lindex $three_states $index]]
        }
        merged_tables [irpec::liberty::groups [cell_result sg13g2_o21ai_1 $given]] B1
    }
} -result [lrepeat 6 [lrepeat 4 $three_slowest]]

# ------------------------------------------------------------------------------
# Step check
# ------------------------------------------------------------------------------
test pick-step-1.0 {a move just under 0.3% passes and just past it fails} -body {
    list [irpec::characterise::step_passes 0.00299] [irpec::characterise::step_passes 0.00301]
} -result {1 0}

test pick-step-1.1 {the larger move of the two delays is taken, in both orders} -body {
    set finer {100e-12 50e-12 200e-12 60e-12}
    lmap coarse {
        {100.29e-12 50e-12 200.58e-12 60e-12}
        {100.31e-12 50e-12 200.58e-12 60e-12}
        {100.29e-12 50e-12 200.62e-12 60e-12}
    } {
        irpec::characterise::step_passes [irpec::characterise::step_error $coarse $finer]
    }
} -result {1 0 0}

# ------------------------------------------------------------------------------
# Repeat test in ngspice
# ------------------------------------------------------------------------------
# The crossings are set by let in a deck with one resistor. The first output
# edge falls, so its high crossing comes first and the span is negative
# before abs. The second edge's crossings go into a new plot, as they do in
# the session deck, where each edge has a transient of its own.
set repeat_folder [file join $root build test repeat]
file delete -force $repeat_folder
file mkdir $repeat_folder

proc repeat_run {name derate estimate first_span second_span {crossings {low1 high1 low2 high2}}} {
    set values [dict create low1 [expr {10e-12 + $first_span}] high1 10e-12 \
        low2 500e-12 high2 [expr {500e-12 + $second_span}]]
    set lines {}
    foreach crossing $crossings {
        if {$crossing eq "low2"} {
            lappend lines {*}[irpec::characterise::first_slew] "setplot new"
        }
        lappend lines [format "let %s = %.6g" $crossing [dict get $values $crossing]]
    }
    lappend lines {*}[irpec::characterise::repeat_test $derate $estimate [list "echo fired"]] "print irpec_slew" quit
    irpec::write_file [file join $::repeat_folder $name.sp] \
        "* repeat test $name\nr1 a 0 1k\n.control\n[join $lines \n]\n.endc\n.end\n"

    exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $::repeat_folder $name
    set log [file join $::repeat_folder $name.log]
    set text [irpec::read_file $log]
    if {[regexp -line -nocase {^.*(error|failed).*$} $text line]} {
        error "ngspice reports \"$line\" in $log"
    }
    if {![regexp -line {^irpec_slew\s+=\s+(\S+)$} $text -> slew]} {
        error "no irpec_slew in $log"
    }
    list [expr {[regexp -line {^fired$} $text] ? "fired" : "quiet"}] [format %.4g $slew]
}

# Estimate 50 ps at derate 1, so a slew over 100 ps fires
test pick-repeat-1.0 {a slew just under twice the estimate does not fire, on either edge} -body {
    list [repeat_run under_first 1 50e-12 99.9e-12 80e-12] [repeat_run under_second 1 50e-12 80e-12 99.9e-12]
} -result {{quiet 9.99e-11} {quiet 9.99e-11}}

test pick-repeat-1.1 {a slew just over twice the estimate fires, on either edge} -body {
    list [repeat_run over_first 1 50e-12 100.1e-12 80e-12] [repeat_run over_second 1 50e-12 80e-12 100.1e-12]
} -result {{fired 1.001e-10} {fired 1.001e-10}}

test pick-repeat-1.2 {spans are divided by the derate before the comparison} -body {
    list [repeat_run derate_over 0.5 50e-12 50.1e-12 40e-12] [repeat_run derate_under 0.5 50e-12 40e-12 49.9e-12]
} -result {{fired 1.002e-10} {quiet 9.98e-11}}

test pick-repeat-2.0 {a crossing that was never set makes ngspice report an error} -body {
    repeat_run no_high2 1 50e-12 100.1e-12 80e-12 {low1 high1 low2}
} -returnCodes error -match glob -result {ngspice reports "Error: RHS "abs(high2 - low2) / 1" invalid" in *no_high2.log}

# ------------------------------------------------------------------------------
# Pin capacitance window
# ------------------------------------------------------------------------------
# Each input edge starts at 10 ps in its own transient, and the rising ramp
# ends at 41 ps, the falling one at 36 ps. The charge runs to the output's
# far threshold when that comes later, else to the end of the ramp.
set pincap_times {t1 10e-12 ramp_rise 31e-12 ramp_fall 26e-12}

proc pincap_values {tout_rise tout_fall} {
    dict create tout_rise $tout_rise qramp_rise -2.4e-15 qout_rise -3.6e-15 \
        tout_fall $tout_fall qramp_fall 2.3e-15 qout_fall 3.3e-15
}

test pick-pincap-1.0 {the output crossing after the ramp ends the charge} -body {
    set values [pincap_values 41.1e-12 36.1e-12]
    lmap edge {rise fall} {format %.4g [irpec::characterise::pin_capacitance $values $edge $pincap_times 1.2]}
} -result {3e-15 2.75e-15}

test pick-pincap-1.1 {the ramp's end closes the charge when the output crosses first} -body {
    set values [pincap_values 40.9e-12 35.9e-12]
    lmap edge {rise fall} {format %.4g [irpec::characterise::pin_capacitance $values $edge $pincap_times 1.2]}
} -result {2e-15 1.917e-15}

test pick-pincap-2.0 {a charge of the wrong sign is refused} -body {
    set values [dict replace [pincap_values 60e-12 60e-12] qout_rise 3.6e-15]
    irpec::characterise::pin_capacitance $values rise $pincap_times 1.2
} -returnCodes error -result {characterise: the rise charge has the wrong sign (3.6e-15)}

test pick-pincap-2.1 {a missing measure is refused} -body {
    irpec::characterise::pin_capacitance [dict remove [pincap_values 60e-12 60e-12] qout_fall] fall $pincap_times 1.2
} -returnCodes error -match glob -result {*qout_fall*}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
test pick-grid-1.0 {the cell's index comes from the generated grids} -body {
    set attributes [dict get [irpec::kit::corner typ_1p20V_25C] attributes]
    set grid [irpec::characterise::grid $attributes sg13g2_inv_1]
    set index [dict get $::irpec::grids::index sg13g2_inv_1]
    expr {[lmap value [dict get $grid loads] {format %.6g [expr {$value * 1e15}]}] eq [dict get $index loads_ff]
          && [lmap value [dict get $grid slews] {format %.6g [expr {$value * 1e12}]}] eq [dict get $index slews_ps]}
} -result 1

test pick-grid-2.0 {a cell that the grids do not hold is refused} -body {
    irpec::characterise::grid [dict get [irpec::kit::corner typ_1p20V_25C] attributes] sg13g2_nokit_1
} -returnCodes error -match glob -result {*holds no index for sg13g2_nokit_1*}

test pick-times-1.0 {each edge waits twice the intrinsic delay and eight estimates} -body {
    set attributes [irpec::kit::read_header [file join $root tests cases header_derate.lib]]
    set times [irpec::characterise::times $attributes 0.1e-9 20e-12 50e-12]
    lmap key {t1 stop_rise stop_fall step ramp_rise} {format %.4g [expr {[dict get $times $key] * 1e12}]}
} -result {10 370 370 1 100}

cleanupTests
