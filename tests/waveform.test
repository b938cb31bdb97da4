# ------------------------------------------------------------------------------
# waveform.test    gate edge: normalisation, chain runs and waveform files
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set waveform_scratch [file join $root build test waveform]
file delete -force $waveform_scratch
file mkdir $waveform_scratch

# Scratch cache, so that every chain run of this file runs in ngspice
set waveform_cache_body [info body irpec::cache::folder]
proc irpec::cache::folder {} [list return [file join $waveform_scratch cache]]
set waveform_cases [file join $root tests cases waveform]
set typ [irpec::kit::corner typ_1p20V_25C]
set header_thresholds {lower 0.2 upper 0.8 delay 0.5}

# Largest difference between two lists of numbers
proc largest_apart {first second} {
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

proc rounded_list {values} {
    lmap value $values {format %.6g $value}
}

# Samples of vdd (1 - exp(-t/tau)), or of vdd exp(-t/tau) for a fall, every
# thousandth of tau up to eight tau
proc exponential {edge tau vdd} {
    set times {}
    set volts {}
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * $tau / 1000.0}]
        set share [expr {1.0 - exp(-$t / $tau)}]
        lappend times $t
        lappend volts [expr {$vdd * ($edge eq "rise" ? $share : 1.0 - $share)}]
    }
    list $times $volts
}

# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------
test waveform-thresholds-1.0 {the header's rising thresholds as shares} -body {
    rounded_list [dict values [irpec::waveform::thresholds [dict get $typ attributes] rise]]
} -result {0.2 0.8 0.5}

test waveform-thresholds-1.1 {falling thresholds are shares of the transition made: 70% to 10% of the supply are shares 0.3 to 0.9} -body {
    set attributes {slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_fall 70 input_threshold_pct_fall 40}
    set found [irpec::waveform::thresholds $attributes fall]
    list [format %.6g [dict get $found lower]] [format %.6g [dict get $found upper]] [format %.6g [dict get $found delay]]
} -result {0.3 0.9 0.6}

# ------------------------------------------------------------------------------
# Normalisation
# ------------------------------------------------------------------------------
# Hand calculation: the edge 1 - exp(-t/tau) reaches a share at
# -tau ln(1 - share), so its span from 0.2 to 0.8 is tau (ln 5 - ln 1.25) =
# tau ln 4, and its delay threshold lies at tau ln 2. The normalised time is
# -ln(1 - share)/ln 4 - 1/2: -0.496384 at 0.005, 0 at 0.5, 1.160964 at 0.9,
# 2.821928 at 0.99.
set exponential_expected [lmap share $irpec::waveform::shares {expr {-log(1.0 - $share) / log(4.0) - 0.5}}]

test waveform-normalise-1.0 {a rising exponential edge lies within 1e-4 spans of the hand calculation} -body {
    lassign [exponential rise 20e-12 1.2] times volts
    set found [irpec::waveform::normalise $times $volts 0.0 1.2 $header_thresholds "test edge"]
    list [expr {[largest_apart $found $exponential_expected] < 1e-4}] \
        [format %.4f [lindex $found 0]] [format %.4f [lindex $found 12]] [format %.4f [lindex $found 15]]
} -result {1 -0.4964 1.1610 2.8219}

test waveform-normalise-1.1 {a falling exponential edge gives the same times from vdd to 0} -body {
    lassign [exponential fall 20e-12 1.2] times volts
    set found [irpec::waveform::normalise $times $volts 1.2 0.0 \
        [irpec::waveform::thresholds [dict get $typ attributes] fall] "test edge"]
    expr {[largest_apart $found $exponential_expected] < 1e-4}
} -result 1

test waveform-normalise-1.2 {the edge at twice its time constant still normalises to the same times} -body {
    lassign [exponential rise 40e-12 1.2] times volts
    set found [irpec::waveform::normalise $times $volts 0.0 1.2 $header_thresholds "test edge"]
    expr {[largest_apart $found $exponential_expected] < 1e-4}
} -result 1

test waveform-normalise-1.3 {a rising edge read as a falling one fails at its delay threshold} -body {
    lassign [exponential rise 20e-12 1.2] times volts
    irpec::waveform::normalise $times $volts 1.2 0.0 $header_thresholds "typ_1p20V_25C, swapped edge,"
} -returnCodes error -result {waveform: typ_1p20V_25C, swapped edge, never reaches share 0.5, its delay threshold}

# Hand calculation: the edge rises to 0.008, falls to -0.12 at t = 2 and
# rises at 0.1 a unit to 1 at t = 13.2, dips to 0.985 at 14 and is back at 1
# at 15. It crosses 0.005 upwards at 0.625 and again at 3.25, has its delay
# threshold at 8.2 and its slew thresholds at 5.2 and 11.2, so a share s
# lies at (10 s - 5)/6 spans: -0.825 at 0.005, where the first crossing
# would give -1.2625, and 0.816667 at 0.99, crossed again at 14.333.
test waveform-normalise-2.0 {an edge that first moves the wrong way is taken at the last crossing before its delay threshold and the first after} -body {
    set found [irpec::waveform::normalise {0 1 2 13.2 14 15} {0 0.008 -0.12 1.0 0.985 1.0} 0.0 1.0 \
        $header_thresholds "test edge"]
    set expected [lmap share $irpec::waveform::shares {expr {(10.0 * $share - 5.0) / 6.0}}]
    list [expr {[largest_apart $found $expected] < 1e-9}] [format %.6g [lindex $found 0]] [format %.6g [lindex $found 15]]
} -result {1 -0.825 0.816667}

test waveform-normalise-3.0 {an edge that never reaches share 0.995 fails naming the corner and the share} -body {
    irpec::waveform::normalise {0 10 12} {0 0.992 0.992} 0.0 1.0 $header_thresholds \
        "typ_1p20V_25C, rising edge,"
} -returnCodes error -result {waveform: typ_1p20V_25C, rising edge, never reaches share 0.995}

test waveform-normalise-3.1 {an edge that never reaches its delay threshold fails} -body {
    irpec::waveform::normalise {0 10 12} {0 0.45 0.45} 0.0 1.0 $header_thresholds "typ_1p20V_25C, rising edge,"
} -returnCodes error -result {waveform: typ_1p20V_25C, rising edge, never reaches share 0.5, its delay threshold}

test waveform-normalise-3.2 {an edge that starts above share 0.005 fails naming it} -body {
    irpec::waveform::normalise {0 10 12} {0.006 1.0 1.0} 0.0 1.0 $header_thresholds "typ_1p20V_25C, rising edge,"
} -returnCodes error -result {waveform: typ_1p20V_25C, rising edge, does not cross share 0.005 before its delay threshold}

test waveform-normalise-3.3 {an edge that jumps from share 0.15 to 0.35 at one time does not rise at share 0.3} -body {
    irpec::waveform::normalise {0 4 4 10 12} {0 0.15 0.35 1.0 1.0} 0.0 1.0 $header_thresholds "typ_1p20V_25C, rising edge,"
} -returnCodes error -match glob -result {waveform: typ_1p20V_25C, rising edge, does not rise at share 0.3 (*)}

# ------------------------------------------------------------------------------
# Settled ends
# ------------------------------------------------------------------------------
test waveform-settled-1.0 {an edge 0.0009 of the swing off its rails at both ends passes, rising and falling} -body {
    irpec::waveform::check_settled {0.00108 0.6 1.19892} 0.0 1.2 "test edge"
    irpec::waveform::check_settled {1.19892 0.6 0.00108} 1.2 0.0 "test edge"
} -result {}

test waveform-settled-1.1 {an edge that starts 0.0011 of the swing off its rail fails} -body {
    irpec::waveform::check_settled {1.19868 0.6 0.0} 1.2 0.0 "typ_1p20V_25C, falling edge,"
} -returnCodes error -result {waveform: typ_1p20V_25C, falling edge, starts 0.0011 of the swing off its rail, more than 0.001; it has not settled}

test waveform-settled-1.2 {an edge that ends 0.0011 of the swing off its rail fails} -body {
    irpec::waveform::check_settled {0.0 0.6 1.19868} 0.0 1.2 "typ_1p20V_25C, rising edge,"
} -returnCodes error -result {waveform: typ_1p20V_25C, rising edge, ends 0.0011 of the swing off its rail, more than 0.001; it has not settled}

# ------------------------------------------------------------------------------
# Mean and rounding
# ------------------------------------------------------------------------------
test waveform-mean-1.0 {the mean of edges at k and 2k + 1 spans is 1.5k from zero, in either order} -body {
    set first {}
    set second {}
    for {set k 0} {$k < 17} {incr k} {
        lappend first [expr {double($k)}]
        lappend second [expr {2.0 * $k + 1.0}]
    }
    set expected [lmap k $first {expr {1.5 * $k}}]
    list [largest_apart [irpec::waveform::mean $first $second "test"] $expected] \
        [largest_apart [irpec::waveform::mean $second $first "test"] $expected]
} -result {0.0 0.0}

test waveform-mean-1.1 {a mean that falls fails at its second share} -body {
    set first {}
    set second {}
    for {set k 0} {$k < 17} {incr k} {
        lappend first [expr {double($k)}]
        lappend second [expr {-2.0 * $k}]
    }
    irpec::waveform::mean $first $second "typ_1p20V_25C, the mean edge,"
} -returnCodes error -result {waveform: typ_1p20V_25C, the mean edge, does not rise at share 0.01 (0.0 then -0.5 spans)}

test waveform-rounded-1.0 {times are written to four significant digits} -body {
    irpec::waveform::rounded {0.0 0.0036341 0.0109612 0.0333 0.07239 0.15734 0.25371 0.36492 0.49642 0.65731 0.86493 1.15732 1.65731 2.15733 2.81827 3.31828 3.81829} "test"
} -result {0 0.003634 0.01096 0.0333 0.07239 0.1573 0.2537 0.3649 0.4964 0.6573 0.8649 1.157 1.657 2.157 2.818 3.318 3.818}

test waveform-rounded-1.1 {times that rise only past four significant digits fail at the share where they meet} -body {
    irpec::waveform::rounded {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.10001 1.10002 1.2 1.3 1.4 1.5} "typ_1p20V_25C, the mean edge"
} -returnCodes error -result {waveform: typ_1p20V_25C, the mean edge, written to four significant digits, does not rise at share 0.9 (1.1 then 1.1 spans)}

# ------------------------------------------------------------------------------
# Chain length
# ------------------------------------------------------------------------------
# Two measurements that differ by 0.0199 spans at the rising edge's share
# 0.1 and 0.0201 at the falling edge's share 0.9
proc moved_pair {} {
    set zeros [lrepeat 17 0.0]
    set first [dict create rise $zeros fall $zeros]
    set second [dict create rise [lreplace $zeros 4 4 0.0199] fall [lreplace $zeros 12 12 -0.0201]]
    list $first $second
}

test waveform-apart-1.0 {the largest move is found at its edge and share, in either order} -body {
    lassign [moved_pair] first second
    set forward [irpec::waveform::apart $first $second]
    set backward [irpec::waveform::apart $second $first]
    list [format %.6g [dict get $forward largest]] [dict get $forward edge] [dict get $forward share] \
        [format %.6g [dict get $backward largest]] [dict get $backward edge] [dict get $backward share]
} -result {0.0201 fall 0.9 0.0201 fall 0.9}

test waveform-apart-1.1 {a move of 0.0199 spans is close enough, 0.02 and 0.0201 are not} -body {
    lmap largest {0.0199 0.02 0.0201} {irpec::waveform::close_enough [dict create largest $largest]}
} -result {1 0 0}

# ------------------------------------------------------------------------------
# Deck and waves
# ------------------------------------------------------------------------------
test waveform-deck-1.0 {a deck of three stages holds two chains of the kit's edge cell and writes the input of each last stage} -body {
    set deck [irpec::waveform::deck $typ 3 waves.txt]
    list [llength [regexp -all -inline -line {^x\S+ .*sg13g2_inv_1$} $deck]] \
        [regexp -line -inline {^xsteep_1 .*$} $deck] [regexp -line -inline {^xshallow_3 .*$} $deck] \
        [regexp -line -inline {^tran .*$} $deck] [regexp -line -inline {^wrdata .*$} $deck]
} -result {6 {{xsteep_1 steep_1 steep_0 vdd vss sg13g2_inv_1}} {{xshallow_3 shallow_3 shallow_2 vdd vss sg13g2_inv_1}} {{tran 1e-13 2.52e-09 0 1e-13}} {{wrdata waves.txt v(steep_2) v(shallow_2)}}}

test waveform-deck-1.1 {the sources ramp over 10 ps and 1 ns, falling 0.25 ns after the slower one ends} -body {
    regexp -all -inline -line {^v\S+_0 .*$} [irpec::waveform::deck $typ 2 waves.txt]
} -result {{vsteep_0 steep_0 0 pwl(0 0 2e-11 0 3e-11 {vdd} 1.27e-09 {vdd} 1.28e-09 0)} {vshallow_0 shallow_0 0 pwl(0 0 2e-11 0 1.02e-09 {vdd} 1.27e-09 {vdd} 2.27e-09 0)}}

test waveform-deck-1.2 {the chain's cell and its pins come from the kit's table} -setup {
    set kept $irpec::kit::edge_cell
    set irpec::kit::edge_cell sg13g2_buf_8
} -body {
    regexp -line -inline {^xsteep_2 .*$} [irpec::waveform::deck $typ 2 waves.txt]
} -cleanup {
    set irpec::kit::edge_cell $kept
} -result {{xsteep_2 steep_2 steep_1 vdd vss sg13g2_buf_8}}

proc waves_file {name text} {
    set path [file join $::waveform_scratch $name]
    irpec::write_file $path $text
    return $path
}

test waveform-waves-1.0 {the named columns of a wrdata file are read with its times} -body {
    set path [waves_file good.txt " time v(steep_1) v(shallow_1)\n 0.0 1.0 2.0\n 1e-13 1.5 2.5\n"]
    irpec::waveform::read_waves $path {v(shallow_1)}
} -result {time {0.0 1e-13} v(shallow_1) {2.0 2.5}}

test waveform-waves-1.1 {a line with a field too few fails with its number} -body {
    set path [waves_file short.txt " time v(steep_1) v(shallow_1)\n 0.0 1.0 2.0\n 1e-13 1.5\n"]
    irpec::waveform::read_waves $path {v(shallow_1)}
} -returnCodes error -match glob -result {waveform: line 3 of *short.txt has 2 fields, not 3}

test waveform-waves-1.2 {a field that is not a number fails, nan and inf among them} -body {
    lmap field {1.0x nan inf -Inf} {
        set path [waves_file garbled.txt " time v(steep_1)\n 0.0 1.0\n 1e-13 $field\n"]
        catch {irpec::waveform::read_waves $path {v(steep_1)}} message
        string match "waveform: line 3 of *garbled.txt holds $field, not a number" $message
    }
} -result {1 1 1 1}

test waveform-waves-1.3 {a missing column and a missing file fail} -body {
    set path [waves_file good.txt " time v(steep_1) v(shallow_1)\n 0.0 1.0 2.0\n"]
    list [catch {irpec::waveform::read_waves $path {v(steep_2)}} message] [string match {*has no column v(steep_2)} $message] \
        [catch {irpec::waveform::read_waves [file join $::waveform_scratch none.txt] {v(steep_1)}} message] \
        [string match {waveform: no waveforms *none.txt} $message]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Chain runs in ngspice
# ------------------------------------------------------------------------------
test waveform-chain-1.0 {at typ_1p20V_25C six stages give edges within 0.02 spans between the 10 ps and 1 ns source ramps at every share} -body {
    set edges [irpec::waveform::chain $typ 6 [file join $waveform_scratch chain]]
    set found {}
    foreach edge {rise fall} {
        set steep [dict get $edges steep $edge]
        set shallow [dict get $edges shallow $edge]
        lappend found $edge [llength $steep] [expr {[largest_apart $steep $shallow] < 0.02}] \
            [format %.6f [lindex $steep 8]] [format %.6f [expr {[lindex $steep 11] - [lindex $steep 5]}]]
    }
    return $found
} -result {rise 17 1 0.000000 1.000000 fall 17 1 0.000000 1.000000}

test waveform-cache-1.0 {the same chain again comes from the cache, with the same edges and no new log} -body {
    set folder [file join $waveform_scratch chain]
    set first [irpec::waveform::chain $typ 6 $folder]
    file delete [file join $folder chain_6.log]
    set again [irpec::waveform::chain $typ 6 $folder]
    list [expr {$again eq $first}] [file exists [file join $folder chain_6.log]]
} -result {1 0}

test waveform-cache-1.1 {a cache entry short of a share or of an edge fails with its path} -body {
    set times [lrepeat 17 0.5]
    set whole [dict create steep [dict create rise $times fall $times] shallow [dict create rise $times fall $times]]
    list [expr {[irpec::waveform::cached_edges $whole entry.meas] eq $whole}] \
        [catch {irpec::waveform::cached_edges [dict set whole shallow fall [lrange $times 1 end]] entry.meas} one] $one \
        [catch {irpec::waveform::cached_edges [dict remove $whole steep] entry.meas} two] $two
} -result {1 1 {waveform: the cache entry entry.meas holds no fall times of the 1 ns chain} 1 {waveform: the cache entry entry.meas holds no rise times of the 10 ps chain}}

test waveform-chain-1.1 {a corner that gives up at two stages fails naming the corner, the edge and the share} -body {
    irpec::waveform::measure typ_1p20V_25C [file join $waveform_scratch give_up] 2 2
} -returnCodes error -match glob -result {waveform: at typ_1p20V_25C the *ing edge of 2 stages still moves * spans at share 0.* between the 10 ps and the 1 ns source ramp, not less than 0.02}

test waveform-log-1.0 {a log with an ngspice error fails with its line, deck and log} -body {
    set log [waves_file broken.log "Circuit: chain\nError: no such vector v(steep_1)\n"]
    irpec::waveform::check_log chain_2.sp $log
} -returnCodes error -match glob -result {waveform: ngspice reports "Error: no such vector v(steep_1)" at line 2; deck chain_2.sp, log *broken.log}

test waveform-log-1.1 {a log of a run that ended cleanly passes, and a missing log fails} -body {
    set log [waves_file clean.log "Circuit: chain\nNo. of Data Rows : 25243\nngspice-45 done\n"]
    list [irpec::waveform::check_log chain_2.sp $log] \
        [catch {irpec::waveform::check_log chain_2.sp [file join $::waveform_scratch none.log]} message] \
        [string match {waveform: ngspice left no log; deck chain_2.sp, log *none.log} $message]
} -result {{} 1 1}

test waveform-chain-1.2 {a run that ngspice fails names its deck and log} -body {
    set corner [dict replace $typ section mos_nokit]
    irpec::waveform::chain $corner 2 [file join $waveform_scratch broken]
} -returnCodes error -match glob -result {waveform: *; deck *broken/chain_2.sp, log *broken/chain_2.log}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
test waveform-read-1.0 {the exponential edge's file reads} -body {
    set waveform [irpec::waveform::read [file join $waveform_cases good.tcl] typ_1p20V_25C]
    list [dict get $waveform stages] [lindex [dict get $waveform times] end]
} -result {6 3.818}

test waveform-read-1.1 {a missing file fails with its name} -body {
    irpec::waveform::read [file join $waveform_cases missing.tcl]
} -returnCodes error -match glob -result {waveform: cannot read *missing.tcl; run irpec waveform}

test waveform-read-1.2 {a file cut off inside its times fails with its name} -body {
    irpec::waveform::read [file join $waveform_cases garbled.tcl]
} -returnCodes error -match glob -result {waveform: *garbled.tcl is garbled; *}

test waveform-read-1.3 {a file one share short fails with its name} -body {
    irpec::waveform::read [file join $waveform_cases short.tcl]
} -returnCodes error -match glob -result {waveform: *short.tcl holds 16 shares and 16 times where the design has 17}

test waveform-write-1.0 {both written files hold the measured edge, the one for sign-off from share 0 to share 1} -body {
    set good [irpec::waveform::read [file join $waveform_cases good.tcl]]
    set measured [dict create corner typ_1p20V_25C cell sg13g2_inv_1 stages 6 times [dict get $good times]]
    lassign [irpec::waveform::write $measured $waveform_scratch] tcl_path toml_path
    set written [irpec::waveform::read $tcl_path typ_1p20V_25C]
    set toml [irpec::read_file $toml_path]
    regexp -line {^waveform = \[(.*)\]$} $toml -> body
    set points [regexp -all -inline {\[[^\]]*\]} $body]
    list [expr {$written eq $good}] [lindex [split [irpec::read_file $tcl_path] \n] 1] \
        [regexp -line {^\[models\]$} $toml] [llength $points] [lindex $points 0] [lindex $points 1] [lindex $points end]
} -result {1 {# typ_1p20V_25C.tcl    gate edge of the kit at typ_1p20V_25C} 1 19 {[0, 0]} {[0.003634, 0.005]} {[4.32163, 1]}}

test waveform-summary-1.0 {a corner's line holds its stages, seconds and the times at five shares} -body {
    set good [irpec::waveform::read [file join $waveform_cases good.tcl]]
    irpec::waveform::summary [dict create corner typ_1p20V_25C stages 6 seconds 77.04 times [dict get $good times]]
} -result {typ_1p20V_25C    6 stages   77.0 s  0.05:0.03338 0.2:0.1573 0.5:0.4964 0.8:1.157 0.95:2.157}

proc irpec::cache::folder {} $waveform_cache_body
cleanupTests
