# ------------------------------------------------------------------------------
# derate.test    slew derate of 0.6 from ramp to written Liberty
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set derate_attributes [irpec::kit::read_header [file join $root tests cases header_derate.lib]]

# Crossings of one inv_1 point
# The input rises at 10 ps and falls at 200 ps. Each span is the time between
# the 20% and 80% crossings of the output.
proc inverter_crossings {fall_delay fall_span rise_delay rise_span} {
    set mid1 [expr {10e-12 + $fall_delay}]
    set mid2 [expr {200e-12 + $rise_delay}]
    dict create \
        in1 10e-12  mid1 $mid1 high1 [expr {$mid1 - $fall_span / 2}] low1  [expr {$mid1 + $fall_span / 2}] \
        in2 200e-12 mid2 $mid2 low2  [expr {$mid2 - $rise_span / 2}] high2 [expr {$mid2 + $rise_span / 2}]
}

# One entry of the first table called NAME in Liberty text
proc liberty_entry {text name row column} {
    set start [string first "$name (" $text]
    set open [string first "values (" $text $start]
    set close [string first ");" $text $open]
    set rows [regexp -all -inline {"[^"]*"} [string range $text $open $close]]
    set values [split [string trim [lindex $rows $row] \"] ,]
    string trim [lindex $values $column]
}

# Synthetic inv_1 library
# A 2x2 grid (50 and 100 ps, 1 and 5 fF) whose entry at 100 ps and 1 fF has a
# fall delay of 25 ps, a fall span of 60 ps, a rise delay of 40 ps and a rise
# span of 30 ps. The other entries differ from it and from each other.
proc derate_library {attributes} {
    set grid [dict create slews {50e-12 100e-12} loads {1e-15 5e-15}]
    set crossings {
        0 0 {20e-12 50e-12 30e-12 24e-12}
        0 1 {30e-12 80e-12 45e-12 42e-12}
        1 0 {25e-12 60e-12 40e-12 30e-12}
        1 1 {35e-12 90e-12 50e-12 54e-12}
    }
    set points {}
    set values [dict create]
    foreach {i j figures} $crossings {
        lappend points [dict create id s0_i${i}_j$j state 0 i $i j $j]
        dict set values s0_i${i}_j$j [inverter_crossings {*}$figures]
    }
    set arcs [irpec::cells::arcs sg13g2_inv_1]
    set result [dict create cell sg13g2_inv_1 corner derate_case grid $grid arcs $arcs \
        tables [irpec::characterise::tables $points $values $arcs $grid $attributes] \
        pincap {A {rise 3e-15 fall 3e-15}}]
    set corner [dict create name derate_case temp 25 vdd 1.2 attributes $attributes]
    irpec::liberty::library_text $corner [list $result]
}

# ------------------------------------------------------------------------------
# Input ramp
# ------------------------------------------------------------------------------
# A table slew of 0.1 ns is 0.1 * 0.6 / (0.8 - 0.2) = 0.1 ns of full swing.
test derate-ramp-swing {a table slew of 0.1 ns gives a full-swing ramp of 0.1 ns} -body {
    list [format %.6g [irpec::characterise::ramp $derate_attributes 0.1e-9 rise]] \
         [format %.6g [irpec::characterise::ramp $derate_attributes 0.1e-9 fall]]
} -result {1e-10 1e-10}

# ------------------------------------------------------------------------------
# Measured slew and delay
# ------------------------------------------------------------------------------
# A 20-80 span of 60 ps is a slew of 60 / 0.6 = 100 ps, and 30 ps is 50 ps.
test derate-slew-edge {a 20-80 span of 60 ps gives a slew of 100 ps} -body {
    lmap value [irpec::characterise::edge_figures [inverter_crossings 25e-12 60e-12 40e-12 30e-12] $derate_attributes] {
        format %.6g $value
    }
} -result {2.5e-11 1e-10 4e-11 5e-11}

test derate-slew-written {the written fall_transition of that entry is 0.1 ns} -body {
    set text [derate_library $derate_attributes]
    list [liberty_entry $text fall_transition 1 0] [liberty_entry $text rise_transition 1 0]
} -result {0.1 0.05}

test derate-delay-written {a rising input gives the inv_1 cell_fall of 0.025 ns} -body {
    set text [derate_library $derate_attributes]
    list [liberty_entry $text cell_fall 1 0] [liberty_entry $text cell_rise 1 0]
} -result {0.025 0.04}

test derate-header-written {the written library keeps the derate of 0.6} -body {
    regexp -line {^\s*slew_derate_from_library : 0.6;$} [derate_library $derate_attributes]
} -result 1

cleanupTests
