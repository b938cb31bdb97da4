# ------------------------------------------------------------------------------
# cells.test    cell table and arc derivation
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set six_cells {sg13g2_inv_1 sg13g2_nand2_2 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_8}

# Pin and sense of every side state, sorted
proc arc_summary {cell} {
    lsort [lmap arc [irpec::cells::arcs $cell] {list [dict get $arc pin] [dict get $arc sense]}]
}

proc when_summary {cell pin} {
    lsort [lmap arc [irpec::cells::pin_arcs $cell $pin] {list [dict get $arc when] [dict get $arc sense]}]
}

# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------
test cells-arcs-1.0 {six cells with 19 side states in all} -body {
    set count 0
    foreach cell [irpec::cells::names] {
        incr count [llength [irpec::cells::arcs $cell]]
    }
    list [irpec::cells::names] $count
} -result [list $six_cells 19]

set number 0
foreach {cell expected} {
    sg13g2_inv_1   {{A negative_unate}}
    sg13g2_nand2_2 {{A negative_unate} {B negative_unate}}
    sg13g2_o21ai_1 {{A1 negative_unate} {A2 negative_unate} {B1 negative_unate} {B1 negative_unate} {B1 negative_unate}}
    sg13g2_mux2_1  {{A0 positive_unate} {A0 positive_unate} {A1 positive_unate} {A1 positive_unate} {S negative_unate} {S positive_unate}}
    sg13g2_xnor2_1 {{A negative_unate} {A positive_unate} {B negative_unate} {B positive_unate}}
    sg13g2_buf_8   {{A positive_unate}}
} {
    test cells-arcs-2.[incr number] "side states and senses of $cell" -body {
        arc_summary $cell
    } -result $expected
}

test cells-when-1.0 {the three states of o21ai_1 B1} -body {
    when_summary sg13g2_o21ai_1 B1
} -result {{!A1&A2 negative_unate} {A1&!A2 negative_unate} {A1&A2 negative_unate}}

test cells-when-1.1 {the two states of mux2_1 S have opposite senses} -body {
    when_summary sg13g2_mux2_1 S
} -result {{!A0&A1 positive_unate} {A0&!A1 negative_unate}}

set number 1
foreach {cell pin expected} {
    sg13g2_mux2_1  A0 {{!A1&!S positive_unate} {A1&!S positive_unate}}
    sg13g2_mux2_1  A1 {{!A0&S positive_unate} {A0&S positive_unate}}
    sg13g2_o21ai_1 A1 {{!A2&B1 negative_unate}}
    sg13g2_o21ai_1 A2 {{!A1&B1 negative_unate}}
    sg13g2_xnor2_1 A  {{!B negative_unate} {B positive_unate}}
    sg13g2_xnor2_1 B  {{!A negative_unate} {A positive_unate}}
} {
    test cells-when-1.[incr number] "the states of $cell $pin" -body {
        when_summary $cell $pin
    } -result $expected
}

# ------------------------------------------------------------------------------
# Pins the function ignores
# ------------------------------------------------------------------------------
# B is left out of the first function and cancels in the second. The entries
# are added for one test each and the table is put back afterwards.
set number 0
foreach {cell function} {
    sg13g2_nokit_1 {!A}
    sg13g2_nokit_2 {!(A&(B|!B))}
} {
    test cells-ignored-1.[incr number] "no arc for B in $function" -setup {
        set saved_table $irpec::cells::table
        lappend irpec::cells::table $cell {Y A B VDD VSS} Y $function 4.5 40
    } -body {
        list [arc_summary $cell] [irpec::cells::pin_arcs $cell B]
    } -cleanup {
        set irpec::cells::table $saved_table
    } -result {{{A negative_unate} {A negative_unate}} {}}
}

# ------------------------------------------------------------------------------
# Unknown cell
# ------------------------------------------------------------------------------
test cells-unknown-1.0 {arcs of an unknown cell are refused} -body {
    irpec::cells::arcs sg13g2_nokit_1
} -returnCodes error -result {cells: unknown cell sg13g2_nokit_1}

test cells-unknown-1.1 {arcs of one pin of an unknown cell are refused} -body {
    irpec::cells::pin_arcs sg13g2_nokit_1 A
} -returnCodes error -result {cells: unknown cell sg13g2_nokit_1}

# ------------------------------------------------------------------------------
# Pin order
# ------------------------------------------------------------------------------
set stream [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
set netlist [regsub -all {\n\+} [read $stream] " "]
close $stream

set number 0
foreach cell $six_cells {
    test cells-pins-1.[incr number] "pins of $cell in the order of the kit's .subckt line" -body {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $netlist -> ports]} {
            error "no .subckt $cell in the kit netlist"
        }
        regexp -all -inline {\S+} $ports
    } -result [dict get [irpec::cells::cell $cell] pins]
}

cleanupTests
