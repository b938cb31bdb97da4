# ------------------------------------------------------------------------------
# index.test    the 6 ps index slew: lookups, marks, step and order
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set index_scratch [file join $root build test index]
file delete -force $index_scratch
file mkdir $index_scratch

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "near" : "$value, not $expected"}
}

# ------------------------------------------------------------------------------
# Lookups at 8 ps
# ------------------------------------------------------------------------------
# Slews of 6, 18.6 and 57.6 ps by loads of 1, 3.8 and 12.2 fF, every value
# its own
set slews  {6e-12 18.6e-12 57.6e-12}
set loads  {1e-15 3.8e-15 12.2e-15}
set values {
    {10e-12 14e-12 25e-12}
    {13e-12 18e-12 31e-12}
    {22e-12 29e-12 45e-12}
}

# At 8 ps and 2 fF: shares u = 2 / 12.6 of the slew interval and v = 1 / 2.8
# of the load interval, so (1-u)(1-v) 10 + (1-u)v 14 + u(1-v) 13 + uv 18 ps
test index-lookup-1.0 {a table lookup at 8 ps and 2 fF, off the grid in both axes} -body {
    set u [expr {2.0 / 12.6}]
    set v [expr {1.0 / 2.8}]
    set hand [expr {((1 - $u) * (1 - $v) * 10 + (1 - $u) * $v * 14 + $u * (1 - $v) * 13 + $u * $v * 18) * 1e-12}]
    near [irpec::table::lookup $slews $loads $values 8e-12 2e-15] $hand
} -result near

# At 40 ps and 8 fF, in the last interval of both axes:
# u = 21.4 / 39, v = 4.2 / 8.4
test index-lookup-1.1 {a table lookup in the last interval of both axes} -body {
    set u [expr {21.4 / 39.0}]
    set v [expr {4.2 / 8.4}]
    set hand [expr {((1 - $u) * (1 - $v) * 18 + (1 - $u) * $v * 31 + $u * (1 - $v) * 29 + $u * $v * 45) * 1e-12}]
    near [irpec::table::lookup $slews $loads $values 40e-12 8e-15] $hand
} -result near

# Receiver charges of inv_1 A on the same slews
proc charge_model {} {
    set charges [dict create]
    foreach edge {rise fall} first {{1.0e-15 1.2e-15 1.6e-15} {1.1e-15 1.3e-15 1.8e-15}} {
        dict set charges A $edge [dict create first $first delay {1.5e-15 1.7e-15 2.2e-15} \
            slew {1.9e-15 2.2e-15 2.9e-15} liberty 1.8e-15]
    }
    dict create corner typ_1p20V_25C cells [dict create sg13g2_inv_1 [dict create \
        grid [dict create slews $::slews loads $::loads] receivers $charges]]
}

# At 8 ps the fall charge to the first threshold lies 2 / 12.6 of the way
# from 1.1 fF to 1.3 fF
test index-receiver-1.0 {a receiver charge at 8 ps between the 6 ps and 18.6 ps index slews} -body {
    near [irpec::driver::receiver [charge_model] sg13g2_inv_1 A fall first 8e-12] [expr {(1.1 + 0.2 * 2.0 / 12.6) * 1e-15}]
} -result near

test index-receiver-1.1 {a receiver charge in the last interval of the slew index} -body {
    near [irpec::driver::receiver [charge_model] sg13g2_inv_1 A rise slew 40e-12] [expr {(2.2 + 0.7 * 21.4 / 39.0) * 1e-15}]
} -result near

# ------------------------------------------------------------------------------
# Receivers beyond the index
# ------------------------------------------------------------------------------
test index-outside-1.0 {a receiver slew of 5 ps and of 3 ns is outside, 6 ps and the last index slew are not} -body {
    set model [charge_model]
    dict set model cells sg13g2_inv_1 grid slews {6e-12 18.6e-12 2507.4e-12}
    lmap slew {5e-12 3e-9 6e-12 2507.4e-12} {irpec::driver::receiver_outside $model sg13g2_inv_1 $slew}
} -result {1 1 0 0}

test index-outside-1.1 {a cell without a slew index fails} -body {
    irpec::driver::receiver_outside [charge_model] sg13g2_buf_8 8e-12
} -returnCodes error -result {driver: no slew index of sg13g2_buf_8 at typ_1p20V_25C}

# inv_1 under the dmp rule from the committed characterisation result, whose
# slew index starts at the kit's 18.6 ps, driving 4 fF into an inv_1 pin
# over 300 ohm at a 20 ps input slew: its output, and so the receiver's
# input, switches faster than 18.6 ps
proc receiver_net {} {
    set attributes [dict get [irpec::kit::corner typ_1p20V_25C] attributes]
    set result [regsub -all -line {^#.*$} [irpec::read_file [file join $::root tests cases driver_inv_1_typ.tcl]] {}]
    set model [dict create corner typ_1p20V_25C rule dmp scale 1.0 \
        attributes [dict filter $attributes key *threshold* slew_derate*] \
        cells [dict create sg13g2_inv_1 [irpec::driver::cell_model dmp 1.0 $attributes $result]]]
    set net [dict create name fast driver {cell sg13g2_inv_1 pin A side {}} slew 20e-12 root n0 \
        nodes [list n0 0.5e-15 n1 [expr {0.5e-15 + [irpec::nets::stand_in]}]] resistors {{n0 n1 300.0}} \
        loads {{n1 sg13g2_inv_1 A}} wire_um 10 total 1e-15]
    list $model $net
}

test index-outside-2.0 {irpec ceff names a receiver whose charge was taken below its slew index} -body {
    lassign [receiver_net] model net
    set found [irpec::ceff::net_edge $model $net {} charge fall]
    set line [irpec::ceff::edge_line fall $found]
    list [llength [dict get $found receivers_outside]] [regexp {, receiver sg13g2_inv_1 A outside its slew index at [0-9.]+ ps} $line] \
        [expr {[lindex [dict get $found receivers_outside] 0 2] < 18.6e-12}]
} -result {2 1 1}

test index-outside-2.1 {with Liberty capacitance no receiver is marked} -body {
    lassign [receiver_net] model net
    set found [irpec::ceff::net_edge $model $net {} liberty fall]
    list [dict get $found receivers_outside] [regexp {receiver} [irpec::ceff::edge_line fall $found]]
} -result {{} 0}

# ------------------------------------------------------------------------------
# Order of an index
# ------------------------------------------------------------------------------
proc with_index {cell entry body} {
    set kept $::irpec::grids::index
    dict set ::irpec::grids::index $cell $entry
    set code [catch {uplevel 1 $body} result]
    set ::irpec::grids::index $kept
    return -code $code $result
}

test index-order-1.0 {slews that are not strictly rising are refused with the cell named} -body {
    with_index sg13g2_inv_1 {slews_ps {6 18.6 18.6 57.6} loads_ff {1 3.8}} {
        irpec::characterise::grid {} sg13g2_inv_1
    }
} -returnCodes error -result {characterise: the index of sg13g2_inv_1 in lib/irpec/grids.tcl is not strictly rising from above zero: slews {6 18.6 18.6 57.6} ps}

test index-order-1.1 {loads that fall back are refused too, and a rising index is read} -body {
    list [catch {with_index sg13g2_inv_1 {slews_ps {6 18.6} loads_ff {3.8 1}} {irpec::characterise::grid {} sg13g2_inv_1}} message] $message \
        [with_index sg13g2_inv_1 {slews_ps {6 18.6} loads_ff {1 3.8}} {
            lmap slew [dict get [irpec::characterise::grid {} sg13g2_inv_1] slews] {format %.4g $slew}
        }]
} -result {1 {characterise: the index of sg13g2_inv_1 in lib/irpec/grids.tcl is not strictly rising from above zero: loads {3.8 1} fF} {6e-12 1.86e-11}}

test index-order-1.2 {every committed index starts at 6 ps and rises} -body {
    set wrong {}
    foreach cell $irpec::characterise::default_cells {
        set slews [dict get [irpec::characterise::grid {} $cell] slews]
        if {abs([lindex $slews 0] - 6e-12) > 1e-18} {
            lappend wrong $cell
        }
    }
    return $wrong
} -result {}

# ------------------------------------------------------------------------------
# Step at the smallest point
# ------------------------------------------------------------------------------
# inv_1 at typ_1p20V_25C, 6 ps into 1 fF, at the step of the characterisation
# and at a step four times finer, each in a deck of its own
proc least_point {refine} {
    set corner [irpec::kit::corner typ_1p20V_25C]
    set cell [irpec::characterise::at_corner [irpec::cells::cell sg13g2_inv_1] $corner]
    set arc [lindex [irpec::cells::arcs sg13g2_inv_1] 0]
    set point [lindex [irpec::characterise::arc_points $cell $corner [list $arc] {{least 6e-12 1e-15}}] 0]
    dict set point repeat 0
    dict set point times [irpec::characterise::times [dict get $corner attributes] 6e-12 [dict get $point estimate] \
        [dict get $cell intrinsic] $refine]
    set values [irpec::deck::circuit $cell $corner]
    dict set values RUNS [join [concat [list [irpec::characterise::stop_start]] \
        [irpec::characterise::arc_point $cell $corner $point]] \n]
    set folder [file join $::index_scratch least_$refine]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    lassign [irpec::characterise::run_deck $folder least [irpec::deck::fill [irpec::deck::template arc] $values] \
        [dict create [dict get $point id] {in1 mid1 low1 high1 in2 mid2 low2 high2}]] measured
    list [irpec::characterise::edge_figures [dict get $measured [dict get $point id]] [dict get $corner attributes]] \
        [dict get $point times step]
}

test index-step-1.0 {inv_1's smallest point at typ_1p20V_25C moves less than 0.3% at a step four times finer} -body {
    lassign [least_point 1] coarse step
    lassign [least_point 4] finer
    set moved [irpec::characterise::step_error $coarse $finer {0 1 2 3}]
    puts [format "index-step-1.0: step %.3g ps, delay and slew %s ps, at a quarter %s ps, %.4f%%" [expr {$step * 1e12}] \
        [lmap value $coarse {format %.4f [expr {$value * 1e12}]}] [lmap value $finer {format %.4f [expr {$value * 1e12}]}] \
        [expr {100.0 * $moved}]]
    list [expr {$step < 1e-12}] [irpec::characterise::step_passes $moved]
} -result {1 1}

test index-step-1.1 {the finer floor holds at 6 ps only, the 1 ps floor from the next index slew on} -body {
    lmap slew {5e-12 6e-12 6.1e-12 18.6e-12} {irpec::characterise::step_floor $slew}
} -result {2.5e-13 2.5e-13 1e-12 1e-12}

cleanupTests
