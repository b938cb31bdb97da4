# ------------------------------------------------------------------------------
# study.tcl    driver study on the RC nets
# ------------------------------------------------------------------------------
namespace eval irpec::study {
    # Errors are shares of the larger of the ngspice value and this floor (s)
    variable floor    40e-12

    # ngspice warns of a PWL whose time does not rise, so a step becomes a
    # ramp of 1 fs. That moves a crossing by 0.5 fs at most.
    variable shortest 1e-15

    # Rd scales tried under the kept rule
    variable scales   {0.5 2.0}

    # Elmore delays to the far load added to every stop, and the ramp
    # deck's stop in tau
    variable settle   8
    variable taus     10

    variable t1       10e-12
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
proc irpec::study::nets {folder} {
    set paths [lsort [glob -nocomplain -types f -directory $folder *.net]]
    if {![llength $paths]} {
        error "study: no nets in $folder"
    }
    lmap path $paths {irpec::nets::read $path}
}

proc irpec::study::finite {value} {
    expr {[string is double -strict $value] && [regexp -nocase {^[-+0-9.e]+$} $value]}
}

# The keys that a deck needs, with node names that SPICE takes as they are
proc irpec::study::check {net} {
    if {[catch {dict size $net}] || ![dict exists $net name]} {
        error "study: a net is a dict with a name, not {$net}"
    }
    set name [dict get $net name]
    foreach key {driver slew root nodes resistors loads} {
        if {![dict exists $net $key]} {
            error "study: net $name has no $key"
        }
    }
    if {![finite [dict get $net slew]] || [dict get $net slew] <= 0} {
        error "study: net $name has a slew that is no positive number ([dict get $net slew])"
    }
    set nodes [dict get $net nodes]
    dict for {node farads} $nodes {
        if {![regexp {^\w+$} $node]} {
            error "study: node $node of net $name cannot go into a deck"
        }
        if {![finite $farads] || $farads <= 0} {
            error "study: node $node of net $name has a capacitance that is no positive number ($farads)"
        }
    }
    if {![dict exists $nodes [dict get $net root]]} {
        error "study: root [dict get $net root] of net $name is no node"
    }
    foreach resistor [dict get $net resistors] {
        if {[catch {lassign $resistor from to ohm; llength $resistor} size] || $size != 3
                || ![dict exists $nodes $from] || ![dict exists $nodes $to] || ![finite $ohm] || $ohm <= 0} {
            error "study: resistor {$resistor} of net $name is not two nodes and a positive resistance"
        }
    }
    return $name
}

# Deck node of a net node. The root can take a node of its own, such as the
# cell's output.
proc irpec::study::node {net node {root ""}} {
    if {$root ne "" && $node eq [dict get $net root]} {
        return $root
    }
    return w_$node
}

proc irpec::study::network {net {root ""}} {
    set lines {}
    set k 0
    dict for {node farads} [dict get $net nodes] {
        lappend lines [format "cw%d %s 0 %.6g" [incr k] [node $net $node $root] $farads]
    }
    set k 0
    foreach resistor [dict get $net resistors] {
        lassign $resistor from to ohm
        lappend lines [format "rw%d %s %s %.6g" [incr k] [node $net $from $root] [node $net $to $root] $ohm]
    }
    join $lines \n
}

# Load node with the largest Elmore delay from the root
proc irpec::study::far {net} {
    set delays [irpec::nets::delays $net]
    set far ""
    foreach load [dict get $net loads] {
        set node [lindex $load 0]
        if {![dict exists $delays $node]} {
            error "study: load node $node of net [dict get $net name] is not reached from its root"
        }
        if {$far eq "" || [dict get $delays $node] > [dict get $delays $far]} {
            set far $node
        }
    }
    if {$far eq ""} {
        error "study: net [dict get $net name] has no load"
    }
    return $far
}

# Arc of the net's driver, from the cell's own arcs
proc irpec::study::arc {net} {
    set driver [dict get $net driver]
    set cell [dict get $driver cell]
    set pin [dict get $driver pin]
    foreach arc [irpec::cells::pin_arcs $cell $pin] {
        if {[lsort -stride 2 [dict get $arc side]] eq [lsort -stride 2 [dict get $driver side]]} {
            return $arc
        }
    }
    error "study: net [dict get $net name] has no arc of $cell from $pin with side {[dict get $driver side]}"
}

# The when string of the arc's timing group. A pin with one arc has only
# the merged group, whose when is empty.
proc irpec::study::group_when {net arc} {
    set driver [dict get $net driver]
    if {[llength [irpec::cells::pin_arcs [dict get $driver cell] [dict get $driver pin]]] == 1} {
        return ""
    }
    dict get $arc when
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Delay threshold and slew threshold crossings of one output edge at a node
proc irpec::study::crossings {corner node edge prefix k from} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set lines {}
    foreach name {mid low high} key {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        set level [expr {$vdd * [irpec::characterise::fraction $attributes ${key}_$edge]}]
        lappend lines [format "meas tran %s%s%d when v(%s)=%.6g %s=1 td=%s" $prefix $name $k $node $level $edge $from]
    }
    return $lines
}

proc irpec::study::slew {measured low high derate} {
    expr {abs([dict get $measured $high] - [dict get $measured $low]) / $derate}
}

# The net takes the place of cload, so its line leaves the stimulus.
proc irpec::study::stimulus {cell corner point} {
    lsearch -all -inline -not -glob [irpec::characterise::point_stimulus $cell $corner $point] "alterparam cload=*"
}

proc irpec::study::run {folder stem deck expected name} {
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    if {[catch {irpec::characterise::run_deck $folder $stem $deck $expected} result]} {
        error "study: net $name: $result"
    }
    lindex $result 0
}

# ------------------------------------------------------------------------------
# Transistor cell into the net
# ------------------------------------------------------------------------------
# Delay and slew of each output edge at the root, and at the far load, from
# the driver's arc under the characterisation's input ramp
proc irpec::study::reference {corner_name net folder} {
    variable settle
    set name [check $net]
    set corner [irpec::kit::corner $corner_name]
    set attributes [dict get $corner attributes]
    set derate [dict get $attributes slew_derate_from_library]
    set arc [arc $net]
    set cell [irpec::characterise::at_corner [irpec::cells::cell [dict get $net driver cell]] $corner]
    set output [irpec::deck::node [dict get $cell output]]
    set far [far $net]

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

    # Deck
    set point [dict create arc $arc load 0 times $times]
    set out_edges [irpec::characterise::output_edges [dict get $arc sense]]
    set runs [list "echo irpec-point reference" {*}[stimulus $cell $corner $point]]
    set names {}
    foreach edge {rise fall} k {1 2} out_edge $out_edges {
        lappend runs [irpec::characterise::edge_source $corner $point $edge] \
            [irpec::characterise::tran_line $step [irpec::characterise::number [dict get $times stop_$edge]]]
        lappend runs {*}[irpec::characterise::arc_measures $cell $corner $arc $edge $start]
        lappend runs {*}[crossings $corner [node $net $far $output] $out_edge f $k $start]
        lappend names in$k mid$k low$k high$k fmid$k flow$k fhigh$k
    }
    lappend runs "destroy all"
    set values [dict merge [irpec::deck::circuit $cell $corner] [dict create \
        NET $name NETWORK [network $net $output] RUNS [join $runs \n]]]
    set deck [irpec::deck::fill [irpec::deck::template net] $values]
    set measured [dict get [run $folder reference $deck [dict create reference $names] $name] reference]

    # Figures by output edge
    set figures [dict create far $far]
    foreach k {1 2} out_edge $out_edges {
        set in [dict get $measured in$k]
        dict set figures $out_edge [dict create \
            delay      [expr {[dict get $measured mid$k] - $in}] \
            slew       [slew $measured low$k high$k $derate] \
            far_delay  [expr {[dict get $measured fmid$k] - $in}] \
            far_slew   [slew $measured flow$k fhigh$k $derate]]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Ramp behind Rd into the net
# ------------------------------------------------------------------------------
# Delay and slew at the root of each variant's driver, a dict variant ->
# driver model, looked up at the net's slew and at the Ceff of its pi that
# matches the charge up to the delay threshold. Every variant and edge runs
# in one deck.
proc irpec::study::model {corner_name net drivers folder} {
    variable shortest
    variable settle
    variable taus
    variable t1
    set name [check $net]
    set corner [irpec::kit::corner $corner_name]
    set attributes [dict get $corner attributes]
    set derate [dict get $attributes slew_derate_from_library]
    set vdd [dict get $corner vdd]
    set arc [arc $net]
    set when [group_when $net $arc]
    set cell [dict get $net driver cell]
    set pin [dict get $net driver pin]
    set pi [irpec::reduce::pi [irpec::reduce::from_net $net]]
    set shares_of [dict create rise [irpec::driver::shares [dict get $corner attributes] rise] \
        fall [irpec::driver::shares [dict get $corner attributes] fall]]
    set slew [dict get $net slew]
    set elmore [irpec::nets::elmore $net [far $net]]
    set root [node $net [dict get $net root]]
    if {[catch {dict size $drivers} count] || $count == 0} {
        error "study: no drivers for net $name"
    }

    # Deck
    set runs {}
    set expected [dict create]
    set ramps [dict create]
    dict for {variant driver} $drivers {
        if {![regexp {^[\w.]+$} $variant]} {
            error "study: a variant is named by letters, digits, _ and ., not \"$variant\""
        }
        lappend runs "echo irpec-point $variant"
        foreach edge {rise fall} k {1 2} {
            set share [dict get $shares_of $edge middle]
            if {[catch {irpec::ceff::iterate $driver $cell $pin $when $edge $slew $pi $share} matched]
                    || ![dict get $matched converged]
                    || [catch {irpec::driver::lookup $driver $cell $pin $when $edge $slew [dict get $matched ceff]} ramp]} {
                error "study: net $name, $variant $edge: no driver at a converged Ceff ([expr {[info exists ramp] ? $ramp : $matched}])"
            }
            dict set ramps $variant $edge $ramp
            lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
            set length [expr {max([dict get $ramp dt], $shortest)}]
            set step [expr {max(0.05e-12, [dict get $ramp slew] * $derate / 200.0)}]
            set stop [expr {$t1 + $length + $taus * [dict get $ramp tau] + $settle * $elmore}]
            lappend runs [format "alterparam rd=%.10g" [dict get $ramp rd]] reset \
                [format "alter @vramp\[pwl\] = \[ 0 %s %.6g %s %.10g %s \]" $from $t1 $from [expr {$t1 + $length}] $to] \
                [irpec::characterise::tran_line [irpec::characterise::number $step] [irpec::characterise::number $stop]]
            lappend runs {*}[crossings $corner $root $edge "" $k 0]
        }
        lappend runs "destroy all"
        dict set expected $variant {mid1 low1 high1 mid2 low2 high2}
    }
    set deck [irpec::deck::fill [irpec::deck::template ramp] [dict create \
        NET     $name \
        CORNER  $corner_name \
        TEMP    [dict get $corner temp] \
        VDD     $vdd \
        ROOT    $root \
        NETWORK [network $net] \
        OPTIONS $irpec::deck::options \
        RUNS    [join $runs \n]]]
    set measured [run $folder ramp $deck $expected $name]

    # Figures by variant and edge, the delay from the input's threshold
    set figures [dict create]
    dict for {variant edges} $ramps {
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
# Signed error in percent of the larger of the reference and the floor
proc irpec::study::share {value reference} {
    variable floor
    expr {100.0 * ($value - $reference) / max(abs($reference), $floor)}
}

proc irpec::study::errors {reference model} {
    set result [dict create]
    foreach edge {rise fall} {
        foreach kind {delay slew} {
            foreach label {reference model} figures [list $reference $model] {
                if {[catch {dict get $figures $edge $kind} value] || ![finite $value]} {
                    error "study: the $label holds no $kind of the $edge edge"
                }
            }
            dict set result $edge $kind [share [dict get $model $edge $kind] [dict get $reference $edge $kind]]
        }
    }
    return $result
}

# Row with the largest |error|, the first of equal ones
proc irpec::study::worst {rows} {
    if {[catch {llength $rows} count] || $count == 0} {
        error "study: no rows to judge"
    }
    foreach row $rows {
        if {[catch {dict get $row error} value] || ![finite $value]} {
            error "study: row {$row} holds no error"
        }
    }
    irpec::bench::worst $rows error
}

# Rule of a dict rule -> rows whose worst |error| is least. On an exact tie
# the rule that comes first is kept, and the study lists the rules in the
# order of irpec::driver::rules, simplest first.
proc irpec::study::kept {table} {
    if {[catch {dict size $table} count] || $count == 0} {
        error "study: no rules to pick from"
    }
    set kept ""
    dict for {rule rows} $table {
        set value [expr {abs([dict get [worst $rows] error])}]
        if {$kept eq "" || $value < $least} {
            set kept $rule
            set least $value
        }
    }
    return $kept
}

# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------
# Error rows of every variant over the nets, a dict variant -> rows
proc irpec::study::judge {corner_name nets references drivers folder stem} {
    set rows [dict create]
    foreach variant [dict keys $drivers] {
        dict set rows $variant {}
    }
    foreach net $nets {
        set name [dict get $net name]
        set figures [model $corner_name $net $drivers [file join $folder $name $stem]]
        dict for {variant edges} $figures {
            set errors [errors [dict get $references $name] $edges]
            foreach edge {rise fall} {
                foreach kind {delay slew} {
                    dict lappend rows $variant [dict create net $name edge $edge kind $kind \
                        error [dict get $errors $edge $kind] extrapolated [dict get $edges $edge extrapolated]]
                }
            }
        }
    }
    return $rows
}

proc irpec::study::table {rows kept} {
    set lines [list [format "%-14s %8s  %-14s %-4s  %8s  %-14s %-4s" rule "delay %" net edge "slew %" net edge]]
    dict for {variant variant_rows} $rows {
        set line [format "%-14s" $variant]
        foreach kind {delay slew} {
            set worst [worst [lmap row $variant_rows {expr {[dict get $row kind] eq $kind ? $row : [continue]}}]]
            append line [format " %8.2f  %-14s %-4s " [dict get $worst error] [dict get $worst net] [dict get $worst edge]]
        }
        lappend lines [string trimright [expr {$variant eq $kept ? "$line  kept" : $line}]]
    }
    join $lines \n
}

# Figures of the transistor cell (ps) and every variant's errors, by net
# and edge
proc irpec::study::detail {references rows} {
    set variants [dict keys $rows]
    set header [format "%-14s %-4s %9s %9s %9s %9s" net edge delay slew far_delay far_slew]
    foreach variant $variants {
        append header [format "  %14s" $variant]
    }
    set lines [list $header]
    dict for {name figures} $references {
        foreach edge {rise fall} {
            set line [format "%-14s %-4s" $name $edge]
            foreach key {delay slew far_delay far_slew} {
                append line [format " %9.2f" [expr {[dict get $figures $edge $key] * 1e12}]]
            }
            foreach variant $variants {
                set found {}
                foreach row [dict get $rows $variant] {
                    if {[dict get $row net] eq $name && [dict get $row edge] eq $edge} {
                        dict set found [dict get $row kind] [dict get $row error]
                    }
                }
                append line [format "  %6.2f %6.2f" [dict get $found delay] [dict get $found slew]]
            }
            lappend lines $line
        }
    }
    join $lines \n
}

# Three rules on the study nets, then Rd halved and doubled under the rule
# that is kept. The table is printed and written to build/study/driver.txt.
proc irpec::study::driver {corner_name command} {
    variable scales
    set started [clock milliseconds]
    set nets [nets [file join $irpec::root tests cases study]]
    set folder [file join $irpec::root build study $corner_name]

    # Transistor cells
    set references [dict create]
    foreach net $nets {
        set name [dict get $net name]
        dict set references $name [reference $corner_name $net [file join $folder $name]]
    }

    # Rules
    set drivers [dict create]
    foreach rule $irpec::driver::rules {
        dict set drivers $rule [irpec::driver::build $corner_name $rule]
    }
    set rows [judge $corner_name $nets $references $drivers $folder rules]
    set kept [kept $rows]

    # Rd scaled under the kept rule
    set scaled [dict create]
    foreach scale $scales {
        dict set scaled ${kept}_x[format %g $scale] [irpec::driver::build $corner_name $kept $scale]
    }
    set rows [dict merge $rows [judge $corner_name $nets $references $scaled $folder scaled]]

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set outside [lsort -unique [lmap row [concat {*}[dict values $rows]] {
        expr {[dict get $row extrapolated] ? [dict get $row net] : [continue]}
    }]]
    set text "# $command\n"
    append text [format "# %s, %d nets, %.1f s. Drivers are looked up at each net's Ceff.\n" \
        [clock format [clock seconds] -format %Y-%m-%d] [llength $nets] $seconds]
    append text "# Errors in percent of the larger of the transistor cell's figure and 40 ps, near end\n"
    if {[llength $outside]} {
        append text "# Looked up beyond the table on [join $outside {, }]\n"
    }
    append text [table $rows $kept] \n\n
    append text "# Transistor cell in ps, then delay and slew errors of each variant in percent\n"
    append text [detail $references $rows] \n
    set path [file join $irpec::root build study driver.txt]
    file mkdir [file dirname $path]
    irpec::write_file $path $text
    return $text
}
