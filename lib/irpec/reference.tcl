# ------------------------------------------------------------------------------
# reference.tcl    ngspice references of the RC nets
# ------------------------------------------------------------------------------
namespace eval irpec::reference {
    # Errors are shares of the larger of the ngspice value and this floor (s)
    variable floor    40e-12

    # ngspice warns of a PWL whose time does not rise, so a step becomes a
    # ramp of 1 fs. That moves a crossing by 0.5 fs at most.
    variable shortest 1e-15

    # Elmore delays to the far load added to every stop, and the ramp
    # deck's stop in tau
    variable settle   8
    variable taus     10

    variable t1       10e-12

    # Receivers of the transistor cell's deck: real instances of their cells,
    # or linear capacitors of their Liberty capacitance
    variable modes    {real linear}
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
proc irpec::reference::nets {folder} {
    set paths [lsort [glob -nocomplain -types f -directory $folder *.net]]
    if {![llength $paths]} {
        error "reference: no nets in $folder"
    }
    lmap path $paths {irpec::nets::read $path}
}

proc irpec::reference::finite {value} {
    expr {[string is double -strict $value] && [regexp -nocase {^[-+0-9.e]+$} $value]}
}

# The keys that a deck needs, with node names that SPICE takes as they are
proc irpec::reference::check {net} {
    if {[catch {dict size $net}] || ![dict exists $net name]} {
        error "reference: a net is a dict with a name, not {$net}"
    }
    set name [dict get $net name]
    foreach key {driver slew root nodes resistors loads} {
        if {![dict exists $net $key]} {
            error "reference: net $name has no $key"
        }
    }
    if {![finite [dict get $net slew]] || [dict get $net slew] <= 0} {
        error "reference: net $name has a slew that is no positive number ([dict get $net slew])"
    }
    set nodes [dict get $net nodes]
    dict for {node farads} $nodes {
        if {![regexp {^\w+$} $node]} {
            error "reference: node $node of net $name cannot go into a deck"
        }
        if {![finite $farads] || $farads <= 0} {
            error "reference: node $node of net $name has a capacitance that is no positive number ($farads)"
        }
    }
    if {![dict exists $nodes [dict get $net root]]} {
        error "reference: root [dict get $net root] of net $name is no node"
    }
    foreach resistor [dict get $net resistors] {
        if {[catch {lassign $resistor from to ohm; llength $resistor} size] || $size != 3
                || ![dict exists $nodes $from] || ![dict exists $nodes $to] || ![finite $ohm] || $ohm <= 0} {
            error "reference: resistor {$resistor} of net $name is not two nodes and a positive resistance"
        }
    }
    return $name
}

# Deck node of a net node. The root can take a node of its own, such as the
# cell's output.
proc irpec::reference::node {net node {root ""}} {
    if {$root ne "" && $node eq [dict get $net root]} {
        return $root
    }
    return w_$node
}

# Load node with the largest Elmore delay from the root
proc irpec::reference::far {net} {
    set delays [irpec::nets::delays $net]
    set far ""
    foreach load [dict get $net loads] {
        set node [lindex $load 0]
        if {![dict exists $delays $node]} {
            error "reference: load node $node of net [dict get $net name] is not reached from its root"
        }
        if {$far eq "" || [dict get $delays $node] > [dict get $delays $far]} {
            set far $node
        }
    }
    if {$far eq ""} {
        error "reference: net [dict get $net name] has no load"
    }
    return $far
}

# Arc of the net's driver, from the cell's own arcs
proc irpec::reference::arc {net} {
    set driver [dict get $net driver]
    set cell [dict get $driver cell]
    set pin [dict get $driver pin]
    foreach arc [irpec::cells::pin_arcs $cell $pin] {
        if {[lsort -stride 2 [dict get $arc side]] eq [lsort -stride 2 [dict get $driver side]]} {
            return $arc
        }
    }
    error "reference: net [dict get $net name] has no arc of $cell from $pin with side {[dict get $driver side]}"
}

# The when string of the arc's timing group. A pin with one arc has only
# the merged group, whose when is empty.
proc irpec::reference::group_when {net arc} {
    set driver [dict get $net driver]
    if {[llength [irpec::cells::pin_arcs [dict get $driver cell] [dict get $driver pin]]] == 1} {
        return ""
    }
    dict get $arc when
}

# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------
# Node capacitors and resistors. A node whose capacitance is zero, such as
# a wire node that held only load pins, gets no capacitor.
proc irpec::reference::network {net {root ""}} {
    set lines {}
    set k 0
    dict for {node farads} [dict get $net nodes] {
        incr k
        if {$farads > 0} {
            lappend lines [format "cw%d %s 0 %.6g" $k [node $net $node $root] $farads]
        }
    }
    set k 0
    foreach resistor [dict get $net resistors] {
        lassign $resistor from to ohm
        lappend lines [format "rw%d %s %s %.6g" [incr k] [node $net $from $root] [node $net $to $root] $ohm]
    }
    join $lines \n
}

# One instance of each load's cell, its load pin on the net, its side pins
# on the rails at the levels that let it switch and its output into the
# fixed receiver load
proc irpec::reference::receivers {net {root ""}} {
    set lines {}
    set k 0
    foreach receiver [irpec::nets::receivers $net] {
        incr k
        set cell [irpec::cells::cell [dict get $receiver cell]]
        set side [dict get $receiver side]
        set ports [lmap pin [dict get $cell pins] {
            if {$pin eq [dict get $cell output]} {
                string cat recv$k
            } elseif {$pin eq [dict get $receiver pin]} {
                node $net [dict get $receiver node] $root
            } elseif {$pin in $irpec::cells::supplies} {
                irpec::deck::node $pin
            } elseif {[dict exists $side $pin]} {
                expr {[dict get $side $pin] ? "vdd" : "vss"}
            } else {
                error "reference: receiver [dict get $cell name] of net [dict get $net name] has no level for $pin"
            }
        }]
        lappend lines "xrecv$k [join $ports] [dict get $cell name]" \
            [format "crecv%d recv%d 0 %.6g" $k $k $irpec::nets::receiver_load]
    }
    join $lines \n
}

# One capacitor per load pin, each a deck parameter that the runs set per
# edge, with the values of the first run
proc irpec::reference::pins {net root farads} {
    set k 0
    set lines [list ".param [join [lmap value $farads {format pin%d=%.6g [incr k] $value}]]"]
    set k 0
    foreach load [dict get $net loads] {
        incr k
        lappend lines [format "cpin%d %s 0 {pin%d}" $k [node $net [lindex $load 0] $root] $k]
    }
    join $lines \n
}

proc irpec::reference::alters {farads} {
    set k 0
    lmap value $farads {format "alter cpin%d = %.6g" [incr k] $value}
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Delay threshold and slew threshold crossings of one output edge at a node
proc irpec::reference::crossings {corner node edge prefix k from} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set lines {}
    foreach name {mid low high} key {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        set level [expr {$vdd * [irpec::characterise::fraction $attributes ${key}_$edge]}]
        lappend lines [format "meas tran %s%s%d when v(%s)=%.6g %s=1 td=%s" $prefix $name $k $node $level $edge $from]
    }
    return $lines
}

proc irpec::reference::slew {measured low high derate} {
    expr {abs([dict get $measured $high] - [dict get $measured $low]) / $derate}
}

# The net takes the place of cload, so its line leaves the stimulus.
proc irpec::reference::stimulus {cell corner point} {
    lsearch -all -inline -not -glob [irpec::characterise::point_stimulus $cell $corner $point] "alter cload *"
}

proc irpec::reference::run {folder stem deck expected name} {
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    if {[catch {irpec::characterise::run_deck $folder $stem $deck $expected} result]} {
        error "reference: net $name: $result"
    }
    lindex $result 0
}

# ------------------------------------------------------------------------------
# Transistor cell into the net
# ------------------------------------------------------------------------------
# Deck of the driver's arc under the characterisation's input ramp into the
# net's wire and its receivers. Real receivers are cell instances. Linear
# ones are the Liberty capacitances of the model, which follow the
# receiver's input edge, so they are altered before each transient. The
# crossings are measured at the cell's output and at every load, a load on
# the root at the output, and each transient ends once all of them have
# passed the stop level of the characterisation.
proc irpec::reference::cell_deck {corner_name net model mode} {
    variable settle
    variable modes
    set name [check $net]
    if {$mode ni $modes} {
        error "reference: receivers are [join $modes { or }], not $mode"
    }
    set corner [irpec::kit::corner $corner_name]
    set attributes [dict get $corner attributes]
    set arc [arc $net]
    set cell [irpec::characterise::at_corner [irpec::cells::cell [dict get $net driver cell]] $corner]
    set output [irpec::deck::node [dict get $cell output]]
    set far [far $net]
    set out_edges [irpec::characterise::output_edges [dict get $arc sense]]

    # Times
    set slew [dict get $net slew]
    set estimate [irpec::characterise::estimate $cell $slew [irpec::nets::total $net]]
    set times [irpec::characterise::times $attributes $slew $estimate [dict get $cell intrinsic]]
    set elmore [irpec::nets::elmore $net $far]
    foreach edge {rise fall} {
        dict set times stop_$edge [expr {[dict get $times stop_$edge] + $settle * $elmore}]
    }
    set step [irpec::characterise::number [dict get $times step]]
    set start [irpec::characterise::number [dict get $times t1]]

    # Wire and receivers
    set network [network [dict replace $net nodes [irpec::nets::wire $net]] $output]
    if {$mode eq "real"} {
        append network \n [receivers $net $output]
    } else {
        set loads [dict create]
        foreach out_edge $out_edges {
            if {[catch {irpec::ceff::pin_loads $model $net liberty $out_edge delay} farads]} {
                error "reference: net $name, $out_edge edge: no Liberty receivers ($farads)"
            }
            dict set loads $out_edge $farads
        }
        append network \n [pins $net $output [dict get $loads [lindex $out_edges 0]]]
    }

    # Runs
    set point [dict create arc $arc load 0 times $times]
    set runs [list [irpec::characterise::stop_start] "echo irpec-point reference" {*}[stimulus $cell $corner $point]]
    set names {}
    set watched [lsort -unique [concat [list $output] [lmap load [dict get $net loads] {node $net [lindex $load 0] $output}]]]
    foreach edge {rise fall} k {1 2} out_edge $out_edges {
        if {$mode eq "linear"} {
            lappend runs {*}[alters [dict get $loads $out_edge]]
        }
        lappend runs [irpec::characterise::edge_source $corner $point $edge] \
            {*}[irpec::characterise::stopped $corner $watched $out_edge \
                [irpec::characterise::tran_line $step [irpec::characterise::number [dict get $times stop_$edge]]]]
        lappend runs {*}[irpec::characterise::arc_measures $cell $corner $arc $edge $start]
        lappend names in$k mid$k low$k high$k
        set index 0
        foreach load [dict get $net loads] {
            set prefix load[incr index]_
            lappend runs {*}[crossings $corner [node $net [lindex $load 0] $output] $out_edge $prefix $k $start]
            lappend names ${prefix}mid$k ${prefix}low$k ${prefix}high$k
        }
    }
    lappend runs "destroy all"
    set values [dict merge [irpec::deck::circuit $cell $corner] [dict create \
        NET "$name with $mode receivers" NETWORK $network RUNS [join $runs \n]]]
    dict create deck [irpec::deck::fill [irpec::deck::template net] $values] \
        names $names far $far out_edges $out_edges
}

# A crossing that never comes inside the run fails its measure, which ngspice
# reports by name, or the reader finds missing. A load's measure is named
# back to its load and output edge.
proc irpec::reference::missed {net built message} {
    set name [dict get $net name]
    if {![regexp {\mload(\d+)_(?:mid|low|high)([12])\M} $message -> index k]
            || $index < 1 || $index > [llength [dict get $net loads]]} {
        return $message
    }
    lassign [lindex [dict get $net loads] $index-1] node cell pin
    set edge [lindex [dict get $built out_edges] $k-1]
    set cause $message
    if {[string first "reference: net $name: " $message] == 0} {
        set cause [string range $message [string length "reference: net $name: "] end]
    }
    return "reference: net $name, load $node ($cell $pin), $edge edge: no crossing within the run ($cause)"
}

# Delay and slew of each output edge at the root and at every load, the far
# load's figures apart as well
proc irpec::reference::cell {corner_name net folder model mode} {
    set built [cell_deck $corner_name $net $model $mode]
    set corner [irpec::kit::corner $corner_name]
    set derate [dict get $corner attributes slew_derate_from_library]
    if {[catch {run $folder reference_$mode [dict get $built deck] \
            [dict create reference [dict get $built names]] [dict get $net name]} measured]} {
        error [missed $net $built $measured]
    }
    set measured [dict get $measured reference]

    # Figures by output edge
    set far [lsearch -exact -index 0 [dict get $net loads] [dict get $built far]]
    set figures [dict create far [dict get $built far]]
    foreach k {1 2} out_edge [dict get $built out_edges] {
        set in [dict get $measured in$k]
        set loads {}
        set index 0
        foreach load [dict get $net loads] {
            lassign $load node load_cell pin
            set prefix load[incr index]_
            lappend loads [dict create node $node cell $load_cell pin $pin \
                delay [expr {[dict get $measured ${prefix}mid$k] - $in}] \
                slew  [slew $measured ${prefix}low$k ${prefix}high$k $derate]]
        }
        dict set figures $out_edge [dict create \
            delay      [expr {[dict get $measured mid$k] - $in}] \
            slew       [slew $measured low$k high$k $derate] \
            far_delay  [dict get [lindex $loads $far] delay] \
            far_slew   [dict get [lindex $loads $far] slew] \
            loads      $loads]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Ramp behind Rd into the net
# ------------------------------------------------------------------------------
# Deck of each variant's driver, a dict variant -> driver model, into the
# net's wire with every receiver at its Liberty capacitance of the edge. The
# driver is looked up at the net's slew and at the Ceff of that pi that
# matches the charge up to the delay threshold. Every variant and edge runs
# in one deck.
proc irpec::reference::ramp_deck {corner_name net drivers} {
    variable shortest
    variable settle
    variable taus
    variable t1
    set name [check $net]
    set corner [irpec::kit::corner $corner_name]
    set derate [dict get $corner attributes slew_derate_from_library]
    set vdd [dict get $corner vdd]
    set arc [arc $net]
    set when [group_when $net $arc]
    set cell [dict get $net driver cell]
    set pin [dict get $net driver pin]
    set shares_of [dict create rise [irpec::driver::shares [dict get $corner attributes] rise] \
        fall [irpec::driver::shares [dict get $corner attributes] fall]]
    set slew [dict get $net slew]
    set elmore [irpec::nets::elmore $net [far $net]]
    set root [node $net [dict get $net root]]
    if {[catch {dict size $drivers} count] || $count == 0} {
        error "reference: no drivers for net $name"
    }

    # Runs
    set runs [list [irpec::characterise::stop_start]]
    set expected [dict create]
    set ramps [dict create]
    set first ""
    dict for {variant driver} $drivers {
        if {![regexp {^[\w.]+$} $variant]} {
            error "reference: a variant is named by letters, digits, _ and ., not \"$variant\""
        }
        lappend runs "echo irpec-point $variant"
        foreach edge {rise fall} k {1 2} {
            if {[catch {irpec::ceff::pin_loads $driver $net liberty $edge delay} farads]} {
                error "reference: net $name, $variant $edge: no Liberty receivers ($farads)"
            }
            if {$first eq ""} {
                set first $farads
            }
            set pi [irpec::ceff::net_pi $driver $net liberty $edge delay ""]
            set share [dict get $shares_of $edge middle]
            if {[catch {irpec::ceff::iterate $driver $cell $pin $when $edge $slew $pi $share} matched]
                    || ![dict get $matched converged]
                    || [catch {irpec::driver::lookup $driver $cell $pin $when $edge $slew [dict get $matched ceff]} ramp]} {
                error "reference: net $name, $variant $edge: no driver at a converged Ceff ([expr {[info exists ramp] ? $ramp : $matched}])"
            }
            dict set ramps $variant $edge $ramp
            lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
            set length [expr {max([dict get $ramp dt], $shortest)}]
            set step [expr {max(0.05e-12, [dict get $ramp slew] * $derate / 200.0)}]
            set stop [expr {$t1 + $length + $taus * [dict get $ramp tau] + $settle * $elmore}]
            lappend runs {*}[alters $farads] [format "alter rdrive = %.10g" [dict get $ramp rd]] \
                [format "alter @vramp\[pwl\] = \[ 0 %s %.6g %s %.10g %s \]" $from $t1 $from [expr {$t1 + $length}] $to] \
                {*}[irpec::characterise::stopped $corner [list $root] $edge \
                    [irpec::characterise::tran_line [irpec::characterise::number $step] [irpec::characterise::number $stop]]]
            lappend runs {*}[crossings $corner $root $edge "" $k 0]
        }
        lappend runs "destroy all"
        dict set expected $variant {mid1 low1 high1 mid2 low2 high2}
    }
    set network [network [dict replace $net nodes [irpec::nets::wire $net]]]
    set deck [irpec::deck::fill [irpec::deck::template ramp] [dict create \
        NET     $name \
        CORNER  $corner_name \
        TEMP    [dict get $corner temp] \
        VDD     $vdd \
        ROOT    $root \
        NETWORK [join [list $network [pins $net "" $first]] \n] \
        OPTIONS $irpec::deck::options \
        RUNS    [join $runs \n]]]
    dict create deck $deck expected $expected ramps $ramps
}

# Delay and slew at the root of each variant's driver, by variant and edge,
# the delay from the input's threshold
proc irpec::reference::ramp {corner_name net drivers folder} {
    variable t1
    set built [ramp_deck $corner_name $net $drivers]
    set derate [dict get [irpec::kit::corner $corner_name] attributes slew_derate_from_library]
    set measured [run $folder ramp [dict get $built deck] [dict get $built expected] [dict get $net name]]

    set figures [dict create]
    dict for {variant edges} [dict get $built ramps] {
        foreach edge {rise fall} k {1 2} {
            set ramp [dict get $edges $edge]
            set values [dict get $measured $variant]
            dict set figures $variant $edge [dict create \
                delay [expr {[dict get $values mid$k] - $t1 + [dict get $ramp t0]}] \
                slew  [slew $values low$k high$k $derate] \
                rd [dict get $ramp rd] t0 [dict get $ramp t0] dt [dict get $ramp dt] \
                extrapolated [dict get $ramp extrapolated]]
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Errors and picks
# ------------------------------------------------------------------------------
# Signed error in percent of the larger of the reference and the floor, so
# a bound of 5 reads "5% or 2 ps"
proc irpec::reference::share {value reference} {
    variable floor
    expr {100.0 * ($value - $reference) / max(abs($reference), $floor)}
}

proc irpec::reference::errors {reference model} {
    set result [dict create]
    foreach edge {rise fall} {
        foreach kind {delay slew} {
            foreach label {reference model} figures [list $reference $model] {
                if {[catch {dict get $figures $edge $kind} value] || ![finite $value]} {
                    error "reference: the $label holds no $kind of the $edge edge"
                }
            }
            dict set result $edge $kind [share [dict get $model $edge $kind] [dict get $reference $edge $kind]]
        }
    }
    return $result
}

# Row with the largest magnitude in a column, the first of equal ones
proc irpec::reference::worst {rows column} {
    if {[catch {llength $rows} count] || $count == 0} {
        error "reference: no rows to pick a worst from"
    }
    foreach row $rows {
        if {[catch {dict get $row $column} value] || ![finite $value]} {
            error "reference: row {$row} holds no $column"
        }
    }
    set found [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row $column]) > abs([dict get $found $column])} {
            set found $row
        }
    }
    return $found
}
