# ------------------------------------------------------------------------------
# study.test    driver study: errors, picks, ramp decks and one net
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set cases [file join $root tests cases]
set study_folder [file join $root build test study]
set study_corner [irpec::kit::corner typ_1p20V_25C]
set attributes [dict get $study_corner attributes]
set derate [dict get $attributes slew_derate_from_library]
file delete -force $study_folder
file mkdir $study_folder

# Scratch cache
set study_cache [file join $study_folder cache]
set study_cache_body [info body irpec::cache::folder]
proc irpec::cache::folder {} [list return $study_cache]

proc row {error {net n}} {
    dict create net $net edge rise kind delay error $error
}

proc figures {rise_delay rise_slew fall_delay fall_slew} {
    dict create rise [dict create delay $rise_delay slew $rise_slew] fall [dict create delay $fall_delay slew $fall_slew]
}

proc rounded {errors} {
    dict map {edge kinds} $errors {dict map {kind value} $kinds {format %.3f $value}}
}

# Model of one cell under a rule, as irpec::driver::build makes it
proc cell_driver {rule scale result} {
    set cell [dict get $result cell]
    dict create corner typ_1p20V_25C rule $rule scale $scale \
        attributes [dict filter $::attributes key *threshold* slew_derate*] \
        cells [dict create $cell [irpec::driver::cell_model $rule $scale $::attributes $result]]
}

proc committed_result {} {
    regsub -all -line {^#.*$} [irpec::read_file [file join $::cases driver_inv_1_typ.tcl]] {}
}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
test study-errors-1.0 {errors are signed shares of the reference over 40 ps, of 40 ps under it} -body {
    rounded [irpec::study::errors [figures 100e-12 20e-12 50e-12 80e-12] [figures 110e-12 22e-12 45e-12 80e-12]]
} -result {rise {delay 10.000 slew 5.000} fall {delay -10.000 slew 0.000}}

test study-errors-1.1 {just over and just under the 40 ps floor} -body {
    rounded [irpec::study::errors [figures 41e-12 39e-12 41e-12 39e-12] [figures 43e-12 41e-12 39e-12 37e-12]]
} -result {rise {delay 4.878 slew 5.000} fall {delay -4.878 slew -5.000}}

test study-errors-2.0 {a model without the fall slew is refused} -body {
    set model [figures 1e-10 1e-10 1e-10 1e-10]
    dict unset model fall slew
    irpec::study::errors [figures 1e-10 1e-10 1e-10 1e-10] $model
} -returnCodes error -result {study: the model holds no slew of the fall edge}

test study-errors-2.1 {a reference delay that is no number is refused} -body {
    irpec::study::errors [figures NaN 1e-10 1e-10 1e-10] [figures 1e-10 1e-10 1e-10 1e-10]
} -returnCodes error -result {study: the reference holds no delay of the rise edge}

# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------
test study-worst-1.0 {the larger magnitude wins in either order, whatever its sign} -body {
    list [dict get [irpec::study::worst [list [row -5.0 a] [row 4.0 b]]] net] \
        [dict get [irpec::study::worst [list [row 4.0 b] [row -5.0 a]]] net]
} -result {a a}

test study-worst-1.1 {just past a tie the larger magnitude wins in either order} -body {
    list [dict get [irpec::study::worst [list [row 4.0 a] [row -4.000001 b]]] net] \
        [dict get [irpec::study::worst [list [row -4.000001 b] [row 4.0 a]]] net]
} -result {b b}

test study-worst-1.2 {of two equal magnitudes the first row is kept} -body {
    list [dict get [irpec::study::worst [list [row 4.0 a] [row -4.0 b]]] net] \
        [dict get [irpec::study::worst [list [row -4.0 b] [row 4.0 a]]] net]
} -result {a b}

test study-worst-2.0 {no rows are refused} -body {
    irpec::study::worst {}
} -returnCodes error -result {study: no rows to judge}

test study-worst-2.1 {a row whose error is no number is refused} -body {
    irpec::study::worst [list [row 1.0] [row nan]]
} -returnCodes error -result {study: row {net n edge rise kind delay error nan} holds no error}

# ------------------------------------------------------------------------------
# Kept rule
# ------------------------------------------------------------------------------
test study-kept-1.0 {the rule with the smaller worst error is kept in either order} -body {
    set step [list [row 1.0] [row -6.0]]
    set slope [list [row 3.0] [row -2.0]]
    list [irpec::study::kept [dict create step $step slope $slope]] \
        [irpec::study::kept [dict create slope $slope step $step]]
} -result {slope slope}

test study-kept-1.1 {just past a tie the smaller worst error is kept in either order} -body {
    set dmp [list [row 3.0] [row -3.000001]]
    set slope [list [row -3.0] [row 1.0]]
    list [irpec::study::kept [dict create dmp $dmp slope $slope]] \
        [irpec::study::kept [dict create slope $slope dmp $dmp]]
} -result {slope slope}

test study-kept-1.2 {on an exact tie the rule listed first is kept} -body {
    set dmp [list [row 3.0] [row 1.0]]
    set slope [list [row -3.0] [row 1.0]]
    list [irpec::study::kept [dict create dmp $dmp slope $slope]] \
        [irpec::study::kept [dict create slope $slope dmp $dmp]]
} -result {dmp slope}

test study-kept-2.0 {no rules are refused} -body {
    irpec::study::kept {}
} -returnCodes error -result {study: no rules to pick from}

test study-kept-2.1 {a rule without rows is refused} -body {
    irpec::study::kept [dict create step [list [row 1.0]] slope {}]
} -returnCodes error -result {study: no rows to judge}

# ------------------------------------------------------------------------------
# Ramp into RC against a separate ngspice run
# ------------------------------------------------------------------------------
# 2 kohm into 50 fF (tau 100 ps) behind a ramp of 150 ps, at the trapezoidal
# rule and a step of 0.1 ps, where the study decks use gear
proc rc_run {edge} {
    set vdd [dict get $::study_corner vdd]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    set lines [list "* ramp into RC, $edge" \
        [format "vramp ramp 0 pwl(0 %s 10p %s 160p %s)" $from $from $to] \
        "r1 ramp out 2k" "c1 out 0 50f" ".option reltol=1e-5" ".control" "set num_threads=1" \
        "tran 0.1p 1.5n 0 0.1p"]
    foreach name {mid low high} key {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        set level [expr {$vdd * [dict get $::attributes ${key}_$edge] / 100.0}]
        lappend lines [format "meas tran %s when v(out)=%.6g %s=1" $name $level $edge]
    }
    lappend lines quit .endc .end

    set folder [file join $::study_folder rc_$edge]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] $folder
    irpec::write_file [file join $folder rc.sp] [join $lines \n]\n
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b rc.sp > rc.log 2>&1} sh $folder
    set log [file join $folder rc.log]
    set text [irpec::read_file $log]
    if {[regexp -line -nocase {^.*(error|failed|warning).*$} $text line]} {
        error "ngspice reports \"$line\" in $log"
    }
    foreach name {mid low high} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> $name]} {
            error "no $name in $log"
        }
    }
    dict create delay [expr {$mid - 10e-12}] slew [expr {abs($high - $low) / $::derate}]
}

proc rc_closed {edge} {
    set shares [irpec::driver::shares $::attributes $edge]
    set tau 100e-12
    set x 1.5
    dict create delay [expr {$tau * [irpec::driver::middle $shares $x]}] \
        slew [expr {$tau * [irpec::driver::h $shares $x] / $::derate}]
}

test study-rc-1.0 {the closed form of a ramp into RC is within 0.5% of ngspice, both edges} -body {
    set errors [irpec::study::errors [dict create rise [rc_run rise] fall [rc_run fall]] \
        [dict create rise [rc_closed rise] fall [rc_closed fall]]]
    set far {}
    dict for {edge kinds} $errors {
        dict for {kind value} $kinds {
            if {abs($value) > 0.5} {
                lappend far "$edge $kind [format %.3f $value]%"
            }
        }
    }
    set far
} -result {}

# ------------------------------------------------------------------------------
# Ramp deck into one capacitor
# ------------------------------------------------------------------------------
# Into a lumped load the ramp behind Rd gives back the table's delay and slew
# at that load. At 174 ps and 23.4 fF, a point of the committed table, the
# step rule stands at the cap with dt zero and dmp gives a ramp, so the deck
# and its t0 are checked with both.
set lumped [dict create name lumped driver {cell sg13g2_inv_1 pin A side {}} slew 174e-12 root n0 \
    nodes {n0 23.4e-15} resistors {} loads {{n0 sg13g2_inv_1 A}} wire_um 1 total 23.4e-15]

test study-lumped-1.0 {every rule into one capacitor gives the table's delay and slew within 0.5%} -body {
    set result [committed_result]
    set drivers [dict create step [cell_driver step 1.0 $result] dmp [cell_driver dmp 1.0 $result] \
        slope_x0.5 [cell_driver slope 0.5 $result]]
    set figures [irpec::study::model typ_1p20V_25C $lumped $drivers [file join $study_folder lumped]]
    set far {}
    dict for {variant edges} $figures {
        set table [dict create]
        foreach edge {rise fall} {
            set found [irpec::driver::lookup [dict get $drivers $variant] sg13g2_inv_1 A {} $edge 174e-12 23.4e-15]
            dict set table $edge delay [dict get $found delay]
            dict set table $edge slew [dict get $found slew]
        }
        dict for {edge kinds} [irpec::study::errors $table $edges] {
            dict for {kind value} $kinds {
                if {abs($value) > 0.5} {
                    lappend far "$variant $edge $kind [format %.3f $value]%"
                }
            }
        }
    }
    list [lsort [lsort -unique [concat {*}[dict values [dict map {variant edges} $figures {
        expr {[dict get $edges rise dt] == 0 ? "step" : "ramp"}
    }]]]]] $far
} -result {{ramp step} {}}

# ------------------------------------------------------------------------------
# One short net end to end
# ------------------------------------------------------------------------------
# 200 um of Metal2 adds 1.3 ps of Elmore delay, so the driver of the session's
# own tables must land within 5% or 2 ps of the cell.
test study-net-1.0 {inv_1 into 200 um: the kept rule's driver is within 5% of the cell} -body {
    set net [irpec::nets::read [file join $cases inv_1_200um.net]]
    irpec::characterise::session sg13g2_inv_1 typ_1p20V_25C
    set result [irpec::liberty::read_result sg13g2_inv_1 typ_1p20V_25C]
    set folder [file join $study_folder inv_1_200um]
    set reference [irpec::study::reference typ_1p20V_25C $net $folder]
    set figures [irpec::study::model typ_1p20V_25C $net \
        [dict create $irpec::driver::rule [cell_driver $irpec::driver::rule 1.0 $result]] $folder]
    set errors [irpec::study::errors $reference [dict get $figures $irpec::driver::rule]]
    set rows {}
    dict for {edge kinds} $errors {
        dict for {kind value} $kinds {
            lappend rows [dict create net inv_1_200um edge $edge kind $kind error $value]
        }
    }
    set worst [irpec::study::worst $rows]
    list [dict get $reference far] [expr {abs([dict get $worst error]) < 5 ? "within" : $worst}] \
        [expr {[dict get $reference rise far_delay] > [dict get $reference rise delay]}]
} -result {n4 within 1}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
test study-refuse-1.0 {a folder without nets is refused} -body {
    file mkdir [file join $study_folder empty]
    irpec::study::nets [file join $study_folder empty]
} -returnCodes error -match glob -result {study: no nets in */empty}

test study-refuse-1.1 {a garbled net file is refused} -body {
    set folder [file join $study_folder garbled]
    file mkdir $folder
    irpec::write_file [file join $folder broken.net] "name broken\nslew \{60e-12\n"
    irpec::study::nets $folder
} -returnCodes error -match glob -result {nets: line 2 of */broken.net is not a key and one value}

test study-refuse-1.2 {a net without nodes is refused} -body {
    irpec::study::reference typ_1p20V_25C [dict remove $lumped nodes] [file join $study_folder refused]
} -returnCodes error -result {study: net lumped has no nodes}

test study-refuse-1.3 {a node name that a deck cannot hold is refused} -body {
    set net [dict replace $lumped root {n(0)} nodes {n(0) 23.4e-15}]
    irpec::study::reference typ_1p20V_25C $net [file join $study_folder refused]
} -returnCodes error -result {study: node n(0) of net lumped cannot go into a deck}

test study-refuse-1.4 {a resistor without a positive resistance is refused} -body {
    set net [dict replace $lumped nodes {n0 20e-15 n1 5e-15} resistors {{n0 n1 -25}}]
    irpec::study::model typ_1p20V_25C $net {} [file join $study_folder refused]
} -returnCodes error -result {study: resistor {n0 n1 -25} of net lumped is not two nodes and a positive resistance}

test study-refuse-1.5 {a driver model without the net's cell names the net and variant} -body {
    set drivers [dict create slope [dict create attributes $attributes cells {}]]
    irpec::study::model typ_1p20V_25C $lumped $drivers [file join $study_folder refused]
} -returnCodes error -match glob -result {study: net lumped, slope rise: no driver at a converged Ceff (driver: no model of sg13g2_inv_1)}

test study-refuse-1.6 {a run that misses a measure fails and names the net} -body {
    set deck "* no transient\n.control\necho irpec-point reference\nquit\n.endc\n.end\n"
    irpec::study::run [file join $study_folder missing] reference $deck {reference {mid1}} open
} -returnCodes error -match glob -result {study: net open: measure: mid1 missing at point reference; deck *}

test study-refuse-1.7 {a side state that is no arc of the driver is refused} -body {
    set net [dict replace $lumped driver {cell sg13g2_nand2_2 pin A side {B 0}}]
    irpec::study::reference typ_1p20V_25C $net [file join $study_folder refused]
} -returnCodes error -result {study: net lumped has no arc of sg13g2_nand2_2 from A with side {B 0}}

proc irpec::cache::folder {} $study_cache_body
cleanupTests
