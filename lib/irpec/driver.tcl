# ------------------------------------------------------------------------------
# driver.tcl    ramp behind a drive resistance, per timing group and edge
# ------------------------------------------------------------------------------
namespace eval irpec::driver {
    # Rd rule kept by the driver study: step, dmp or slope
    variable rule   dmp
    variable rules  {step dmp slope}

    # Largest normalised ramp length that a solve tries (dt / tau)
    variable longest 1e6

    # Ratio h/g sampled for the slope rule, every 0.005 of dt / tau up to 60
    variable ratio_step  0.005
    variable ratio_end   60.0
    variable ratio_cache {}
}

# ------------------------------------------------------------------------------
# Ramp through R into C
# ------------------------------------------------------------------------------
# Time (in tau) at which a rising ramp of length x (in tau), started at 0
# through R into C, brings the capacitor to the share p of the swing
proc irpec::driver::crossing {p x} {
    if {$p <= 0.0 || $p >= 1.0} {
        error "driver: a threshold share must lie between 0 and 1, not $p"
    }
    if {$x < 0.0} {
        error "driver: a ramp cannot be shorter than zero ($x)"
    }
    if {$x == 0.0} {
        return [expr {-log(1.0 - $p)}]
    }

    # After the ramp's end the response is closed-form. ln((e^x - 1) / x) is
    # taken apart to keep e^x from overflowing on long ramps.
    set at_end [expr {$x < 1e-6 ? $x / 2.0 : ($x - 1.0 + exp(-$x)) / $x}]
    if {$p >= $at_end} {
        set growth [expr {$x < 1e-6 ? log(1.0 + $x / 2.0) : $x + log(1.0 - exp(-$x)) - log($x)}]
        return [expr {$growth - log(1.0 - $p)}]
    }

    # During the ramp s - 1 + e^-s = p x, solved by Newton from above
    set target [expr {$p * $x}]
    set s [expr {min($x, $target + 1.0)}]
    for {set k 0} {$k < 60} {incr k} {
        set step [expr {($s - 1.0 + exp(-$s) - $target) / (1.0 - exp(-$s))}]
        set s [expr {$s - $step}]
        if {abs($step) < 1e-13 * max(1.0, $s)} {
            return $s
        }
    }
    error "driver: no crossing of $p for a ramp of $x"
}

# Shares of the swing, as seen on a rising response, at which an output edge
# starts and ends its slew and crosses its delay threshold
proc irpec::driver::shares {attributes edge} {
    set fraction {{attributes key} {expr {[dict get $attributes $key] / 100.0}}}
    set lower [apply $fraction $attributes slew_lower_threshold_pct_$edge]
    set upper [apply $fraction $attributes slew_upper_threshold_pct_$edge]
    set middle [apply $fraction $attributes output_threshold_pct_$edge]
    if {$edge eq "rise"} {
        return [dict create first $lower second $upper middle $middle]
    }
    dict create first [expr {1.0 - $upper}] second [expr {1.0 - $lower}] middle [expr {1.0 - $middle}]
}

# Slew between the thresholds (h) and delay crossing of a ramp of length x,
# both in tau
proc irpec::driver::h {shares x} {
    expr {[crossing [dict get $shares second] $x] - [crossing [dict get $shares first] $x]}
}

proc irpec::driver::middle {shares x} {
    crossing [dict get $shares middle] $x
}

# d(tau * middle(dt / tau)) / d tau at fixed dt, which is middle - x middle'
proc irpec::driver::g {shares x} {
    set delta [expr {max(1e-6, 1e-6 * $x)}]
    if {$x < $delta} {
        set slope [expr {([middle $shares [expr {$x + $delta}]] - [middle $shares $x]) / $delta}]
    } else {
        set slope [expr {([middle $shares [expr {$x + $delta}]] - [middle $shares [expr {$x - $delta}]]) / (2 * $delta)}]
    }
    expr {[middle $shares $x] - $x * $slope}
}

# Ramp length x at which the slew is ratio times tau. At or under the
# step's h the ramp is zero, and h rises without bound above it.
proc irpec::driver::ramp_length {shares ratio} {
    variable longest
    set floor [h $shares 0.0]
    if {$ratio <= $floor * (1.0 + 1e-9)} {
        return 0.0
    }
    set low 0.0
    set high 1.0
    while {[h $shares $high] < $ratio} {
        set low $high
        set high [expr {2.0 * $high}]
        if {$high > $longest} {
            error "driver: no ramp gives a slew of $ratio tau"
        }
    }
    for {set k 0} {$k < 200 && ($high - $low) > 1e-12 * $high} {incr k} {
        set mid [expr {($low + $high) / 2.0}]
        if {[h $shares $mid] < $ratio} {
            set low $mid
        } else {
            set high $mid
        }
    }
    expr {($low + $high) / 2.0}
}

# ------------------------------------------------------------------------------
# Rd rules
# ------------------------------------------------------------------------------
# h/g over x, sampled once for each set of thresholds
proc irpec::driver::ratios {shares} {
    variable ratio_step
    variable ratio_end
    variable ratio_cache
    if {[dict exists $ratio_cache $shares]} {
        return [dict get $ratio_cache $shares]
    }
    set samples {}
    for {set k 0} {$k * $ratio_step <= $ratio_end} {incr k} {
        set x [expr {$k * $ratio_step}]
        lappend samples $x [expr {[h $shares $x] / [g $shares $x]}]
    }
    dict set ratio_cache $shares $samples
    return $samples
}

# Smallest x with h/g at the ratio, empty where none lies in the samples
proc irpec::driver::slope_root {shares ratio} {
    set previous_x ""
    foreach {x value} [ratios $shares] {
        if {$value >= $ratio} {
            if {$previous_x eq ""} {
                return $x
            }
            set low $previous_x
            set high $x
            for {set k 0} {$k < 60} {incr k} {
                set mid [expr {($low + $high) / 2.0}]
                if {[h $shares $mid] / [g $shares $mid] < $ratio} {
                    set low $mid
                } else {
                    set high $mid
                }
            }
            return [expr {($low + $high) / 2.0}]
        }
        set previous_x $x
    }
    return ""
}

# Rd of a grid point from the local delay slope over load (ohm). A slope
# that is not positive gives no Rd.
proc irpec::driver::resistance {rule shares slope slew load} {
    if {$slope <= 0} {
        return ""
    }
    switch -- $rule {
        step  { return [expr {$slope / [middle $shares 0.0]}] }
        dmp   { return [expr {log(2.0) * $slope}] }
        slope {
            set x [slope_root $shares [expr {$slew / ($load * $slope)}]]
            if {$x eq ""} {
                return ""
            }
            return [expr {$slope / [g $shares $x]}]
        }
        default { error "driver: no Rd rule called $rule" }
    }
}

# ------------------------------------------------------------------------------
# Solve at one point
# ------------------------------------------------------------------------------
# dt and t0 of the ramp that, behind tau, gives the slew (between the slew
# thresholds, in seconds) and the delay (from the input's threshold)
proc irpec::driver::ramp {shares tau delay slew} {
    if {$tau <= 0 || $slew <= 0} {
        error "driver: tau and slew must be positive (tau $tau, slew $slew)"
    }
    set x [ramp_length $shares [expr {$slew / $tau}]]
    dict create dt [expr {$x * $tau}] t0 [expr {$delay - $tau * [middle $shares $x]}]
}

# tau of a grid point under a rule, with its Rd scaled, at most the slew
# over the step's h. Where the rule gives no Rd, tau stands at that cap.
proc irpec::driver::tau {rule shares slope slew load {scale 1.0}} {
    set cap [expr {$slew / [h $shares 0.0]}]
    set resistance [resistance $rule $shares $slope $slew $load]
    if {$resistance eq ""} {
        return $cap
    }
    expr {min($scale * $resistance * $load, $cap)}
}

# Local slope of a row of delays over the loads, central inside
proc irpec::driver::slopes {loads delays} {
    set last [expr {[llength $loads] - 1}]
    set result {}
    for {set j 0} {$j <= $last} {incr j} {
        set before [expr {max(0, $j - 1)}]
        set after [expr {min($last, $j + 1)}]
        lappend result [expr {([lindex $delays $after] - [lindex $delays $before])
                              / ([lindex $loads $after] - [lindex $loads $before])}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Models of a corner
# ------------------------------------------------------------------------------
# tau, delay and slew of one timing group and output edge on its grid. A
# point whose solve fails is named in the error.
proc irpec::driver::edge_model {rule scale attributes grid tables edge name} {
    set shares [shares $attributes $edge]
    set derate [dict get $attributes slew_derate_from_library]
    set loads [dict get $grid loads]
    set taus {}
    set failed {}
    foreach slew_index [dict get $grid slews] delays [dict get $tables delay_$edge] slews [dict get $tables slew_$edge] {
        set row {}
        foreach load $loads delay $delays slew $slews slope [slopes $loads $delays] {
            set time [expr {$slew * $derate}]
            set value [tau $rule $shares $slope $time $load $scale]
            if {[catch {ramp $shares $value $delay $time} message]} {
                lappend failed [format "%s %s at %.4g ps, %.4g fF: %s" $name $edge \
                    [expr {$slew_index * 1e12}] [expr {$load * 1e15}] $message]
            }
            lappend row $value
        }
        lappend taus $row
    }
    if {[llength $failed]} {
        error "driver: no solution for [join $failed {; }]"
    }
    dict create tau $taus delay [dict get $tables delay_$edge] slew [dict get $tables slew_$edge]
}

# Every timing group of a cell's result as written in its Liberty
proc irpec::driver::cell_model {rule scale attributes result} {
    set groups {}
    foreach group [irpec::liberty::groups $result] {
        set name "[dict get $result cell] [dict get $group pin][expr {[dict get $group when] eq "" ? "" : " when [dict get $group when]"}]"
        set edges [dict create]
        foreach edge {rise fall} {
            dict set edges $edge [edge_model $rule $scale $attributes [dict get $result grid] [dict get $group tables] $edge $name]
        }
        lappend groups [dict create pin [dict get $group pin] when [dict get $group when] \
            sense [dict get $group sense] edges $edges]
    }
    dict create grid [dict get $result grid] groups $groups receivers [receivers $result]
}

# Receiver charges of every input pin and edge up to the first slew, the
# delay and the later slew threshold at each index slew, beside the Liberty
# capacitance of the same edge
proc irpec::driver::receivers {result} {
    set cell [dict get $result cell]
    set where "the result of $cell at [dict get $result corner]"
    if {![dict exists $result receivers]} {
        error "driver: $where holds no receiver charges"
    }
    set count [llength [dict get $result grid slews]]
    set receivers [dict create]
    foreach pin [dict get [irpec::cells::cell $cell] inputs] {
        foreach edge {rise fall} {
            foreach kind {first delay slew} {
                if {![dict exists $result receivers $pin $edge $kind]} {
                    error "driver: $where holds no $kind value of pin $pin, $edge edge"
                }
                set values [dict get $result receivers $pin $edge $kind]
                if {[llength $values] != $count} {
                    error "driver: $where holds [llength $values] $kind values of pin $pin, $edge edge, for $count index slews"
                }
                foreach value $values {
                    if {![string is double -strict $value] || $value <= 0} {
                        error "driver: $where holds a $kind value of pin $pin, $edge edge, that is no positive number ($value)"
                    }
                }
                dict set receivers $pin $edge $kind $values
            }
            if {![dict exists $result pincap $pin $edge] || ![string is double -strict [dict get $result pincap $pin $edge]]
                    || [dict get $result pincap $pin $edge] <= 0} {
                error "driver: $where holds no liberty value of pin $pin, $edge edge"
            }
            dict set receivers $pin $edge liberty [dict get $result pincap $pin $edge]
        }
    }
    return $receivers
}

# Cells of a written Liberty file
proc irpec::driver::liberty_cells {path} {
    if {![file readable $path]} {
        error "driver: no Liberty at $path"
    }
    set cells [regexp -all -inline -line {^\s*cell\s*\(\s*(\S+?)\s*\)\s*\{} [irpec::read_file $path]]
    set names [lmap {match name} $cells {set name}]
    if {![llength $names]} {
        error "driver: $path holds no cell"
    }
    return $names
}

proc irpec::driver::path {corner} {
    file join $irpec::root build driver $corner.tcl
}

# Models of every cell of a corner's Liberty under a rule, its Rd scaled
proc irpec::driver::build {corner_name {chosen ""} {scale 1.0}} {
    variable rule
    if {$chosen eq ""} {
        set chosen $rule
    }
    set corner [irpec::kit::corner $corner_name]
    set attributes [dict get $corner attributes]
    set cells [dict create]
    foreach cell [liberty_cells [file join $irpec::root build liberty $corner_name.lib]] {
        dict set cells $cell [cell_model $chosen $scale $attributes [string trim [irpec::liberty::read_result $cell $corner_name]]]
    }
    dict create corner $corner_name rule $chosen scale $scale attributes [dict filter $attributes key *threshold* slew_derate*] cells $cells
}

proc irpec::driver::write {corner_name command {rule ""}} {
    set model [build $corner_name $rule]
    set path [path $corner_name]
    file mkdir [file dirname $path]
    irpec::write_file $path "# Generated by $command from build/liberty/$corner_name.lib and its session results. Do not edit.\n$model\n"
}

proc irpec::driver::read {corner_name {path ""}} {
    if {$path eq ""} {
        set path [path $corner_name]
    }
    if {![file readable $path]} {
        error "driver: no model at $path; run irpec driver -corners $corner_name"
    }
    set text [regsub -all -line {^#.*$} [irpec::read_file $path] {}]
    if {[catch {dict size $text}] || ![dict exists $text cells] || ![dict exists $text attributes]} {
        error "driver: garbled model in $path"
    }
    dict for {cell model} [dict get $text cells] {
        if {![dict exists $model receivers]} {
            error "driver: $path holds no receiver charges of $cell; run irpec driver -corners $corner_name"
        }
    }
    return $text
}

# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
# Capacitance of a receiver pin on one input edge: its charge up to the
# first slew, the delay or the later slew threshold over the step, at an
# input slew (library slew, s), or its Liberty value. The charges are
# interpolated over the cell's slew index and held at its end values beyond
# it, where they change little.
proc irpec::driver::receiver {model cell pin edge kind {slew ""}} {
    if {$kind ni {first delay slew liberty}} {
        error "driver: a receiver is taken at first, delay, slew or liberty, not $kind"
    }
    if {![dict exists $model cells $cell receivers]} {
        error "driver: no receiver charges of $cell at [dict get $model corner]"
    }
    if {![dict exists $model cells $cell receivers $pin $edge $kind]} {
        error "driver: no $kind receiver charge of $cell pin $pin, $edge edge, at [dict get $model corner]"
    }
    set values [dict get $model cells $cell receivers $pin $edge $kind]
    if {$kind eq "liberty"} {
        return $values
    }
    if {![string is double -strict $slew] || $slew <= 0} {
        error "driver: a receiver charge is taken at a positive input slew, not \"$slew\""
    }
    set slews [dict get $model cells $cell grid slews]
    set slew [expr {min(max($slew, [lindex $slews 0]), [lindex $slews end])}]
    irpec::table::line $slews $values $slew
}

# A receiver slew beyond the slew index of its cell, where the charge is
# taken at the index's end
proc irpec::driver::receiver_outside {model cell slew} {
    if {![dict exists $model cells $cell grid slews]} {
        error "driver: no slew index of $cell at [dict get $model corner]"
    }
    set slews [dict get $model cells $cell grid slews]
    expr {$slew < [lindex $slews 0] || $slew > [lindex $slews end]}
}

proc irpec::driver::group {model cell pin when} {
    if {![dict exists $model cells $cell]} {
        error "driver: no model of $cell"
    }
    foreach group [dict get $model cells $cell groups] {
        if {[dict get $group pin] eq $pin && [dict get $group when] eq $when} {
            return $group
        }
    }
    error "driver: $cell has no timing group from $pin[expr {$when eq "" ? "" : " when $when"}]"
}

# Rd, t0 and dt at an input slew (library slew, s) and load (F), with tau,
# delay and slew interpolated bilinearly. Beyond the table the lookup goes
# on from the last interval and says so.
proc irpec::driver::lookup {model cell pin when edge slew load} {
    set group [group $model $cell $pin $when]
    set grid [dict get $model cells $cell grid]
    set tables [dict get $group edges $edge]
    set attributes [dict get $model attributes]
    set values [dict create]
    set outside 0
    foreach kind {tau delay slew} {
        lassign [irpec::table::extrapolate [dict get $grid slews] [dict get $grid loads] \
            [dict get $tables $kind] $slew $load] value off
        dict set values $kind $value
        set outside [expr {$outside || $off}]
    }
    if {$load <= 0} {
        error "driver: a load must be positive, not $load"
    }
    set shares [shares $attributes $edge]
    set time [expr {[dict get $values slew] * [dict get $attributes slew_derate_from_library]}]
    set tau [expr {min([dict get $values tau], $time / [h $shares 0.0])}]
    set ramp [ramp $shares $tau [dict get $values delay] $time]
    dict create rd [expr {$tau / $load}] t0 [dict get $ramp t0] dt [dict get $ramp dt] tau $tau \
        delay [dict get $values delay] slew [dict get $values slew] extrapolated $outside
}

# ------------------------------------------------------------------------------
# Receiver table
# ------------------------------------------------------------------------------
# Receiver charges of every pin and edge of a corner's models beside their
# Liberty capacitance, in fF and in percent of it, at the first and the last
# slew of each cell's index
proc irpec::driver::receiver_table {corner_name} {
    set model [read $corner_name]
    set header [format "%-16s %-4s %-4s %8s %12s" cell pin edge Liberty "slews (ps)"]
    foreach end {first last} {
        foreach kind {first delay slew} {
            append header [format " %15s" "$kind, $end"]
        }
    }
    set lines [list $header]
    dict for {cell cell_model} [dict get $model cells] {
        set slews [dict get $cell_model grid slews]
        dict for {pin edges} [dict get $cell_model receivers] {
            foreach edge {rise fall} {
                set liberty [receiver $model $cell $pin $edge liberty]
                set line [format "%-16s %-4s %-4s %8.3f %12s" $cell $pin $edge [expr {$liberty * 1e15}] \
                    [format "%.1f-%.1f" [expr {[lindex $slews 0] * 1e12}] [expr {[lindex $slews end] * 1e12}]]]
                foreach slew [list [lindex $slews 0] [lindex $slews end]] {
                    foreach kind {first delay slew} {
                        set value [receiver $model $cell $pin $edge $kind $slew]
                        append line [format " %7.3f %6.1f%%" [expr {$value * 1e15}] [expr {100.0 * $value / $liberty}]]
                    }
                }
                lappend lines $line
            }
        }
    }
    return [join $lines \n]\n
}
