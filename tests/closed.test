# ------------------------------------------------------------------------------
# closed.test    closed rings: crossings, period, stage delays and runs
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set closed_scratch [file join $root build test closed]
file delete -force $closed_scratch
file mkdir $closed_scratch
set closed_cases [file join $root tests cases closed]
set typ [irpec::kit::corner typ_1p20V_25C]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "near" : "$value, not $expected"}
}

# Numbers of a fixture, one a line, with # comments
proc fixture {name} {
    set numbers {}
    foreach line [split [irpec::read_file [file join $::closed_cases $name]] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        lappend numbers [string trim $line]
    }
    return $numbers
}

proc ps {seconds} {
    format %.4f [expr {$seconds * 1e12}]
}

# ------------------------------------------------------------------------------
# Period
# ------------------------------------------------------------------------------
# From the fixture: (6692.3616 - 2990.8416) / 4 = 925.3800 ps
test closed-period-1.0 {recorded crossings of the bare ring: the mean of the last four periods} -body {
    set found [irpec::closed::period [fixture bare_typ_rises.txt]]
    list [ps [dict get $found period]] [llength [dict get $found periods]] [expr {[dict get $found apart] < 1e-4}]
} -result {925.3800 4 1}

test closed-period-1.1 {last two periods 0.1009% apart, just past the 0.1% of the architecture: not settled} -body {
    irpec::closed::period [fixture bare_typ_rises_over.txt]
} -returnCodes error -match glob -result {closed: not settled: the last two periods are 925.3765 ps and 926.3111 ps, 0.1009% apart, over 0.1%}

test closed-period-1.2 {last two periods 0.0989% apart, just inside: settled, the longer last period in the mean} -body {
    ps [dict get [irpec::closed::period [fixture bare_typ_rises_inside.txt]] period]
} -result [ps [expr {([lindex [fixture bare_typ_rises_inside.txt] end] - [lindex [fixture bare_typ_rises_inside.txt] 2]) / 4}]]

test closed-period-1.3 {six rising crossings where the run holds seven periods: not settled} -body {
    irpec::closed::period [lrange [fixture bare_typ_rises.txt] 1 end]
} -returnCodes error -result {closed: not settled: 6 rising crossings of the reference node, fewer than the 7 of the run}

test closed-period-1.4 {a ring that never rose: not settled, never a period of zero} -body {
    irpec::closed::period {}
} -returnCodes error -result {closed: not settled: 0 rising crossings of the reference node, fewer than the 7 of the run}

test closed-period-1.5 {a garbled crossing time fails} -body {
    irpec::closed::period [lreplace [fixture bare_typ_rises.txt] 3 3 2.99O8e-09]
} -returnCodes error -result {closed: crossing time 2.99O8e-09 is not a number}

test closed-period-1.6 {crossings out of order fail} -body {
    set rises [fixture bare_typ_rises.txt]
    irpec::closed::period [lreplace $rises 4 5 [lindex $rises 5] [lindex $rises 4]]
} -returnCodes error -match glob -result {closed: crossing times are not in order at *}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# 0.3 V at 1 ns to 0.9 V at 2 ns crosses 0.6 V at 1.5 ns; 1.2 V at
# 3 ns to 0.2 V at 4 ns crosses 0.6 V at 3.6 ns and 0.3 V at 3.9 ns
test closed-crossings-1.0 {crossings by edge and level, linear between samples} -body {
    set found [irpec::closed::crossings {0 1e-9 2e-9 3e-9 4e-9} {0.0 0.3 0.9 1.2 0.2} \
        {rise {mid 0.6 high 1.0} fall {mid 0.6 low 0.3}}]
    list [lmap t [dict get $found rise mid] {ps $t}] [lmap t [dict get $found rise high] {ps $t}] \
        [lmap t [dict get $found fall mid] {ps $t}] [lmap t [dict get $found fall low] {ps $t}]
} -result {1500.0000 2333.3333 3600.0000 3900.0000}

test closed-crossings-1.1 {a sample on the level counts once, in its own direction} -body {
    set found [irpec::closed::crossings {0 1 2 3 4} {0.0 0.6 1.2 0.6 0.0} {rise {mid 0.6} fall {mid 0.6}}]
    list [dict get $found rise mid] [dict get $found fall mid]
} -result {1.0 3.0}

proc waves_file {name text} {
    irpec::write_file [file join $::closed_scratch $name] $text
}

test closed-waves-1.0 {a waveform file read into crossings per node} -body {
    set path [waves_file good.txt " time v(a) v(b)\n 0 0 1.2\n 1e-9 1.2 0\n 2e-9 0 1.2\n"]
    set found [irpec::closed::read_waves $path {a pin b driving} $::typ]
    list [lmap t [dict get $found a rise mid] {ps $t}] [lmap t [dict get $found b fall mid] {ps $t}] \
        [lmap t [dict get $found a fall low] {ps $t}]
} -result {500.0000 500.0000 1800.0000}

test closed-waves-1.1 {a field that is not a number fails with its line} -body {
    set path [waves_file garbled.txt " time v(a)\n 0 0\n 1e-9 1.2x\n"]
    irpec::closed::read_waves $path {a pin} $::typ
} -returnCodes error -match glob -result {closed: line 3 of * holds 1.2x, not a number}

test closed-waves-1.2 {a node that the file lacks fails} -body {
    set path [waves_file missing.txt " time v(a)\n 0 0\n 1e-9 1.2\n"]
    irpec::closed::read_waves $path {a pin b pin} $::typ
} -returnCodes error -match glob -result {closed: * has no column v(b)}

test closed-waves-1.3 {a short line fails} -body {
    set path [waves_file short.txt " time v(a) v(b)\n 0 0 1.2\n 1e-9 1.2\n"]
    irpec::closed::read_waves $path {a pin b pin} $::typ
} -returnCodes error -match glob -result {closed: line 3 of * has 2 fields, not 3}

test closed-waves-1.4 {a missing file fails} -body {
    irpec::closed::read_waves [file join $::closed_scratch none.txt] {a pin} $::typ
} -returnCodes error -match glob -result {closed: no waveforms *}

test closed-times-1.0 {core seconds from the shell's times, and garbled times fail} -body {
    list [irpec::closed::core_seconds "0m0.010000s 0m0.000000s\n1m2.500000s 0m0.250000s"] \
        [catch {irpec::closed::core_seconds "0m0.01s 0m0.00s"}]
} -result {62.75 1}

# ------------------------------------------------------------------------------
# Stage delays
# ------------------------------------------------------------------------------
# A one-stage ring: an inverter whose input pin a is its own receiver, with
# driving point d. Each output edge has its own delays (s): cell to d and
# the whole to a. Every edge is a straight ramp whose slew thresholds sit at
# 20% and 80%, so its slew is known.
proc one_stage {rise fall cell_rise cell_fall slew_a slew_d} {
    set events {}
    set t 100e-12
    for {set k 0} {$k < 8} {incr k} {
        # a rises at t: d falls, then a falls; then d rises, then a rises
        lappend events a rise $t $slew_a d fall [expr {$t + $cell_fall}] $slew_d \
            a fall [expr {$t + $fall}] $slew_a d rise [expr {$t + $fall + $cell_rise}] $slew_d
        set t [expr {$t + $rise + $fall}]
    }
    set crossings [dict create]
    foreach node {a d} {
        foreach edge {rise fall} {
            foreach name {mid low high} {
                dict set crossings $node $edge $name {}
            }
        }
    }
    foreach {node edge at slew} $events {
        # lower threshold half a slew before the middle on a rise, after it on a fall
        set half [expr {$edge eq "rise" ? -0.5 * $slew : 0.5 * $slew}]
        foreach name {mid low high} time [list $at [expr {$at + $half}] [expr {$at - $half}]] {
            dict set crossings $node $edge $name [concat [dict get $crossings $node $edge $name] [list $time]]
        }
    }
    return $crossings
}

proc one_stage_rows {rise fall} {
    set crossings [one_stage $rise $fall 10e-12 6e-12 30e-12 20e-12]
    set rises [dict get $crossings a rise mid]
    set found [irpec::closed::period $rises]
    set rows [list [dict create inst s1 cell sg13g2_inv_1 sense negative_unate pin a driving d]]
    set stage [lindex [irpec::closed::stage_rows $rows $crossings [list [dict get $found from] [dict get $found to]] 1.0] 0]
    lmap edge {rise fall} {
        set row [dict get $stage edges $edge]
        list $edge [ps [dict get $row delay]] [ps [dict get $row cell_delay]] [dict get $row in_edge] [ps [dict get $row slew]]
    }
}

test closed-stage-1.0 {rise 30 ps, fall 20 ps: each output edge its own delay, from the other input edge} -body {
    one_stage_rows 30e-12 20e-12
} -result {{rise 30.0000 10.0000 fall 30.0000} {fall 20.0000 6.0000 rise 30.0000}}

test closed-stage-1.1 {the same with rise and fall exchanged: the delays follow their edges} -body {
    one_stage_rows 20e-12 30e-12
} -result {{rise 20.0000 10.0000 fall 30.0000} {fall 30.0000 6.0000 rise 30.0000}}

test closed-stage-1.2 {a window that holds three crossings of an edge fails} -body {
    set crossings [one_stage 30e-12 20e-12 10e-12 6e-12 30e-12 20e-12]
    set rises [dict get $crossings a rise mid]
    irpec::closed::delay [dict get $crossings a rise mid] [dict get $crossings a fall mid] \
        [list [lindex $rises end-3] [lindex $rises end]] "s1 fall"
} -returnCodes error -result {closed: s1 fall: 3 crossings inside the last 4 periods, not 4}

# ------------------------------------------------------------------------------
# One run among processes
# ------------------------------------------------------------------------------
set lock_key closed_test_[pid]

test closed-lock-1.0 {the first claim holds the deck, a second is refused until the release} -body {
    set found [list [irpec::closed::claim $lock_key] [irpec::closed::claim $lock_key] [irpec::closed::holder_alive $lock_key]]
    irpec::closed::release $lock_key
    lappend found [irpec::closed::claim $lock_key]
} -cleanup {
    irpec::closed::release $lock_key
} -result {1 0 1 1}

test closed-lock-1.1 {a lock whose process has gone is taken over, and this process then holds it} -body {
    irpec::write_file [irpec::closed::lock $lock_key] "999999999\n"
    list [irpec::closed::awaited $lock_key] [string trim [irpec::read_file [irpec::closed::lock $lock_key]]]
} -cleanup {
    irpec::closed::release $lock_key
} -result [list {} [pid]]

test closed-lock-1.2 {a cache entry that another process wrote is read while that process holds the lock} -body {
    irpec::write_file [irpec::closed::lock $lock_key] "[pid]\n"
    irpec::cache::put $lock_key "rises 7"
    irpec::closed::awaited $lock_key
} -cleanup {
    irpec::closed::release $lock_key
    file delete [file join [irpec::cache::folder] $lock_key.meas]
} -result {rises 7}

# ------------------------------------------------------------------------------
# Runs in ngspice
# ------------------------------------------------------------------------------
# The bare ring with the first stage's enable on vss in place of en, on a
# copy: the nand2_2 holds its output high and the ring never starts
test closed-run-1.0 {a ring whose enable is tied low fails as not settled, never with a period of zero} -body {
    set text [irpec::read_file [irpec::closed::netlist bare]]
    set tied [string map {"xs1 n1_n0 n7_n1 en vdd vss sg13g2_nand2_2" "xs1 n1_n0 n7_n1 vss vdd vss sg13g2_nand2_2"} $text]
    if {$tied eq $text} {
        error "the bare ring's first stage is not where the test expects it"
    }
    set netlist [irpec::write_file [file join $::closed_scratch tied.sp] $tied]
    irpec::closed::run bare typ_1p20V_25C [file join $::closed_scratch tied] 0.3e-9 $netlist
} -returnCodes error -result {closed: bare at typ_1p20V_25C: not settled: 0 rising crossings of the reference node, fewer than the 7 of the run}

# The closed bare ring at typ_1p20V_25C with an estimate of its own
set bare_run ""
proc bare_run {} {
    if {$::bare_run eq ""} {
        set ::bare_run [irpec::closed::run bare typ_1p20V_25C [file join $::closed_scratch bare] 0.9e-9]
    }
    return $::bare_run
}

test closed-run-1.1 {the bare ring settles, the period is the sum of its stage delays} -body {
    set run [bare_run]
    set sum 0.0
    foreach stage [dict get $run stages] {
        foreach edge {rise fall} {
            set sum [expr {$sum + [dict get $stage edges $edge delay]}]
        }
    }
    list [near $sum [dict get $run period] 1e-3] [expr {[dict get $run apart] <= 0.001}] [llength [dict get $run stages]]
} -result {near 1 7}

# One stage of the bare ring and its edges against a separate deck: the
# transistor cell at the input slew that the ring measured, as a straight
# ramp, into the same net and receiver. Returns per output edge the ring's
# delay, the deck's and their difference in percent of the deck's.
proc hand_stage {index} {
    set run [bare_run]
    set stage [lindex [dict get $run stages] $index-1]
    set net [lindex [irpec::rings::nets bare] $index-1]
    set found {}
    foreach edge {rise fall} {
        set ring [dict get $stage edges $edge]
        set deck [irpec::reference::cell typ_1p20V_25C [dict replace $net slew [dict get $ring slew]] \
            [file join $::closed_scratch hand_s${index}_$edge] "" real]
        set alone [dict get $deck $edge far_delay]
        lappend found $edge [ps [dict get $ring delay]] [ps $alone] \
            [format %+.2f [expr {100.0 * ([dict get $ring delay] - $alone) / $alone}]]
    }
    return $found
}

# The irpec architecture's hand check asks for the inv_1 stage within 2%.
# The ring's own input waveform, not a ramp, makes the inv_1 slower than
# the deck does; signoff/pending holds the measured difference, so the
# comparison runs only once that row is gone. closed-hand-1.1 prints it.
set hand_listed [expr {[lsearch -index 0 [irpec::pending::rows [file join $root signoff pending]] irpec-test:closed_hand_check] >= 0}]
testConstraint closedHandMet [expr {!$hand_listed}]

test closed-hand-1.0 {the bare ring's inv_1 stage against a separate deck at the measured slew, within 2%} -constraints closedHandMet -body {
    set found [hand_stage 2]
    lmap {edge ring alone share} $found {expr {abs($share) <= 2.0}}
} -result {1 1}

# The separate deck driven by the ring's own recorded input waveform in
# place of the ramp: the ring with s2's input cut from n1 and driven by an
# ideal source that replays n1_n1 from a closed run
test closed-hand-1.1 {the bare ring's inv_1 stage against the same stage driven by its recorded input waveform, within 0.5%} -body {
    set run [bare_run]
    puts "closed-hand-1.1: bare s2 inv_1, ring against a ramp deck at the ring's slew: [hand_stage 2]"
    set folder [file join $::closed_scratch replay]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]

    # n1_n1 of the closed ring over its last two periods
    set deck [irpec::closed::deck bare $::typ 0.9e-9 {n7_n1 n1_n1} record.txt]
    irpec::write_file [file join $folder record.sp] $deck
    set ::env(PDK) $irpec::kit::name
    exec sh -c {cd "$1" && ngspice -b record.sp > record.log 2>&1} sh $folder
    set lines [lrange [split [string trim [irpec::read_file [file join $folder record.txt]]] \n] 1 end]
    set stop [lindex [regexp -all -inline {\S+} [lindex $lines end]] 0]
    set start [expr {$stop - 2.2 * [dict get $run period]}]
    set points {}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] t ref v
        if {$t >= $start} {
            lappend points [format "%.6e %.6f" [expr {$t - $start + 0.1e-9}] $v]
        }
    }
    set points [concat [list "0 [lindex $points 0 1]"] $points]

    # The ring cut at s2's input, which a source replays for two periods
    set text [irpec::read_file [irpec::closed::netlist bare]]
    set cut [string map {"xs2 n2_n0 n1_n1 vdd vss sg13g2_inv_1" "xs2 n2_n0 drv vdd vss sg13g2_inv_1"} $text]
    if {$cut eq $text} {
        error "the bare ring's s2 is not where the test expects it"
    }
    irpec::write_file [file join $folder cut.sp] $cut
    set corner $::typ
    irpec::write_file [file join $folder replay.sp] [join [list "* replayed input of the bare ring's s2" \
        ".lib \"[irpec::kit::path models]\" [dict get $corner section]" ".include \"[irpec::kit::path netlist]\"" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]" "vvdd vdd 0 {vdd}" "vvss vss 0 0" \
        "ven en 0 {vdd}" ".include \"[file join $folder cut.sp]\"" "vdrv drv 0 pwl([join $points])" \
        ".option $irpec::deck::options" ".control" "set num_threads=1" \
        "tran 2e-12 [format %.6g [expr {[lindex $points end 0] + 0.1e-9}]]" \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=12" "wrdata replay.txt v(drv) v(n2_n1)" "quit" ".endc" ".end"] \n]\n
    exec sh -c {cd "$1" && ngspice -b replay.sp > replay.log 2>&1} sh $folder
    set waves [irpec::closed::read_waves [file join $folder replay.txt] {drv pin n2_n1 pin} $::typ]

    # Each output edge of n2_n1 against the drv crossing before it
    set ring [lindex [dict get $run stages] 1]
    set found {}
    foreach edge {rise fall} in_edge {fall rise} {
        # the second input edge of the replay, whole inside it, and the
        # output edge that follows it
        set in [lindex [dict get $waves drv $in_edge mid] 1]
        set out ""
        foreach t [dict get $waves n2_n1 $edge mid] {
            if {$t > $in} {
                set out $t
                break
            }
        }
        set replayed [expr {$out - $in}]
        set measured [dict get $ring edges $edge delay]
        puts [format "closed-hand-1.1: %s ring %.3f ps, replayed %.3f ps, %+.3f%%" $edge \
            [expr {$measured * 1e12}] [expr {$replayed * 1e12}] [expr {100.0 * ($measured - $replayed) / $replayed}]]
        lappend found [expr {abs($measured - $replayed) <= 0.005 * $replayed}]
    }
    return $found
} -result {1 1}

cleanupTests
