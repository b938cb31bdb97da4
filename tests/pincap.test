# ------------------------------------------------------------------------------
# pincap.test    pin capacitance and receiver charges against separate ngspice
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set pincap_corner      typ_1p20V_25C
set pincap_folder      [file join $root build test pincap]
set pincap_tolerance   0.005
set receiver_tolerance 0.01

# Index slews of the separate deck's ramps (s): the smallest, at which the
# pin capacitance is measured, the kit's smallest and a slow one
set least_slew         6e-12
set fast_slew          18.6e-12
set slow_slew          251.7e-12

# Written capacitance of pin B in farads
proc written_capacitance {text edge scale} {
    if {![regexp {pin \(B\) \{([^\}]*)\}} $text -> body]
        || ![regexp "${edge}_capacitance : (\\S+);" $body -> value]} {
        error "no ${edge}_capacitance of pin B in the written cell"
    }
    expr {$value * $scale}
}

# ------------------------------------------------------------------------------
# Separate simulation
# ------------------------------------------------------------------------------
# The source reaches pin B through a 0 V source used as an ammeter, with A
# held high. The first pair of transients ramps over 10 ps, the full swing of
# the smallest index slew of 6 ps, and gives the pin capacitance: the charge
# from the start of the ramp to the output's far slew threshold (0.24 V
# falling, 0.96 V rising) or the ramp's end, whichever is later. It runs at a
# step of 0.05 ps at most, because the ramp lasts 10 ps.
# In the second pair the ramp is 18.6 ps between 20% and 80%, so 31 ps over
# the full swing of 1.2 V. Every edge starts at 100 ps from the operating
# point in a transient of its own. The receiver charges run from the start of
# the ramp to the input's first slew threshold at 106.2 ps (0.24 V rising,
# 0.96 V falling, a step of 0.24 V), to its 50% crossing at 115.5 ps (a step
# of 0.6 V) and to its later slew threshold at 124.8 ps (0.96 V rising,
# 0.24 V falling, a step of 0.96 V).
# A third pair of transients ramps over 419.5 ps, the full swing of the index
# slew 251.7 ps, and gives the receiver charges to the 50% crossing at
# 309.75 ps and to the later slew threshold at 435.6 ps.
set pincap_deck {* nand2_2 pin B charge over each input edge
.lib "@MODELS@" mos_tt
.include "@NETLIST@"
.temp 25

vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
.param first=0 second=1.2 ramp_end=131p
vramp drive 0 pwl(0 {first} 100p {first} {ramp_end} {second})
vsense drive b 0
xdut y a b vdd vss sg13g2_nand2_2
cload y 0 1f

.control
set num_threads=1
alterparam ramp_end=110p
reset
tran 0.01p 1n 0 0.05p
meas tran yfall when v(y)=0.24 fall=1 td=100p
meas tran qramprise integ i(vsense) from=100p to=110p
meas tran qoutrise integ i(vsense) from=100p to=$&yfall
alterparam first=1.2
alterparam second=0
reset
tran 0.01p 1n 0 0.05p
meas tran yrise when v(y)=0.96 rise=1 td=100p
meas tran qrampfall integ i(vsense) from=100p to=110p
meas tran qoutfall integ i(vsense) from=100p to=$&yrise
alterparam first=0
alterparam second=1.2
alterparam ramp_end=131p
reset
tran 0.1p 1n 0 0.5p
meas tran qfirstrise integ i(vsense) from=100p to=106.2p
meas tran qdelayrise integ i(vsense) from=100p to=115.5p
meas tran qslewrise integ i(vsense) from=100p to=124.8p
alterparam first=1.2
alterparam second=0
reset
tran 0.1p 1n 0 0.5p
meas tran qfirstfall integ i(vsense) from=100p to=106.2p
meas tran qdelayfall integ i(vsense) from=100p to=115.5p
meas tran qslewfall integ i(vsense) from=100p to=124.8p
alterparam first=0
alterparam second=1.2
alterparam ramp_end=519.5p
reset
tran 0.1p 1n 0 0.5p
meas tran qslowdelayrise integ i(vsense) from=100p to=309.75p
meas tran qslowslewrise integ i(vsense) from=100p to=435.6p
alterparam first=1.2
alterparam second=0
reset
tran 0.1p 1n 0 0.5p
meas tran qslowdelayfall integ i(vsense) from=100p to=309.75p
meas tran qslowslewfall integ i(vsense) from=100p to=435.6p
quit
.endc
.end
}

# Pin capacitance and receiver charges of pin B in farads, positive on both
# edges, the charges at the fast and at the slow ramp
proc separate_run {} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    file delete -force $::pincap_folder
    file mkdir $::pincap_folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $::pincap_folder
    set stream [open [file join $::pincap_folder pincap.sp] w]
    puts -nonewline $stream [string map [list \
        @MODELS@  [file join $kit libs.tech ngspice models cornerMOSlv.lib] \
        @NETLIST@ [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] $::pincap_deck]
    close $stream

    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec ngspice -b pincap.sp > pincap.log 2>&1} sh $::pincap_folder
    set log [file join $::pincap_folder pincap.log]
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {[regexp -line -nocase {^.*(error|failed).*$} $text line]} {
        error "ngspice reports \"$line\" in $log"
    }
    foreach name {yfall yrise qramprise qrampfall qoutrise qoutfall qfirstrise qfirstfall qdelayrise qdelayfall
                  qslewrise qslewfall qslowdelayrise qslowdelayfall qslowslewrise qslowslewfall} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
            error "no $name in $log"
        }
        set $name $value
    }
    set rise [expr {$yfall > 110e-12 ? $qoutrise : $qramprise}]
    set fall [expr {$yrise > 110e-12 ? $qoutfall : $qrampfall}]
    dict create \
        capacitance [dict create rise [expr {$rise / 1.2}] fall [expr {-$fall / 1.2}]] \
        receivers   [dict create \
            rise [dict create first [expr {$qfirstrise / 0.24}]  delay [expr {$qdelayrise / 0.6}]  slew [expr {$qslewrise / 0.96}]] \
            fall [dict create first [expr {-$qfirstfall / 0.24}] delay [expr {-$qdelayfall / 0.6}] slew [expr {-$qslewfall / 0.96}]]] \
        slow        [dict create \
            rise [dict create delay [expr {$qslowdelayrise / 0.6}]  slew [expr {$qslowslewrise / 0.96}]] \
            fall [dict create delay [expr {-$qslowdelayfall / 0.6}] slew [expr {-$qslowslewfall / 0.96}]]]
}

proc relative_error {value reference} {
    expr {abs($value - $reference) / abs($reference)}
}

proc within {value reference tolerance} {
    set error [relative_error $value $reference]
    expr {$error < $tolerance ? "within" : "off by [format %.2f%% [expr {100 * $error}]]"}
}

proc outside {value reference tolerance} {
    set error [relative_error $value $reference]
    expr {$error >= $tolerance ? "outside" : "only [format %.2f%% [expr {100 * $error}]] off"}
}

# ------------------------------------------------------------------------------
# Written and separate values
# ------------------------------------------------------------------------------
test pincap-written-1.0 {the session measures pin B at 6 ps and 1 fF, and its receiver charges at 18.6 ps next} -body {
    irpec::characterise::session sg13g2_nand2_2 $pincap_corner
    set result [irpec::liberty::read_result sg13g2_nand2_2 $pincap_corner]
    set corner [irpec::kit::corner $pincap_corner]
    set scale [dict get $corner attributes capacitance_scale]
    set written [irpec::liberty::cell_text $result $corner]
    set written_rise [written_capacitance $written rise $scale]
    set written_fall [written_capacitance $written fall $scale]
    set fast_index [lsearch -exact [lmap slew [dict get $result grid slews] {expr {abs($slew / $fast_slew - 1) < 1e-9}}] 1]
    list [format %.6g [lindex [dict get $result grid slews] 0]] [format %.6g [lindex [dict get $result grid loads] 0]] $fast_index
} -result {6e-12 1e-15 1}

test pincap-written-1.1 {written rise and fall differ by more than twice the tolerance} -body {
    set difference [expr {abs($written_rise - $written_fall) / $written_fall}]
    expr {$difference > 2 * $pincap_tolerance ? "apart" : "only [format %.3f%% [expr {100 * $difference}]] apart"}
} -result apart

test pincap-separate-1.0 {written rise capacitance within tolerance of the separate run} -body {
    set separate [separate_run]
    within $written_rise [dict get $separate capacitance rise] $pincap_tolerance
} -result within

test pincap-separate-1.1 {written fall capacitance within tolerance of the separate run} -body {
    within $written_fall [dict get $separate capacitance fall] $pincap_tolerance
} -result within

# ------------------------------------------------------------------------------
# Receiver charges
# ------------------------------------------------------------------------------
proc first_comparison {edge} {
    set session [lindex [dict get $::result receivers B $edge first] $::fast_index]
    set separate [dict get $::separate receivers $edge first]
    puts [format "nand2_2 B %-4s first slew threshold at %.1f ps  session %.4f fF  separate %.4f fF  %+.2f%%" \
        $edge [expr {[lindex [dict get $::result grid slews] $::fast_index] * 1e12}] [expr {$session * 1e15}] \
        [expr {$separate * 1e15}] [expr {100 * ($session / $separate - 1)}]]
    within $session $separate $::receiver_tolerance
}

test pincap-receiver-1.0 {rise charge of pin B to the delay threshold within 1% of the separate run} -body {
    within [lindex [dict get $result receivers B rise delay] $fast_index] [dict get $separate receivers rise delay] $receiver_tolerance
} -result within

test pincap-receiver-1.1 {fall charge of pin B to the delay threshold within 1% of the separate run} -body {
    within [lindex [dict get $result receivers B fall delay] $fast_index] [dict get $separate receivers fall delay] $receiver_tolerance
} -result within

test pincap-receiver-1.2 {rise charge of pin B to the slew threshold within 1% of the separate run} -body {
    within [lindex [dict get $result receivers B rise slew] $fast_index] [dict get $separate receivers rise slew] $receiver_tolerance
} -result within

test pincap-receiver-1.3 {fall charge of pin B to the slew threshold within 1% of the separate run} -body {
    within [lindex [dict get $result receivers B fall slew] $fast_index] [dict get $separate receivers fall slew] $receiver_tolerance
} -result within

test pincap-receiver-1.4 {rise charge of pin B to the first slew threshold within 1% of the separate run} -body {
    first_comparison rise
} -result within

test pincap-receiver-1.5 {fall charge of pin B to the first slew threshold within 1% of the separate run} -body {
    first_comparison fall
} -result within

test pincap-receiver-2.0 {delay-threshold rise and fall lie under 2% apart, so a swapped edge and a factor of 2 must each miss the separate run by over 1%} -body {
    set session [dict map {edge kinds} [dict get $result receivers B] {
        dict map {kind values} $kinds {lindex $values $fast_index}
    }]
    set other [dict get $separate receivers]
    list \
        [expr {[relative_error [dict get $session rise delay] [dict get $session fall delay]] > 2 * $receiver_tolerance
               ? "apart" : "under twice the tolerance"}] \
        [outside [dict get $session rise delay] [dict get $other fall delay] $receiver_tolerance] \
        [outside [dict get $session fall delay] [dict get $other rise delay] $receiver_tolerance] \
        [outside [expr {2.0 * [dict get $session rise delay]}] [dict get $other rise delay] $receiver_tolerance] \
        [outside [expr {0.5 * [dict get $session fall delay]}] [dict get $other fall delay] $receiver_tolerance]
} -result {{under twice the tolerance} outside outside outside outside}

test pincap-receiver-2.1 {slew-threshold rise and fall differ by more than twice the tolerance} -body {
    set difference [relative_error [lindex [dict get $result receivers B rise slew] $fast_index] [lindex [dict get $result receivers B fall slew] $fast_index]]
    expr {$difference > 2 * $receiver_tolerance ? "apart" : "only [format %.3f%% [expr {100 * $difference}]] apart"}
} -result apart

test pincap-receiver-2.2 {first-threshold rise and fall lie over 2% apart, and each misses the other edge of the separate run} -body {
    set rise [lindex [dict get $result receivers B rise first] $fast_index]
    set fall [lindex [dict get $result receivers B fall first] $fast_index]
    list [expr {[relative_error $rise $fall] > 2 * $receiver_tolerance ? "apart" : "under twice the tolerance"}] \
        [outside $rise [dict get $separate receivers fall first] $receiver_tolerance] \
        [outside $fall [dict get $separate receivers rise first] $receiver_tolerance]
} -result {apart outside outside}

test pincap-receiver-2.3 {at 18.6 ps pin B charges more per volt to each later threshold of the edge} -body {
    set found {}
    foreach edge {rise fall} {
        lassign [lmap kind {first delay slew} {lindex [dict get $result receivers B $edge $kind] $fast_index}] first delay slew
        puts [format "nand2_2 B %-4s at %.1f ps  first %.4f fF  delay %.4f fF  slew %.4f fF" \
            $edge [expr {[lindex [dict get $result grid slews] $fast_index] * 1e12}] [expr {$first * 1e15}] \
            [expr {$delay * 1e15}] [expr {$slew * 1e15}]]
        lappend found $edge [expr {$first < $delay && $delay < $slew ? "growing" : "not growing"}]
    }
    return $found
} -result {rise growing fall growing}

test pincap-receiver-3.0 {every pin of inv_1 charges less to the delay threshold than over the whole edge} -body {
    irpec::characterise::session sg13g2_inv_1 $pincap_corner
    set inverter [irpec::liberty::read_result sg13g2_inv_1 $pincap_corner]
    set found {}
    foreach pin [dict get [irpec::cells::cell sg13g2_inv_1] inputs] {
        foreach edge {rise fall} {
            set charge [lindex [dict get $inverter receivers $pin $edge delay] 0]
            set whole [dict get $inverter pincap $pin $edge]
            puts [format "inv_1 %s %-4s  delay threshold %.4f fF  whole edge %.4f fF" \
                $pin $edge [expr {$charge * 1e15}] [expr {$whole * 1e15}]]
            lappend found $pin $edge [expr {$charge < $whole ? "below" : "not below"}]
        }
    }
    return $found
} -result {A rise below A fall below}

# ------------------------------------------------------------------------------
# Receiver charges at a slower ramp
# ------------------------------------------------------------------------------
test pincap-slow-1.0 {the slow ramp is the full swing of an index slew of nand2_2} -body {
    set slews [dict get $result grid slews]
    set slow_index [lsearch -exact [lmap slew $slews {expr {abs($slew / $slow_slew - 1) < 1e-9}}] 1]
    set attributes [dict get [irpec::kit::corner $pincap_corner] attributes]
    list $slow_index [format %.6g [expr {[lindex $slews $slow_index] * 1e12}]] \
        [format %.6g [expr {[irpec::characterise::ramp $attributes $slow_slew rise] * 1e12}]] \
        [format %.6g [expr {[irpec::characterise::ramp $attributes $slow_slew fall] * 1e12}]]
} -result {7 251.7 419.5 419.5}

proc slow_comparison {edge} {
    set session [lindex [dict get $::result receivers B $edge delay] $::slow_index]
    set separate [dict get $::separate slow $edge delay]
    puts [format "nand2_2 B %-4s delay threshold at %.1f ps  session %.4f fF  separate %.4f fF  %+.2f%%" \
        $edge [expr {$::slow_slew * 1e12}] [expr {$session * 1e15}] [expr {$separate * 1e15}] \
        [expr {100 * ($session / $separate - 1)}]]
    within $session $separate $::receiver_tolerance
}

test pincap-slow-1.1 {rise charge of pin B to the delay threshold at the slow ramp within 1% of the separate run} -body {
    slow_comparison rise
} -result within

test pincap-slow-1.2 {fall charge of pin B to the delay threshold at the slow ramp within 1% of the separate run} -body {
    slow_comparison fall
} -result within

test pincap-slow-2.0 {at the slow ramp rise and fall lie over 2% apart, and each misses the other edge and the fast ramp} -body {
    set session [dict map {edge kinds} [dict get $result receivers B] {
        lindex [dict get $kinds delay] $slow_index
    }]
    set other [dict get $separate slow]
    list \
        [expr {[relative_error [dict get $session rise] [dict get $session fall]] > 2 * $receiver_tolerance
               ? "apart" : "under twice the tolerance"}] \
        [outside [dict get $session rise] [dict get $other fall delay] $receiver_tolerance] \
        [outside [dict get $session fall] [dict get $other rise delay] $receiver_tolerance] \
        [outside [lindex [dict get $result receivers B rise delay] $fast_index] [dict get $other rise delay] $receiver_tolerance] \
        [outside [lindex [dict get $result receivers B fall delay] $fast_index] [dict get $other fall delay] $receiver_tolerance]
} -result {apart outside outside outside outside}

test pincap-slow-3.0 {every charge of pin B grows from the first to the last index slew} -body {
    set found {}
    foreach edge {rise fall} {
        foreach kind {first delay slew} {
            set values [dict get $result receivers B $edge $kind]
            puts [format "nand2_2 B %-4s %-5s %s fF" $edge $kind [join [lmap value $values {format %.4f [expr {$value * 1e15}]}]]]
            lappend found $edge $kind [llength $values] [expr {[lindex $values end] > [lindex $values 0] ? "grows" : "does not grow"}]
        }
    }
    return $found
} -result {rise first 15 grows rise delay 15 grows rise slew 15 grows fall first 15 grows fall delay 15 grows fall slew 15 grows}

cleanupTests
