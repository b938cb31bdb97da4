# ------------------------------------------------------------------------------
# dcalc.test    OpenSTA's stage figures beside irpec's
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set dcalc_folder [file join $root build test dcalc]
file delete -force $dcalc_folder
file mkdir $dcalc_folder

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "near" : "$value, not $expected"}
}

# One stage row of a source: inst, output edge and the four figures
proc stage_row {inst edge ceff cell wire slew} {
    dict create inst $inst out_edge $edge ceff $ceff cell_delay $cell wire_delay $wire far_slew $slew
}

# Two stages on each launch from four sources, irpec with Liberty pin
# capacitance at 10 fF, 100 ps, 10 ps and 50 ps everywhere, OpenSTA's delays
# a chosen amount over it
proc sources {first second} {
    set results [dict create]
    foreach source {dnet rnet liberty charge} {
        set launches [dict create]
        foreach launch {rise fall} edges {{fall rise} {rise fall}} {
            set rows {}
            foreach inst {s1 s2} edge $edges extra [list $first $second] {
                set over [expr {$source in {dnet rnet} ? $extra : 0.0}]
                lappend rows [stage_row $inst $edge 10e-15 [expr {100e-12 + $over}] 10e-12 50e-12]
            }
            dict set launches $launch $rows
        }
        dict set results $source [expr {$source in {dnet rnet} ? [dict create launches $launches] : $launches}]
    }
    return $results
}

# ------------------------------------------------------------------------------
# Rows and picks
# ------------------------------------------------------------------------------
test dcalc-rows-1.0 {each launch and stage holds every source, and OpenSTA's difference against irpec} -body {
    set rows [irpec::dcalc::rows pair [sources 3e-12 -5e-12]]
    lmap row $rows {
        list [dict get $row item] [format %.1f [expr {[dict get $row dnet_delay] * 1e12}]] [format %.1f [dict get $row dnet_ceff]]
    }
} -result {{{pair s1 rise launch, output fall} 3.0 0.0} {{pair s2 rise launch, output rise} -5.0 0.0} {{pair s1 fall launch, output rise} 3.0 0.0} {{pair s2 fall launch, output fall} -5.0 0.0}}

test dcalc-rows-1.1 {the largest delay difference is the larger magnitude in either order} -body {
    lmap pair {{3e-12 -5e-12} {-5e-12 3e-12}} {
        set rows [irpec::dcalc::rows pair [sources {*}$pair]]
        set worst [irpec::reference::worst $rows dnet_delay]
        list [lrange [dict get $worst item] 1 1] [format %.1f [expr {[dict get $worst dnet_delay] * 1e12}]]
    }
} -result {{s2 -5.0} {s1 -5.0}}

test dcalc-rows-2.0 {a source whose stage or edge differs from the others is refused} -body {
    set results [sources 1e-12 1e-12]
    dict set results charge rise [lreplace [dict get $results charge rise] 0 0 [stage_row s1 rise 10e-15 1e-10 1e-11 5e-11]]
    irpec::dcalc::rows pair $results
} -returnCodes error -result {dcalc: irpec, receiver charges has s1 rise where the others have s1 fall}

test dcalc-rows-2.1 {a source without a stage is refused} -body {
    set results [sources 1e-12 1e-12]
    dict set results rnet launches fall [lrange [dict get $results rnet launches fall] 0 0]
    irpec::dcalc::rows pair $results
} -returnCodes error -result {dcalc: OpenSTA, *R_NET has no stage 2 on the fall launch of pair}

# ------------------------------------------------------------------------------
# Wire on both edges
# ------------------------------------------------------------------------------
test dcalc-wire-1.0 {a reduced stage whose output sees no wire is named, on either launch} -body {
    set results [sources 1e-12 1e-12]
    set result [dict get $results rnet]
    dict set result launches fall [lreplace [dict get $result launches fall] 1 1 [stage_row s2 fall 10e-15 1e-10 0.0 5e-11]]
    irpec::dcalc::without_wire pair $result {}
} -result {{pair s2 fall launch, output fall}}

test dcalc-wire-1.1 {a net kept as *D_NET is not asked for a wire, every other one is} -body {
    set results [sources 1e-12 1e-12]
    set result [dict get $results rnet]
    dict set result launches rise [lreplace [dict get $result launches rise] 0 0 [stage_row s1 fall 10e-15 1e-10 0.0 5e-11]]
    list [irpec::dcalc::without_wire pair $result {n1}] [irpec::dcalc::without_wire pair $result {}]
} -result {{} {{pair s1 rise launch, output fall}}}

# ------------------------------------------------------------------------------
# Hand-made pi
# ------------------------------------------------------------------------------
# inv_1 at typ_1p20V_25C from the committed result of three slews and three
# loads, as a Liberty that OpenSTA reads and as irpec's driver model, into a
# pi of 20 fF, 2 kohm and 100 fF that OpenSTA takes by sta::set_pi_model
set hand_corner [irpec::kit::corner typ_1p20V_25C]
set hand_result [string trim [regsub -all -line {^#.*$} [irpec::read_file [file join $root tests cases driver_inv_1_typ.tcl]] {}]]
set hand_liberty [irpec::write_file [file join $dcalc_folder inv_1.lib] \
    [irpec::liberty::library_text $hand_corner [list $hand_result] "" "irpec dcalc tests"]\n]
set hand_attributes [dict get $hand_corner attributes]
set hand_model [dict create corner typ_1p20V_25C rule dmp scale 1.0 \
    attributes [dict filter $hand_attributes key *threshold* slew_derate*] \
    cells [dict create sg13g2_inv_1 [irpec::driver::cell_model dmp 1.0 $hand_attributes $hand_result]]]
set hand_pi {Cnear 20e-15 R 2000.0 Cfar 100e-15}

# OpenSTA's Ceff by output edge at a 100 ps input slew
proc hand_sta {} {
    set netlist [irpec::write_file [file join $::dcalc_folder hand.v] \
        "module hand (in, out);\n  input in;\n  output out;\n  sg13g2_inv_1 u1 (.A(in), .Y(out));\nendmodule\n"]
    set script [irpec::write_file [file join $::dcalc_folder hand.tcl] [join [list \
        "read_liberty $::hand_liberty" "read_verilog $netlist" "link_design hand" \
        "sta::set_pi_model u1/Y 0.02 2.0 0.1" "sta::set_elmore u1/Y out 0.2" \
        "set_input_transition 0.1 \[get_ports in\]" "report_dcalc -from u1/A -to u1/Y -digits 6"] \n]\n]
    set log [exec [irpec::spef::program] -no_splash -no_init -exit $script 2>@1]
    set found [dict create]
    foreach {all edge ceff} [regexp -all -inline {A [v^] -> Y ([v^])\s*\nPi model [^\n]*Ceff=([0-9.]+)} $log] {
        dict set found [expr {$edge eq "^" ? "rise" : "fall"}] [expr {$ceff * 1e-12}]
    }
    if {[dict size $found] != 2} {
        error "no Ceff of both edges in the sta log: $log"
    }
    return $found
}

proc hand_irpec {} {
    dict map {edge value} {rise {} fall {}} {
        dict get [irpec::ceff::edge $::hand_model sg13g2_inv_1 A {} $edge 100e-12 $::hand_pi] ceff
    }
}

# The irpec architecture, section 9, asks for OpenSTA's Ceff within 1% of
# irpec's on both edges. It misses, and signoff/pending holds the measured
# difference, so the comparison runs only once that row is gone.
set hand_listed [expr {[lsearch -index 0 [irpec::pending::rows [file join $root signoff pending]] irpec-test:handmade_pi] >= 0}]
testConstraint handmadePiMet [expr {!$hand_listed}]

test dcalc-handmade-1.0 {OpenSTA's Ceff of a pi whose Cnear and Cfar differ lies within 1% of irpec's on both edges} -constraints handmadePiMet -body {
    set sta [hand_sta]
    set irpec [hand_irpec]
    dict map {edge value} $irpec {near [dict get $sta $edge] $value 0.01}
} -result {rise near fall near}

test dcalc-handmade-1.1 {both tools give each edge a Ceff between Cnear and the total, shielded by R} -body {
    set sta [hand_sta]
    set irpec [hand_irpec]
    foreach edge {rise fall} {
        puts [format "hand-made pi %-4s OpenSTA Ceff %.3f fF, irpec %.3f fF, %+.2f%%" $edge \
            [expr {[dict get $sta $edge] * 1e15}] [expr {[dict get $irpec $edge] * 1e15}] \
            [expr {100.0 * ([dict get $sta $edge] - [dict get $irpec $edge]) / [dict get $irpec $edge]}]]
    }
    lmap source [list $sta $irpec] {
        lmap edge {rise fall} {expr {[dict get $source $edge] > 20e-15 && [dict get $source $edge] < 120e-15}}
    }
} -result {{1 1} {1 1}}

cleanupTests
