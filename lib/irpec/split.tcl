# ------------------------------------------------------------------------------
# split.tcl    ring period errors split into their causes
# ------------------------------------------------------------------------------
namespace eval irpec::split {
    # Parts of an error, in the order printed. OpenSTA's error holds all
    # five, irpec's the last three.
    # key                  words
    variable parts {
        delay_calculation    "delay calculation"
        receiver_capacitance "receiver capacitance"
        cell_tables          "cell tables"
        wires                "wires"
        receiver_charges     "receiver charges"
    }

    # The parts must add up to the total within this share of the period
    variable share 0.01
}

# ------------------------------------------------------------------------------
# References
# ------------------------------------------------------------------------------
# Delay to the driving point of a stage's transistor cell under a straight
# ramp into a lumped load, per {id slew load out_edge}, one ngspice session
# for the stage as the characterisation runs its points
proc irpec::split::lumped {corner_name net wanted folder} {
    set corner [irpec::kit::corner $corner_name]
    set name [dict get $net driver cell]
    set cell [irpec::characterise::at_corner [irpec::cells::cell $name] $corner]
    set arc [irpec::reference::arc $net]
    set out_edges [irpec::characterise::output_edges [dict get $arc sense]]
    set pairs [lmap entry $wanted {lrange $entry 0 2}]
    set points [irpec::characterise::arc_points $cell $corner [list $arc] $pairs]
    set runs [list [irpec::characterise::stop_start]]
    set expected [dict create]
    foreach point $points {
        lappend runs {*}[irpec::characterise::arc_point $cell $corner $point]
        dict set expected [dict get $point id] $irpec::characterise::arc_names
    }
    set values [dict merge [irpec::deck::circuit $cell $corner] [dict create RUNS [join $runs \n]]]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    lassign [irpec::characterise::run_deck $folder lumped [irpec::deck::fill [irpec::deck::template arc] $values] $expected] \
        measured
    set found [dict create]
    foreach entry $wanted point $points {
        set id [lindex $entry 0]
        set k [expr {[lsearch -exact $out_edges [lindex $entry 3]] + 1}]
        if {$k < 1} {
            error "split: $name has no [lindex $entry 3] output edge on its arc"
        }
        set values [dict get $measured [dict get $point id]]
        dict set found $id [expr {[dict get $values mid$k] - [dict get $values in$k]}]
    }
    return $found
}

# Delay from the input to the next stage's pin, the net's first load, of a
# stage's transistor cell under a straight ramp into its full net, with
# real receivers or the Liberty capacitance of the model
proc irpec::split::alone {model corner_name net out_edge slew mode folder} {
    set figures [irpec::reference::cell $corner_name [dict replace $net slew $slew] $folder $model $mode]
    dict get [lindex [dict get $figures $out_edge loads] 0] delay
}

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
# Every stage and output edge of a ring at a corner with the figures of the
# split, in s: the closed ring's delay, irpec's with receiver charges and
# with Liberty capacitance at their own slews, OpenSTA's on both SPEF forms,
# the transistor cell into the full net at each irpec slew with real
# receivers and with Liberty capacitance, and into the lumped Ceff. periods
# holds the ring's period by irpec, OpenSTA on both forms and the closed ring.
proc irpec::split::stages {ring corner folder} {
    set model [irpec::driver::read $corner]
    set nets [irpec::rings::nets $ring]
    set stages [irpec::rings::stages $ring]
    lassign [irpec::stages::timing $ring $corner charge] charge
    lassign [irpec::stages::timing $ring $corner liberty] liberty
    set closed [irpec::closed::run $ring $corner [file join $folder closed] [irpec::stages::period $charge]]
    set charge_rows [irpec::bench::own_rows $charge]
    set liberty_rows [irpec::bench::own_rows $liberty]
    set sta [dict create]
    set periods [dict create irpec [irpec::stages::period $charge] closed [dict get $closed period]]
    foreach form {dnet rnet} {
        set timed [irpec::sta::time $ring $corner $form]
        dict set periods $form [dict get $timed period]
        foreach launch {rise fall} {
            foreach row [dict get $timed launches $launch] {
                dict set sta $form [dict get $row inst] [dict get $row out_edge] [dict get $row delay]
            }
        }
    }

    set rows {}
    foreach stage $stages net $nets measured [dict get $closed stages] {
        set inst [dict get $stage inst]
        set place [file join $folder $inst]
        set wanted {}
        foreach edge {rise fall} {
            set row [dict get $liberty_rows $inst $edge]
            lappend wanted [list $edge [dict get $row slew] [dict get $row ceff] $edge]
        }
        set lumped [lumped $corner $net $wanted [file join $place lumped]]
        foreach edge {rise fall} {
            set mine [dict get $charge_rows $inst $edge]
            set theirs [dict get $liberty_rows $inst $edge]
            lappend rows [dict create ring $ring inst $inst cell [dict get $stage cell] edge $edge \
                closed        [dict get $measured edges $edge delay] \
                charge        [dict get $mine delay] \
                liberty       [dict get $theirs delay] \
                liberty_cell  [dict get $theirs cell_delay] \
                dnet          [dict get $sta dnet $inst $edge] \
                rnet          [dict get $sta rnet $inst $edge] \
                real          [alone $model $corner $net $edge [dict get $mine slew] real [file join $place real_$edge]] \
                linear        [alone $model $corner $net $edge [dict get $theirs slew] linear [file join $place linear_$edge]] \
                lumped        [dict get $lumped $edge]]
        }
    }
    dict create ring $ring corner $corner period [dict get $closed period] periods $periods rows $rows
}

# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
# Parts of one stage and edge, in s, that add up to each prediction's error
# against the closed ring. cell_tables and wires split irpec's error with
# Liberty capacitance against the transistor cell into the full net with
# the same capacitance, at the driving point. receiver_charges is what the
# charges change in irpec less what real receivers change in ngspice. The
# rest, input_edges, is the transistor cell under a ramp against the ring,
# whose input edges are the cells' own.
proc irpec::split::stage_parts {row} {
    foreach key {closed charge liberty liberty_cell dnet rnet real linear lumped} {
        if {![dict exists $row $key] || ![irpec::reference::finite [dict get $row $key]]} {
            error "split: stage [dict get $row inst] [dict get $row edge] holds no $key"
        }
    }
    dict with row {
        set cell_tables [expr {$liberty_cell - $lumped}]
        dict create \
            cell_tables          $cell_tables \
            wires                [expr {$liberty - $linear - $cell_tables}] \
            receiver_charges     [expr {($charge - $liberty) - ($real - $linear)}] \
            receiver_capacitance [expr {$liberty - $charge}] \
            delay_calculation_dnet [expr {$dnet - $liberty}] \
            delay_calculation_rnet [expr {$rnet - $liberty}] \
            input_edges          [expr {$real - $closed}]
    }
}

# Each prediction's error against the closed ring and its parts, summed
# over the stages and edges of a ring
proc irpec::split::ring_parts {found} {
    set sums [dict create]
    foreach row [dict get $found rows] {
        dict for {key value} [stage_parts $row] {
            set before [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
            dict set sums $key [expr {$before + $value}]
        }
        foreach key {closed charge liberty dnet rnet} {
            set before [expr {[dict exists $sums total_$key] ? [dict get $sums total_$key] : 0.0}]
            dict set sums total_$key [expr {$before + [dict get $row $key]}]
        }
    }
    set predictions [dict create]
    foreach {prediction total keys} {
        irpec          charge {cell_tables wires receiver_charges}
        opensta_dnet   dnet   {delay_calculation_dnet receiver_capacitance cell_tables wires receiver_charges}
        opensta_rnet   rnet   {delay_calculation_rnet receiver_capacitance cell_tables wires receiver_charges}
    } {
        set error [expr {[dict get $sums total_$total] - [dict get $sums total_closed]}]
        set parts [dict create]
        foreach key $keys {
            dict set parts [regsub {_[dr]net$} $key {}] [dict get $sums $key]
        }
        set added [tcl::mathop::+ 0.0 {*}[dict values $parts]]
        dict set predictions $prediction [dict create error $error parts $parts added $added \
            left [expr {$error - $added}] input_edges [dict get $sums input_edges]]
    }
    dict create ring [dict get $found ring] corner [dict get $found corner] period [dict get $found period] \
        predictions $predictions
}

# Lines of a ring's split in ps, each prediction's parts and what they
# leave, in words where they do not add up within the share
proc irpec::split::text {split} {
    variable parts
    variable share
    set period [dict get $split period]
    set lines [list [format "%s at %s: closed ring %.3f ps" [dict get $split ring] [dict get $split corner] \
        [expr {$period * 1e12}]]]
    dict for {prediction found} [dict get $split predictions] {
        set words [dict get {irpec irpec opensta_dnet "OpenSTA *D_NET" opensta_rnet "OpenSTA *R_NET"} $prediction]
        set line [format "  %-15s error %+9.3f ps (%+.3f%%):" $words [expr {[dict get $found error] * 1e12}] \
            [expr {100.0 * [dict get $found error] / $period}]]
        foreach {key name} $parts {
            if {[dict exists $found parts $key]} {
                append line [format " %s %+.3f," $name [expr {[dict get $found parts $key] * 1e12}]]
            }
        }
        lappend lines [string trimright $line ,]
        set left [dict get $found left]
        if {abs($left) > $share * $period} {
            lappend lines [format "  %-15s the parts add up to %+.3f ps and leave %+.3f ps, %.3f%% of the period, over the %.3g%% they may: the ring's own input edges against the ramps of the references" \
                "" [expr {[dict get $found added] * 1e12}] [expr {$left * 1e12}] [expr {100.0 * abs($left) / $period}] \
                [expr {100.0 * $share}]]
        } else {
            lappend lines [format "  %-15s the parts add up to %+.3f ps, within %.3g%% of the period" "" \
                [expr {[dict get $found added] * 1e12}] [expr {100.0 * $share}]]
        }
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Worst stages
# ------------------------------------------------------------------------------
# The stage and edge with the least and with the greatest value of each
# part, the first of equal ones
proc irpec::split::worst {rows} {
    if {![llength $rows]} {
        error "split: no stages to pick from"
    }
    set found [dict create]
    foreach row $rows {
        set values [stage_parts $row]
        foreach key [dict keys $values] {
            set value [dict get $values $key]
            set item "[dict get $row ring] [dict get $row inst] [dict get $row edge]"
            if {![dict exists $found $key] || $value < [dict get $found $key least value]} {
                dict set found $key least [dict create value $value item $item]
            }
            if {![dict exists $found $key greatest] || $value > [dict get $found $key greatest value]} {
                dict set found $key greatest [dict create value $value item $item]
            }
        }
    }
    return $found
}

proc irpec::split::worst_text {found} {
    set lines [list [format "%-24s %-26s %10s  %-26s %10s" part least ps greatest ps]]
    dict for {key ends} $found {
        lappend lines [format "%-24s %-26s %+10.3f  %-26s %+10.3f" $key \
            [dict get $ends least item] [expr {[dict get $ends least value] * 1e12}] \
            [dict get $ends greatest item] [expr {[dict get $ends greatest value] * 1e12}]]
    }
    join $lines \n
}
