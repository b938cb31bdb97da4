# ------------------------------------------------------------------------------
# split.test    ring period errors split into their causes
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

proc ps_dict {values} {
    dict map {key value} $values {format %.3f [expr {$value * 1e12}]}
}

# A stage whose figures give parts that all differ, in ps: cell tables
# 60 - 58 = 2, wires 104 - 103 - 2 = -1, receiver charges (95 - 104) -
# (98 - 103) = -4, receiver capacitance 104 - 95 = 9, delay calculation
# 107 - 104 = 3 and 105.5 - 104 = 1.5, input edges 98 - 100 = -2
proc hand_stage {{inst s1} {edge rise} {scale 1.0}} {
    set figures {closed 100 charge 95 liberty 104 liberty_cell 60 dnet 107 rnet 105.5 real 98 linear 103 lumped 58}
    dict merge [dict create ring bare inst $inst cell sg13g2_inv_1 edge $edge] \
        [dict map {key value} $figures {expr {$value * $scale * 1e-12}}]
}

test split-stage-1.0 {each part of a hand-made stage, every one different} -body {
    ps_dict [irpec::split::stage_parts [hand_stage]]
} -result {cell_tables 2.000 wires -1.000 receiver_charges -4.000 receiver_capacitance 9.000 delay_calculation_dnet 3.000 delay_calculation_rnet 1.500 input_edges -2.000}

# irpec: 95 - 100 = -5 = 2 - 1 - 4 and -2 left; OpenSTA *D_NET: 107 - 100 = 7
# = 3 + 9 + 2 - 1 - 4 and -2 left
test split-ring-1.0 {each prediction's parts add up to its error with the input edges left} -body {
    set found [irpec::split::ring_parts [dict create ring bare corner typ_1p20V_25C period 200e-12 rows [list [hand_stage]]]]
    lmap prediction {irpec opensta_dnet opensta_rnet} {
        set entry [dict get $found predictions $prediction]
        list [format %.3f [expr {[dict get $entry error] * 1e12}]] [format %.3f [expr {[dict get $entry added] * 1e12}]] \
            [format %.3f [expr {[dict get $entry left] * 1e12}]] [dict keys [dict get $entry parts]]
    }
} -result {{-5.000 -3.000 -2.000 {cell_tables wires receiver_charges}} {7.000 9.000 -2.000 {delay_calculation receiver_capacitance cell_tables wires receiver_charges}} {5.500 7.500 -2.000 {delay_calculation receiver_capacitance cell_tables wires receiver_charges}}}

test split-ring-1.1 {two stages sum part by part} -body {
    set found [irpec::split::ring_parts [dict create ring bare corner typ_1p20V_25C period 400e-12 \
        rows [list [hand_stage s1 rise] [hand_stage s2 fall 2.0]]]]
    ps_dict [dict get $found predictions opensta_dnet parts]
} -result {delay_calculation 9.000 receiver_capacitance 27.000 cell_tables 6.000 wires -3.000 receiver_charges -12.000}

test split-text-1.0 {a remainder just past 1% of the period is named, one just inside is not} -body {
    set over [irpec::split::text [irpec::split::ring_parts [dict create ring bare corner typ_1p20V_25C period 199e-12 rows [list [hand_stage]]]]]
    set inside [irpec::split::text [irpec::split::ring_parts [dict create ring bare corner typ_1p20V_25C period 201e-12 rows [list [hand_stage]]]]]
    list [regexp {leave -2.000 ps, 1.005% of the period} $over] [regexp {leave} $inside] [regexp {within 1% of the period} $inside]
} -result {1 0 1}

test split-stage-2.0 {a stage without one of its figures fails} -body {
    irpec::split::stage_parts [dict remove [hand_stage] lumped]
} -returnCodes error -result {split: stage s1 rise holds no lumped}

# ------------------------------------------------------------------------------
# Worst stages
# ------------------------------------------------------------------------------
proc worst_of {rows} {
    set found [irpec::split::worst $rows]
    lmap key {cell_tables input_edges} {
        list [dict get $found $key least item] [format %.3f [expr {[dict get $found $key least value] * 1e12}]] \
            [dict get $found $key greatest item] [format %.3f [expr {[dict get $found $key greatest value] * 1e12}]]
    }
}

test split-worst-1.0 {least and greatest of each part, the larger stage second} -body {
    worst_of [list [hand_stage s1 rise] [hand_stage s2 fall 2.0]]
} -result {{{bare s1 rise} 2.000 {bare s2 fall} 4.000} {{bare s2 fall} -4.000 {bare s1 rise} -2.000}}

test split-worst-1.1 {the same with the larger stage first} -body {
    worst_of [list [hand_stage s2 fall 2.0] [hand_stage s1 rise]]
} -result {{{bare s1 rise} 2.000 {bare s2 fall} 4.000} {{bare s2 fall} -4.000 {bare s1 rise} -2.000}}

test split-worst-2.0 {no stages fail} -body {
    irpec::split::worst {}
} -returnCodes error -result {split: no stages to pick from}

cleanupTests
