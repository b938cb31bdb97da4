# ------------------------------------------------------------------------------
# reduce.test    pi models and transfer moments of RC trees
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

proc net_tree {name {set_name nets}} {
    irpec::reduce::from_net [irpec::nets::read [file join $::root tests cases $set_name $name.net]]
}

proc spef {name} {
    file join $::root tests cases spef $name.spef
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

proc pi_figures {tree} {
    set pi [irpec::reduce::pi $tree]
    list [format %.6f [expr {[dict get $pi Cnear] * 1e15}]] [format %.4f [dict get $pi R]] \
        [format %.6f [expr {[dict get $pi Cfar] * 1e15}]]
}

# A tree of one pi: Cnear at n0, R to n1 and Cfar there
proc pi_tree {near ohm far} {
    dict create root n0 nodes [list n0 $near n1 $far] resistors [list [list n0 n1 $ohm]] loads {{n1 sg13g2_inv_1 A}}
}

# A copy of the ladder with one dict command applied
proc altered {command args} {
    set tree $::ladder
    dict $command tree {*}$args
    return $tree
}

# The net case ladder as a dict, for the refusals
set ladder [dict create name ladder root n0 nodes {n0 1e-15 n1 2e-15 n2 4e-15} \
    resistors {{n0 n1 100} {n1 n2 200}} loads {{n2 sg13g2_inv_1 A}}]

# ------------------------------------------------------------------------------
# Pi model
# ------------------------------------------------------------------------------
# Ladder n0 -R1- n1 -R2- n2 with C0, C1, C2 = 1, 2, 4 fF and R1, R2 = 100, 200 ohm:
#   y1 = C0 + C1 + C2                                            = 7 fF
#   y2 = -(R2 C2^2 + R1 (C1 + C2)^2) = -(3200 + 3600)            = -6800 ohm fF2
#   y3 = R2^2 C2^3 + 2 R1 R2 (C1 + C2) C2^2 + R1^2 (C1 + C2)^3
#      = 2.56e6 + 3.84e6 + 2.16e6                                = 8.56e6 ohm2 fF3
test reduce-pi-1.0 {moments of the two-segment ladder against the hand calculation} -body {
    set pi [irpec::reduce::pi [net_tree ladder]]
    rounded [list [expr {[dict get $pi y1] / 1e-15}] [expr {[dict get $pi y2] / 1e-30}] [expr {[dict get $pi y3] / 1e-45}]]
} -result {7 -6800 8.56e+06}

# Cfar = y2^2 / y3 = 46.24e6 / 8.56e6 = 5.401869 fF, Cnear = 7 - Cfar = 1.598131 fF
# and R = -y3^2 / y2^3 = 7.32736e13 / 3.14432e11 = 233.0348 ohm
test reduce-pi-1.1 {pi of the two-segment ladder against the hand calculation} -body {
    pi_figures [net_tree ladder]
} -result {1.598131 233.0348 5.401869}

test reduce-pi-1.2 {a tree of one pi is its own pi, with Cnear below and above Cfar} -body {
    list [pi_figures [pi_tree 2e-15 500 7e-15]] [pi_figures [pi_tree 7e-15 500 2e-15]]
} -result {{2.000000 500.0000 7.000000} {7.000000 500.0000 2.000000}}

test reduce-pi-1.3 {a single node and a resistor into no capacitance are plain capacitors} -body {
    set single [dict create root n0 nodes {n0 3e-15} resistors {} loads {}]
    set bare [dict create root n0 nodes {n0 3e-15 n1 0} resistors {{n0 n1 100}} loads {{n1 u2:A}}]
    list [pi_figures $single] [pi_figures $bare]
} -result {{3.000000 0.0000 0.000000} {3.000000 0.0000 0.000000}}

test reduce-pi-1.4 {the ladder in SPEF, plain and with a name map and scaled units, gives the pi of the net} -body {
    list [pi_figures [net_tree ladder]] [pi_figures [irpec::reduce::read_spef [spef ladder]]] \
        [pi_figures [irpec::reduce::read_spef [spef ladder_mapped]]]
} -result {{1.598131 233.0348 5.401869} {1.598131 233.0348 5.401869} {1.598131 233.0348 5.401869}}

# A uniform line of R and C into a load CL at its far end has
#   y1 = C + CL,  y2 = -R (CL^2 + CL C + C^2 / 3)
#   y3 = R^2 (CL^3 + 4/3 CL^2 C + 2/3 CL C^2 + 2/15 C^3)
# which give Cnear = C/6, Cfar = 5C/6 and R = 12R/25 without a load. A ladder of
# N pi segments misses the wire part of y2 by 1 / (4 N^2), 7e-5 at 60 segments,
# and Cnear = y1 - Cfar carries about five times the relative error of Cfar, so
# the three are bound at 0.2%.
test reduce-pi-2.0 {inv_1_3mm and buf_8_5mm lie within 0.2% of the pi of the uniform line} -body {
    set load [irpec::nets::stand_in]
    lmap name {inv_1_3mm buf_8_5mm} {
        set net [irpec::nets::read [file join $root tests cases heldout $name.net]]
        set ohm [tcl::mathop::+ {*}[lmap resistor [dict get $net resistors] {lindex $resistor 2}]]
        set wire [expr {[irpec::nets::total $net] - $load}]
        set y2 [expr {-$ohm * ($load * $load + $load * $wire + $wire * $wire / 3)}]
        set y3 [expr {$ohm * $ohm * ($load ** 3 + 4.0 / 3 * $load * $load * $wire
                                     + 2.0 / 3 * $load * $wire * $wire + 2.0 / 15 * $wire ** 3)}]
        set far [expr {$y2 * $y2 / $y3}]
        set line [dict create Cnear [expr {$wire + $load - $far}] R [expr {-$y3 * $y3 / $y2 ** 3}] Cfar $far]
        set pi [irpec::reduce::pi [irpec::reduce::from_net $net]]
        lmap key {Cnear R Cfar} {
            expr {abs([dict get $pi $key] / [dict get $line $key] - 1) < 2e-3}
        }
    }
} -result {{1 1 1} {1 1 1}}

# ------------------------------------------------------------------------------
# Transfer moments
# ------------------------------------------------------------------------------
# R = 1 kohm into C = 10 fF: H = 1 / (1 + s RC) = 1 - RC s + (RC)^2 s^2 - (RC)^3 s^3,
# so with the signs of H taken out m1 = RC = 10 ps, m2 = 100 ps2 and m3 = 1000 ps3
test reduce-transfer-1.0 {one RC segment: the three moments are RC, (RC)^2 and (RC)^3, all positive} -body {
    set tree [dict create root n0 nodes {n0 1e-15 n1 10e-15} resistors {{n0 n1 1000}} loads {{n1 u2:A}}]
    set moments [dict get [irpec::reduce::transfer $tree] n1]
    dict with moments {
        rounded [list [expr {$m1 * 1e12}] [expr {$m2 * 1e24}] [expr {$m3 * 1e36}]]
    }
} -result {10 100 1000}

# Tree n0 (1 fF) -100- n1 (2 fF), n1 -200- n2 (3 fF), n1 -300- n3 (4 fF). Each
# moment adds R times the sum of C times the moment below it beyond R:
#   m1: n1 100 * 9 fF = 0.9 ps, n2 0.9 + 200 * 3 fF = 1.5 ps, n3 0.9 + 300 * 4 fF = 2.1 ps
#   m2: n1 100 (2 * 0.9 + 3 * 1.5 + 4 * 2.1) = 1.47 ps2, n2 1.47 + 200 * 3 * 1.5 = 2.37,
#       n3 1.47 + 300 * 4 * 2.1 = 3.99
#   m3: n1 100 (2 * 1.47 + 3 * 2.37 + 4 * 3.99) = 2.601 ps3, n2 2.601 + 200 * 3 * 2.37
#       = 4.023, n3 2.601 + 300 * 4 * 3.99 = 7.389
test reduce-transfer-1.1 {branched tree against the hand calculation} -body {
    dict map {node moments} [irpec::reduce::transfer [net_tree tree]] {
        dict with moments {
            rounded [list [expr {$m1 * 1e12}] [expr {$m2 * 1e24}] [expr {$m3 * 1e36}]]
        }
    }
} -result {n2 {1.5 2.37 4.023} n3 {2.1 3.99 7.389}}

test reduce-transfer-1.2 {m1 is the Elmore delay of irpec::nets at every load of every held-out net} -body {
    set differ {}
    set count 0
    foreach path [lsort [glob -directory [file join $root tests cases heldout] *.net]] {
        set net [irpec::nets::read $path]
        set delays [irpec::nets::delays $net]
        dict for {node moments} [irpec::reduce::transfer [irpec::reduce::from_net $net]] {
            incr count
            set elmore [dict get $delays $node]
            if {abs([dict get $moments m1] - $elmore) > 1e-9 * $elmore} {
                lappend differ "[dict get $net name] $node"
            }
        }
    }
    list $count $differ
} -result {21 {}}

test reduce-transfer-1.3 {the tree read from SPEF, driven from a port, has the Elmore delays of the net case} -body {
    dict map {node moments} [irpec::reduce::transfer [irpec::reduce::read_spef [spef two_nets] tree]] {
        format %.4f [expr {[dict get $moments m1] * 1e12}]
    }
} -result {u3:A 1.5000 u4:A 2.1000}

# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------
test reduce-spef-1.0 {the ladder reads as a tree from u1:Y with its internal node ladder:1} -body {
    set tree [irpec::reduce::read_spef [spef ladder]]
    list [dict get $tree root] [dict map {node farads} [dict get $tree nodes] {format %.6g $farads}] \
        [dict get $tree resistors] [dict get $tree loads] [format %.6g [dict get $tree total]]
} -result {u1:Y {u1:Y 1e-15 u2:A 4e-15 ladder:1 2e-15} {{u1:Y ladder:1 100} {ladder:1 u2:A 200}} {{u2:A u2:A}} 7e-15}

test reduce-spef-1.1 {the name map, PF and 0.1 KOHM give the same tree} -body {
    lmap name {ladder ladder_mapped} {
        set tree [irpec::reduce::read_spef [spef $name]]
        list [dict map {node farads} [dict get $tree nodes] {format %.6g $farads}] \
            [lmap resistor [dict get $tree resistors] {lreplace $resistor 2 2 [format %.6g [lindex $resistor 2]]}]
    }
} -result {{{u1:Y 1e-15 u2:A 4e-15 ladder:1 2e-15} {{u1:Y ladder:1 100} {ladder:1 u2:A 200}}} {{u1:Y 1e-15 u2:A 4e-15 ladder:1 2e-15} {{u1:Y ladder:1 100} {ladder:1 u2:A 200}}}}

test reduce-spef-1.2 {each net of a file of two is read by its name} -body {
    lmap name {ladder tree} {
        set tree [irpec::reduce::read_spef [spef two_nets] $name]
        list [dict get $tree name] [dict get $tree root] [dict get $tree loads]
    }
} -result {{ladder u1:Y {{u2:A u2:A}}} {tree a {{u3:A u3:A} {u4:A u4:A}}}}

# The *CAP entries 1.00, 2.00 and 4.00 fF and the total 7.015 fF may each be off
# by half their last digit, 0.0155 fF in all
test reduce-spef-1.3 {a total 0.015 fF over the sum of its entries is inside their rounding} -body {
    format %.6g [dict get [irpec::reduce::read_spef [spef total_inside]] total]
} -result 7.015e-15

test reduce-spef-2.0 {a total 0.016 fF over the sum of its entries is refused} -body {
    irpec::reduce::read_spef [spef total_outside]
} -returnCodes error -match glob -result {reduce: *D_NET ladder on line 11 of */total_outside.spef has the total 7.016, but its *CAP entries sum to 7}

test reduce-spef-2.1 {a loop is refused at the node reached twice} -body {
    irpec::reduce::read_spef [spef loop]
} -returnCodes error -result {reduce: node u2:A of net ladder is reached twice from the root u1:Y, so its resistors form a loop}

test reduce-spef-2.2 {a capacitance on a node that no resistor reaches is refused by the node} -body {
    irpec::reduce::read_spef [spef floating]
} -returnCodes error -result {reduce: node ladder:2 of net ladder is floating, no resistor joins it to the root u1:Y}

test reduce-spef-2.3 {a negative capacitance is refused by its line and node} -body {
    irpec::reduce::read_spef [spef negative_capacitance]
} -returnCodes error -match glob -result {reduce: line 17 of */negative_capacitance.spef gives node ladder:1 a negative capacitance (-2)}

test reduce-spef-2.4 {a net without its *END is refused by the line of its *D_NET} -body {
    irpec::reduce::read_spef [spef no_end]
} -returnCodes error -match glob -result {reduce: *D_NET ladder on line 11 of */no_end.spef has no *END}

test reduce-spef-2.5 {a unit word outside IEEE 1481 is refused by its line} -body {
    irpec::reduce::read_spef [spef unknown_unit]
} -returnCodes error -match glob -result {reduce: line 8 of */unknown_unit.spef has an unknown unit (*C_UNIT 1 NF)}

test reduce-spef-2.6 {a coupling capacitance is refused by its line} -body {
    irpec::reduce::read_spef [spef coupling]
} -returnCodes error -match glob -result {reduce: line 19 of */coupling.spef holds a coupling capacitance between ladder:1 and other:3, which irpec's trees cannot hold}

test reduce-spef-2.7 {a resistor to a pin that the net lacks is refused by its line and node} -body {
    irpec::reduce::read_spef [spef missing_node]
} -returnCodes error -match glob -result {reduce: line 22 of */missing_node.spef names node u3:A, which is neither a pin of *CONN nor a node of net ladder}

test reduce-spef-2.8 {a triplet is refused as no number} -body {
    irpec::reduce::read_spef [spef not_number]
} -returnCodes error -match glob -result {reduce: line 17 of */not_number.spef gives node ladder:1 a capacitance that is not a number (1.9:2:2.1)}

test reduce-spef-2.9 {a resistor of 0 ohm is refused by its line} -body {
    irpec::reduce::read_spef [spef zero_resistance]
} -returnCodes error -match glob -result {reduce: line 21 of */zero_resistance.spef gives the resistor between ladder:1 and u2:A a resistance that is not positive (0)}

test reduce-spef-2.10 {a net without its *RES section is refused} -body {
    irpec::reduce::read_spef [spef no_res]
} -returnCodes error -match glob -result {reduce: *D_NET ladder on line 11 of */no_res.spef has no *RES section}

test reduce-spef-2.11 {a net without a driver is refused} -body {
    irpec::reduce::read_spef [spef no_driver]
} -returnCodes error -match glob -result {reduce: *D_NET ladder on line 11 of */no_driver.spef has no driver, an *I pin of direction O or a *P port of direction I}

test reduce-spef-2.12 {a resistor line without its value is refused by its line} -body {
    irpec::reduce::read_spef [spef garbled]
} -returnCodes error -match glob -result {reduce: line 21 of */garbled.spef is not understood in *RES}

test reduce-spef-2.13 {a file of two nets is refused without a name, and a name it lacks is refused} -body {
    lmap name {{} other} {
        catch {irpec::reduce::read_spef [spef two_nets] $name} message
        regsub {\S*/} $message {}
    }
} -result {{reduce: two_nets.spef holds 2 *D_NET nets, so one must be named} {reduce: two_nets.spef has no *D_NET other}}

test reduce-spef-2.14 {a missing file is refused} -body {
    irpec::reduce::read_spef [spef absent]
} -returnCodes error -match glob -result {reduce: cannot read */absent.spef}

# ------------------------------------------------------------------------------
# Tree check
# ------------------------------------------------------------------------------
test reduce-check-1.0 {the ladder passes and is ordered from the root} -body {
    irpec::reduce::check $ladder
} -result {{n0 {} 0} {n1 n0 100} {n2 n1 200}}

test reduce-check-1.1 {a loop in a net dict is refused at the node reached twice} -body {
    irpec::reduce::check [altered lappend resistors {n2 n0 300}]
} -returnCodes error -result {reduce: node n2 of net ladder is reached twice from the root n0, so its resistors form a loop}

test reduce-check-1.2 {two resistors side by side are a loop} -body {
    irpec::reduce::check [altered lappend resistors {n1 n0 300}]
} -returnCodes error -result {reduce: node n1 of net ladder is reached twice from the root n0, so its resistors form a loop}

test reduce-check-1.3 {a node that no resistor reaches is refused by name} -body {
    irpec::reduce::check [altered set nodes n3 1e-15]
} -returnCodes error -result {reduce: node n3 of net ladder is floating, no resistor joins it to the root n0}

test reduce-check-1.4 {a negative capacitance is refused by its node} -body {
    irpec::reduce::check [altered set nodes n1 -2e-15]
} -returnCodes error -result {reduce: node n1 of net ladder has a negative capacitance (-2e-15)}

test reduce-check-1.5 {a node without its capacitance is refused by name} -body {
    irpec::reduce::check [dict replace $ladder nodes {n0 1e-15 n1 2e-15 n2}]
} -returnCodes error -result {reduce: node n2 of net ladder has no capacitance}

test reduce-check-1.6 {a capacitance with a unit is refused by its node} -body {
    irpec::reduce::check [altered set nodes n2 4fF]
} -returnCodes error -result {reduce: node n2 of net ladder has a capacitance that is not a number (4fF)}

test reduce-check-1.7 {a resistor to a node that does not exist is refused by that node} -body {
    irpec::reduce::check [altered lappend resistors {n2 n9 50}]
} -returnCodes error -result {reduce: resistor {n2 n9 50} of net ladder runs to node n9, which does not exist}

test reduce-check-1.8 {a resistor of 0 ohm and one without its value are refused} -body {
    lmap resistor {{n1 n2 0} {n1 n2}} {
        catch {irpec::reduce::check [dict replace $ladder resistors [list {n0 n1 100} $resistor]]} message
        set message
    }
} -result {{reduce: resistor {n1 n2 0} of net ladder between n1 and n2 has a resistance that is not a positive number} {reduce: resistor {n1 n2} of net ladder is not two nodes and a resistance}}

test reduce-check-1.9 {a root and a load that are no nodes are refused} -body {
    lmap key {root loads} value {n7 {{n7 sg13g2_inv_1 A}}} {
        catch {irpec::reduce::check [dict replace $ladder $key $value]} message
        set message
    }
} -result {{reduce: root n7 of net ladder is not a node} {reduce: load {n7 sg13g2_inv_1 A} of net ladder is on node n7, which does not exist}}

test reduce-check-1.10 {the moments of a tree that is no tree are refused, not computed} -body {
    irpec::reduce::pi [altered lappend resistors {n2 n0 300}]
} -returnCodes error -result {reduce: node n2 of net ladder is reached twice from the root n0, so its resistors form a loop}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
test reduce-command-1.0 {the summary of the ladder gives its pi and the moments of its load} -body {
    irpec::reduce::summary [file join $root tests cases nets ladder.net]
} -result {net        ladder
root       n0
nodes      3
Cnear      1.59813 fF
R          233.035 ohm
Cfar       5.40187 fF
load                m1 (ps)     m2 (ps2)     m3 (ps3)
n2                      1.4          1.8        2.296
}

test reduce-command-1.1 {a file that is neither a net nor a SPEF is refused} -body {
    irpec::reduce::summary [file join $root tests cases adder4.v]
} -returnCodes error -match glob -result {reduce: */adder4.v is neither a .net nor a .spef file}

cleanupTests
