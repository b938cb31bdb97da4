# ------------------------------------------------------------------------------
# bench.tcl    benches against the transistor cells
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
# Items that signoff/pending leaves out of a bench's figures, as ITEM/CORNER
# with * for every corner, and their reasons
proc irpec::bench::excused {{bench driver}} {
    set excused [dict create]
    foreach row [irpec::pending::rows [file join $irpec::root signoff pending]] {
        lassign $row key reason
        if {[regexp "^bench-$bench:(\\S+)\$" $key -> item]} {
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
# Figures of the net benches
# ------------------------------------------------------------------------------
# A net that could not be judged and is not excused fails the bench, and so
# does a corner where no net was judged
proc irpec::bench::judged {unjudged rows corner} {
    if {[llength $unjudged]} {
        error "bench: not judged, and not excused in signoff/pending: [join $unjudged {; }]"
    }
    if {![llength $rows]} {
        error "bench: no held-out net was judged at $corner"
    }
}

# Worst of each kind with real receivers as "KIND_pct = value" for signoff,
# and with linear capacitors in words, with the kinds over the bound
proc irpec::bench::worst_lines {rows kinds bound label} {
    set lines {}
    set over {}
    foreach kind $kinds {
        set found [irpec::reference::worst $rows $kind]
        set value [format %.3f [expr {abs([dict get $found $kind])}]]
        lappend lines "${kind}_pct = $value"
        lappend lines [format "worst %s: %+.3f%% at %s (%d items)" $kind [dict get $found $kind] [dict get $found item] [llength $rows]]
        if {$bound ne "" && $value > $bound} {
            lappend over "$label$kind error $value% at [dict get $found item] is over $bound"
        }
    }
    foreach kind $kinds {
        set found [irpec::reference::worst $rows linear_$kind]
        lappend lines [format "worst %s with linear capacitors: %+.3f%% at %s" $kind \
            [dict get $found linear_$kind] [dict get $found item]]
    }
    list $lines $over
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

# The transistor cell in the full ladder with real receivers, and with
# linear capacitors of their Liberty capacitance, by irpec's receiver mode
proc irpec::bench::references {model corner net place} {
    dict create \
        charge  [irpec::reference::cell $corner $net $place $model real] \
        liberty [irpec::reference::cell $corner $net $place $model linear]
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
    set references [references $model $corner $net $place]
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
    set excused [excused ceff]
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
    judged $unjudged $rows $corner

    lassign [worst_lines $rows {ceff delay slew} $bound ""] lines over
    set sorted [lsort -integer $counts]
    lappend lines [format "iterations: largest %d, median %d" [lindex $sorted end] [lindex $sorted [expr {[llength $sorted] / 2}]]]
    lappend lines [format "bench ceff %s: %.1f s" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [join $lines \n] $over
}

# ------------------------------------------------------------------------------
# Far-end bench
# ------------------------------------------------------------------------------
# One load's figures from irpec::far_end::net_edge, refused unless they
# belong to the net's load at the same place in its order
proc irpec::bench::far_end_load {name edge mode load figures} {
    lassign $load node cell pin
    set place "load $node ($cell $pin) of $name, $edge edge, receivers by $mode"
    foreach key {node cell pin} value [list $node $cell $pin] {
        if {[catch {dict get $figures $key} found] || $found ne $value} {
            error "bench: far_end gives {$figures} for $place"
        }
    }
    foreach key {delay slew} {
        if {[catch {dict get $figures $key} value] || ![irpec::reference::finite $value]} {
            error "bench: far_end gives no $key for $place"
        }
    }
    if {[catch {dict get $figures d2m} d2m] || $d2m ni {0 1}} {
        error "bench: far_end gives no d2m flag of 0 or 1 for $place"
    }
    return $figures
}

# Rows of one held-out net, one per load and output edge, judged twice as
# the ceff bench judges its items. d2m is the flag of the receiver charges'
# result, which gives the figures.
proc irpec::bench::far_end_rows {model corner net folder} {
    set name [dict get $net name]
    set loads [dict get $net loads]
    set when [irpec::reference::group_when $net [irpec::reference::arc $net]]
    set place [file join $folder $name]
    set references [references $model $corner $net $place]
    set rows {}
    foreach edge {rise fall} {
        set found [dict create]
        foreach mode {charge liberty} {
            set results [irpec::far_end::net_edge $model $net $when $mode $edge]
            if {[llength $results] != [llength $loads]} {
                error "bench: far_end gives [llength $results] loads of $name, $edge edge, receivers by $mode, where the net has [llength $loads]"
            }
            dict set found $mode [lmap load $loads figures $results {
                far_end_load $name $edge $mode $load $figures
            }]
        }
        foreach load $loads charge [dict get $found charge] liberty [dict get $found liberty] \
                real [dict get $references charge $edge loads] linear [dict get $references liberty $edge loads] {
            set node [lindex $load 0]
            lappend rows [dict create item "$name $node $edge" net $name node $node \
                delay        [error_pct [dict get $charge delay] [dict get $real delay]] \
                slew         [error_pct [dict get $charge slew] [dict get $real slew]] \
                linear_delay [error_pct [dict get $liberty delay] [dict get $linear delay]] \
                linear_slew  [error_pct [dict get $liberty slew] [dict get $linear slew]] \
                d2m          [dict get $charge d2m]]
        }
    }
    return $rows
}

proc irpec::bench::far_end_text {row} {
    format "%s: real receivers delay %+.3f%%, slew %+.3f%%; linear delay %+.3f%%, slew %+.3f%%" \
        [dict get $row item] [dict get $row delay] [dict get $row slew] \
        [dict get $row linear_delay] [dict get $row linear_slew]
}

# A row of signoff/pending keyed by the net, or by one load as NET.NODE
proc irpec::bench::load_excuse {excused net node corner} {
    set reason [excuse $excused $net.$node $corner]
    if {$reason ne ""} {
        return $reason
    }
    excuse $excused $net $corner
}

# Rows left in the figures. The others are printed with their figures.
proc irpec::bench::far_end_kept {rows excused corner} {
    set kept {}
    foreach row $rows {
        if {[load_excuse $excused [dict get $row net] [dict get $row node] $corner] ne ""} {
            puts "left out by signoff/pending: [far_end_text $row]"
            continue
        }
        lappend kept $row
    }
    return $kept
}

# Figure lines of the judged rows with real receivers, the linear ones
# beside them in words, and the loads that D2M gave
proc irpec::bench::far_end_figures {rows bound} {
    lassign [worst_lines $rows {delay slew} $bound "far-end "] lines over
    set d2m [lmap row $rows {expr {[dict get $row d2m] ? [dict get $row item] : [continue]}}]
    lappend lines "d2m loads: [llength $d2m] of [llength $rows]"
    foreach item $d2m {
        lappend lines "d2m: $item"
    }
    list $lines $over
}

# Every load of every held-out net that the corner's models can judge, on
# both output edges. A net that cannot be judged fails the bench unless
# signoff/pending excuses the whole net.
proc irpec::bench::far_end {corner folder {bound ""}} {
    set started [clock milliseconds]
    set model [irpec::driver::read $corner]
    set excused [excused far_end]
    set rows {}
    set unjudged {}
    foreach net [heldout $model] {
        set name [dict get $net name]
        if {[catch {far_end_rows $model $corner $net $folder} found]} {
            if {[excuse $excused $name $corner] ne ""} {
                puts "left out by signoff/pending: $name, $found"
            } else {
                lappend unjudged "$name/$corner: $found"
            }
            continue
        }
        set kept [far_end_kept $found $excused $corner]
        foreach row $kept {
            puts "item [far_end_text $row]"
        }
        lappend rows {*}$kept
    }
    judged $unjudged $rows $corner

    lassign [far_end_figures $rows $bound] lines over
    lappend lines [format "bench far_end %s: %.1f s" $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [join $lines \n] $over
}

# ------------------------------------------------------------------------------
# Closed rings
# ------------------------------------------------------------------------------
# irpec's timing of each ring of the kit at the corner, with its receivers
# by their charges, and the ring closed in ngspice for the periods of that
# prediction, each ring in a folder of its own. The ring and stage benches
# call it alike, and the second reads the crossings of the first from the
# cache.
proc irpec::bench::closed_rings {corner folder} {
    set found [dict create]
    foreach ring [irpec::rings::names] {
        lassign [irpec::stages::timing $ring $corner charge] result
        set predicted [irpec::stages::period $result]
        dict set found $ring [dict create timing $result predicted $predicted \
            closed [irpec::closed::run $ring $corner [file join $folder $ring] $predicted]]
    }
    return $found
}

# ngspice's seconds of the closed rings, as the runs measured them
proc irpec::bench::closed_seconds {rings corner} {
    set parts {}
    set total 0.0
    dict for {ring found} $rings {
        set closed [dict get $found closed]
        set total [expr {$total + [dict get $closed seconds]}]
        lappend parts [format "%s %.1f s%s" $ring [dict get $closed seconds] \
            [expr {[dict get $closed how] eq "cached" ? " (from the cache)" : ""}]]
    }
    format "closed rings at %s: %.1f s of one core in ngspice (%s)" $corner $total [join $parts {, }]
}

# The worst row of a column as the figure "COLUMN_pct = value" for
# signoff, with the row and the item over the bound
proc irpec::bench::worst_figure {rows column bound} {
    set found [irpec::reference::worst $rows $column]
    set value [format %.3f [expr {abs([dict get $found $column])}]]
    set over {}
    if {$bound ne "" && $value > $bound} {
        lappend over "$column error $value% at [dict get $found item] is over $bound"
    }
    list $found "${column}_pct = $value" $over
}

# Last lines of a closed-ring bench: ngspice's seconds and the bench's own
proc irpec::bench::closed_tail {rings corner bench started} {
    list [closed_seconds $rings $corner] \
        [format "bench %s %s: %.1f s" $bench $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# ------------------------------------------------------------------------------
# Ring bench
# ------------------------------------------------------------------------------
# Period error of a prediction against the closed ring, in percent
proc irpec::bench::period_pct {predicted closed} {
    foreach value [list $predicted $closed] {
        if {![irpec::reference::finite $value] || $value <= 0} {
            error "bench: a period of $value is not a positive time"
        }
    }
    expr {100.0 * ($predicted - $closed) / $closed}
}

# One row per ring and prediction: OpenSTA on both SPEF forms and irpec
proc irpec::bench::ring_rows {rings corner} {
    set rows {}
    dict for {ring found} $rings {
        set closed [dict get $found closed period]
        set predictions [dict create]
        foreach form {dnet rnet} {
            dict set predictions "OpenSTA [dict get {dnet *D_NET rnet *R_NET} $form]" \
                [dict get [irpec::sta::time $ring $corner $form] period]
        }
        dict set predictions irpec [dict get $found predicted]
        dict for {source predicted} $predictions {
            lappend rows [dict create item "$ring $source" ring $ring source $source closed $closed \
                predicted $predicted period [period_pct $predicted $closed]]
        }
    }
    return $rows
}

proc irpec::bench::ring_text {row} {
    format "%s: %.3f ps against the closed ring's %.3f ps, %+.3f%%" [dict get $row item] \
        [expr {[dict get $row predicted] * 1e12}] [expr {[dict get $row closed] * 1e12}] [dict get $row period]
}

# Every ring's period by OpenSTA on both SPEF forms and by irpec against
# the closed ring. A ring that cannot be run, timed or closed fails the
# bench: the period is an accuracy figure and never stands in
# signoff/pending.
proc irpec::bench::ring {corner folder {bound ""}} {
    set started [clock milliseconds]
    irpec::spef::write $corner [irpec::rings::names]
    set rings [closed_rings $corner $folder]
    set rows [ring_rows $rings $corner]
    foreach row $rows {
        puts "item [ring_text $row]"
    }
    lassign [worst_figure $rows period $bound] found line over
    set lines [list $line \
        [format "worst period: %+.3f%% at %s (%d items)" [dict get $found period] [dict get $found item] [llength $rows]]]
    lappend lines {*}[closed_tail $rings $corner ring $started]
    list [join $lines \n] $over
}

# ------------------------------------------------------------------------------
# Stage bench
# ------------------------------------------------------------------------------
namespace eval irpec::bench {
    # A row of signoff/pending excuses a stage up to the error that it
    # states and this many points more, so a stage that moves further fails
    variable stated_margin 1.0

    # Parts of a stage's error, in the order that the cause is named in
    variable parts {slew "input slew carried from the stage before" cell "cell table at the stage's own slew and Ceff" wire "wire from the driving point to the next pin"}
}

# irpec's stage rows of a launch result by stage and output edge
proc irpec::bench::own_rows {result} {
    set rows [dict create]
    foreach launch {rise fall} {
        foreach row [dict get $result $launch] {
            dict set rows [dict get $row inst] [dict get $row edge] $row
        }
    }
    return $rows
}

# Error of one stage and edge against the closed ring, in percent of the
# larger of the ring's delay and the floor, split into parts that add up
# to it: the input slew (irpec at its own slew against irpec at the ring's),
# the cell (irpec's delay to the driving point at the ring's slew against
# the ring's) and the wire (the rest of the delay alike). The cause is the
# largest part.
proc irpec::bench::stage_split {own at ring} {
    variable parts
    foreach {label figures} [list irpec $own "irpec at the ring's slew" $at "closed ring" $ring] {
        foreach key {delay cell_delay wire_delay} {
            if {[catch {dict get $figures $key} value] || ![irpec::reference::finite $value]} {
                error "bench: the $label holds no $key"
            }
        }
    }
    set reference [dict get $ring delay]
    set base [expr {max(abs($reference), $irpec::reference::floor)}]
    set split [dict create \
        slew [expr {100.0 * ([dict get $own delay] - [dict get $at delay]) / $base}] \
        cell [expr {100.0 * ([dict get $at cell_delay] - [dict get $ring cell_delay]) / $base}] \
        wire [expr {100.0 * ([dict get $at wire_delay] - [dict get $ring wire_delay]) / $base}]]
    set cause ""
    foreach {part words} $parts {
        if {$cause eq "" || abs([dict get $split $part]) > abs([dict get $split $cause])} {
            set cause $part
        }
    }
    dict create delay [irpec::reference::share [dict get $own delay] $reference] parts $split \
        cause $cause cause_words [dict get $parts $cause]
}

# One row per stage and output edge of a ring: irpec's stage delay at its
# own slews against the closed ring, with the split of stage_split
proc irpec::bench::stage_rows {model ring corner found} {
    set stages [irpec::rings::stages $ring]
    set nets [irpec::rings::nets $ring]
    set own [own_rows [dict get $found timing]]
    set closed [dict get $found closed stages]
    if {[llength $closed] != [llength $stages]} {
        error "bench: the closed ring $ring gives [llength $closed] stages, where the ring has [llength $stages]"
    }
    set rows {}
    foreach stage $stages net $nets measured $closed {
        set inst [dict get $stage inst]
        if {[dict get $measured inst] ne $inst} {
            error "bench: the closed ring $ring gives stage [dict get $measured inst] in the place of $inst"
        }
        foreach edge {rise fall} {
            if {![dict exists $own $inst $edge]} {
                error "bench: irpec's timing of $ring has no $edge edge at $inst"
            }
            set ring_edge [dict get $measured edges $edge]
            set mine [dict get $own $inst $edge]
            set at [irpec::stages::stage $model $stage $net [dict get $ring_edge in_edge] [dict get $ring_edge slew] charge]
            if {[dict get $at edge] ne $edge} {
                error "bench: irpec gives $inst of $ring a [dict get $at edge] edge from a [dict get $ring_edge in_edge] input, where the ring has $edge"
            }
            set split [stage_split $mine $at $ring_edge]
            lappend rows [dict merge $split [dict create item "$ring $inst $edge" key $ring.$inst.$edge \
                cell [dict get $stage cell] irpec [dict get $mine delay] ring [dict get $ring_edge delay] \
                irpec_slew [dict get $mine slew] ring_slew [dict get $ring_edge slew]]]
        }
    }
    return $rows
}

proc irpec::bench::stage_text {row} {
    set parts [dict get $row parts]
    format "%s (%s): irpec %.3f ps at %.3f ps, closed ring %.3f ps at %.3f ps, %+.3f%%; input slew %+.3f, cell %+.3f, wire %+.3f; cause: %s" \
        [dict get $row item] [string map {sg13g2_ {}} [dict get $row cell]] \
        [expr {[dict get $row irpec] * 1e12}] [expr {[dict get $row irpec_slew] * 1e12}] \
        [expr {[dict get $row ring] * 1e12}] [expr {[dict get $row ring_slew] * 1e12}] [dict get $row delay] \
        [dict get $parts slew] [dict get $parts cell] [dict get $parts wire] [dict get $row cause_words]
}

# The error that a row of signoff/pending states for a corner, as "CORNER
# E%", or else as "measured E%"
proc irpec::bench::stated_error {reason {corner ""}} {
    set number {([+-]?[0-9]+(?:\.[0-9]+)?)%}
    if {$corner ne "" && [regexp "\\m$corner $number" $reason -> value]} {
        return $value
    }
    if {![regexp "measured $number" $reason -> value]} {
        error "bench: the row \"$reason\" states no measured error"
    }
    return $value
}

# A stage that a row of signoff/pending names is left out of the figure
# while its error keeps the sense and stays within the stated error and
# the margin. Returns {kept left problems}.
proc irpec::bench::stage_kept {rows excused corner bound} {
    variable stated_margin
    set kept {}
    set left {}
    set problems {}
    foreach row $rows {
        set reason [excuse $excused [dict get $row key] $corner]
        if {$reason eq ""} {
            lappend kept $row
            continue
        }
        set error [dict get $row delay]
        if {[catch {stated_error $reason $corner} stated]} {
            lappend problems "[dict get $row key]/$corner: $stated"
            continue
        }
        if {$error * $stated < 0} {
            lappend problems [format "%s/%s: %+.3f%%, of the other sense from the %+.3f%% that signoff/pending states" \
                [dict get $row key] $corner $error $stated]
            continue
        }
        if {abs($error) > abs($stated) + $stated_margin} {
            lappend problems [format "%s/%s: %+.3f%%, past the %+.3f%% that signoff/pending states" \
                [dict get $row key] $corner $error $stated]
            continue
        }
        lappend left $row
        set note [expr {$bound ne "" && abs($error) <= $bound ? "; now within the bound, so its row can go" : ""}]
        puts "left out by signoff/pending: [stage_text $row]$note"
    }
    list $kept $left $problems
}

# Every stage and output edge of every ring: irpec's stage delay against
# the closed ring, in the form of 5% or 2 ps. A stage that misses stands in
# signoff/pending by ring, stage and edge with its measured error, and a
# stage that moves past that error fails the bench.
proc irpec::bench::stage {corner folder {bound ""}} {
    set started [clock milliseconds]
    set model [irpec::driver::read $corner]
    set rings [closed_rings $corner $folder]
    set rows {}
    dict for {ring found} $rings {
        lappend rows {*}[stage_rows $model $ring $corner $found]
    }
    lassign [stage_kept $rows [excused stage] $corner $bound] kept left problems
    if {[llength $problems]} {
        error "bench: stages not excused by signoff/pending: [join $problems {; }]"
    }
    foreach row $kept {
        puts "item [stage_text $row]"
    }
    if {![llength $kept]} {
        error "bench: no stage was judged at $corner"
    }
    lassign [worst_figure $kept delay $bound] found line over
    set lines [list $line \
        [format "worst stage: %+.3f%% at %s (%d items, %d more left out by signoff/pending), cause: %s" \
            [dict get $found delay] [dict get $found item] [llength $kept] [llength $left] [dict get $found cause_words]]]
    lappend lines {*}[closed_tail $rings $corner stage $started]
    list [join $lines \n] $over
}

# ------------------------------------------------------------------------------
# path_spice bench
# ------------------------------------------------------------------------------
# Sum of the closed ring's delays of the stages and output edges of a path
proc irpec::bench::closed_sum {closed stages} {
    set sum 0.0
    foreach pair $stages {
        lassign $pair inst edge
        set found ""
        foreach stage [dict get $closed stages] {
            if {[dict get $stage inst] eq $inst} {
                set found [dict get $stage edges $edge delay]
            }
        }
        if {$found eq ""} {
            error "bench: the closed ring has no stage $inst"
        }
        set sum [expr {$sum + $found}]
    }
    return $sum
}

proc irpec::bench::path_text {row} {
    format "%s: OpenSTA %.3f ps, its deck in ngspice %.3f ps, %+.3f%%; closed ring %.3f ps over the same stages, the deck %+.3f%% from it; port slew %.3f ps" \
        [dict get $row item] [expr {[dict get $row sta] * 1e12}] [expr {[dict get $row spice] * 1e12}] [dict get $row path] \
        [expr {[dict get $row closed] * 1e12}] [expr {100.0 * ([dict get $row spice] - [dict get $row closed]) / [dict get $row closed]}] \
        [expr {[dict get $row slew] * 1e12}]
}

# OpenSTA's path delay of both launches through every opened ring against
# its own write_path_spice decks in ngspice, in percent of ngspice's, with
# the closed ring's sum of the same stages beside. The subcircuit file is
# checked against the kit's netlist at the corner first.
proc irpec::bench::path_spice {corner folder {bound ""}} {
    set started [clock milliseconds]
    set cells [irpec::rings::cells]
    set subckts [irpec::path_spice::write_subckts $cells]
    foreach line [irpec::path_spice::check_subckts $cells $corner $subckts [file join $folder subckts]] {
        puts "subcircuits $line"
    }
    set models [irpec::path_spice::write_models $corner]
    irpec::path_spice::check_models $models $corner
    irpec::spef::write $corner [irpec::rings::names]
    set rings [closed_rings $corner $folder]

    set rows {}
    dict for {ring found} $rings {
        set paths [irpec::path_spice::ring $ring $corner $subckts $models [file join $folder $ring path]]
        dict for {launch path} $paths {
            set row [dict create item "$ring $launch" sta [dict get $path sta] spice [dict get $path spice] \
                closed [closed_sum [dict get $found closed] [dict get $path stages]] slew [dict get $path slew] \
                path [period_pct [dict get $path sta] [dict get $path spice]]]
            puts "item [path_text $row]"
            lappend rows $row
        }
    }
    lassign [worst_figure $rows path $bound] found line over
    set lines [list $line [format "worst path: %+.3f%% at %s (%d items)" [dict get $found path] [dict get $found item] [llength $rows]]]
    lappend lines {*}[closed_tail $rings $corner path_spice $started]
    list [join $lines \n] $over
}
