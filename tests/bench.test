# ------------------------------------------------------------------------------
# bench.test    driver bench: errors, unseen points, held-out nets and excuses
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
test bench-error-1.0 {over 40 ps the error is a share of the reference} -body {
    format %.3f [irpec::bench::error_pct 105e-12 100e-12]
} -result 5.000

test bench-error-1.1 {under 40 ps it is a share of 40 ps} -body {
    format %.3f [irpec::bench::error_pct 12e-12 10e-12]
} -result 5.000

# ------------------------------------------------------------------------------
# Unseen points
# ------------------------------------------------------------------------------
set grid [dict create slews {10.0 20.0 40.0 80.0 160.0} loads {1.0 2.0 4.0 8.0}]

test bench-unseen-1.0 {first, middle and last intervals of each axis} -body {
    list [irpec::bench::chosen_intervals [dict get $grid slews]] [irpec::bench::chosen_intervals [dict get $grid loads]]
} -result {{0 1 3} {0 1 2}}

test bench-unseen-1.1 {no unseen point is a grid point or the midpoint of an interval} -body {
    set hits 0
    foreach pair [irpec::bench::unseen $grid] {
        lassign $pair slew load
        foreach {axis value} [list slews $slew loads $load] {
            set line [dict get $grid $axis]
            foreach known [concat $line [irpec::grid::midpoints $line]] {
                if {abs($value - $known) < 1e-9 * $known} {
                    incr hits
                }
            }
        }
    }
    list [llength [irpec::bench::unseen $grid]] $hits
} -result {9 0}

test bench-unseen-1.2 {the last interval of both axes is visited} -body {
    set last 0
    foreach pair [irpec::bench::unseen $grid] {
        lassign $pair slew load
        if {$slew > 80.0 && $load > 4.0} {
            incr last
        }
    }
    return $last
} -result 1

# ------------------------------------------------------------------------------
# Reference keys and excuses
# ------------------------------------------------------------------------------
test bench-key-1.0 {a pin with one side state takes its state, with several its slowest} -body {
    list [irpec::bench::reference_key sg13g2_inv_1 A ""] [irpec::bench::reference_key sg13g2_xnor2_1 A ""] \
        [irpec::bench::reference_key sg13g2_xnor2_1 B [dict get [lindex [irpec::cells::arcs sg13g2_xnor2_1] 3] when]]
} -result {s0 A/slowest s3}

test bench-key-1.1 {a when that no side state has is refused} -body {
    irpec::bench::reference_key sg13g2_xnor2_1 A "B&!B"
} -returnCodes error -match glob -result {*no side state of A when B&!B*}

test bench-excuse-1.0 {a row for every corner, one for a corner and none} -body {
    set excused [dict create inv_1_3mm/* {all corners} buf_8_5mm/slow_1p08V_125C {one corner}]
    list [irpec::bench::excuse $excused inv_1_3mm typ_1p20V_25C] \
        [irpec::bench::excuse $excused buf_8_5mm slow_1p08V_125C] \
        [irpec::bench::excuse $excused buf_8_5mm typ_1p20V_25C]
} -result {{all corners} {one corner} {}}

test bench-excuse-1.1 {a row for one corner leaves the net judged at the others} -body {
    set excused [dict create inv_1_3mm/fast_1p32V_m40C {Ceff -5.11%}]
    list [irpec::bench::excuse $excused inv_1_3mm fast_1p32V_m40C] [irpec::bench::excuse $excused inv_1_3mm slow_1p08V_125C]
} -result {{Ceff -5.11%} {}}

# ------------------------------------------------------------------------------
# Held-out nets
# ------------------------------------------------------------------------------
# Two-node nets of one driver and one load pin, written as irpec nets does
set heldout_folder [file join $root build test bench heldout]
file delete -force $heldout_folder
file mkdir $heldout_folder
foreach {name driver load} {
    both_held     {cell sg13g2_inv_1 pin A side {}}        {n1 sg13g2_inv_1 A}
    receiver_out  {cell sg13g2_inv_1 pin A side {}}        {n1 sg13g2_nand2_2 B}
    driver_out    {cell sg13g2_buf_8 pin A side {}}        {n1 sg13g2_inv_1 A}
    both_out      {cell sg13g2_xnor2_1 pin A side {B 0}}   {n1 sg13g2_o21ai_1 A1}
} {
    set lines [list "name $name" [list driver $driver] "slew 60e-12" "root n0" "nodes {n0 2e-15 n1 5e-15}" \
        "resistors {{n0 n1 100}}" [list loads [list $load]] "wire_um 10" "total 7e-15"]
    irpec::write_file [file join $heldout_folder $name.net] [join $lines \n]\n
}
set inv_only [dict create corner typ_1p20V_25C cells {sg13g2_inv_1 {}}]

test bench-heldout-1.0 {a net is kept only when the models hold its driver and every receiver} -body {
    lmap net [irpec::bench::heldout $inv_only $heldout_folder] {dict get $net name}
} -output "not judged at typ_1p20V_25C: both_out, no driver model of sg13g2_o21ai_1, sg13g2_xnor2_1
not judged at typ_1p20V_25C: driver_out, no driver model of sg13g2_buf_8
not judged at typ_1p20V_25C: receiver_out, no driver model of sg13g2_nand2_2
" -result both_held

test bench-heldout-1.1 {with every cell held every net is kept and none is named} -body {
    set model [dict create corner typ_1p20V_25C cells [dict create sg13g2_inv_1 {} sg13g2_nand2_2 {} \
        sg13g2_buf_8 {} sg13g2_xnor2_1 {} sg13g2_o21ai_1 {}]]
    lmap net [irpec::bench::heldout $model $heldout_folder] {dict get $net name}
} -output "" -result {both_held both_out driver_out receiver_out}

test bench-heldout-2.0 {a folder without nets is refused} -body {
    file mkdir [file join $heldout_folder empty]
    irpec::bench::heldout $inv_only [file join $heldout_folder empty]
} -returnCodes error -match glob -result {reference: no nets in */empty}

test bench-ceff-text-1.0 {an item's line puts each figure under its own receivers and kind} -body {
    irpec::bench::ceff_text [dict create item "net rise" ceff 1.5 delay -2.25 slew 3.125 \
        linear_ceff -0.5 linear_delay 0.75 linear_slew -4.875]
} -result {net rise: real receivers Ceff +1.500%, delay -2.250%, slew +3.125%; linear Ceff -0.500%, delay +0.750%, slew -4.875%}

test bench-ceff-text-1.1 {a row without its linear figures is refused} -body {
    irpec::bench::ceff_text [dict create item "net rise" ceff 1.5 delay -2.25 slew 3.125]
} -returnCodes error -match glob -result {key "linear_ceff" not known in dictionary}

test bench-ceff-1.0 {the ceff bench on a corner without driver models is refused} -body {
    irpec::bench::ceff nokit_corner [file join $root build test bench]
} -returnCodes error -match glob -result {driver: no model at *nokit_corner.tcl*}

test bench-driver-1.0 {a corner without driver models is refused} -body {
    irpec::bench::driver nokit_corner [file join $root build test bench]
} -returnCodes error -match glob -result {driver: no model at *nokit_corner.tcl*}

cleanupTests
