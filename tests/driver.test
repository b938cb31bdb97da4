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

# Receiver charges of the lookup model at its two slews, every value a
# different one
set charges {A {
    rise {first {2.22e-15 2.41e-15} delay {2.61e-15 2.83e-15} slew {2.93e-15 3.41e-15} liberty 3.52e-15}
    fall {first {2.15e-15 2.33e-15} delay {2.57e-15 2.74e-15} slew {2.86e-15 3.28e-15} liberty 3.50e-15}}}
set receiver_model $lookup_model
dict set receiver_model cells sg13g2_inv_1 receivers $charges

test driver-read-1.2 {a written model reads back} -body {
    set path [irpec::write_file [file join $driver_folder model.tcl] "# Generated\n$receiver_model\n"]
    dict keys [dict get [irpec::driver::read typ_1p20V_25C $path] cells]
} -result sg13g2_inv_1

test driver-read-2.0 {a model file without receiver charges is refused with the file named} -body {
    set path [irpec::write_file [file join $driver_folder uncharged.tcl] "# Generated\n$lookup_model\n"]
    irpec::driver::read typ_1p20V_25C $path
} -returnCodes error -result "driver: [file join $driver_folder uncharged.tcl] holds no receiver charges of sg13g2_inv_1; run irpec driver -corners typ_1p20V_25C"

test driver-read-2.1 {the cell without receiver charges is named after one that has them} -body {
    set model $receiver_model
    dict set model cells sg13g2_nand2_2 [dict remove [dict get $lookup_model cells sg13g2_inv_1] receivers]
    set path [irpec::write_file [file join $driver_folder half.tcl] "# Generated\n$model\n"]
    irpec::driver::read typ_1p20V_25C $path
} -returnCodes error -result "driver: [file join $driver_folder half.tcl] holds no receiver charges of sg13g2_nand2_2; run irpec driver -corners typ_1p20V_25C"

# ------------------------------------------------------------------------------
# Receivers
# ------------------------------------------------------------------------------
proc committed_result {} {
    regsub -all -line {^#.*$} [irpec::read_file [file join $::root tests cases driver_inv_1_typ.tcl]] {}
}

test driver-receivers-1.0 {a result's charges come with its pin capacitance as the Liberty value} -body {
    set result [committed_result]
    set expected [dict create]
    foreach edge {rise fall} {
        dict set expected A $edge [dict merge [dict get $result receivers A $edge] \
            [dict create liberty [dict get $result pincap A $edge]]]
    }
    expr {[irpec::driver::receivers $result] eq $expected ? "same" : [irpec::driver::receivers $result]}
} -result same

test driver-receivers-2.0 {a result without receivers is refused with the cell named} -body {
    irpec::driver::receivers [dict remove [committed_result] receivers]
} -returnCodes error -result {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds no receiver charges}

test driver-receivers-2.1 {a result without one slew charge is refused with pin and edge named} -body {
    set result [committed_result]
    dict unset result receivers A fall slew
    irpec::driver::receivers $result
} -returnCodes error -result {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds no slew value of pin A, fall edge}

test driver-receivers-2.2 {a charge that is no number is refused with pin and edge named} -body {
    set result [committed_result]
    dict set result receivers A rise delay [lreplace [dict get $result receivers A rise delay] 1 1 x]
    irpec::driver::receivers $result
} -returnCodes error -result {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds a delay value of pin A, rise edge, that is no positive number (x)}

test driver-receivers-2.3 {a result without pin capacitance has no Liberty value} -body {
    set result [committed_result]
    dict unset result pincap A rise
    irpec::driver::receivers $result
} -returnCodes error -result {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds no liberty value of pin A, rise edge}

test driver-receivers-2.4 {a result without one first-slew charge is refused with pin and edge named} -body {
    set result [committed_result]
    dict unset result receivers A rise first
    irpec::driver::receivers $result
} -returnCodes error -result {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds no first value of pin A, rise edge}

test driver-receivers-2.5 {first-slew charges one fewer than the index slews are refused with pin and edge named} -body {
    set result [committed_result]
    dict set result receivers A fall first [lrange [dict get $result receivers A fall first] 0 end-1]
    irpec::driver::receivers $result
} -returnCodes error -result {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds 2 first values of pin A, fall edge, for 3 index slews}

test driver-receivers-3.0 {one charge fewer or more than the index slews is refused with pin and edge named} -body {
    set result [committed_result]
    set values [dict get $result receivers A fall slew]
    lmap changed [list [lrange $values 0 end-1] [concat $values [lindex $values end]]] {
        dict set result receivers A fall slew $changed
        catch {irpec::driver::receivers $result} message
        set message
    }
} -result {{driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds 2 slew values of pin A, fall edge, for 3 index slews} {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds 4 slew values of pin A, fall edge, for 3 index slews}}

test driver-receivers-3.1 {a charge of zero or under is refused with pin and edge named} -body {
    set result [committed_result]
    set values [dict get $result receivers A rise slew]
    lmap entry {0.0 -1e-18} {
        dict set result receivers A rise slew [lreplace $values end end $entry]
        catch {irpec::driver::receivers $result} message
        set message
    }
} -result {{driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds a slew value of pin A, rise edge, that is no positive number (0.0)} {driver: the result of sg13g2_inv_1 at typ_1p20V_25C holds a slew value of pin A, rise edge, that is no positive number (-1e-18)}}

# ------------------------------------------------------------------------------
# Receiver lookup
# ------------------------------------------------------------------------------
# Charges over three slews, every one of them different, so that the first
# and the last interval differ
set charge_model [dict create corner typ_1p20V_25C attributes $attributes cells [dict create sg13g2_inv_1 [dict create \
    grid {slews {100e-12 300e-12 700e-12} loads {10e-15 50e-15}} \
    receivers {A {
        rise {first {2.18e-15 2.36e-15 2.59e-15} delay {2.61e-15 2.83e-15 3.07e-15} slew {2.93e-15 3.41e-15 3.62e-15} liberty 3.52e-15}
        fall {first {2.12e-15 2.27e-15 2.51e-15} delay {2.57e-15 2.74e-15 2.96e-15} slew {2.86e-15 3.28e-15 3.49e-15} liberty 3.50e-15}}}]]]

proc charges_at {slew} {
    lmap {edge kind} {rise first rise delay rise slew fall first fall delay fall slew} {
        format %.6g [expr {[irpec::driver::receiver $::charge_model sg13g2_inv_1 A $edge $kind $slew] * 1e15}]
    }
}

test driver-receiver-1.0 {the stored charges at each index slew and the Liberty values without a slew} -body {
    list {*}[lmap slew {100e-12 300e-12 700e-12} {charges_at $slew}] \
        [irpec::driver::receiver $charge_model sg13g2_inv_1 A rise liberty] \
        [irpec::driver::receiver $charge_model sg13g2_inv_1 A fall liberty]
} -result {{2.18 2.61 2.93 2.12 2.57 2.86} {2.36 2.83 3.41 2.27 2.74 3.28} {2.59 3.07 3.62 2.51 2.96 3.49} 3.52e-15 3.50e-15}

# At 200 ps: (200-100)/200 = 0.5, so 2.18 + 0.5 * 0.18, 2.61 + 0.5 * 0.22,
# 2.93 + 0.5 * 0.48, 2.12 + 0.5 * 0.15, 2.57 + 0.5 * 0.17 and 2.86 + 0.5 * 0.42
test driver-receiver-1.1 {off the grid in the first interval} -body {
    charges_at 200e-12
} -result {2.27 2.72 3.17 2.195 2.655 3.07}

# At 600 ps: (600-300)/400 = 0.75, so 2.36 + 0.75 * 0.23, 2.83 + 0.75 * 0.24,
# 3.41 + 0.75 * 0.21, 2.27 + 0.75 * 0.24, 2.74 + 0.75 * 0.22 and
# 3.28 + 0.75 * 0.21
test driver-receiver-1.2 {off the grid in the last interval} -body {
    charges_at 600e-12
} -result {2.5325 3.01 3.5675 2.45 2.905 3.4375}

test driver-receiver-1.3 {below the first slew the first charges hold} -body {
    list [charges_at 99.9e-12] [charges_at 1e-15]
} -result {{2.18 2.61 2.93 2.12 2.57 2.86} {2.18 2.61 2.93 2.12 2.57 2.86}}

test driver-receiver-1.4 {above the last slew the last charges hold} -body {
    list [charges_at 700.1e-12] [charges_at 5e-9]
} -result {{2.59 3.07 3.62 2.51 2.96 3.49} {2.59 3.07 3.62 2.51 2.96 3.49}}

test driver-receiver-2.0 {an unknown kind is named} -body {
    irpec::driver::receiver $charge_model sg13g2_inv_1 A rise ceff 200e-12
} -returnCodes error -result {driver: a receiver is taken at first, delay, slew or liberty, not ceff}

test driver-receiver-2.1 {an unknown cell is named} -body {
    irpec::driver::receiver $charge_model sg13g2_buf_8 A rise delay 200e-12
} -returnCodes error -result {driver: no receiver charges of sg13g2_buf_8 at typ_1p20V_25C}

test driver-receiver-2.2 {an unknown pin is named} -body {
    irpec::driver::receiver $charge_model sg13g2_inv_1 B rise delay 200e-12
} -returnCodes error -result {driver: no delay receiver charge of sg13g2_inv_1 pin B, rise edge, at typ_1p20V_25C}

test driver-receiver-2.3 {an unknown edge is named} -body {
    irpec::driver::receiver $charge_model sg13g2_inv_1 A high delay 200e-12
} -returnCodes error -result {driver: no delay receiver charge of sg13g2_inv_1 pin A, high edge, at typ_1p20V_25C}

test driver-receiver-3.0 {a charge without a slew is refused} -body {
    irpec::driver::receiver $charge_model sg13g2_inv_1 A rise delay
} -returnCodes error -result {driver: a receiver charge is taken at a positive input slew, not ""}

test driver-receiver-3.1 {a slew that is no number, zero or negative is refused} -body {
    lmap slew {x 0 -200e-12} {
        catch {irpec::driver::receiver $charge_model sg13g2_inv_1 A fall slew $slew} message
        set message
    }
} -result {{driver: a receiver charge is taken at a positive input slew, not "x"} {driver: a receiver charge is taken at a positive input slew, not "0"} {driver: a receiver charge is taken at a positive input slew, not "-200e-12"}}

# ------------------------------------------------------------------------------
# Receiver table
# ------------------------------------------------------------------------------
# The three-slew model in a model file of its own
set table_path [irpec::write_file [file join $driver_folder table.tcl] "# Generated\n$charge_model\n"]

# Against 3.52 fF, 2.18 is 61.9%, 2.61 is 74.1%, 2.93 is 83.2%, 2.59 is 73.6%,
# 3.07 is 87.2% and 3.62 is 102.8%
test driver-table-1.0 {one line per pin and edge, with the charges at the first and last slew} -setup {
    rename irpec::driver::path irpec::driver::path_unchanged
    proc irpec::driver::path {corner} {
        return $::table_path
    }
} -body {
    set lines [split [string trimright [irpec::driver::receiver_table typ_1p20V_25C] \n] \n]
    set rise [lsearch -inline -regexp $lines {^sg13g2_inv_1\s+A\s+rise\s}]
    list [llength $lines] [lindex $lines 0 0] [lrange $rise 3 end]
} -cleanup {
    rename irpec::driver::path {}
    rename irpec::driver::path_unchanged irpec::driver::path
} -result {3 cell {3.520 100.0-700.0 2.180 61.9% 2.610 74.1% 2.930 83.2% 2.590 73.6% 3.070 87.2% 3.620 102.8%}}

# Against 3.50 fF, 2.12 is 60.6%, 2.57 is 73.4%, 2.86 is 81.7%, 2.51 is 71.7%,
# 2.96 is 84.6% and 3.49 is 99.7%
test driver-table-1.1 {the fall line takes the fall charges and Liberty value} -setup {
    rename irpec::driver::path irpec::driver::path_unchanged
    proc irpec::driver::path {corner} {
        return $::table_path
    }
} -body {
    set lines [split [irpec::driver::receiver_table typ_1p20V_25C] \n]
    lrange [lsearch -inline -regexp $lines {^sg13g2_inv_1\s+A\s+fall\s}] 3 end
} -cleanup {
    rename irpec::driver::path {}
    rename irpec::driver::path_unchanged irpec::driver::path
} -result {3.500 100.0-700.0 2.120 60.6% 2.570 73.4% 2.860 81.7% 2.510 71.7% 2.960 84.6% 3.490 99.7%}

cleanupTests
