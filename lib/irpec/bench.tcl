# ------------------------------------------------------------------------------
# bench.tcl    driver bench against the transistor cells
# ------------------------------------------------------------------------------
namespace eval irpec::bench {
    # Unseen points: a third and two thirds into the first, middle and last
    # interval of each axis
    variable shares {0.333333 0.666667}
}

# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------
# Share of the larger of the reference and 40 ps, as the study gives it
proc irpec::bench::error_pct {model reference} {
    irpec::reference::share $model $reference
}

# ------------------------------------------------------------------------------
# Unseen lumped points
# ------------------------------------------------------------------------------
proc irpec::bench::chosen_intervals {axis} {
    set last [expr {[llength $axis] - 2}]
    lsort -integer -unique [list 0 [expr {$last / 2}] $last]
}

# Pairs of slew and load, the slew a third into its interval and the load
# two thirds into its own, then the other way round, alternating
proc irpec::bench::unseen {grid} {
    variable shares
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set pairs {}
    set turn 0
    foreach i [chosen_intervals $slews] {
        foreach j [chosen_intervals $loads] {
            lassign [expr {$turn % 2 ? [lreverse $shares] : $shares}] along across
            lappend pairs [list \
                [expr {[lindex $slews $i] + $along * ([lindex $slews $i+1] - [lindex $slews $i])}] \
                [expr {[lindex $loads $j] + $across * ([lindex $loads $j+1] - [lindex $loads $j])}]]
            incr turn
        }
    }
    return $pairs
}

# Delay and slew (library slew) that the driver gives at a lumped load
proc irpec::bench::predicted {model cell pin when edge slew load} {
    set found [irpec::driver::lookup $model $cell $pin $when $edge $slew $load]
    set shares [irpec::driver::shares [dict get $model attributes] $edge]
    set tau [dict get $found tau]
    set x [expr {[dict get $found dt] / $tau}]
    set derate [dict get $model attributes slew_derate_from_library]
    dict create \
        delay [expr {[dict get $found t0] + $tau * [irpec::driver::middle $shares $x]}] \
        slew  [expr {$tau * [irpec::driver::h $shares $x] / $derate}] \
        extrapolated [dict get $found extrapolated]
}

# Key of a group's reference tables in a point session's result
proc irpec::bench::reference_key {cell pin when} {
    set state 0
    set states {}
    foreach arc [irpec::cells::arcs $cell] {
        if {[dict get $arc pin] eq $pin} {
            if {$when ne "" && [dict get $arc when] eq $when} {
                return s$state
            }
            lappend states s$state
        }
        incr state
    }
    if {$when ne ""} {
        error "bench: $cell has no side state of $pin when $when"
    }
    expr {[llength $states] > 1 ? "$pin/slowest" : [lindex $states 0]}
}

# Rows of every group, edge and unseen point of one cell. The transistor
# cell runs at the points in one ngspice session.
proc irpec::bench::lumped_cell {model cell corner folder} {
    set grid [dict get $model cells $cell grid]
    set pairs [unseen $grid]
    lassign [irpec::characterise::point_session $cell $corner $pairs $folder] reference line
    set rows {}
    foreach group [dict get $model cells $cell groups] {
        set pin [dict get $group pin]
        set when [dict get $group when]
        set key [reference_key $cell $pin $when]
        foreach edge {rise fall} {
            foreach pair $pairs {
                lassign $pair slew load
                set measured [dict get $reference [irpec::grid::key $slew $load]]
                set model_values [predicted $model $cell $pin $when $edge $slew $load]
                if {[dict get $model_values extrapolated]} {
                    error "bench: the unseen point $slew, $load of $cell lies outside its table"
                }
                set item [format "%s %s%s %s at %.4g ps, %.4g fF" $cell $pin \
                    [expr {$when eq "" ? "" : " when $when"}] $edge [expr {$slew * 1e12}] [expr {$load * 1e15}]]
                lappend rows [dict create item $item \
                    delay [error_pct [dict get $model_values delay] [dict get $measured $key/delay_$edge]] \
                    slew [error_pct [dict get $model_values slew] [dict get $measured $key/slew_$edge]]]
            }
        }
    }
    list $rows $line
}

# ------------------------------------------------------------------------------
# Held-out nets
# ------------------------------------------------------------------------------
# Held-out nets whose driver cell and every receiver cell the corner's
# models hold. Each other net is named on a line of its own, because it
# is not judged at the corner.
proc irpec::bench::heldout {model {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $irpec::root tests cases heldout]
    }
    set kept {}
    foreach net [irpec::reference::nets $folder] {
        set cells [list [dict get $net driver cell]]
        foreach load [dict get $net loads] {
            lappend cells [lindex $load 1]
        }
        set missing [lmap cell [lsort -unique $cells] {
            expr {[dict exists $model cells $cell] ? [continue] : $cell}
        }]
        if {[llength $missing]} {
            puts "not judged at [dict get $model corner]: [dict get $net name], no driver model of [join $missing {, }]"
            continue
        }
        lappend kept $net
    }
    return $kept
}

# Near-end rows of every held-out net that the corner's models can judge:
# the driver, looked up at the net's Ceff, into the full ladder against the
# transistor cell in it, every receiver at its Liberty capacitance in both
proc irpec::bench::ladder_rows {model corner folder excused} {
    set rows {}
    set failed {}
    foreach net [heldout $model] {
        set name [dict get $net name]
        if {[catch {
            set reference [irpec::reference::cell $corner $net [file join $folder $name] $model linear]
            set figures [irpec::reference::ramp $corner $net [dict create driver $model] [file join $folder $name]]
            irpec::reference::errors $reference [dict get $figures driver]
        } errors]} {
            lappend failed "$name/$corner: $errors"
            continue
        }
        foreach edge {rise fall} {
            set row [dict create item "$name $edge at the near end" \
                delay [dict get $errors $edge delay] slew [dict get $errors $edge slew]]
            set reason [excuse $excused $name $corner]
            if {$reason ne ""} {
                puts [format "left out by signoff/pending: %s %s, delay %+.3f%%, slew %+.3f%%" $name $edge \
                    [dict get $row delay] [dict get $row slew]]
                continue
            }
            lappend rows $row
        }
    }
    list $rows $failed
}

# ------------------------------------------------------------------------------
# Bench of one corner
# ------------------------------------------------------------------------------
# Items that signoff/pending leaves out of the figures, as ITEM/CORNER with
# * for every corner, and their reasons
proc irpec::bench::excused {} {
    set excused [dict create]
    foreach row [irpec::pending::rows [file join $irpec::root signoff pending]] {
        lassign $row key reason
        if {[regexp {^bench-driver:(\S+)$} $key -> item]} {
            dict set excused $item $reason
        }
    }
    return $excused
}

proc irpec::bench::excuse {excused item corner} {
    foreach key [list $item/$corner $item/*] {
        if {[dict exists $excused $key]} {
            return [dict get $excused $key]
        }
    }
    return ""
}

# Every cell of the corner's driver models at its unseen points, and every
# held-out net whose cells the corner holds. Figures are printed as
# "name = value" for signoff, the worst items beside them in words.
proc irpec::bench::driver {corner folder {bound ""}} {
    set started [clock milliseconds]
    set model [irpec::driver::read $corner]
    set excused [excused]
    set rows [dict create lumped {} ladder {}]
    set unjudged {}
    foreach cell [dict keys [dict get $model cells]] {
        if {[catch {lumped_cell $model $cell $corner [file join $folder $cell]} found]} {
            if {[excuse $excused $cell $corner] eq ""} {
                lappend unjudged "$cell/$corner: $found"
            }
            continue
        }
        set reason [excuse $excused $cell $corner]
        if {$reason ne ""} {
            puts [format "left out by signoff/pending: %s, worst delay %+.3f%%" $cell \
                [dict get [irpec::reference::worst [lindex $found 0] delay] delay]]
            continue
        }
        dict lappend rows lumped {*}[lindex $found 0]
    }
    lassign [ladder_rows $model $corner $folder $excused] found failed
    dict set rows ladder $found
    foreach failure $failed {
        lassign [split [lindex [split $failure :] 0] /] item
        if {[excuse $excused $item $corner] eq ""} {
            lappend unjudged $failure
        }
    }
    if {[llength $unjudged]} {
        error "bench: not judged, and not excused in signoff/pending: [join $unjudged {; }]"
    }

    set lines {}
    set over {}
    dict for {half half_rows} $rows {
        if {![llength $half_rows]} {
            continue
        }
        foreach kind {delay slew} {
            set found [irpec::reference::worst $half_rows $kind]
            set value [format %.3f [expr {abs([dict get $found $kind])}]]
            lappend lines "${half}_${kind}_pct = $value"
            lappend lines [format "worst %s %s: %+.3f%% at %s (%d items)" $half $kind \
                [dict get $found $kind] [dict get $found item] [llength $half_rows]]
            if {$bound ne "" && $value > $bound} {
                lappend over "$half $kind error $value% at [dict get $found item] is over $bound"
            }
        }
    }
    lappend lines [format "bench driver %s: %.1f s" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [join $lines \n] $over
}

# ------------------------------------------------------------------------------
# Ceff bench
# ------------------------------------------------------------------------------
# Lumped load on the transistor cell whose delay of one output edge equals
# a target, by the secant method on the cell's own ngspice runs, to 0.2%
proc irpec::bench::equal_delay {net corner edge target first folder} {
    set cell [dict get $net driver cell]
    set key [reference_key $cell [dict get $net driver pin] [irpec::reference::group_when $net [irpec::reference::arc $net]]]
    set slew [dict get $net slew]
    set measure {{cell corner slew load key edge folder} {
        set state [expr {[regexp {^s(\d+)$} $key -> index] ? $index : ""}]
        lassign [irpec::characterise::point_session $cell $corner [list [list $slew $load]] $folder $state] result
        dict get $result [irpec::grid::key $slew $load] $key/delay_$edge
    }}
    set low [expr {0.5 * $first}]
    set high $first
    set delay_low [apply $measure $cell $corner $slew $low $key $edge $folder]
    set delay_high [apply $measure $cell $corner $slew $high $key $edge $folder]
    for {set k 0} {$k < 12} {incr k} {
        if {$delay_high == $delay_low} {
            error "bench: the delay of $cell does not move with its load"
        }
        set next [expr {$high + ($target - $delay_high) * ($high - $low) / ($delay_high - $delay_low)}]
        if {$next <= 0} {
            set next [expr {$high / 2.0}]
        }
        set low $high
        set delay_low $delay_high
        set high $next
        set delay_high [apply $measure $cell $corner $slew $high $key $edge $folder]
        if {abs($delay_high - $target) < 0.002 * abs($target)} {
            return $high
        }
    }
    error "bench: no lumped load of $cell gives the ladder's $edge delay within 0.2% in 12 steps"
}

# Rows of one held-out net, each edge judged twice: irpec with receiver
# charges against the transistor cell with real receivers, and irpec with
# Liberty pin capacitances against the same cell with those capacitances as
# linear capacitors. The first gives the bench's figures. The second leaves
# the receivers out of the comparison, so the two apart show whether a miss
# lies in the receiver model or in the reduction.
proc irpec::bench::ceff_rows {model corner net folder} {
    set name [dict get $net name]
    set when [irpec::reference::group_when $net [irpec::reference::arc $net]]
    set place [file join $folder $name]
    set references [dict create \
        charge  [irpec::reference::cell $corner $net $place $model real] \
        liberty [irpec::reference::cell $corner $net $place $model linear]]
    set rows {}
    foreach edge {rise fall} {
        set row [dict create item "$name $edge" iterations 0]
        foreach mode {charge liberty} prefix {{} linear_} {
            set found [irpec::ceff::net_edge $model $net $when $mode $edge]
            if {![dict get $found converged]} {
                error "bench: the $edge Ceff of $name with receivers by $mode has not converged in [dict get $found iterations] iterations"
            }
            set reference [dict get $references $mode $edge]
            set lumped [equal_delay $net $corner $edge [dict get $reference delay] [dict get $found ceff] \
                [file join $place lumped]]
            dict set row ${prefix}ceff [expr {100.0 * ([dict get $found ceff] - $lumped) / $lumped}]
            dict set row ${prefix}delay [error_pct [dict get $found delay] [dict get $reference delay]]
            dict set row ${prefix}slew [error_pct [dict get $found slew] [dict get $reference slew]]
            dict set row iterations [expr {max([dict get $row iterations], [dict get $found iterations])}]
        }
        lappend rows $row
    }
    return $rows
}

# One item's figures with real receivers and with linear capacitors
proc irpec::bench::ceff_text {row} {
    format "%s: real receivers Ceff %+.3f%%, delay %+.3f%%, slew %+.3f%%; linear Ceff %+.3f%%, delay %+.3f%%, slew %+.3f%%" \
        [dict get $row item] [dict get $row ceff] [dict get $row delay] [dict get $row slew] \
        [dict get $row linear_ceff] [dict get $row linear_delay] [dict get $row linear_slew]
}

proc irpec::bench::ceff {corner folder {bound ""}} {
    set started [clock milliseconds]
    set model [irpec::driver::read $corner]
    set excused [dict create]
    foreach row [irpec::pending::rows [file join $irpec::root signoff pending]] {
        lassign $row key reason
        if {[regexp {^bench-ceff:(\S+)$} $key -> item]} {
            dict set excused $item $reason
        }
    }
    set rows {}
    set unjudged {}
    set counts {}
    foreach net [heldout $model] {
        set name [dict get $net name]
        set failed [catch {ceff_rows $model $corner $net $folder} found]
        if {!$failed} {
            foreach row $found {
                lappend counts [dict get $row iterations]
            }
        }
        if {[excuse $excused $name $corner] ne ""} {
            if {$failed} {
                puts "left out by signoff/pending: $name, $found"
            }
            foreach row [expr {$failed ? {} : $found}] {
                puts "left out by signoff/pending: [ceff_text $row]"
            }
            continue
        }
        if {$failed} {
            lappend unjudged "$name/$corner: $found"
            continue
        }
        foreach row $found {
            puts "item [ceff_text $row]"
        }
        lappend rows {*}$found
    }
    if {[llength $unjudged]} {
        error "bench: not judged, and not excused in signoff/pending: [join $unjudged {; }]"
    }
    if {![llength $rows]} {
        error "bench: no held-out net was judged at $corner"
    }

    # Figures with real receivers, and the linear ones beside them in words
    set lines {}
    set over {}
    foreach kind {ceff delay slew} {
        set found [irpec::reference::worst $rows $kind]
        set value [format %.3f [expr {abs([dict get $found $kind])}]]
        lappend lines "${kind}_pct = $value"
        lappend lines [format "worst %s: %+.3f%% at %s (%d items)" $kind [dict get $found $kind] [dict get $found item] [llength $rows]]
        if {$bound ne "" && $value > $bound} {
            lappend over "$kind error $value% at [dict get $found item] is over $bound"
        }
    }
    foreach kind {ceff delay slew} {
        set found [irpec::reference::worst $rows linear_$kind]
        lappend lines [format "worst %s with linear capacitors: %+.3f%% at %s" $kind \
            [dict get $found linear_$kind] [dict get $found item]]
    }
    set sorted [lsort -integer $counts]
    lappend lines [format "iterations: largest %d, median %d" [lindex $sorted end] [lindex $sorted [expr {[llength $sorted] / 2}]]]
    lappend lines [format "bench ceff %s: %.1f s" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [join $lines \n] $over
}
