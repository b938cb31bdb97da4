# ------------------------------------------------------------------------------
# datasheet.test    Liberty reader and cell datasheet
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set datasheet_folder [file join $root build test datasheet]
file delete -force $datasheet_folder
file mkdir $datasheet_folder

proc case {name} {
    file join $::root tests cases datasheet $name
}

# Figures of a pin in ps, to 4 places, at a slew in ps into a load in fF
proc figures_ps {name cell pin slew load} {
    set library [irpec::datasheet::read [case $name]]
    set figures [irpec::datasheet::figures $library $cell $pin [expr {$slew * 1e-12}] [expr {$load * 1e-15}]]
    lmap kind $irpec::datasheet::kinds {format %.4f [expr {[dict get $figures $kind] * 1e12}]}
}

# Words of the lines of a text that start with a prefix
proc lines_of {text prefix} {
    lmap line [split $text \n] {
        expr {[string match "$prefix*" $line] ? [regexp -all -inline {\S+} $line] : [continue]}
    }
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
test datasheet-read-1.0 {cells, inputs, capacitance, area and units are read} -body {
    set library [irpec::datasheet::read [case xnor2.lib]]
    set cell [dict get $library cells sg13g2_xnor2_1]
    list [dict keys [dict get $library cells]] [dict keys [dict get $cell inputs]] \
        [dict get $cell inputs A rise_capacitance] [dict get $cell inputs A fall_capacitance] \
        [dict get $cell area] [dict get $library time_scale] [dict get $library capacitance_scale]
} -result {sg13g2_xnor2_1 {A B} 0.0051 0.0049 14.5152 1e-9 1e-12}

test datasheet-read-1.1 {every timing group is read in file order with its when and sense} -body {
    set library [irpec::datasheet::read [case xnor2.lib]]
    lmap arc [dict get $library cells sg13g2_xnor2_1 arcs] {
        list [dict get $arc pin] [dict get $arc related_pin] [dict get $arc when] [dict get $arc sense]
    }
} -result {{Y A !B negative_unate} {Y A B positive_unate} {Y A {} non_unate} {Y B {} negative_unate}}

test datasheet-read-1.2 {a table keeps its axes and rows in the library's units} -body {
    set library [irpec::datasheet::read [case xnor2.lib]]
    set table [dict get [irpec::datasheet::plain_arc $library sg13g2_xnor2_1 A] tables cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values]
} -result {{0.02 0.1 0.5} {0.001 0.01 0.05} {{0.01 0.02 0.06} {0.03 0.045 0.09} {0.1 0.13 0.2}}}

test datasheet-read-1.3 {time_unit and capacitive_load_unit are read, not assumed} -body {
    # 10 + 0.5 * 57.6 + 2 * 6.6 = 52 ps in a library of 1ps and 1ff
    lindex [figures_ps inv_ps.lib sg13g2_inv_1 A 57.6 6.6] 0
} -result 52.0000

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
test datasheet-lookup-1.0 {a point off the grid in both axes is bilinear} -body {
    # rows 0.010 + 0.4 * 0.010 = 0.014 and 0.030 + 0.4 * 0.015 = 0.036 ns, then 0.014 + 0.25 * 0.022 = 0.0195 ns
    lindex [figures_ps xnor2.lib sg13g2_xnor2_1 A 40 4.6] 0
} -result 19.5000

test datasheet-lookup-1.1 {a point in the last interval of both axes} -body {
    # rows 0.045 + 0.5 * 0.045 = 0.0675 and 0.130 + 0.5 * 0.070 = 0.165 ns, then 0.0675 + 0.25 * 0.0975 = 0.091875 ns
    lindex [figures_ps xnor2.lib sg13g2_xnor2_1 A 200 30] 0
} -result 91.8750

test datasheet-lookup-1.2 {the last corner of a table is its own value} -body {
    figures_ps xnor2.lib sg13g2_xnor2_1 A 500 50
} -result {200.0000 201.0000 202.0000 203.0000}

test datasheet-lookup-1.3 {a slew just past the table fails with the file and line} -body {
    figures_ps xnor2.lib sg13g2_xnor2_1 A 500.5 50
} -returnCodes error -result "datasheet: [case xnor2.lib] line 160: cell_rise of sg13g2_xnor2_1 from A: table: 0.5005 lies outside 0.02 to 0.5"

# ------------------------------------------------------------------------------
# Timing group without when
# ------------------------------------------------------------------------------
test datasheet-plain-1.0 {the group without when is used, not the when groups before it} -body {
    # at 100 ps and 10 fF: 45, 46, 47 and 48 ps without when, half that at !B and 0.8 of it at B
    figures_ps xnor2.lib sg13g2_xnor2_1 A 100 10
} -result {45.0000 46.0000 47.0000 48.0000}

test datasheet-plain-1.1 {a pin of one state uses its only group} -body {
    # cell_fall 0.005 + 0.4 * 0.1 + 1.5 * 0.01 = 0.06 ns
    lindex [figures_ps xnor2.lib sg13g2_xnor2_1 B 100 10] 1
} -result 60.0000

test datasheet-plain-1.2 {a pin whose every group has a when fails} -body {
    figures_ps when_only.lib sg13g2_xnor2_1 A 100 10
} -returnCodes error -result "datasheet: [case when_only.lib] holds 0 timing groups of sg13g2_xnor2_1 from A without when where one belongs"

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
test datasheet-refuse-1.0 {a truncated file fails inside the statement it ends in} -body {
    irpec::datasheet::read [case truncated.lib]
} -returnCodes error -result "datasheet: [case truncated.lib] ends inside values of line 107"

test datasheet-refuse-1.1 {a row shorter than index_2 fails} -body {
    irpec::datasheet::read [case wrong_count.lib]
} -returnCodes error -result "datasheet: [case wrong_count.lib] line 48: a row of cell_fall of sg13g2_inv_1 timing from A has 2 values for 3 index_2 values"

test datasheet-refuse-1.2 {a value that is not a number fails} -body {
    irpec::datasheet::read [case not_number.lib]
} -returnCodes error -result "datasheet: [case not_number.lib] line 39: 0.0x74 in rise_transition of sg13g2_inv_1 timing from A is not a number"

test datasheet-refuse-1.3 {a closing brace too many fails} -body {
    irpec::datasheet::read [case extra_brace.lib]
} -returnCodes error -result "datasheet: [case extra_brace.lib] line 65: a closing brace without a group"

test datasheet-refuse-1.4 {a missing file fails} -body {
    irpec::datasheet::read [case absent.lib]
} -returnCodes error -result "datasheet: cannot read [case absent.lib]"

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
test datasheet-table-1.0 {columns are aligned and a wide span widens its last column} -body {
    irpec::datasheet::table {cell pin} {{sg13g2_inv_1 A}} {{"wide span text here" 2}}
} -result {============ ======
wide span text here
-------------------
cell         pin
============ ======
sg13g2_inv_1 A
============ ======}

test datasheet-text-1.0 {the datasheet says it is generated and by what} -body {
    set text [irpec::datasheet::text [dict create typ_1p20V_25C [case xnor2.lib]]]
    lrange [split $text \n] 0 4
} -result {{.. Generated by irpec datasheet from build/liberty of the nine corners. Do not edit.} {}\
    ==================== {irpec cell datasheet} ====================}

test datasheet-text-1.1 {area and pin capacitance in fF} -body {
    set text [irpec::datasheet::text [dict create typ_1p20V_25C [case xnor2.lib]]]
    list [lines_of $text "sg13g2_xnor2_1 14"] [lines_of $text typ_1p20V_25C]
} -result {{{sg13g2_xnor2_1 14.5152}} {{typ_1p20V_25C 5.100 4.900 5.600 5.300}}}

test datasheet-text-1.2 {delay and slew in ps at both reference points} -body {
    # B is linear, cell_rise 10 + 0.5 * 57.6 + 2 * 6.6 = 52 ps and 10 + 0.5 * 174 + 2 * 23.4 = 143.8 ps, the others alike
    set text [irpec::datasheet::text [dict create typ_1p20V_25C [case xnor2.lib]]]
    lines_of $text "sg13g2_xnor2_1 B"
} -result {{sg13g2_xnor2_1 B 52.00 37.94 47.68 34.32 143.80 109.70 149.80 108.00}}

test datasheet-text-1.3 {the reference points head the delay table} -body {
    set text [irpec::datasheet::text [dict create typ_1p20V_25C [case xnor2.lib]]]
    lines_of $text {\\}
} -result {{\\ A B} {\\ 57.6 ps into 6.6 fF 174 ps into 23.4 fF}}

test datasheet-text-2.0 {corners follow the order given} -body {
    set text [irpec::datasheet::text [dict create fast_1p32V_m40C [case xnor2.lib] typ_1p20V_25C [case xnor2.lib]]]
    lines_of $text {3.[1-9] }
} -result {{3.1 fast_1p32V_m40C} {3.2 typ_1p20V_25C}}

test datasheet-text-2.1 {corners whose cells differ fail} -body {
    irpec::datasheet::text [dict create typ_1p20V_25C [case xnor2.lib] fast_1p32V_m40C [case inv_ps.lib]]
} -returnCodes error -result "datasheet: [case xnor2.lib] holds no cell sg13g2_inv_1"

test datasheet-text-2.2 {a garbled library of one corner stops the datasheet} -body {
    irpec::datasheet::text [dict create typ_1p20V_25C [case xnor2.lib] fast_1p32V_m40C [case truncated.lib]]
} -returnCodes error -result "datasheet: [case truncated.lib] ends inside values of line 107"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
test datasheet-corners-1.0 {the nine corners are taken in the kit's order} -body {
    set folder [file join $datasheet_folder nine]
    file mkdir $folder
    foreach corner [irpec::kit::corner_names] {
        file copy -force [case xnor2.lib] [file join $folder $corner.lib]
    }
    expr {[dict keys [irpec::datasheet::corner_paths $folder]] eq [irpec::kit::corner_names]}
} -result 1

test datasheet-corners-1.1 {a corner without its Liberty stops the command, named} -body {
    set folder [file join $datasheet_folder eight]
    file mkdir $folder
    foreach corner [irpec::kit::corner_names] {
        if {$corner ne "slow_1p08V_25C"} {
            file copy -force [case xnor2.lib] [file join $folder $corner.lib]
        }
    }
    irpec::datasheet::corner_paths $folder
} -returnCodes error -result "datasheet: no Liberty of slow_1p08V_25C ([file join $datasheet_folder eight slow_1p08V_25C.lib])"

cleanupTests
