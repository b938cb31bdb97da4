# ------------------------------------------------------------------------------
# nets.test    RC trees of Metal2, their files and their grid rule
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set nets_scratch [file join $root build test nets]
file delete -force $nets_scratch
file mkdir $nets_scratch

proc case {name} {
    file join $::root tests cases nets $name.net
}

proc committed {set_name} {
    lsort [glob -directory [file join $::root tests cases $set_name] *.net]
}

proc bytes {path} {
    set stream [open $path rb]
    set data [read $stream]
    close $stream
    return $data
}

proc femtofarads {value} {
    format %.2f [expr {$value * 1e15}]
}

proc picoseconds {value} {
    format %.4f [expr {$value * 1e12}]
}

# Nodes on one resistor, apart from the root
proc leaves {net} {
    set count [dict create]
    foreach resistor [dict get $net resistors] {
        lassign $resistor from to
        dict incr count $from
        dict incr count $to
    }
    lmap node [dict keys $count] {
        expr {[dict get $count $node] == 1 && $node ne [dict get $net root] ? $node : [continue]}
    }
}

proc load_nodes {net} {
    lmap load [dict get $net loads] {lindex $load 0}
}

proc wire_capacitance {net} {
    expr {[irpec::nets::total $net] - [llength [dict get $net loads]] * [irpec::nets::stand_in]}
}

# ------------------------------------------------------------------------------
# Committed sets
# ------------------------------------------------------------------------------
test nets-sets-1.0 {both committed sets equal a fresh generation, byte for byte} -body {
    set differ {}
    foreach set_name {heldout study} {
        set fresh [irpec::nets::write $set_name [file join $nets_scratch $set_name]]
        set names [lmap path [committed $set_name] {file tail $path}]
        if {[lsort [lmap path $fresh {file tail $path}]] ne $names} {
            lappend differ "$set_name: [llength $fresh] files generated, [llength $names] committed"
            continue
        }
        foreach path $fresh {
            if {[bytes $path] ne [bytes [file join $root tests cases $set_name [file tail $path]]]} {
                lappend differ $set_name/[file tail $path]
            }
        }
    }
    set differ
} -result {}

test nets-sets-1.1 {every committed net reads back} -body {
    lmap path [concat [committed heldout] [committed study]] {
        dict get [irpec::nets::read $path] name
    }
} -result {buf_8_5mm buf_8_line inv_1_3mm inv_1_fanout inv_1_short mux2_1_line nand2_2_line nand2_2_tree o21ai_1_fanout o21ai_1_line xnor2_1_line xnor2_1_short buf_8_line inv_1_line mux2_1_line nand2_2_line o21ai_1_line xnor2_1_line}

test nets-sets-1.2 {each set drives from the arcs that the rings switch on} -body {
    lmap set_name {heldout study} {
        lsort -unique [lmap path [committed $set_name] {
            dict get [irpec::nets::read $path] driver
        }]
    }
} -result {{{cell sg13g2_buf_8 pin A side {}} {cell sg13g2_inv_1 pin A side {}} {cell sg13g2_mux2_1 pin A0 side {A1 0 S 0}} {cell sg13g2_nand2_2 pin A side {B 1}} {cell sg13g2_o21ai_1 pin A1 side {A2 0 B1 1}} {cell sg13g2_xnor2_1 pin A side {B 0}}} {{cell sg13g2_buf_8 pin A side {}} {cell sg13g2_inv_1 pin A side {}} {cell sg13g2_mux2_1 pin A0 side {A1 0 S 0}} {cell sg13g2_nand2_2 pin A side {B 1}} {cell sg13g2_o21ai_1 pin A1 side {A2 0 B1 1}} {cell sg13g2_xnor2_1 pin A side {B 0}}}}

test nets-sets-1.3 {the short nets run 50 to 150 um, the tree ends in three loaded leaves} -body {
    set folder [file join $root tests cases heldout]
    set short [lmap name {inv_1_short xnor2_1_short} {
        set um [dict get [irpec::nets::read [file join $folder $name.net]] wire_um]
        expr {$um >= 50 && $um <= 150}
    }]
    set tree [irpec::nets::read [file join $folder nand2_2_tree.net]]
    list $short [llength [dict get $tree loads]] [expr {[lsort [leaves $tree]] eq [lsort [load_nodes $tree]]}]
} -result {{1 1} 3 1}

test nets-sets-1.4 {an unknown set is refused} -body {
    irpec::nets::generate fit
} -returnCodes error -result {nets: no set called fit (heldout or study)}

# ------------------------------------------------------------------------------
# Fanout nets
# ------------------------------------------------------------------------------
test nets-fanout-1.0 {inv_1_fanout and o21ai_1_fanout end in 3 and 4 load pins of the cells named, one per leaf} -body {
    lmap name {inv_1_fanout o21ai_1_fanout} {
        set net [irpec::nets::read [file join $root tests cases heldout $name.net]]
        set pins [lmap load [dict get $net loads] {lrange $load 1 2}]
        list [llength $pins] $pins [expr {[lsort [leaves $net]] eq [lsort [load_nodes $net]]}]
    }
} -result {{3 {{sg13g2_o21ai_1 A1} {sg13g2_nand2_2 A} {sg13g2_xnor2_1 A}} 1} {4 {{sg13g2_o21ai_1 A1} {sg13g2_nand2_2 A} {sg13g2_xnor2_1 A} {sg13g2_inv_1 A}} 1}}

test nets-fanout-1.1 {their wires run 150 to 390 um and 920 to 1270 um} -body {
    lmap name {inv_1_fanout o21ai_1_fanout} low {150 920} high {390 1270} {
        set um [dict get [irpec::nets::read [file join $root tests cases heldout $name.net]] wire_um]
        expr {$um >= $low && $um <= $high}
    }
} -result {1 1}

# At 0.09302 fF/um, 291 um hold 27.07 fF and 1180 um 109.76 fF
test nets-fanout-1.2 {every load pin adds one stand-in whatever cell it names} -body {
    lmap name {inv_1_fanout o21ai_1_fanout} {
        set net [irpec::nets::read [file join $root tests cases heldout $name.net]]
        set hand [expr {[dict get [irpec::wire::per_metre] capacitance] * [dict get $net wire_um] * 1e-6}]
        set wire [wire_capacitance $net]
        list [dict get $net wire_um] [femtofarads $wire] [expr {abs($wire / $hand - 1) < 1e-4}]
    }
} -result {{291 27.07 1} {1180 109.76 1}}

test nets-fanout-1.3 {the other committed nets load inv_1 A at every end} -body {
    set others [lmap path [concat [committed heldout] [committed study]] {
        expr {[string match *_fanout.net $path] ? [continue] : $path}
    }]
    list [llength $others] [lsort -unique [concat {*}[lmap path $others {
        lmap load [dict get [irpec::nets::read $path] loads] {lrange $load 1 2}
    }]]]
} -result {16 {{sg13g2_inv_1 A}}}

test nets-fanout-1.4 {each load pin of inv_1_fanout takes the side state that lets it switch} -body {
    lmap receiver [irpec::nets::receivers [irpec::nets::read [file join $root tests cases heldout inv_1_fanout.net]]] {
        dict values $receiver
    }
} -result {{n4 sg13g2_o21ai_1 A1 {A2 0 B1 1}} {n6 sg13g2_nand2_2 A {B 1}} {n7 sg13g2_xnor2_1 A {B 0}}}

# ------------------------------------------------------------------------------
# Receivers column
# ------------------------------------------------------------------------------
test nets-pins-1.0 {no receivers give inv_1 A at every end, named ones their cell and pin} -body {
    list [irpec::nets::load_pins tree {} 2] [irpec::nets::load_pins tree {sg13g2_nand2_2 B sg13g2_inv_1 A} 2]
} -result {{{sg13g2_inv_1 A} {sg13g2_inv_1 A}} {{sg13g2_nand2_2 B} {sg13g2_inv_1 A}}}

test nets-pins-1.1 {three or five receivers for four ends are refused} -body {
    lmap receivers {{sg13g2_o21ai_1 A1 sg13g2_nand2_2 A sg13g2_xnor2_1 A} {sg13g2_o21ai_1 A1 sg13g2_nand2_2 A sg13g2_xnor2_1 A sg13g2_inv_1 A sg13g2_inv_1 A}} {
        catch {irpec::nets::load_pins tree $receivers 4} message
        set message
    }
} -result {{nets: tree has 4 load ends but 3 receivers} {nets: tree has 4 load ends but 5 receivers}}

test nets-pins-1.2 {a cell without its pin is refused} -body {
    irpec::nets::load_pins tree {sg13g2_o21ai_1 A1 sg13g2_nand2_2} 2
} -returnCodes error -result {nets: receivers {sg13g2_o21ai_1 A1 sg13g2_nand2_2} of tree are not pairs of a cell and a pin}

test nets-pins-1.3 {an unknown receiver cell is refused by name} -body {
    irpec::nets::load_pins tree {sg13g2_inv_1 A sg13g2_nor9_1 A} 2
} -returnCodes error -result {nets: receiver sg13g2_nor9_1 of tree is an unknown cell}

test nets-pins-1.4 {a receiver pin that is no input of its cell is refused by name} -body {
    irpec::nets::load_pins tree {sg13g2_nand2_2 A sg13g2_nand2_2 Y} 2
} -returnCodes error -result {nets: receiver sg13g2_nand2_2 of tree has no input Y}

# ------------------------------------------------------------------------------
# Wire and load pins
# ------------------------------------------------------------------------------
# fanout holds 1, 2 and 4 fF of wire on n0, n1 and n2, with one stand-in of
# 3.51598 fF on n1 and two on n2
test nets-wire-1.0 {the wire of fanout is each node less one stand-in per load pin} -body {
    dict map {node farads} [irpec::nets::wire [irpec::nets::read [case fanout]]] {
        format %.5f [expr {$farads * 1e15}]
    }
} -result {n0 1.00000 n1 2.00000 n2 4.00000}

test nets-wire-1.1 {1, 2 and 3 fF on its pins give 1, 3 and 9 fF, total 13 fF} -body {
    set net [irpec::nets::with_pins [irpec::nets::read [case fanout]] {1e-15 2e-15 3e-15}]
    list {*}[lmap farads [dict values [dict get $net nodes]] {femtofarads $farads}] [femtofarads [dict get $net total]]
} -result {1.00 3.00 9.00 13.00}

test nets-wire-1.2 {two or four capacitances for three load pins are refused} -body {
    lmap farads {{1e-15 2e-15} {1e-15 2e-15 3e-15 4e-15}} {
        catch {irpec::nets::with_pins [irpec::nets::read [case fanout]] $farads} message
        set message
    }
} -result {{nets: fanout has 3 load pins, not 2} {nets: fanout has 3 load pins, not 4}}

# n1 carries two load pins and the given fraction of a stand-in less than both
proc short_node {shortfall} {
    set farads [expr {(2 - $shortfall) * [irpec::nets::stand_in]}]
    dict create name short nodes [list n0 1e-15 n1 $farads] \
        loads {{n1 sg13g2_o21ai_1 A1} {n1 sg13g2_inv_1 A}}
}

test nets-wire-1.3 {a node 1.1e-5 of a stand-in short of its load pins is refused} -body {
    irpec::nets::wire [short_node 1.1e-5]
} -returnCodes error -result {nets: node n1 of short holds less than the stand-in of its load pins}

test nets-wire-1.4 {a node 0.9e-5 of a stand-in short of its load pins has no wire} -body {
    irpec::nets::wire [short_node 0.9e-5]
} -result {n0 1e-15 n1 0.0}

# ------------------------------------------------------------------------------
# Receiver side state
# ------------------------------------------------------------------------------
test nets-side-1.0 {xnor2_1 A and o21ai_1 A1 take the ring table's side levels} -body {
    list [irpec::nets::receiver_side sg13g2_xnor2_1 A] [irpec::nets::receiver_side sg13g2_o21ai_1 A1]
} -result {{B 0} {A2 0 B1 1}}

test nets-side-1.1 {mux2_1 S, which the ring table does not name, takes its first arc} -body {
    list [irpec::nets::receiver_side sg13g2_mux2_1 S] [dict get [lindex [irpec::cells::pin_arcs sg13g2_mux2_1 S] 0] side]
} -result {{A0 0 A1 1} {A0 0 A1 1}}

test nets-side-1.2 {an unknown pin and an output pin are refused by name} -body {
    lmap pin {B Y} {
        catch {irpec::nets::receiver_side sg13g2_inv_1 $pin} message
        set message
    }
} -result {{nets: receiver sg13g2_inv_1 has no input B} {nets: receiver sg13g2_inv_1 has no input Y}}

# ------------------------------------------------------------------------------
# Long wires
# ------------------------------------------------------------------------------
# Hand calculation at 0.093 fF/um: 3000 um hold 279.06 fF and 5000 um 465.1 fF
test nets-long-1.0 {inv_1 into 3 mm and buf_8 into 5 mm: 60 and 100 segments, one load at the far end} -body {
    lmap name {inv_1_3mm buf_8_5mm} {
        set net [irpec::nets::read [file join $root tests cases heldout $name.net]]
        set delays [irpec::nets::delays $net]
        set farthest [lindex [lsort -real -stride 2 -index 1 $delays] end-1]
        list [dict get $net wire_um] [llength [dict get $net resistors]] [expr {[load_nodes $net] eq $farthest}]
    }
} -result {{3000 60 1} {5000 100 1}}

test nets-long-1.1 {their wire capacitance is 279.06 fF and 465.1 fF within 0.1%} -body {
    lmap name {inv_1_3mm buf_8_5mm} hand {279.06e-15 465.1e-15} {
        set wire [wire_capacitance [irpec::nets::read [file join $root tests cases heldout $name.net]]]
        list [femtofarads $wire] [expr {abs($wire / $hand - 1) < 1e-3}]
    }
} -result {{279.06 1} {465.10 1}}

# ------------------------------------------------------------------------------
# Grid rule
# ------------------------------------------------------------------------------
set inv_1_axes [irpec::nets::axes sg13g2_inv_1]
set inv_1_loads [dict get $inv_1_axes loads]

test nets-grid-1.0 {every committed total and slew lies clear of its driver's index} -body {
    set close {}
    foreach path [concat [committed heldout] [committed study]] {
        set net [irpec::nets::read $path]
        set axes [irpec::nets::axes [dict get $net driver cell]]
        foreach {axis key} {loads total slews slew} {
            set reason [irpec::nets::off_grid [dict get $axes $axis] [dict get $net $key]]
            if {$reason ne ""} {
                lappend close "[file tail $path] $key: $reason"
            }
        }
    }
    set close
} -result {}

test nets-grid-1.1 {2.9% above and below the grid load 12.2 fF is refused, 3.1% is clear} -body {
    lmap factor {1.029 0.971 1.031 0.969} {
        irpec::nets::off_grid $inv_1_loads [expr {12.2e-15 * $factor}]
    }
} -result {{1.25538e-14 is within 3.0% of 1.22e-14} {1.18462e-14 is within 3.0% of 1.22e-14} {} {}}

test nets-grid-1.2 {2.9% from the midpoint 9.4 fF of 6.6 and 12.2 fF is refused, 3.1% is clear} -body {
    lmap factor {0.971 1.029 0.969 1.031} {
        irpec::nets::off_grid $inv_1_loads [expr {9.4e-15 * $factor}]
    }
} -result {{9.1274e-15 is within 3.0% of 9.4e-15} {9.6726e-15 is within 3.0% of 9.4e-15} {} {}}

test nets-grid-1.3 {a total on either end of the axis or outside it is refused} -body {
    lmap value {1e-15 3e-13 0.9e-15 3.1e-13} {
        irpec::nets::off_grid $inv_1_loads $value
    }
} -result {{1e-15 is not inside 1e-15 .. 3e-13} {3e-13 is not inside 1e-15 .. 3e-13} {9e-16 is not inside 1e-15 .. 3e-13} {3.1e-13 is not inside 1e-15 .. 3e-13}}

test nets-grid-1.4 {just inside the last load, 299 fF lies within 3% of 300 fF} -body {
    irpec::nets::off_grid $inv_1_loads 299e-15
} -result {2.99e-13 is within 3.0% of 3e-13}

test nets-grid-1.5 {the slew axis follows the same rule} -body {
    lmap value {28.35e-12 33.225e-12 30.0e-12} {
        irpec::nets::off_grid [dict get $inv_1_axes slews] $value
    }
} -result {{2.835e-11 is within 3.0% of 2.835e-11} {3.3225e-11 is within 3.0% of 3.3225e-11} {}}

test nets-grid-1.6 {a cell without a refined index is refused} -body {
    irpec::nets::axes sg13g2_nor9_1
} -returnCodes error -result {nets: lib/irpec/grids.tcl holds no index for sg13g2_nor9_1; run irpec grid}

# ------------------------------------------------------------------------------
# Tree figures
# ------------------------------------------------------------------------------
# Ladder n0 -100 ohm- n1 -200 ohm- n2 with 1, 2 and 4 fF: Elmore delay 100 * 6 fF
# = 0.6 ps at n1 and 0.6 ps + 200 * 4 fF = 1.4 ps at n2, total 7 fF
test nets-elmore-1.0 {two-segment ladder against the hand calculation} -body {
    set net [irpec::nets::read [case ladder]]
    list [picoseconds [irpec::nets::elmore $net n0]] [picoseconds [irpec::nets::elmore $net n1]] \
        [picoseconds [irpec::nets::elmore $net n2]] [femtofarads [irpec::nets::total $net]]
} -result {0.0000 0.6000 1.4000 7.00}

# Tree n0 -100- n1, n1 -200- n2 (3 fF), n1 -300- n3 (4 fF): 0.9 ps at n1, 0.9 +
# 0.6 = 1.5 ps at n2 and 0.9 + 1.2 = 2.1 ps at n3, total 10 fF
test nets-elmore-1.1 {tree whose second branch is written from its far end} -body {
    set net [irpec::nets::read [case tree]]
    list {*}[lmap node {n1 n2 n3} {picoseconds [irpec::nets::elmore $net $node]}] \
        [femtofarads [irpec::nets::total $net]]
} -result {0.9000 1.5000 2.1000 10.00}

test nets-elmore-1.2 {the Elmore delay of a node that the tree lacks is refused} -body {
    irpec::nets::elmore [irpec::nets::read [case ladder]] n9
} -returnCodes error -result {nets: ladder has no node n9 reached from its root}

# ------------------------------------------------------------------------------
# Stand-in load pin
# ------------------------------------------------------------------------------
test nets-pin-1.0 {inv_1 A of the Liberty sample, 0.00351299 pF, and the stand-in of the sets, 3.51598 fF} -body {
    list [femtofarads [irpec::nets::pin_capacitance]] [format %.5f [expr {[irpec::nets::stand_in] * 1e15}]]
} -result {3.51 3.51598}

test nets-pin-1.1 {a pin that the sample lacks is refused} -body {
    irpec::nets::pin_capacitance "" sg13g2_inv_1 B
} -returnCodes error -match glob -result {nets: 0 capacitance attributes for pin B of sg13g2_inv_1 in */typ_1p20V_25C_inv_1.lib}

test nets-pin-1.2 {a Liberty that does not exist is refused} -body {
    irpec::nets::pin_capacitance [file join $root tests cases nokit.lib]
} -returnCodes error -match glob -result {nets: cannot read Liberty */nokit.lib}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
test nets-read-1.0 {a missing net file is refused} -body {
    irpec::nets::read [case absent]
} -returnCodes error -match glob -result {nets: cannot read */absent.net}

test nets-read-1.1 {a missing key is refused} -body {
    irpec::nets::read [case no_total]
} -returnCodes error -match glob -result {nets: */no_total.net has no total}

test nets-read-1.2 {a line with an unbalanced brace is refused by its number} -body {
    irpec::nets::read [case garbled_line]
} -returnCodes error -match glob -result {nets: line 7 of */garbled_line.net is not a key and one value}

test nets-read-1.3 {a slew with a unit is refused} -body {
    irpec::nets::read [case slew_garbled]
} -returnCodes error -match glob -result {nets: slew of */slew_garbled.net is not a positive number (50ps)}

test nets-read-1.4 {an unknown key is refused by its line} -body {
    irpec::nets::read [case unknown_key]
} -returnCodes error -match glob -result {nets: line 10 of */unknown_key.net has an unknown key length}

test nets-read-1.5 {a repeated key is refused by its line} -body {
    irpec::nets::read [case repeated_key]
} -returnCodes error -match glob -result {nets: line 6 of */repeated_key.net repeats the key root}

test nets-read-1.6 {a name other than the file's is refused} -body {
    irpec::nets::read [case name_mismatch]
} -returnCodes error -match glob -result {nets: name ladder of */name_mismatch.net differs from its file name}

test nets-read-2.0 {a node of zero capacitance is refused by name} -body {
    irpec::nets::read [case zero_capacitance]
} -returnCodes error -match glob -result {nets: node n1 of */zero_capacitance.net has a capacitance that is no positive number (0)}

test nets-read-2.1 {a total other than the sum of the nodes is refused} -body {
    irpec::nets::read [case total_mismatch]
} -returnCodes error -match glob -result {nets: total of */total_mismatch.net is not the sum of its node capacitances (7e-15)}

test nets-read-2.2 {a negative resistor is refused} -body {
    irpec::nets::read [case negative_resistor]
} -returnCodes error -match glob -result {nets: resistor {n1 n2 -200} of net */negative_resistor.net between n1 and n2 has a resistance that is not a positive number}

test nets-read-2.3 {a resistor to an unknown node is refused by that node} -body {
    irpec::nets::read [case unknown_node]
} -returnCodes error -match glob -result {nets: resistor {n1 n9 200} of net */unknown_node.net runs to node n9, which does not exist}

test nets-read-2.4 {a loop is refused at the resistor that closes it} -body {
    irpec::nets::read [case loop]
} -returnCodes error -match glob -result {nets: node n2 of net */loop.net is reached twice from the root n0, so its resistors form a loop}

test nets-read-2.5 {a node without a resistor is refused} -body {
    irpec::nets::read [case unconnected]
} -returnCodes error -match glob -result {nets: node n3 of net */unconnected.net is floating, no resistor joins it to the root n0}

test nets-read-2.6 {a load on an unknown node is refused} -body {
    irpec::nets::read [case load_unknown_node]
} -returnCodes error -match glob -result {nets: load {n7 sg13g2_inv_1 A} of */load_unknown_node.net is on an unknown node n7}

test nets-read-3.0 {an unknown driver cell is refused} -body {
    irpec::nets::read [case unknown_cell]
} -returnCodes error -match glob -result {nets: driver of */unknown_cell.net is an unknown cell sg13g2_nor9_1}

test nets-read-3.1 {a driver pin that the cell lacks is refused} -body {
    irpec::nets::read [case unknown_pin]
} -returnCodes error -match glob -result {nets: driver sg13g2_inv_1 of */unknown_pin.net has no input B}

test nets-read-3.2 {a load on an output pin is refused} -body {
    irpec::nets::read [case load_output_pin]
} -returnCodes error -match glob -result {nets: load {n2 sg13g2_inv_1 Y} of */load_output_pin.net names no input of sg13g2_inv_1}

test nets-read-3.3 {nand2_2 from A with B low is no arc} -body {
    irpec::nets::read [case bad_side]
} -returnCodes error -match glob -result {nets: side state {B 0} of */bad_side.net is no arc of sg13g2_nand2_2 from A}

cleanupTests
