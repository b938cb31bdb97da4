# ------------------------------------------------------------------------------
# liberty.test    written cell attributes and refused inputs
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# Synthetic inv_1 on a 2x2 grid whose four entries all differ
proc inverter_result {} {
    set grid [dict create slews {20e-12 400e-12} loads {1e-15 300e-15}]
    set table {{1e-11 2e-11} {3e-11 4e-11}}
    dict create cell sg13g2_inv_1 grid $grid arcs [irpec::cells::arcs sg13g2_inv_1] \
        tables [dict create 0 [dict create delay_rise $table slew_rise $table delay_fall $table slew_fall $table]] \
        pincap {A {rise 3.2e-15 fall 3.5e-15}}
}

proc attribute {text name} {
    if {![regexp -line "^\\s*$name : (\[^;\]+);" $text -> value]} {
        error "no $name"
    }
    return $value
}

set typical [irpec::kit::corner typ_1p20V_25C]
set inverter_text [irpec::liberty::cell_text [inverter_result] $typical]

test liberty-cell-1.0 {area from the kit LEF, limits from the last index} -body {
    lmap name {area max_capacitance max_transition} {attribute $inverter_text $name}
} -result {5.4432 0.3 0.4}

test liberty-cell-1.1 {capacitance is the larger of rise and fall} -body {
    lmap name {capacitance rise_capacitance fall_capacitance} {attribute $inverter_text $name}
} -result {0.0035 0.0032 0.0035}

test liberty-cell-1.2 {supply pins and the inverter's single group} -body {
    list [regexp -all {pg_type : primary_(power|ground);} $inverter_text] \
        [regexp -all {timing \(\)} $inverter_text] [attribute $inverter_text timing_sense] \
        [string match *when* $inverter_text]
} -result {2 1 negative_unate 0}

test liberty-library-1.0 {library named by corner, supply and temperature of the corner} -body {
    set text [irpec::liberty::library_text $typical [list [inverter_result]]]
    list [regexp -line -inline {^library \(\S+\)} $text] [attribute $text nom_voltage] \
        [attribute $text nom_temperature] [regexp {voltage_map \(VDD, 1.2\);} $text]
} -result {{{library (irpec_sg13g2_typ_1p20V_25C)}} 1.2 25 1}

test liberty-refused-1.0 {a session that left no result is refused} -body {
    irpec::liberty::read_result sg13g2_inv_1 nokit_corner
} -returnCodes error -match glob -result {liberty: no result of sg13g2_inv_1 at nokit_corner*}

test liberty-refused-1.1 {an unknown cell is refused} -body {
    irpec::cells::cell sg13g2_nokit_1
} -returnCodes error -result {cells: unknown cell sg13g2_nokit_1}

test liberty-refused-1.2 {a job list with an unknown corner is refused} -body {
    irpec::characterise::job_list sg13g2_inv_1 nokit_1p20V_25C
} -returnCodes error -result {characterise: unknown corner nokit_1p20V_25C}

test liberty-refused-1.3 {no workers is refused} -body {
    irpec::characterise::run sg13g2_inv_1 typ_1p20V_25C 0
} -returnCodes error -result {characterise: -jobs takes a positive whole number, not 0}

cleanupTests
