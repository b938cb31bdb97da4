# ------------------------------------------------------------------------------
# ceff.tcl    effective capacitance of a pi by charge matching
# ------------------------------------------------------------------------------
namespace eval irpec::ceff {
    variable tolerance  0.001
    variable iterations 20

    # Receiver modes of a net file's load pins
    # mode      load pin
    variable modes {
        charge    "by its charge up to the threshold being matched, at its input slew"
        liberty   "by its Liberty capacitance of the edge"
        none      "as written in the net"
    }
}

# ------------------------------------------------------------------------------
# Ramp behind Rd into a pi
# ------------------------------------------------------------------------------
# Poles of the driving point behind Rd, and the residues of the near and far
# nodes' step responses, each 1 + sum(residue * exp(pole * t)). The
# denominator is 1 + s (Rd Cnear + R Cfar + Rd Cfar) + s^2 Rd Cnear R Cfar,
# and the near node has the zero 1 + s R Cfar.
proc irpec::ceff::network {rd pi} {
    set near [dict get $pi Cnear]
    set far [dict get $pi Cfar]
    set resistance [dict get $pi R]
    if {$rd <= 0 || $near < 0 || $far < 0 || $resistance < 0 || $near + $far <= 0} {
        error "ceff: no response of Rd $rd into Cnear $near, R $resistance, Cfar $far"
    }
    set b1 [expr {$rd * $near + $resistance * $far + $rd * $far}]
    set b2 [expr {$rd * $near * $resistance * $far}]
    if {$b2 <= 1e-12 * $b1 * $b1} {
        set poles [list [expr {-1.0 / $b1}]]
    } else {
        set root [expr {sqrt($b1 * $b1 - 4.0 * $b2)}]
        set poles [list [expr {(-$b1 + $root) / (2.0 * $b2)}] [expr {(-$b1 - $root) / (2.0 * $b2)}]]
    }
    set residues [dict create near {} far {}]
    foreach pole $poles {
        set slope [expr {$b1 + 2.0 * $b2 * $pole}]
        dict lappend residues near [expr {(1.0 + $pole * $resistance * $far) / ($pole * $slope)}]
        dict lappend residues far [expr {1.0 / ($pole * $slope)}]
    }
    dict create poles $poles near [dict get $residues near] far [dict get $residues far]
}

# Share of the swing at a node at time t after the start of a ramp of
# length dt, from the integral of its step response
proc irpec::ceff::response {network node dt t} {
    if {$t <= 0} {
        return 0.0
    }
    set poles [dict get $network poles]
    set residues [dict get $network $node]
    if {$dt <= 0} {
        set value 1.0
        foreach pole $poles residue $residues {
            set value [expr {$value + $residue * exp($pole * $t)}]
        }
        return $value
    }
    set integral {{poles residues t} {
        set value $t
        foreach pole $poles residue $residues {
            set value [expr {$value + $residue / $pole * (exp($pole * $t) - 1.0)}]
        }
        return $value
    }}
    set value [apply $integral $poles $residues $t]
    if {$t > $dt} {
        set value [expr {$value - [apply $integral $poles $residues [expr {$t - $dt}]]}]
    }
    expr {$value / $dt}
}

# Time after the ramp's start at which the near node reaches a share of the
# swing. The near node rises monotonically, so the search is a bisection.
proc irpec::ceff::crossing {network dt share} {
    set slowest [expr {-1.0 / [tcl::mathfunc::max {*}[dict get $network poles]]}]
    set high [expr {$dt + $slowest}]
    while {[response $network near $dt $high] < $share} {
        set high [expr {2.0 * $high}]
        if {$high > 1e6 * ($dt + $slowest)} {
            error "ceff: the near node never reaches $share of the swing"
        }
    }
    set low 0.0
    for {set k 0} {$k < 200 && $high - $low > 1e-15 * $high} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[response $network near $dt $middle] < $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Capacitance that draws the pi's charge up to the near node's crossing of
# a share of the swing: Cnear + Cfar * v(far) / v(near) at that time
proc irpec::ceff::matched {rd dt pi share} {
    set network [network $rd $pi]
    set time [crossing $network $dt $share]
    set near [response $network near $dt $time]
    set far [response $network far $dt $time]
    expr {[dict get $pi Cnear] + [dict get $pi Cfar] * $far / $near}
}

# ------------------------------------------------------------------------------
# Receivers
# ------------------------------------------------------------------------------
# Capacitance of every load pin of a net file on one output edge, in the
# order of its loads. A receiver's input edge is the driver's output edge.
# charge takes each pin's charge up to the threshold (first, delay or slew)
# at the receiver's input slew, or between the slew thresholds (window),
# liberty its Liberty capacitance of that edge.
proc irpec::ceff::pin_loads {model net mode edge threshold {slew ""}} {
    if {$mode ni {liberty charge}} {
        error "ceff: receivers are modelled by liberty or charge, not $mode"
    }
    if {$mode eq "liberty" || $threshold ne "window"} {
        set kind [expr {$mode eq "liberty" ? "liberty" : $threshold}]
        return [lmap load [dict get $net loads] {
            lassign $load node cell pin
            irpec::driver::receiver $model $cell $pin $edge $kind $slew
        }]
    }

    # Between the two slew thresholds a receiver draws the difference of its
    # two charges over the step between them.
    set shares [irpec::characterise::receiver_shares [dict get $model attributes] $edge]
    set low [dict get $shares first]
    set high [dict get $shares slew]
    lmap load [dict get $net loads] {
        lassign $load node cell pin
        set early [irpec::driver::receiver $model $cell $pin $edge first $slew]
        set late [irpec::driver::receiver $model $cell $pin $edge slew $slew]
        set farads [expr {($late * $high - $early * $low) / ($high - $low)}]
        if {$farads <= 0} {
            error "ceff: $cell pin $pin draws no charge between its slew thresholds on the $edge edge"
        }
        set farads
    }
}

# Tree and pi model of a net file with its load pins taken by a mode at one
# threshold and receiver slew. none keeps the capacitances as written.
proc irpec::ceff::net_tree {model net mode edge threshold slew} {
    set loaded [expr {$mode eq "none" ? $net
                      : [irpec::nets::with_pins $net [pin_loads $model $net $mode $edge $threshold $slew]]}]
    irpec::reduce::from_net $loaded
}

proc irpec::ceff::net_pi {model net mode edge threshold slew} {
    irpec::reduce::pi [net_tree $model $net $mode $edge $threshold $slew]
}

# ------------------------------------------------------------------------------
# Iteration
# ------------------------------------------------------------------------------
# Ceff matched at one share of the swing, starting at the pi's total. The
# driver is looked up again at every new value. A command prefix in loads
# gives the pi at a receiver slew, and it is called again with the driver's
# slew at every new value, because receiver charges grow with their input
# slew.
proc irpec::ceff::iterate {model cell pin when edge slew pi share {limit ""} {loads ""}} {
    variable tolerance
    variable iterations
    if {$limit eq ""} {
        set limit $iterations
    }
    if {$loads ne ""} {
        set pi [{*}$loads $slew]
    }
    set value [expr {[dict get $pi Cnear] + [dict get $pi Cfar]}]
    set converged 0
    set count 0
    while {$count < $limit} {
        incr count
        set driver [irpec::driver::lookup $model $cell $pin $when $edge $slew $value]
        if {$loads ne ""} {
            set pi [{*}$loads [dict get $driver slew]]
        }
        set next [matched [dict get $driver rd] [dict get $driver dt] $pi $share]
        set moved [expr {abs($next - $value) / $value}]
        set value $next
        if {$moved < $tolerance} {
            set converged 1
            break
        }
    }
    dict create ceff $value iterations $count converged $converged pi $pi
}

# Slew (library slew) of the near node when a driver drives the pi. With
# pi_first, whose receivers hold their charge up to the first slew threshold,
# the node runs on pi_first to that threshold and on from there on pi, whose
# receivers hold the charge they draw between the two thresholds. A receiver
# that switches draws more per volt late in its edge than early, and the
# near node's later crossing depends on how it got there.
proc irpec::ceff::near_slew {model driver edge pi {pi_first ""}} {
    set shares [irpec::driver::shares [dict get $model attributes] $edge]
    set rd [dict get $driver rd]
    set dt [dict get $driver dt]
    if {$pi_first eq "" || $pi_first eq $pi} {
        set network [network $rd $pi]
        set first [crossing $network $dt [dict get $shares first]]
        set second [crossing $network $dt [dict get $shares second]]
    } else {
        set network [network $rd $pi_first]
        set first [crossing $network $dt [dict get $shares first]]
        set far [response $network far $dt $first]
        set second [onward $rd $dt $pi $first [dict get $shares first] $far [dict get $shares second]]
    }
    expr {($second - $first) / [dict get $model attributes slew_derate_from_library]}
}

# Time after the ramp's start at which the near node of a pi reaches a share
# of the swing, from near and far shares at a start time. The two nodes are
# stepped by the trapezoidal rule, 4000 steps over the time that the pi
# takes from rest, because the closed form holds only from rest.
proc irpec::ceff::onward {rd dt pi start near far share} {
    set near_c [dict get $pi Cnear]
    set far_c [dict get $pi Cfar]
    set resistance [dict get $pi R]
    set single [expr {$resistance <= 0 || $far_c <= 0}]
    if {$single} {
        set near_c [expr {$near_c + $far_c}]
        set far_c 0.0
        set far $near
    }
    set horizon [expr {max($start, [crossing [network $rd $pi] $dt $share])}]
    set h [expr {$horizon / 4000.0}]
    set source {{t dt} {expr {$t <= 0 ? 0.0 : ($dt <= 0 || $t >= $dt ? 1.0 : $t / $dt)}}}

    # (C/h + G/2) x1 = (C/h - G/2) x0 + (b0 + b1) / 2
    set g [expr {$single ? 0.0 : 1.0 / $resistance}]
    set a11 [expr {$near_c / $h + (1.0 / $rd + $g) / 2.0}]
    set a12 [expr {-$g / 2.0}]
    set a22 [expr {$far_c / $h + $g / 2.0}]
    set b11 [expr {$near_c / $h - (1.0 / $rd + $g) / 2.0}]
    set b22 [expr {$far_c / $h - $g / 2.0}]
    set determinant [expr {$a11 * $a22 - $a12 * $a12}]
    set t $start
    for {set k 0} {$k < 1000000} {incr k} {
        set next [expr {$t + $h}]
        set drive [expr {([apply $source $t $dt] + [apply $source $next $dt]) / (2.0 * $rd)}]
        set r1 [expr {$b11 * $near - $a12 * $far + $drive}]
        set r2 [expr {$b22 * $far - $a12 * $near}]
        if {$single} {
            set reached [expr {$r1 / $a11}]
            set far_next $reached
        } else {
            set reached [expr {($a22 * $r1 - $a12 * $r2) / $determinant}]
            set far_next [expr {($a11 * $r2 - $a12 * $r1) / $determinant}]
        }
        if {$reached >= $share} {
            return [expr {$t + $h * ($share - $near) / ($reached - $near)}]
        }
        set near $reached
        set far $far_next
        set t $next
    }
    error "ceff: the near node never reaches $share of the swing"
}

# Ceff at the delay threshold and at the far slew threshold of one output
# edge, the first matched on pi and the second on pi_slew (default pi). The
# delay is the table's at the first. The slew is that of the driver of the
# second into pi_slew, because the far capacitor's tail on the near node is
# what a lumped load cannot show.
proc irpec::ceff::edge {model cell pin when edge slew pi {limit ""} {pi_slew ""}} {
    if {$pi_slew eq ""} {
        set pi_slew $pi
    }
    solve $model $cell $pin $when $edge $slew [list $pi ""] [list $pi_slew ""] [list $pi_slew ""] \
        [list $pi_slew ""] $limit
}

# Both Ceff values of one output edge. Each source is a fixed pi and an
# empty prefix, or no pi and the loads prefix of iterate. The near-end slew
# runs on the pi of at_first to the first slew threshold and on that of
# at_window to the later one, with the receiver slew of the driver at the
# second Ceff.
proc irpec::ceff::solve {model cell pin when edge slew at_delay at_slew at_first at_window limit} {
    set shares [irpec::driver::shares [dict get $model attributes] $edge]
    set delay [iterate $model $cell $pin $when $edge $slew [lindex $at_delay 0] [dict get $shares middle] \
        $limit [lindex $at_delay 1]]
    set upper [iterate $model $cell $pin $when $edge $slew [lindex $at_slew 0] [dict get $shares second] \
        $limit [lindex $at_slew 1]]
    set at_delay [irpec::driver::lookup $model $cell $pin $when $edge $slew [dict get $delay ceff]]
    set at_upper [irpec::driver::lookup $model $cell $pin $when $edge $slew [dict get $upper ceff]]
    lassign $at_first pi_first loads
    lassign $at_window pi_window window_loads
    if {$loads ne ""} {
        set pi_first [{*}$loads [dict get $at_upper slew]]
        set pi_window [{*}$window_loads [dict get $at_upper slew]]
    }
    dict create \
        ceff [dict get $delay ceff] ceff_slew [dict get $upper ceff] \
        delay [dict get $at_delay delay] slew [near_slew $model $at_upper $edge $pi_window $pi_first] \
        iterations [expr {max([dict get $delay iterations], [dict get $upper iterations])}] \
        converged [expr {[dict get $delay converged] && [dict get $upper converged]}] \
        extrapolated [expr {[dict get $at_delay extrapolated] || [dict get $at_upper extrapolated]}] \
        pi [dict get $delay pi] pi_slew [dict get $upper pi] pi_first $pi_first pi_window $pi_window
}

# One output edge of a net file, driven by the cell and pin of its driver
# key at its slew, with its load pins taken by a receiver mode. Receiver
# charges follow the driver's slew at each Ceff. The result is that of edge
# with the final pis of the thresholds (pi_first, pi, pi_slew) and of the
# window between the slew thresholds (pi_window).
proc irpec::ceff::net_edge {model net when mode edge {limit ""}} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "ceff: receivers are modelled by [join [dict keys $modes] {, }], not $mode"
    }
    set sources {}
    foreach threshold {delay slew first window} {
        if {$mode eq "charge"} {
            lappend sources [list "" [list irpec::ceff::net_pi $model $net $mode $edge $threshold]]
        } else {
            lappend sources [list [net_pi $model $net $mode $edge $threshold ""] ""]
        }
    }
    set found [solve $model [dict get $net driver cell] [dict get $net driver pin] $when $edge [dict get $net slew] \
        {*}$sources $limit]
    dict set found receivers_outside [expr {$mode eq "charge" ? [receivers_outside $model $net $when $edge $found] : {}}]
    return $found
}

# Receivers whose charges were taken at a slew beyond their cell's slew
# index, as {cell pin slew}: the driver's slews at both Ceff values
proc irpec::ceff::receivers_outside {model net when edge found} {
    set outside {}
    foreach ceff [list [dict get $found ceff] [dict get $found ceff_slew]] {
        set slew [dict get [irpec::driver::lookup $model [dict get $net driver cell] [dict get $net driver pin] $when $edge \
            [dict get $net slew] $ceff] slew]
        foreach load [dict get $net loads] {
            lassign $load node cell pin
            if {[irpec::driver::receiver_outside $model $cell $slew]} {
                lappend outside [list $cell $pin [format %.6g $slew]]
            }
        }
    }
    lsort -unique $outside
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
# Pi, Ceff, driving-point delay and slew of both output edges of a cell's
# timing group into a net of a SPEF file or of the project's description.
# The cell, pin and slew given replace those of a net file.
proc irpec::ceff::report {corner cell pin when slew path {name ""} {receivers charge}} {
    variable modes
    if {![dict exists $modes $receivers]} {
        error "ceff: receivers are modelled by [join [dict keys $modes] {, }], not $receivers"
    }
    if {![file readable $path]} {
        error "ceff: cannot read $path"
    }
    if {![string is double -strict $slew] || $slew <= 0} {
        error "ceff: a slew is a positive number of seconds, not $slew"
    }

    # Net
    # Load cells are only read from net files, so SPEF is taken as written.
    set spef [expr {[file extension $path] ne ".net"}]
    if {$spef && $receivers ne "none"} {
        error "ceff: $receivers receivers need the load cells of a net file, which the SPEF file $path does not give; pass -receivers none"
    }
    if {$spef} {
        set tree [irpec::reduce::read_spef $path {*}[expr {$name eq "" ? "" : [list $name]}]]
        set pi [irpec::reduce::pi $tree]
    } else {
        set net [irpec::nets::read $path]
        dict set net driver cell $cell
        dict set net driver pin $pin
        dict set net slew $slew
    }

    # Both edges, at the driving point and at every load
    set model [irpec::driver::read $corner]
    set results [dict create]
    set loads [dict create]
    foreach edge {rise fall} {
        if {$spef} {
            set found [edge $model $cell $pin $when $edge $slew $pi]
            dict set found pi_first $pi
            dict set found pi_window $pi
            dict set found pi $pi
            dict set found pi_slew $pi
            dict set loads $edge [irpec::far_end::tree_edge $model $cell $pin $when $edge $slew $found \
                [dict create first $tree delay $tree slew $tree window $tree]]
        } else {
            set found [net_edge $model $net $when $receivers $edge]
            dict set loads $edge [irpec::far_end::net_edge $model $net $when $receivers $edge $found]
        }
        dict set results $edge $found
    }

    # Lines
    set lines [list "receivers $receivers, each load pin [dict get $modes $receivers]"]
    set pis [dict map {edge found} $results {
        lmap key {pi_first pi pi_slew pi_window} {pi_text [dict get $found $key]}
    }]
    if {[llength [lsort -unique [concat {*}[dict values $pis]]]] == 1} {
        lappend lines "pi  [lindex [dict get $pis rise] 0]"
    } else {
        dict for {edge texts} $pis {
            if {[llength [lsort -unique $texts]] == 1} {
                lappend lines [format "pi  %-4s  %s" $edge [lindex $texts 0]]
                continue
            }
            foreach text $texts threshold {"first slew" delay "later slew" window} {
                lappend lines [format "pi  %-4s  %-10s  %s" $edge $threshold $text]
            }
        }
    }
    dict for {edge found} $results {
        lappend lines [edge_line $edge $found]
    }
    dict for {edge figures} $loads {
        foreach load $figures {
            lappend lines [string trimright [format "%-4s  load %-24s  far-end delay %.6g ps  slew %.6g ps  %s" $edge \
                [join [lsearch -all -inline -not -exact [dict values [dict filter $load key node cell pin]] ""] { }] \
                [expr {[dict get $load delay] * 1e12}] [expr {[dict get $load slew] * 1e12}] \
                [expr {[dict get $load d2m] ? "d2m" : ""}]]]
        }
    }
    join $lines \n
}

# One edge's line of irpec ceff, marked where the driver lookup left its
# table and where a receiver's charge was taken beyond its slew index
proc irpec::ceff::edge_line {edge found} {
    set marks {}
    if {[dict get $found extrapolated]} {
        lappend marks "outside the table"
    }
    if {[dict exists $found receivers_outside]} {
        foreach receiver [dict get $found receivers_outside] {
            lassign $receiver cell pin slew
            lappend marks [format "receiver %s %s outside its slew index at %.6g ps" $cell $pin [expr {$slew * 1e12}]]
        }
    }
    format "%-4s  Ceff %.6g fF  Ceff at the slew threshold %.6g fF  delay %.6g ps  slew %.6g ps  %d iterations  %s%s" \
        $edge [expr {[dict get $found ceff] * 1e15}] [expr {[dict get $found ceff_slew] * 1e15}] \
        [expr {[dict get $found delay] * 1e12}] [expr {[dict get $found slew] * 1e12}] \
        [dict get $found iterations] [expr {[dict get $found converged] ? "converged" : "not converged"}] \
        [join [lmap mark $marks {string cat ", " $mark}] ""]
}

proc irpec::ceff::pi_text {pi} {
    format "Cnear %.6g fF  R %.6g ohm  Cfar %.6g fF" \
        [expr {[dict get $pi Cnear] * 1e15}] [dict get $pi R] [expr {[dict get $pi Cfar] * 1e15}]
}
