# ------------------------------------------------------------------------------
# pincap.test    nand2_2 pin capacitance against a separate ngspice run
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set pincap_corner typ_1p20V_25C
set pincap_folder [file join $root build test pincap]
set pincap_tolerance 0.005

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
# held high. The ramp is 18.6 ps between 20% and 80%, so 31 ps over the full
# swing of 1.2 V, and each edge starts at 100 ps from the operating point in a
# transient of its own. Each charge runs from the start of the ramp to the
# output's far slew threshold (0.24 V falling, 0.96 V rising) or the ramp's
# end, whichever is later.
set pincap_deck {* nand2_2 pin B charge over each input edge
.lib "@MODELS@" mos_tt
.include "@NETLIST@"
.temp 25

vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
.param first=0 second=1.2
vramp drive 0 pwl(0 {first} 100p {first} 131p {second})
vsense drive b 0
xdut y a b vdd vss sg13g2_nand2_2
cload y 0 1f

.control
set num_threads=1
tran 0.1p 1n 0 0.5p
meas tran yfall when v(y)=0.24 fall=1 td=100p
meas tran qramprise integ i(vsense) from=100p to=131p
meas tran qoutrise integ i(vsense) from=100p to=$&yfall
alterparam first=1.2
alterparam second=0
reset
tran 0.1p 1n 0 0.5p
meas tran yrise when v(y)=0.96 rise=1 td=100p
meas tran qrampfall integ i(vsense) from=100p to=131p
meas tran qoutfall integ i(vsense) from=100p to=$&yrise
quit
.endc
.end
}

proc separate_capacitance {} {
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
    foreach name {yfall yrise qramprise qrampfall qoutrise qoutfall} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
            error "no $name in $log"
        }
        set $name $value
    }
    set rise [expr {$yfall > 131e-12 ? $qoutrise : $qramprise}]
    set fall [expr {$yrise > 131e-12 ? $qoutfall : $qrampfall}]
    dict create rise [expr {$rise / 1.2}] fall [expr {-$fall / 1.2}]
}

# ------------------------------------------------------------------------------
# Written and separate values
# ------------------------------------------------------------------------------
test pincap-written-1.0 {the session measures pin B at 18.6 ps and 1 fF} -body {
    irpec::characterise::session sg13g2_nand2_2 $pincap_corner
    set result [irpec::liberty::read_result sg13g2_nand2_2 $pincap_corner]
    set corner [irpec::kit::corner $pincap_corner]
    set scale [dict get $corner attributes capacitance_scale]
    set written [irpec::liberty::cell_text $result $corner]
    set written_rise [written_capacitance $written rise $scale]
    set written_fall [written_capacitance $written fall $scale]
    list [format %.6g [lindex [dict get $result grid slews] 0]] [format %.6g [lindex [dict get $result grid loads] 0]]
} -result {1.86e-11 1e-15}

test pincap-written-1.1 {written rise and fall differ by more than twice the tolerance} -body {
    set difference [expr {abs($written_rise - $written_fall) / $written_fall}]
    expr {$difference > 2 * $pincap_tolerance ? "apart" : "only [format %.3f%% [expr {100 * $difference}]] apart"}
} -result apart

test pincap-separate-1.0 {written rise capacitance within tolerance of the separate run} -body {
    set separate [separate_capacitance]
    set error [expr {abs($written_rise - [dict get $separate rise]) / [dict get $separate rise]}]
    expr {$error < $pincap_tolerance ? "within" : "off by [format %.2f%% [expr {100 * $error}]]"}
} -result within

test pincap-separate-1.1 {written fall capacitance within tolerance of the separate run} -body {
    set error [expr {abs($written_fall - [dict get $separate fall]) / [dict get $separate fall]}]
    expr {$error < $pincap_tolerance ? "within" : "off by [format %.2f%% [expr {100 * $error}]]"}
} -result within

cleanupTests
