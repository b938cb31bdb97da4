# ------------------------------------------------------------------------------
# wire.test    Metal2 per length and Elmore delay of the line
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set cases [file join $root tests cases]

proc hand_figures {line} {
    format "%.1f ohm %.2f fF %.2f ps" [dict get $line resistance] \
        [expr {[dict get $line capacitance] * 1e15}] [expr {[dict get $line elmore] * 1e12}]
}

# Elmore delay at the far end of a chain n0 .. nN, read from the netlist: each
# resistor times every capacitance beyond it
proc ladder_elmore {text values} {
    set resistors {}
    set capacitors {}
    foreach line [split $text \n] {
        lassign $line name from to value
        set value [dict get $values [string trim $value {{}}]]
        switch -glob -- $name {
            r* { lappend resistors [list [string range $to 1 end] $value] }
            c* { lappend capacitors [list [string range $from 1 end] $value] }
        }
    }
    set elmore 0.0
    foreach resistor $resistors {
        lassign $resistor node resistance
        foreach capacitor $capacitors {
            lassign $capacitor other farads
            if {$other >= $node} {
                set elmore [expr {$elmore + $resistance * $farads}]
            }
        }
    }
    return $elmore
}

# ------------------------------------------------------------------------------
# Kit Metal2
# ------------------------------------------------------------------------------
test wire-metal2-1.0 {1 mm of the kit's Metal2 at 0.20 um: 515 ohm, 93.02 fF, 23.95 ps} -body {
    hand_figures [irpec::wire::line 1e-3]
} -result {515.0 ohm 93.02 fF 23.95 ps}

test wire-metal2-1.1 {5 mm, the long-wire ring's length, has 25 times the Elmore delay} -body {
    hand_figures [irpec::wire::line 5e-3]
} -result {2575.0 ohm 465.10 fF 598.82 ps}

# ------------------------------------------------------------------------------
# LEF cases
# ------------------------------------------------------------------------------
test wire-lef-1.0 {Metal2 of a two-layer LEF, past Metal1, its spacing table and a commented line} -body {
    set per_metre [irpec::wire::per_metre Metal2 [file join $cases tech_two_layers.lef]]
    hand_figures [irpec::wire::line 1e-3 $per_metre]
} -result {500.0 ohm 108.00 fF 27.00 ps}

test wire-lef-1.1 {Metal1 of the same LEF holds its own values} -body {
    irpec::wire::layer Metal1 [file join $cases tech_two_layers.lef]
} -result {width 0.16 rpersq 0.135 cpersqdist 3.5E-05 edgecapacitance 4.0E-05}

test wire-lef-1.2 {a layer that the LEF lacks is refused} -body {
    irpec::wire::per_metre Metal3 [file join $cases tech_two_layers.lef]
} -returnCodes error -match glob -result {wire: no layer Metal3 in */tech_two_layers.lef}

test wire-lef-1.3 {a layer without its edge capacitance is refused} -body {
    irpec::wire::per_metre Metal2 [file join $cases tech_no_edge.lef]
} -returnCodes error -match glob -result {wire: layer Metal2 of */tech_no_edge.lef has no EDGECAPACITANCE}

test wire-lef-1.4 {a sheet resistance that is no number is refused} -body {
    irpec::wire::per_metre Metal2 [file join $cases tech_garbled.lef]
} -returnCodes error -match glob -result {wire: RESISTANCE RPERSQ of layer Metal2 in */tech_garbled.lef is not a positive number (0.2o)}

test wire-lef-1.5 {a LEF that does not exist is refused} -body {
    irpec::wire::per_metre Metal2 [file join $cases nokit tech.lef]
} -returnCodes error -match glob -result {wire: cannot read */nokit/tech.lef}

# ------------------------------------------------------------------------------
# Pi ladder
# ------------------------------------------------------------------------------
test wire-elmore-1.0 {the 20-segment ladder of the line deck, node by node, has the Elmore delay R*C/2} -body {
    set line [irpec::wire::line 3e-3]
    set rseg [expr {[dict get $line resistance] / 20}]
    set cseg [expr {[dict get $line capacitance] / 20}]
    set node_by_node [ladder_elmore [irpec::degradation::ladder 20] \
        [dict create rseg $rseg cseg $cseg chalf [expr {$cseg / 2}]]]
    list [llength [split [irpec::degradation::ladder 20] \n]] \
        [expr {abs($node_by_node / [dict get $line elmore] - 1) < 1e-12}] [format %.2f [expr {$node_by_node * 1e12}]]
} -result {41 1 215.57}

test wire-elmore-1.1 {a ladder whose far half-capacitance is missing falls short of R*C/2} -body {
    set text [join [lrange [split [irpec::degradation::ladder 20] \n] 0 end-1] \n]
    set node_by_node [ladder_elmore $text [dict create rseg $rseg cseg $cseg chalf [expr {$cseg / 2}]]]
    expr {$node_by_node < 0.99 * [dict get $line elmore]}
} -result 1

cleanupTests
