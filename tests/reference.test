# ------------------------------------------------------------------------------
# reference.test    ngspice references: errors, picks, decks and one net
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set cases [file join $root tests cases]
set reference_folder [file join $root build test reference]
set reference_corner [irpec::kit::corner typ_1p20V_25C]
set attributes [dict get $reference_corner attributes]
set derate [dict get $attributes slew_derate_from_library]
file delete -force $reference_folder
file mkdir $reference_folder

# Scratch cache
set reference_cache [file join $reference_folder cache]
set reference_cache_body [info body irpec::cache::folder]
proc irpec::cache::folder {} [list return $reference_cache]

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

# Receiver charges of one pin, the Liberty values of its rise and fall apart
proc pin_receivers {pin rise fall} {
    dict create $pin [dict create \
        rise [dict create first 0.8e-15 delay 1e-15 slew 1.2e-15 liberty $rise] \
        fall [dict create first 0.7e-15 delay 1e-15 slew 1.2e-15 liberty $fall]]
}

# Lines of a deck that match a pattern, numbers of tran lines left out
proc deck_lines {deck pattern} {
    lmap line [split $deck \n] {
        expr {[regexp $pattern $line] ? [regsub {^tran .*} $line tran] : [continue]}
    }
}

# inv_1 into two nodes with three receivers of other cells, one on the root
set mixed [dict create name mixed driver {cell sg13g2_inv_1 pin A side {}} slew 60e-12 root n0 \
    nodes {n0 20e-15 n1 30e-15} resistors {{n0 n1 100}} \
    loads {{n1 sg13g2_xnor2_1 A} {n1 sg13g2_o21ai_1 B1} {n0 sg13g2_nand2_2 B}} wire_um 10 total 50e-15]
set mixed_model [dict create corner typ_1p20V_25C cells [dict create \
    sg13g2_xnor2_1 [dict create receivers [pin_receivers A 3e-15 2.5e-15]] \
    sg13g2_o21ai_1 [dict create receivers [pin_receivers B1 4e-15 3.5e-15]] \
    sg13g2_nand2_2 [dict create receivers [pin_receivers B 5e-15 4.5e-15]]]]

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
test reference-errors-1.0 {errors are signed shares of the reference over 40 ps, of 40 ps under it} -body {
    rounded [irpec::reference::errors [figures 100e-12 20e-12 50e-12 80e-12] [figures 110e-12 22e-12 45e-12 80e-12]]
} -result {rise {delay 10.000 slew 5.000} fall {delay -10.000 slew 0.000}}

test reference-errors-1.1 {just over and just under the 40 ps floor} -body {
    rounded [irpec::reference::errors [figures 41e-12 39e-12 41e-12 39e-12] [figures 43e-12 41e-12 39e-12 37e-12]]
} -result {rise {delay 4.878 slew 5.000} fall {delay -4.878 slew -5.000}}

test reference-errors-2.0 {a model without the fall slew is refused} -body {
    set model [figures 1e-10 1e-10 1e-10 1e-10]
    dict unset model fall slew
    irpec::reference::errors [figures 1e-10 1e-10 1e-10 1e-10] $model
} -returnCodes error -result {reference: the model holds no slew of the fall edge}

test reference-errors-2.1 {a reference delay that is no number is refused} -body {
    irpec::reference::errors [figures NaN 1e-10 1e-10 1e-10] [figures 1e-10 1e-10 1e-10 1e-10]
} -returnCodes error -result {reference: the reference holds no delay of the rise edge}

# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------
test reference-worst-1.0 {the larger magnitude wins in either order, a negative one first} -body {
    list [dict get [irpec::reference::worst {{item a delay -4.2} {item b delay 3.9}} delay] item] \
        [dict get [irpec::reference::worst {{item b delay 3.9} {item a delay -4.2}} delay] item]
} -result {a a}

test reference-worst-1.1 {just past a tie the larger magnitude wins in either order} -body {
    list [dict get [irpec::reference::worst {{item a slew 4.0} {item b slew -4.000001}} slew] item] \
        [dict get [irpec::reference::worst {{item b slew -4.000001} {item a slew 4.0}} slew] item]
} -result {b b}

test reference-worst-1.2 {of two equal magnitudes the first row is kept} -body {
    list [dict get [irpec::reference::worst {{item a delay 4.0} {item b delay -4.0}} delay] item] \
        [dict get [irpec::reference::worst {{item b delay -4.0} {item a delay 4.0}} delay] item]
} -result {a b}

test reference-worst-2.0 {no rows are refused} -body {
    irpec::reference::worst {} delay
} -returnCodes error -result {reference: no rows to pick a worst from}

test reference-worst-2.1 {a row without a number in the column is refused and named} -body {
    irpec::reference::worst {{item a delay 1.0} {item b slew 2.0}} delay
} -returnCodes error -result {reference: row {item b slew 2.0} holds no delay}

# ------------------------------------------------------------------------------
# Decks of the transistor cell
# ------------------------------------------------------------------------------
test reference-deck-1.0 {real receivers: one instance per load pin, side pins tied as receiver_side says} -body {
    set deck [dict get [irpec::reference::cell_deck typ_1p20V_25C $mixed {} real] deck]
    list [irpec::nets::receiver_side sg13g2_xnor2_1 A] [irpec::nets::receiver_side sg13g2_o21ai_1 B1] \
        [irpec::nets::receiver_side sg13g2_nand2_2 B] [deck_lines $deck {^[xc]recv}]
} -result {{B 0} {A1 0 A2 1} {A 1} {{xrecv1 recv1 w_n1 vss vdd vss sg13g2_xnor2_1} {crecv1 recv1 0 5e-15}\
    {xrecv2 recv2 vss vdd w_n1 vdd vss sg13g2_o21ai_1} {crecv2 recv2 0 5e-15}\
    {xrecv3 recv3 vdd y vdd vss sg13g2_nand2_2} {crecv3 recv3 0 5e-15}}}

test reference-deck-1.1 {real receivers: no pin capacitor or pin parameter is left} -body {
    set deck [dict get [irpec::reference::cell_deck typ_1p20V_25C $mixed {} real] deck]
    deck_lines $deck {^cpin|pin[0-9]+=}
} -result {}

test reference-deck-1.2 {real receivers: the wire capacitors are the nodes less their stand-ins} -body {
    set deck [dict get [irpec::reference::cell_deck typ_1p20V_25C $mixed {} real] deck]
    set stand_in [irpec::nets::stand_in]
    expr {[deck_lines $deck {^cw}] eq [list [format "cw1 y 0 %.6g" [expr {20e-15 - $stand_in}]] \
        [format "cw2 w_n1 0 %.6g" [expr {30e-15 - 2 * $stand_in}]]]}
} -result 1

# inv_1 inverts, so the first transient's output falls and its receivers
# take their fall values
test reference-deck-2.0 {linear receivers: each transient sets the Liberty values of its output edge} -body {
    set deck [dict get [irpec::reference::cell_deck typ_1p20V_25C $mixed $mixed_model linear] deck]
    list [deck_lines $deck {^cpin|^\.param pin}] [deck_lines $deck {^alter cpin|^alterparam|^reset|^tran }]
} -result {{{.param pin1=2.5e-15 pin2=3.5e-15 pin3=4.5e-15} {cpin1 w_n1 0 {pin1}} {cpin2 w_n1 0 {pin2}}\
    {cpin3 y 0 {pin3}}} {{alter cpin1 = 2.5e-15} {alter cpin2 = 3.5e-15} {alter cpin3 = 4.5e-15}\
    tran {alter cpin1 = 3e-15} {alter cpin2 = 4e-15} {alter cpin3 = 5e-15} tran}}

test reference-deck-2.1 {linear receivers: no instance of a receiver cell is placed} -body {
    set deck [dict get [irpec::reference::cell_deck typ_1p20V_25C $mixed $mixed_model linear] deck]
    deck_lines $deck {^[xc]recv}
} -result {}

test reference-deck-2.2 {the linear deck names its receivers, far load and output edges} -body {
    set built [irpec::reference::cell_deck typ_1p20V_25C $mixed $mixed_model linear]
    list [lindex [split [dict get $built deck] \n] 0] [dict get $built far] [dict get $built out_edges]
} -result {{* irpec net deck: sg13g2_inv_1 into mixed with linear receivers at typ_1p20V_25C} n1 {fall rise}}

test reference-deck-3.0 {linear receivers without a receiver cell's charges are refused and named} -body {
    set model [dict remove $mixed_model cells]
    dict set model cells [dict remove [dict get $mixed_model cells] sg13g2_nand2_2]
    irpec::reference::cell_deck typ_1p20V_25C $mixed $model linear
} -returnCodes error -result {reference: net mixed, fall edge: no Liberty receivers (driver: no receiver charges of sg13g2_nand2_2 at typ_1p20V_25C)}

test reference-deck-3.1 {a mode other than real or linear is refused} -body {
    irpec::reference::cell_deck typ_1p20V_25C $mixed $mixed_model lumped
} -returnCodes error -result {reference: receivers are real or linear, not lumped}

test reference-deck-3.2 {a load on a node that the root does not reach is refused} -body {
    set net [dict replace $mixed loads {{n1 sg13g2_xnor2_1 A} {n7 sg13g2_nand2_2 B}}]
    irpec::reference::cell_deck typ_1p20V_25C $net {} real
} -returnCodes error -result {reference: load node n7 of net mixed is not reached from its root}

test reference-deck-4.0 {every load of a net of three takes the three crossings of both output edges} -body {
    set fanout [irpec::nets::read [file join $cases heldout inv_1_fanout.net]]
    set deck [dict get [irpec::reference::cell_deck typ_1p20V_25C $fanout {} real] deck]
    list [llength [deck_lines $deck {^meas }]] [deck_lines $deck {^meas tran load}]
} -result {26 {{meas tran load1_mid1 when v(w_n4)=0.6 fall=1 td=1e-11}\
    {meas tran load1_low1 when v(w_n4)=0.24 fall=1 td=1e-11} {meas tran load1_high1 when v(w_n4)=0.96 fall=1 td=1e-11}\
    {meas tran load2_mid1 when v(w_n6)=0.6 fall=1 td=1e-11} {meas tran load2_low1 when v(w_n6)=0.24 fall=1 td=1e-11}\
    {meas tran load2_high1 when v(w_n6)=0.96 fall=1 td=1e-11} {meas tran load3_mid1 when v(w_n7)=0.6 fall=1 td=1e-11}\
    {meas tran load3_low1 when v(w_n7)=0.24 fall=1 td=1e-11} {meas tran load3_high1 when v(w_n7)=0.96 fall=1 td=1e-11}\
    {meas tran load1_mid2 when v(w_n4)=0.6 rise=1 td=1e-11} {meas tran load1_low2 when v(w_n4)=0.24 rise=1 td=1e-11}\
    {meas tran load1_high2 when v(w_n4)=0.96 rise=1 td=1e-11} {meas tran load2_mid2 when v(w_n6)=0.6 rise=1 td=1e-11}\
    {meas tran load2_low2 when v(w_n6)=0.24 rise=1 td=1e-11} {meas tran load2_high2 when v(w_n6)=0.96 rise=1 td=1e-11}\
    {meas tran load3_mid2 when v(w_n7)=0.6 rise=1 td=1e-11} {meas tran load3_low2 when v(w_n7)=0.24 rise=1 td=1e-11}\
    {meas tran load3_high2 when v(w_n7)=0.96 rise=1 td=1e-11}}}

test reference-deck-4.1 {a load on the root is measured at the cell's output, with either receivers} -body {
    lmap mode {real linear} {
        deck_lines [dict get [irpec::reference::cell_deck typ_1p20V_25C $mixed $mixed_model $mode] deck] {^meas tran load3_mid}
    }
} -result {{{meas tran load3_mid1 when v(y)=0.6 fall=1 td=1e-11} {meas tran load3_mid2 when v(y)=0.6 rise=1 td=1e-11}}\
    {{meas tran load3_mid1 when v(y)=0.6 fall=1 td=1e-11} {meas tran load3_mid2 when v(y)=0.6 rise=1 td=1e-11}}}

# ------------------------------------------------------------------------------
# Ramp into RC against a separate ngspice run
# ------------------------------------------------------------------------------
# 2 kohm into 50 fF (tau 100 ps) behind a ramp of 150 ps, at the trapezoidal
# rule and a step of 0.1 ps, where the reference decks use gear
proc rc_run {edge} {
    set vdd [dict get $::reference_corner vdd]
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

    set folder [file join $::reference_folder rc_$edge]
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

test reference-rc-1.0 {the closed form of a ramp into RC is within 0.5% of ngspice, both edges} -body {
    set errors [irpec::reference::errors [dict create rise [rc_run rise] fall [rc_run fall]] \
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
# at that load. The node holds 23.4 fF, a load of the committed table, and
# the models take the stand-in as the Liberty value of the pin, so the deck
# drives exactly that load. There the step rule stands at the cap with dt
# zero and dmp gives a ramp, so the deck and its t0 are checked with both.
set lumped [dict create name lumped driver {cell sg13g2_inv_1 pin A side {}} slew 174e-12 root n0 \
    nodes {n0 23.4e-15} resistors {} loads {{n0 sg13g2_inv_1 A}} wire_um 1 total 23.4e-15]

proc at_stand_in {model} {
    foreach edge {rise fall} {
        dict set model cells sg13g2_inv_1 receivers A $edge liberty [irpec::nets::stand_in]
    }
    return $model
}

test reference-lumped-1.0 {every rule into one capacitor gives the table's delay and slew within 0.5%} -body {
    set result [committed_result]
    set drivers [dict create step [at_stand_in [cell_driver step 1.0 $result]] \
        dmp [at_stand_in [cell_driver dmp 1.0 $result]] slope_x0.5 [at_stand_in [cell_driver slope 0.5 $result]]]
    set figures [irpec::reference::ramp typ_1p20V_25C $lumped $drivers [file join $reference_folder lumped]]
    set far {}
    dict for {variant edges} $figures {
        set table [dict create]
        foreach edge {rise fall} {
            set found [irpec::driver::lookup [dict get $drivers $variant] sg13g2_inv_1 A {} $edge 174e-12 23.4e-15]
            dict set table $edge delay [dict get $found delay]
            dict set table $edge slew [dict get $found slew]
        }
        dict for {edge kinds} [irpec::reference::errors $table $edges] {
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

test reference-lumped-1.1 {the ramp deck sets the Liberty value of each edge before its transient} -body {
    set model [cell_driver dmp 1.0 [committed_result]]
    set deck [dict get [irpec::reference::ramp_deck typ_1p20V_25C $lumped [dict create dmp $model]] deck]
    set expected [list [format "alter cpin1 = %.6g" [irpec::driver::receiver $model sg13g2_inv_1 A rise liberty]] \
        [format "alter cpin1 = %.6g" [irpec::driver::receiver $model sg13g2_inv_1 A fall liberty]]]
    list [deck_lines $deck {^cw|^cpin}] [expr {[deck_lines $deck {^alter cpin}] eq $expected}] \
        [lmap line [deck_lines $deck {^alterparam|^reset|^alter |^tran}] {
            string map {{[pwl]} {}} [join [lrange [split $line] 0 1]]
        }]
} -match glob -result {{{cw1 w_n0 0 1.98*e-14} {cpin1 w_n0 0 {pin1}}} 1\
    {{alter cpin1} {alter rdrive} {alter @vramp} tran {alter cpin1} {alter rdrive} {alter @vramp} tran}}

# ------------------------------------------------------------------------------
# One short net end to end
# ------------------------------------------------------------------------------
# 200 um of Metal2 adds 1.3 ps of Elmore delay, so the driver of the session's
# own tables must land within 5% or 2 ps of the cell with linear receivers.
test reference-net-1.0 {inv_1 into 200 um: the kept rule's driver is within 5% of the cell} -body {
    set net [irpec::nets::read [file join $cases inv_1_200um.net]]
    irpec::characterise::session sg13g2_inv_1 typ_1p20V_25C
    set result [irpec::liberty::read_result sg13g2_inv_1 typ_1p20V_25C]
    set folder [file join $reference_folder inv_1_200um]
    set model [cell_driver $irpec::driver::rule 1.0 $result]
    set reference [irpec::reference::cell typ_1p20V_25C $net $folder $model linear]
    set figures [irpec::reference::ramp typ_1p20V_25C $net [dict create $irpec::driver::rule $model] $folder]
    set errors [irpec::reference::errors $reference [dict get $figures $irpec::driver::rule]]
    set rows {}
    dict for {edge kinds} $errors {
        dict for {kind value} $kinds {
            lappend rows [dict create net inv_1_200um edge $edge kind $kind error $value]
        }
    }
    set worst [irpec::reference::worst $rows error]
    set real [irpec::reference::cell typ_1p20V_25C $net $folder $model real]
    list [dict get $reference far] [expr {abs([dict get $worst error]) < 5 ? "within" : $worst}] \
        [expr {[dict get $reference rise far_delay] > [dict get $reference rise delay]}] \
        [dict get $real far] [expr {[dict get $real fall far_delay] > [dict get $real fall delay]}] \
        [lsort [glob -tails -directory $folder reference_*.sp]]
} -result {n4 within 1 n4 1 {reference_linear.sp reference_real.sp}}

# mixed holds two loads on n1 and one on the root, so the root's load must
# read the root's own figures and the two on n1 the same ones.
test reference-net-2.0 {real receivers: each load's figures in the order of the loads, the far ones from its load} -body {
    set figures [irpec::reference::cell typ_1p20V_25C $mixed [file join $reference_folder mixed] {} real]
    set checks {}
    foreach edge {fall rise} {
        set edge_figures [dict get $figures $edge]
        lassign [dict get $edge_figures loads] first second root_load
        lappend checks [lmap load [dict get $edge_figures loads] {
            list [dict get $load node] [dict get $load cell] [dict get $load pin]
        }] \
            [expr {[dict get $root_load delay] == [dict get $edge_figures delay]
                   && [dict get $root_load slew] == [dict get $edge_figures slew]}] \
            [expr {[dict remove $first cell pin] eq [dict remove $second cell pin]}] \
            [expr {[dict get $edge_figures far_delay] == [dict get $first delay]
                   && [dict get $edge_figures far_slew] == [dict get $first slew]}] \
            [expr {[dict get $first delay] > [dict get $edge_figures delay]}]
    }
    list [dict get $figures far] {*}$checks
} -result {n1 {{n1 sg13g2_xnor2_1 A} {n1 sg13g2_o21ai_1 B1} {n0 sg13g2_nand2_2 B}} 1 1 1 1\
    {{n1 sg13g2_xnor2_1 A} {n1 sg13g2_o21ai_1 B1} {n0 sg13g2_nand2_2 B}} 1 1 1 1}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
test reference-refuse-1.0 {a folder without nets is refused} -body {
    file mkdir [file join $reference_folder empty]
    irpec::reference::nets [file join $reference_folder empty]
} -returnCodes error -match glob -result {reference: no nets in */empty}

test reference-refuse-1.1 {a garbled net file is refused} -body {
    set folder [file join $reference_folder garbled]
    file mkdir $folder
    irpec::write_file [file join $folder broken.net] "name broken\nslew \{60e-12\n"
    irpec::reference::nets $folder
} -returnCodes error -match glob -result {nets: line 2 of */broken.net is not a key and one value}

test reference-refuse-1.2 {a net without nodes is refused} -body {
    irpec::reference::cell typ_1p20V_25C [dict remove $lumped nodes] [file join $reference_folder refused] {} real
} -returnCodes error -result {reference: net lumped has no nodes}

test reference-refuse-1.3 {a node name that a deck cannot hold is refused} -body {
    set net [dict replace $lumped root {n(0)} nodes {n(0) 23.4e-15}]
    irpec::reference::cell typ_1p20V_25C $net [file join $reference_folder refused] {} real
} -returnCodes error -result {reference: node n(0) of net lumped cannot go into a deck}

test reference-refuse-1.4 {a resistor without a positive resistance is refused} -body {
    set net [dict replace $lumped nodes {n0 20e-15 n1 5e-15} resistors {{n0 n1 -25}}]
    irpec::reference::ramp typ_1p20V_25C $net {} [file join $reference_folder refused]
} -returnCodes error -result {reference: resistor {n0 n1 -25} of net lumped is not two nodes and a positive resistance}

test reference-refuse-1.5 {a driver model without the net's timing group names the net and variant} -body {
    set drivers [dict create slope [dict create corner typ_1p20V_25C attributes $attributes \
        cells [dict create sg13g2_inv_1 [dict create groups {} receivers [pin_receivers A 3.5e-15 3.5e-15]]]]]
    irpec::reference::ramp typ_1p20V_25C $lumped $drivers [file join $reference_folder refused]
} -returnCodes error -result {reference: net lumped, slope rise: no driver at a converged Ceff (driver: sg13g2_inv_1 has no timing group from A)}

test reference-refuse-1.6 {a driver model without the receivers' charges names the net and variant} -body {
    set drivers [dict create slope [dict create corner typ_1p20V_25C attributes $attributes cells {}]]
    irpec::reference::ramp typ_1p20V_25C $lumped $drivers [file join $reference_folder refused]
} -returnCodes error -result {reference: net lumped, slope rise: no Liberty receivers (driver: no receiver charges of sg13g2_inv_1 at typ_1p20V_25C)}

test reference-refuse-1.7 {a run that misses a measure fails and names the net} -body {
    set deck "* no transient\n.control\necho irpec-point reference\nquit\n.endc\n.end\n"
    irpec::reference::run [file join $reference_folder missing] reference $deck {reference {mid1}} open
} -returnCodes error -match glob -result {reference: net open: measure: mid1 missing at point reference; deck *}

test reference-refuse-1.8 {a side state that is no arc of the driver is refused} -body {
    set net [dict replace $lumped driver {cell sg13g2_nand2_2 pin A side {B 0}}]
    irpec::reference::cell typ_1p20V_25C $net [file join $reference_folder refused] {} real
} -returnCodes error -result {reference: net lumped has no arc of sg13g2_nand2_2 from A with side {B 0}}

# A level of twice the supply stands for a crossing that never comes inside
# the run, and ngspice's own failure of the measure is read.
test reference-refuse-2.0 {a load whose crossing never comes fails with the net, the load, the edge, the deck and the log} -setup {
    rename irpec::reference::cell_deck irpec::reference::cell_deck_kept
    proc irpec::reference::cell_deck {args} {
        set built [irpec::reference::cell_deck_kept {*}$args]
        dict set built deck [regsub -line {^(meas tran load2_mid2 when v\(\w+\))=\S+} [dict get $built deck] {\1=2.4}]
        return $built
    }
} -body {
    set fanout [irpec::nets::read [file join $cases heldout inv_1_fanout.net]]
    irpec::reference::cell typ_1p20V_25C $fanout [file join $reference_folder never] {} real
} -cleanup {
    rename irpec::reference::cell_deck {}
    rename irpec::reference::cell_deck_kept irpec::reference::cell_deck
} -returnCodes error -match glob -result {reference: net inv_1_fanout, load n6 (sg13g2_nand2_2 A), rise edge: no crossing within the run (measure: ngspice reports "*load2_mid2*" at line *; deck */never/reference_real.sp, log */never/reference_real.log)}

test reference-refuse-2.1 {a load measure that the reader finds missing names its load, any other measure only the net} -body {
    set fanout [irpec::nets::read [file join $cases heldout inv_1_fanout.net]]
    set built [irpec::reference::cell_deck typ_1p20V_25C $fanout {} real]
    set deck "* no transient\n.control\necho irpec-point reference\nquit\n.endc\n.end\n"
    lmap name {load3_high1 mid1} {
        catch {irpec::reference::run [file join $reference_folder cut] reference $deck \
            [dict create reference [list $name]] inv_1_fanout} message
        irpec::reference::missed $fanout $built $message
    }
} -match glob -result {{reference: net inv_1_fanout, load n7 (sg13g2_xnor2_1 A), fall edge: no crossing within the run (measure: load3_high1 missing at point reference; deck */cut/reference.sp, log */cut/reference.log)} {reference: net inv_1_fanout: measure: mid1 missing at point reference; deck */cut/reference.sp, log */cut/reference.log}}

proc irpec::cache::folder {} $reference_cache_body
cleanupTests
