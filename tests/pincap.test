# ------------------------------------------------------------------------------
# pincap.test    pin capacitance and receiver charges against separate ngspice
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec
source [file join $root tests edge.tcl]
set test_edge [use_test_edge]

set pincap_corner      typ_1p20V_25C
set pincap_folder      [file join $root build test pincap]
set pincap_tolerance   0.005
set receiver_tolerance 0.01

# Index slews of the separate decks' edges (s): the smallest, at which the
# pin capacitance is measured, the kit's smallest and a slow one
set least_slew         6e-12
set fast_slew          18.6e-12
set slow_slew          329.4e-12

# Written capacitance of pin B in farads
proc written_capacitance {text edge scale} {
    if {![regexp {pin \(B\) \{([^\}]*)\}} $text -> body]
        || ![regexp "${edge}_capacitance : (\\S+);" $body -> value]} {
        error "no ${edge}_capacitance of pin B in the written cell"
    }
    expr {$value * $scale}
}

# ------------------------------------------------------------------------------
# Test edge in spans
# ------------------------------------------------------------------------------
# Points of the test edge as times in spans from its start and shares of the
# swing. The rails lie one interval before the first share and one after the
# last, so the edge starts at share 0 and reaches share 1 at 0.2518 + 3.818 +
# 0.252 = 4.3218 spans.
proc edge_points {waveform} {
    set times [dict get $waveform times]
    set lead [expr {[lindex $times 1] - [lindex $times 0]}]
    set tail [expr {[lindex $times end] - [lindex $times end-1]}]
    set points [list [list 0.0 0.0]]
    foreach time $times share [dict get $waveform shares] {
        lappend points [list [expr {$lead + $time}] $share]
    }
    lappend points [list [expr {$lead + [lindex $times end] + $tail}] 1.0]
}

# Time in spans at which the edge has made a share of its swing. The
# thresholds used here are shares of the waveform, so no interpolation is
# needed: 0.2 at 1.6608 spans, 0.5 at 2.1608 and 0.8 at 2.6608.
proc edge_crossing {share} {
    foreach point [edge_points $::test_edge] {
        lassign $point time listed
        if {abs($listed - $share) < 1e-12} {
            return $time
        }
    }
    error "share $share is no point of the test edge"
}

proc edge_length {} {
    lindex [edge_points $::test_edge] end 0
}

# ------------------------------------------------------------------------------
# Separate simulation
# ------------------------------------------------------------------------------
# Each deck holds two copies of nand2_2 with A held high, one driven by a
# rising and one by a falling edge at pin B, each through a 0 V source used
# as an ammeter. The edges are plain PWL sources of the test edge's points
# at a span of an index slew, starting at 100 ps from the operating point.
#
# The least deck's edges span 6 ps and last 25.93 ps. They give the pin
# capacitance: the charge from 100 ps to the output's far slew threshold
# (0.24 V falling, 0.96 V rising) or the edge's end at 125.93 ps, whichever
# is later. It runs at a step of 0.05 ps at most, as the edges are short.
#
# The fast deck's edges span 18.6 ps. The receiver charges run from the
# start of the edge to the input's first slew threshold at 130.89 ps (0.24 V
# rising, 0.96 V falling, a step of 0.24 V), to its 50% crossing at 140.19 ps
# (a step of 0.6 V) and to its later slew threshold at 149.49 ps (0.96 V
# rising, 0.24 V falling, a step of 0.96 V).
#
# The slow deck's edges span 329.4 ps and last 1423.6 ps. They give the
# receiver charges to the 50% crossing at 811.77 ps and to the later slew
# threshold at 976.47 ps.
set separate_start 100e-12

# Values of a PWL source for the test edge from one level to another
proc separate_source {span from to} {
    set values [list 0 $from]
    foreach point [edge_points $::test_edge] {
        lassign $point time share
        lappend values [format %.10g [expr {$::separate_start + $time * $span}]] \
            [format %.6g [expr {$from + $share * ($to - $from)}]]
    }
    return $values
}

# Time at which the separate deck's edge has made a share of its swing
proc separate_crossing {span share} {
    format %.10g [expr {$::separate_start + [edge_crossing $share] * $span}]
}

# One deck of both edges at a span, run in a folder of its own. Its measures
# name the copy's nodes: drive_rise, y_rise, vsense_rise and the like.
proc separate_deck {name span step stop measures} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set lines [list "* nand2_2 pin B charge over a rising and a falling edge" \
        ".lib \"[file join $kit libs.tech ngspice models cornerMOSlv.lib]\" mos_tt" \
        ".include \"[file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\"" \
        ".temp 25" "" "vvdd vdd 0 1.2" "vvss vss 0 0" "va a 0 1.2"]
    foreach edge {rise fall} from {0 1.2} to {1.2 0} {
        lappend lines "vinput_$edge drive_$edge 0 pwl([join [separate_source $span $from $to]])" \
            "vsense_$edge drive_$edge b_$edge 0" \
            "xdut_$edge y_$edge a b_$edge vdd vss sg13g2_nand2_2" \
            "cload_$edge y_$edge 0 1f"
    }
    lappend lines "" ".control" "set num_threads=1" [format "tran %.6g %.6g 0 %.6g" [expr {$step / 5}] $stop $step] {*}$measures quit .endc .end

    set folder [file join $::pincap_folder $name]
    file mkdir $folder
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $folder
    set stream [open [file join $folder $name.sp] w]
    puts $stream [join $lines \n]
    close $stream
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name
    set log [file join $folder $name.log]
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {[regexp -line -nocase {^.*(error|failed).*$} $text line]} {
        error "ngspice reports \"$line\" in $log"
    }
    set values [dict create]
    foreach line $measures {
        set measure [lindex $line 2]
        if {![regexp -line "^$measure\\s+=\\s+(\\S+)" $text -> value]} {
            error "no $measure in $log"
        }
        dict set values $measure $value
    }
    return $values
}

# Pin capacitance and receiver charges of pin B in farads, positive on both
# edges, the charges at the fast and at the slow edge
proc separate_run {} {
    file delete -force $::pincap_folder
    file mkdir $::pincap_folder
    set start $::separate_start

    # Pin capacitance
    set end [format %.10g [expr {$start + [edge_length] * $::least_slew}]]
    set least [separate_deck least $::least_slew 0.05e-12 1e-9 [list \
        "meas tran yfall when v(y_rise)=0.24 fall=1 td=$start" \
        "meas tran qinputrise integ i(vsense_rise) from=$start to=$end" \
        "meas tran qoutrise integ i(vsense_rise) from=$start to=\$&yfall" \
        "meas tran yrise when v(y_fall)=0.96 rise=1 td=$start" \
        "meas tran qinputfall integ i(vsense_fall) from=$start to=$end" \
        "meas tran qoutfall integ i(vsense_fall) from=$start to=\$&yrise"]]
    dict with least {}
    set rise [expr {$yfall > $end ? $qoutrise : $qinputrise}]
    set fall [expr {$yrise > $end ? $qoutfall : $qinputfall}]

    # Receiver charges at the fast edge
    set measures {}
    foreach edge {rise fall} {
        foreach kind {first delay slew} share {0.2 0.5 0.8} {
            lappend measures "meas tran q$kind$edge integ i(vsense_$edge) from=$start\
                to=[separate_crossing $::fast_slew $share]"
        }
    }
    set fast [separate_deck fast $::fast_slew 0.5e-12 1e-9 $measures]

    # Receiver charges at the slow edge
    set measures {}
    foreach edge {rise fall} {
        foreach kind {delay slew} share {0.5 0.8} {
            lappend measures "meas tran qslow$kind$edge integ i(vsense_$edge) from=$start\
                to=[separate_crossing $::slow_slew $share]"
        }
    }
    set slow [separate_deck slow $::slow_slew 0.5e-12 2e-9 $measures]
    dict with fast {}
    dict with slow {}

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
    edge_session sg13g2_nand2_2 $pincap_corner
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
    edge_session sg13g2_inv_1 $pincap_corner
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
# Receiver charges at a slower edge
# ------------------------------------------------------------------------------
test pincap-slow-1.0 {the slow edge is the test edge at an index slew of nand2_2, as long as the separate deck's} -body {
    set slews [dict get $result grid slews]
    set slow_index [lsearch -exact [lmap slew $slews {expr {abs($slew / $slow_slew - 1) < 1e-9}}] 1]
    set corner [irpec::kit::corner $pincap_corner]
    list $slow_index [format %.6g [expr {[lindex $slews $slow_index] * 1e12}]] \
        [format %.6g [expr {[irpec::waveform::length [irpec::characterise::input_edge $corner $slow_slew]] * 1e12}]] \
        [format %.6g [expr {[edge_length] * $slow_slew * 1e12}]]
} -result {6 329.4 1423.6 1423.6}

proc slow_comparison {edge} {
    set session [lindex [dict get $::result receivers B $edge delay] $::slow_index]
    set separate [dict get $::separate slow $edge delay]
    puts [format "nand2_2 B %-4s delay threshold at %.1f ps  session %.4f fF  separate %.4f fF  %+.2f%%" \
        $edge [expr {$::slow_slew * 1e12}] [expr {$session * 1e15}] [expr {$separate * 1e15}] \
        [expr {100 * ($session / $separate - 1)}]]
    within $session $separate $::receiver_tolerance
}

test pincap-slow-1.1 {rise charge of pin B to the delay threshold at the slow edge within 1% of the separate run} -body {
    slow_comparison rise
} -result within

test pincap-slow-1.2 {fall charge of pin B to the delay threshold at the slow edge within 1% of the separate run} -body {
    slow_comparison fall
} -result within

test pincap-slow-2.0 {at the slow edge rise and fall lie over 2% apart, and each misses the other edge and the fast edge} -body {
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
} -result {rise first 13 grows rise delay 13 grows rise slew 13 grows fall first 13 grows fall delay 13 grows fall slew 13 grows}

cleanupTests
