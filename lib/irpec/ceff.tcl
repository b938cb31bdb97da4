# ------------------------------------------------------------------------------
# ceff.tcl    effective capacitance of a pi by charge matching
# ------------------------------------------------------------------------------
namespace eval irpec::ceff {
    variable tolerance  0.001
    variable iterations 20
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
# Iteration
# ------------------------------------------------------------------------------
# Ceff matched at one share of the swing, starting at the pi's total. The
# driver is looked up again at every new value.
proc irpec::ceff::iterate {model cell pin when edge slew pi share {limit ""}} {
    variable tolerance
    variable iterations
    if {$limit eq ""} {
        set limit $iterations
    }
    set value [expr {[dict get $pi Cnear] + [dict get $pi Cfar]}]
    set converged 0
    set count 0
    while {$count < $limit} {
        incr count
        set driver [irpec::driver::lookup $model $cell $pin $when $edge $slew $value]
        set next [matched [dict get $driver rd] [dict get $driver dt] $pi $share]
        set moved [expr {abs($next - $value) / $value}]
        set value $next
        if {$moved < $tolerance} {
            set converged 1
            break
        }
    }
    dict create ceff $value iterations $count converged $converged
}

# Slew (library slew) of the near node when a driver drives the pi
proc irpec::ceff::near_slew {model driver edge pi} {
    set shares [irpec::driver::shares [dict get $model attributes] $edge]
    set network [network [dict get $driver rd] $pi]
    set first [crossing $network [dict get $driver dt] [dict get $shares first]]
    set second [crossing $network [dict get $driver dt] [dict get $shares second]]
    expr {($second - $first) / [dict get $model attributes slew_derate_from_library]}
}

# Ceff at the delay threshold and at the far slew threshold of one output
# edge. The delay is the table's at the first. The slew is that of the
# driver of the second into the pi, because the far capacitor's tail on the
# near node is what a lumped load cannot show.
proc irpec::ceff::edge {model cell pin when edge slew pi {limit ""}} {
    set shares [irpec::driver::shares [dict get $model attributes] $edge]
    set delay [iterate $model $cell $pin $when $edge $slew $pi [dict get $shares middle] $limit]
    set upper [iterate $model $cell $pin $when $edge $slew $pi [dict get $shares second] $limit]
    set at_delay [irpec::driver::lookup $model $cell $pin $when $edge $slew [dict get $delay ceff]]
    set at_upper [irpec::driver::lookup $model $cell $pin $when $edge $slew [dict get $upper ceff]]
    dict create \
        ceff [dict get $delay ceff] ceff_slew [dict get $upper ceff] \
        delay [dict get $at_delay delay] slew [near_slew $model $at_upper $edge $pi] \
        iterations [expr {max([dict get $delay iterations], [dict get $upper iterations])}] \
        converged [expr {[dict get $delay converged] && [dict get $upper converged]}] \
        extrapolated [expr {[dict get $at_delay extrapolated] || [dict get $at_upper extrapolated]}]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
# Pi, Ceff, driving-point delay and slew of both output edges of a cell's
# timing group into a net of a SPEF file or of the project's description
proc irpec::ceff::report {corner cell pin when slew path {name ""}} {
    if {![file readable $path]} {
        error "ceff: cannot read $path"
    }
    set tree [expr {[file extension $path] eq ".net"
                    ? [irpec::reduce::from_net [irpec::nets::read $path]]
                    : [irpec::reduce::read_spef $path {*}[expr {$name eq "" ? "" : [list $name]}]]}]
    set pi [irpec::reduce::pi $tree]
    set model [irpec::driver::read $corner]
    if {![string is double -strict $slew] || $slew <= 0} {
        error "ceff: a slew is a positive number of seconds, not $slew"
    }
    set lines [list [format "pi  Cnear %.6g fF  R %.6g ohm  Cfar %.6g fF" \
        [expr {[dict get $pi Cnear] * 1e15}] [dict get $pi R] [expr {[dict get $pi Cfar] * 1e15}]]]
    foreach edge {rise fall} {
        set found [edge $model $cell $pin $when $edge $slew $pi]
        lappend lines [format "%-4s  Ceff %.6g fF  Ceff at the slew threshold %.6g fF  delay %.6g ps  slew %.6g ps  %d iterations  %s%s" \
            $edge [expr {[dict get $found ceff] * 1e15}] [expr {[dict get $found ceff_slew] * 1e15}] \
            [expr {[dict get $found delay] * 1e12}] [expr {[dict get $found slew] * 1e12}] \
            [dict get $found iterations] [expr {[dict get $found converged] ? "converged" : "not converged"}] \
            [expr {[dict get $found extrapolated] ? ", outside the table" : ""}]]
    }
    join $lines \n
}
