# ------------------------------------------------------------------------------
# driver.test    ramp behind Rd: crossings, cap, solve and lookup
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set attributes [dict get [irpec::kit::corner typ_1p20V_25C] attributes]
set rise [irpec::driver::shares $attributes rise]
set fall [irpec::driver::shares $attributes fall]
set ln4  [expr {log(4.0)}]
set derate [dict get $attributes slew_derate_from_library]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30) ? "near" : "$value, not $expected"}
}

# ------------------------------------------------------------------------------
# Ramp through R into C
# ------------------------------------------------------------------------------
test driver-crossing-1.0 {a step crosses half the swing at ln2 tau} -body {
    near [irpec::driver::crossing 0.5 0.0] [expr {log(2.0)}]
} -result near

# After the ramp's end: 1 - (e^x - 1) e^-s / x = p, so s = ln((e - 1) / 0.2) at x = 1
test driver-crossing-1.1 {after the ramp's end the closed form holds} -body {
    near [irpec::driver::crossing 0.8 1.0] [expr {log((exp(1.0) - 1.0) / 0.2)}]
} -result near

test driver-crossing-1.2 {during the ramp s - 1 + e^-s equals p x} -body {
    set s [irpec::driver::crossing 0.2 4.0]
    list [expr {$s < 4.0}] [near [expr {$s - 1.0 + exp(-$s)}] 0.8]
} -result {1 near}

test driver-crossing-1.3 {a ramp a million tau long does not overflow} -body {
    near [irpec::driver::crossing 0.5 1e6] [expr {0.5e6 + 1.0}] 1e-6
} -result near

test driver-crossing-2.0 {a share outside 0 to 1 is refused} -body {
    irpec::driver::crossing 1.0 1.0
} -returnCodes error -match glob -result {*between 0 and 1*}

test driver-shares-1.0 {a falling edge is the rising response with its shares mirrored} -body {
    list [dict get $rise first] [dict get $rise second] [format %.2f [dict get $fall first]] [format %.2f [dict get $fall second]]
} -result {0.2 0.8 0.20 0.80}

test driver-h-1.0 {the step's slew is ln4 tau, and a short ramp ends before 20%} -body {
    list [near [irpec::driver::h $rise 0.0] $ln4] [near [irpec::driver::h $rise 0.2] $ln4]
} -result {near near}

test driver-ratio-1.0 {h/g dips between x = 1.6 and 2.0, so the root jumps} -body {
    list [format %.3f [expr {[irpec::driver::h $rise 1.6] / [irpec::driver::g $rise 1.6]}]] \
        [format %.3f [expr {[irpec::driver::h $rise 2.0] / [irpec::driver::g $rise 2.0]}]] \
        [expr {[irpec::driver::slope_root $rise 2.64] < 1.6}] [expr {[irpec::driver::slope_root $rise 2.68] > 2.4}]
} -result {2.676 2.636 1 1}

# ------------------------------------------------------------------------------
# Cap and solve
# ------------------------------------------------------------------------------
# Rule step: Rd = D' / ln2, so a slope of ln2 * Rd gives Rd. The cap of a
# 100 ps slew is 100 ps / ln4.
set cap [expr {100e-12 / $ln4}]
proc step_slope {tau load} {
    expr {log(2.0) * $tau / $load}
}

test driver-cap-1.0 {a tau just over the cap is capped} -body {
    near [irpec::driver::tau step $rise [step_slope [expr {1.000001 * $cap}] 10e-15] 100e-12 10e-15] $cap
} -result near

test driver-cap-1.1 {a tau just under the cap is kept} -body {
    near [irpec::driver::tau step $rise [step_slope [expr {0.999999 * $cap}] 10e-15] 100e-12 10e-15] [expr {0.999999 * $cap}]
} -result near

test driver-cap-1.2 {at the cap the ramp is a step, and t0 is the delay less ln2 tau} -body {
    set ramp [irpec::driver::ramp $rise $cap 80e-12 100e-12]
    list [dict get $ramp dt] [near [dict get $ramp t0] [expr {80e-12 - log(2.0) * $cap}]]
} -result {0.0 near}

test driver-cap-1.3 {under the cap the ramp gives the slew and delay back} -body {
    set tau [expr {0.5 * $cap}]
    set ramp [irpec::driver::ramp $rise $tau 80e-12 100e-12]
    set x [expr {[dict get $ramp dt] / $tau}]
    list [near [expr {$tau * [irpec::driver::h $rise $x]}] 100e-12 1e-9] \
        [near [expr {[dict get $ramp t0] + $tau * [irpec::driver::middle $rise $x]}] 80e-12 1e-9]
} -result {near near}

test driver-slopes-1.0 {central slopes inside, one-sided at the ends} -body {
    irpec::driver::slopes {1.0 2.0 4.0} {10.0 12.0 20.0}
} -result {2.0 3.3333333333333335 4.0}

test driver-solve-1.0 {every point of a committed small table solves under each rule} -body {
    set result [regsub -all -line {^#.*$} [irpec::read_file [file join $root tests cases driver_inv_1_typ.tcl]] {}]
    lmap rule {step dmp slope} {
        set model [irpec::driver::cell_model $rule 1.0 $attributes $result]
        llength [concat {*}[dict get [lindex [dict get $model groups] 0] edges rise tau]]
    }
} -result {9 9 9}

test driver-solve-2.0 {a point whose slew cannot be met is named} -body {
    set result [regsub -all -line {^#.*$} [irpec::read_file [file join $root tests cases driver_inv_1_typ.tcl]] {}]
    dict set result tables 0 slew_fall [lreplace [dict get $result tables 0 slew_fall] 1 1 {1e-11 -1e-12 1e-10}]
    irpec::driver::cell_model slope 1.0 $attributes $result
} -returnCodes error -match glob -result {driver: no solution for sg13g2_inv_1 A fall at 174 ps, 23.4 fF*}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
# Two slews by two loads whose entries all differ. tau stays under the cap
# of every entry, so Rd comes from the interpolated tau alone.
set lookup_model [dict create corner typ_1p20V_25C attributes $attributes cells [dict create sg13g2_inv_1 [dict create \
    grid {slews {100e-12 300e-12} loads {10e-15 50e-15}} \
    groups [list [dict create pin A when {} sense negative_unate edges [dict create rise [dict create \
        tau   {{20e-12 60e-12} {30e-12 90e-12}} \
        delay {{50e-12 120e-12} {80e-12 160e-12}} \
        slew  {{150e-12 400e-12} {200e-12 500e-12}}]]]]]]]

# At 250 ps and 40 fF: (250-100)/200 = 0.75, (40-10)/40 = 0.75. tau is
# 20 + 0.75 * 40 = 50 and 30 + 0.75 * 60 = 75, then 50 + 0.75 * 25 = 68.75 ps.
test driver-lookup-1.0 {Rd off the grid in both axes and in the last interval} -body {
    set found [irpec::driver::lookup $lookup_model sg13g2_inv_1 A {} rise 250e-12 40e-15]
    list [near [dict get $found rd] [expr {68.75e-12 / 40e-15}]] [dict get $found extrapolated]
} -result {near 0}

test driver-lookup-1.1 {delay and slew come back from the solved ramp} -body {
    set found [irpec::driver::lookup $lookup_model sg13g2_inv_1 A {} rise 250e-12 40e-15]
    set tau [dict get $found tau]
    set x [expr {[dict get $found dt] / $tau}]
    list [near [expr {[dict get $found t0] + $tau * [irpec::driver::middle $rise $x]}] [dict get $found delay]] \
        [near [expr {$tau * [irpec::driver::h $rise $x] / $derate}] [dict get $found slew]]
} -result {near near}

test driver-lookup-2.0 {the middle of an interval whose ends are at the cap gives dt zero} -body {
    set model $lookup_model
    set slews {{150e-12 400e-12} {200e-12 500e-12}}
    set taus [lmap row $slews {lmap slew $row {expr {$slew * $derate / $ln4}}}]
    dict set model cells sg13g2_inv_1 groups [list [dict create pin A when {} sense negative_unate \
        edges [dict create rise [dict create tau $taus delay {{50e-12 120e-12} {80e-12 160e-12}} slew $slews]]]]
    dict get [irpec::driver::lookup $model sg13g2_inv_1 A {} rise 200e-12 30e-15] dt
} -result 0.0

test driver-lookup-3.0 {beyond the table the lookup goes on and says so} -body {
    dict get [irpec::driver::lookup $lookup_model sg13g2_inv_1 A {} rise 250e-12 60e-15] extrapolated
} -result 1

test driver-lookup-4.0 {a missing group is refused} -body {
    irpec::driver::lookup $lookup_model sg13g2_inv_1 A {B} rise 250e-12 40e-15
} -returnCodes error -result {driver: sg13g2_inv_1 has no timing group from A when B}

test driver-lookup-4.1 {an axis that does not rise is refused} -body {
    set model $lookup_model
    dict set model cells sg13g2_inv_1 grid slews {300e-12 100e-12}
    irpec::driver::lookup $model sg13g2_inv_1 A {} rise 250e-12 40e-15
} -returnCodes error -match glob -result {*does not rise*}

test driver-lookup-4.2 {a table entry that is no number is refused} -body {
    set model $lookup_model
    dict set model cells sg13g2_inv_1 groups [list [dict create pin A when {} sense negative_unate \
        edges [dict create rise [dict create tau {{20e-12 x} {30e-12 90e-12}} \
        delay {{50e-12 120e-12} {80e-12 160e-12}} slew {{150e-12 400e-12} {200e-12 500e-12}}]]]]
    irpec::driver::lookup $model sg13g2_inv_1 A {} rise 250e-12 40e-15
} -returnCodes error -result {table: entry x is not a number}

# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------
set driver_folder [file join $root build test driver]
file mkdir $driver_folder

test driver-read-1.0 {a missing model file is refused} -body {
    irpec::driver::read typ_1p20V_25C [file join $driver_folder none.tcl]
} -returnCodes error -match glob -result {driver: no model at *none.tcl; run irpec driver -corners typ_1p20V_25C}

test driver-read-1.1 {a garbled model file is refused} -body {
    set path [irpec::write_file [file join $driver_folder garbled.tcl] "# Generated\ncorner typ_1p20V_25C rule\n"]
    irpec::driver::read typ_1p20V_25C $path
} -returnCodes error -match glob -result {driver: garbled model in *garbled.tcl}

test driver-read-1.2 {a written model reads back} -body {
    set path [irpec::write_file [file join $driver_folder model.tcl] "# Generated\n$lookup_model\n"]
    dict keys [dict get [irpec::driver::read typ_1p20V_25C $path] cells]
} -result sg13g2_inv_1

cleanupTests
