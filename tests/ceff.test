# ------------------------------------------------------------------------------
# ceff.test    ramp behind Rd into a pi, charge matching and iteration
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set attributes [dict get [irpec::kit::corner typ_1p20V_25C] attributes]
set ceff_folder [file join $root build test ceff]
file delete -force $ceff_folder
file mkdir $ceff_folder

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "near" : "$value, not $expected"}
}

# inv_1 into 3 mm of Metal2: Cnear and Cfar five times apart
set shielded {Cnear 47.1e-15 R 751.0 Cfar 235e-15}

# ------------------------------------------------------------------------------
# Response
# ------------------------------------------------------------------------------
test ceff-response-1.0 {a step into a pure capacitor crosses half the swing at ln2 Rd C} -body {
    set network [irpec::ceff::network 1000.0 {Cnear 10e-15 R 0.0 Cfar 20e-15}]
    near [irpec::ceff::crossing $network 0.0 0.5] [expr {log(2.0) * 1000.0 * 30e-15}]
} -result near

test ceff-response-1.1 {Ceff of a pure capacitor is its capacitance} -body {
    near [irpec::ceff::matched 1000.0 100e-12 {Cnear 10e-15 R 0.0 Cfar 20e-15} 0.5] 30e-15 0.001
} -result near

test ceff-response-1.2 {the far node follows the near node and both settle at the swing} -body {
    set network [irpec::ceff::network 2000.0 $shielded]
    list [expr {[irpec::ceff::response $network far 100e-12 300e-12] < [irpec::ceff::response $network near 100e-12 300e-12]}] \
        [near [irpec::ceff::response $network near 100e-12 1e-6] 1.0] [near [irpec::ceff::response $network far 100e-12 1e-6] 1.0]
} -result {1 near near}

test ceff-response-1.3 {a resistance that is not positive is refused} -body {
    irpec::ceff::network 0.0 $shielded
} -returnCodes error -match glob -result {ceff: no response of Rd 0.0*}

# The same Rd, ramp and pi as a separate ngspice deck, to 0.5%
test ceff-response-2.0 {the closed form against a separate ngspice run of the pi} -body {
    set deck [join {
        "* ramp behind Rd into a pi"
        "vs s 0 pwl(0 0 10p 0 110p 1)"
        "rd s near 2000"
        "cnear near 0 47.1f"
        "r near far 751"
        "cfar far 0 235f"
        ".control"
        "set num_threads=1"
        "tran 0.1p 3n"
        "meas tran half when v(near)=0.5 rise=1"
        "meas tran upper when v(near)=0.8 rise=1"
        "quit"
        ".endc"
        ".end"} \n]
    irpec::write_file [file join $ceff_folder pi.sp] $deck\n
    set log [exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b pi.sp 2>&1} sh $ceff_folder]
    regexp -line {^half\s+=\s+(\S+)} $log -> half
    regexp -line {^upper\s+=\s+(\S+)} $log -> upper
    set network [irpec::ceff::network 2000.0 $shielded]
    list [near [expr {10e-12 + [irpec::ceff::crossing $network 100e-12 0.5]}] $half 0.005] \
        [near [expr {10e-12 + [irpec::ceff::crossing $network 100e-12 0.8]}] $upper 0.005]
} -result {near near}

# ------------------------------------------------------------------------------
# Charge matching
# ------------------------------------------------------------------------------
test ceff-matched-1.0 {shielding leaves Ceff under the total} -body {
    set value [irpec::ceff::matched 2000.0 100e-12 $shielded 0.5]
    expr {$value > 47.1e-15 && $value < 282.1e-15}
} -result 1

test ceff-matched-2.0 {Cnear and Cfar exchanged move Ceff by more than the 5% bound} -body {
    set swapped [dict create Cnear [dict get $shielded Cfar] R [dict get $shielded R] Cfar [dict get $shielded Cnear]]
    set right [irpec::ceff::matched 2000.0 100e-12 $shielded 0.5]
    set wrong [irpec::ceff::matched 2000.0 100e-12 $swapped 0.5]
    expr {abs($wrong - $right) / $right > 0.05}
} -result 1

# ------------------------------------------------------------------------------
# Iteration on a driver model
# ------------------------------------------------------------------------------
# Two slews by two loads whose entries all differ, tau under the cap
set model [dict create corner typ_1p20V_25C attributes $attributes cells [dict create sg13g2_inv_1 [dict create \
    grid {slews {100e-12 300e-12} loads {10e-15 400e-15}} \
    groups [list [dict create pin A when {} sense negative_unate edges [dict create \
        rise [dict create tau {{20e-12 500e-12} {30e-12 600e-12}} delay {{50e-12 700e-12} {80e-12 800e-12}} \
            slew {{150e-12 1500e-12} {200e-12 1700e-12}}] \
        fall [dict create tau {{15e-12 400e-12} {25e-12 500e-12}} delay {{40e-12 600e-12} {70e-12 700e-12}} \
            slew {{120e-12 1300e-12} {180e-12 1500e-12}}]]]]]]]

test ceff-iterate-1.0 {Ceff converges and the delay is the table's at Ceff} -body {
    set found [irpec::ceff::edge $model sg13g2_inv_1 A {} rise 250e-12 $shielded]
    set ceff [dict get $found ceff]
    set table [irpec::table::lookup {100e-12 300e-12} {10e-15 400e-15} {{50e-12 700e-12} {80e-12 800e-12}} 250e-12 $ceff]
    list [dict get $found converged] [expr {[dict get $found iterations] <= 20}] [near [dict get $found delay] $table]
} -result {1 1 near}

# At 250 ps and 205 fF: (250-100)/200 = 0.75, (205-10)/390 = 0.5. The delay
# is 50 + 0.5 * 650 = 375 and 80 + 0.5 * 720 = 440, then 375 + 0.75 * 65.
test ceff-iterate-1.1 {the lookup at Ceff off the grid in both axes and in the last interval} -body {
    near [dict get [irpec::driver::lookup $model sg13g2_inv_1 A {} rise 250e-12 205e-15] delay] 423.75e-12
} -result near

test ceff-iterate-2.0 {an iteration limit of 1 is flagged as not converged and counted} -body {
    set found [irpec::ceff::edge $model sg13g2_inv_1 A {} rise 250e-12 $shielded 1]
    list [dict get $found converged] [dict get $found iterations]
} -result {0 1}

test ceff-iterate-2.1 {a pure capacitor converges at its capacitance} -body {
    set found [irpec::ceff::edge $model sg13g2_inv_1 A {} fall 250e-12 {Cnear 100e-15 R 0.0 Cfar 50e-15}]
    list [dict get $found converged] [near [dict get $found ceff] 150e-15 0.001]
} -result {1 near}

cleanupTests
