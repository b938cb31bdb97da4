# ------------------------------------------------------------------------------
# characterise.tcl    arc and pin capacitance sessions
# ------------------------------------------------------------------------------
namespace eval irpec::characterise {
    variable arc_names    {in1 mid1 low1 high1 in2 mid2 low2 high2}
    variable receiver_names {qfirst_rise qdelay_rise qslew_rise qfirst_fall qdelay_fall qslew_fall}
    variable pincap_names   [concat {tout_rise qramp_rise qout_rise tout_fall qramp_fall qout_fall} $receiver_names]
    variable ln4          1.3862943611198906
    variable fine_limit   0.003
    variable settle       8

    # The cell table's first estimates hold at the slow corner. Typical and
    # fast transistors take these shares of them.
    variable speed        {mos_ss 1.0 mos_tt 0.65 mos_ff 0.45}

    # ngspice processes started by the current session
    variable processes    0

    # Second edge time of a transient that holds one edge, past any stop (s)
    variable never        1.0
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
# An axis with the midpoint of every interval inserted
proc irpec::characterise::refine {values} {
    set refined [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend refined [expr {($low + $high) / 2.0}] $high
    }
    return $refined
}

# Index of a cell from lib/irpec/grids.tcl, which irpec grid writes
proc irpec::characterise::grid {attributes cell} {
    if {![info exists ::irpec::grids::index] || ![dict exists $::irpec::grids::index $cell]} {
        error "characterise: lib/irpec/grids.tcl holds no index for $cell; run irpec grid"
    }
    set index [dict get $::irpec::grids::index $cell]
    foreach {axis unit} {slews_ps ps loads_ff fF} {
        set values [dict get $index $axis]
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low || $low <= 0} {
                error "characterise: the index of $cell in lib/irpec/grids.tcl is not strictly rising from above zero: [lindex [split $axis _] 0] {$values} $unit"
            }
        }
    }
    dict create \
        slews [lmap value [dict get $index slews_ps] {expr {$value * 1e-12}}] \
        loads [lmap value [dict get $index loads_ff] {expr {$value * 1e-15}}]
}

# ------------------------------------------------------------------------------
# Step and stop rules
# ------------------------------------------------------------------------------
proc irpec::characterise::fraction {attributes key} {
    expr {[dict get $attributes $key] / 100.0}
}

# First estimates of the output slew (Rd*C with a share of the input slew)
# and of the intrinsic delay at a corner
proc irpec::characterise::estimate {cell slew load} {
    variable ln4
    expr {$ln4 * [dict get $cell drive] * 1e3 * ($load + 2e-15) + 0.1 * $slew}
}

proc irpec::characterise::at_corner {cell corner} {
    variable speed
    set share [dict get $speed [dict get $corner section]]
    dict set cell drive [expr {$share * [dict get $cell drive]}]
    dict set cell intrinsic [expr {$share * [dict get $cell intrinsic]}]
}

# Full-swing ramp of a table slew, from the slew thresholds and derate
proc irpec::characterise::ramp {attributes slew edge} {
    set span [expr {[fraction $attributes slew_upper_threshold_pct_$edge]
                    - [fraction $attributes slew_lower_threshold_pct_$edge]}]
    expr {$slew * [dict get $attributes slew_derate_from_library] / $span}
}

# Least print step. At the 6 ps index slew the output edge into 1 fF lasts a
# few ps, and a 1 ps step moved inv_1's slew at fast_1p32V_m40C by 0.94%
# against a 0.25 ps step, which moved it 0.06% against 0.0625 ps.
namespace eval irpec::characterise {
    variable step_floor  1e-12
    variable fast_slew   6e-12
    variable fast_floor  0.25e-12
}

proc irpec::characterise::step_floor {slew} {
    variable step_floor
    variable fast_slew
    variable fast_floor
    expr {$slew <= $fast_slew * (1.0 + 1e-9) ? $fast_floor : $step_floor}
}

# Each edge starts at t1 in a transient of its own and is followed by twice
# the intrinsic delay and eight expected output slews.
proc irpec::characterise::times {attributes slew estimate intrinsic {refine 1}} {
    variable settle
    set step [expr {max([step_floor $slew], $estimate / 50.0) / $refine}]
    set rise [ramp $attributes $slew rise]
    set fall [ramp $attributes $slew fall]
    set wait [expr {2 * $intrinsic + $settle * $estimate}]
    set t1 10e-12
    dict create t1 $t1 ramp_rise $rise ramp_fall $fall step $step \
        stop_rise [expr {$t1 + $rise + $wait}] stop_fall [expr {$t1 + $fall + $wait}]
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
proc irpec::characterise::output_edges {sense} {
    expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}
}

# Input and output crossings of one input edge, the output's measured from
# the start of the input edge
proc irpec::characterise::arc_measures {cell corner arc edge start} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set input [irpec::deck::node [dict get $arc pin]]
    set output [irpec::deck::node [dict get $cell output]]
    set k [expr {$edge eq "rise" ? 1 : 2}]
    set out_edge [lindex [output_edges [dict get $arc sense]] $k-1]
    set level [expr {$vdd * [fraction $attributes input_threshold_pct_$edge]}]
    set lines [list [format "meas tran in$k when v(%s)=%.6g %s=1" $input $level $edge]]
    foreach name {mid low high} key {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        set level [expr {$vdd * [fraction $attributes ${key}_$out_edge]}]
        lappend lines [format "meas tran $name$k when v(%s)=%.6g %s=1 td=%s" $output $level $out_edge $start]
    }
    return $lines
}

# Each input edge runs in a transient of its own that starts from the
# settled state. A second edge after the first one sees internal nodes that
# have not settled, which moved mux2_1 and o21ai_1 slews by up to 7%. The
# point's side pins and load are altered in place, and so is the switching
# source for each edge.
proc irpec::characterise::point_stimulus {cell corner point} {
    variable never
    irpec::deck::stimulus $cell $corner [dict get $point arc side] [dict get $point arc pin] [dict get $point load] \
        [dict get $point times t1] [dict get $point times ramp_rise] $never
}

proc irpec::characterise::edge_source {corner point edge} {
    variable never
    set vdd [dict get $corner vdd]
    set t1 [dict get $point times t1]
    set ramp [dict get $point times ramp_$edge]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    format "alter @v%s\[pwl\] = \[ 0 %s %.6g %s %.6g %s %.15g %s %.15g %s \]" \
        [irpec::deck::node [dict get $point arc pin]] $from $t1 $from [expr {$t1 + $ramp}] $to \
        $never $to [expr {$never + $ramp}] $from
}

proc irpec::characterise::tran_line {step stop} {
    format "tran %s %s 0 %s" $step $stop $step
}

# ------------------------------------------------------------------------------
# Stop rule
# ------------------------------------------------------------------------------
# Level of the swing at which an arc transient ends. Every value of an arc
# comes before its output's later slew threshold, and 69% (inv_1) to 72%
# (o21ai_1) of the steps at the largest step came after it.
namespace eval irpec::characterise {
    variable stop_share 0.98
}

# Voltage at which an output edge has passed a share of its swing. A level
# that does not lie beyond the edge's later slew threshold is refused.
proc irpec::characterise::stop_level {corner edge {share ""}} {
    variable stop_share
    if {$share eq ""} {
        set share $stop_share
    }
    set attributes [dict get $corner attributes]
    set later [expr {$edge eq "rise" ? [fraction $attributes slew_upper_threshold_pct_rise]
                     : 1.0 - [fraction $attributes slew_lower_threshold_pct_fall]}]
    if {$share <= $later || $share >= 1.0} {
        error "characterise: a stop at [format %g $share] of the $edge swing does not lie beyond its later slew threshold ([format %g $later]) and before the rail"
    }
    set vdd [dict get $corner vdd]
    expr {$edge eq "rise" ? $share * $vdd : (1.0 - $share) * $vdd}
}

# A stop condition on each node in the direction of an edge, as the words
# after "stop", ngspice ending the transient when all of them hold
proc irpec::characterise::stop_when {corner nodes edge} {
    set level [stop_level $corner $edge]
    join [lmap node $nodes {format "when v(%s) %s %.6g" $node [expr {$edge eq "rise" ? ">" : "<"}] $level}]
}

# Lines around one transient: the breakpoint before it and its deletion by
# number after it. ngspice numbers every save, stop and trace of a session
# in turn, and "delete all" would take the saves too, so the number is
# counted in the control variable irpec_break, which "set irpec_break = 0"
# starts at the top of the control script.
proc irpec::characterise::stopped {corner nodes edge tran} {
    list "stop [stop_when $corner $nodes $edge]" \
        {let irpec_breaks = $irpec_break + 1} {set irpec_break = "$&irpec_breaks"} \
        $tran {delete $irpec_break}
}

proc irpec::characterise::stop_start {} {
    return "set irpec_break = 0"
}

proc irpec::characterise::number {value} {
    format %.6g $value
}

proc irpec::characterise::arc_point {cell corner point} {
    set times [dict get $point times]
    set step [number [dict get $times step]]
    set lines [list "echo irpec-point [dict get $point id]"]
    lappend lines {*}[point_stimulus $cell $corner $point]
    set output [irpec::deck::node [dict get $cell output]]
    foreach edge {rise fall} out_edge [output_edges [dict get $point arc sense]] {
        lappend lines [edge_source $corner $point $edge]
        lappend lines {*}[stopped $corner [list $output] $out_edge [tran_line $step [number [dict get $times stop_$edge]]]]
        lappend lines {*}[arc_measures $cell $corner [dict get $point arc] $edge [number [dict get $times t1]]]
        if {$edge eq "rise" && [dict get $point repeat]} {
            lappend lines {*}[first_slew]
        }
    }
    if {[dict get $point repeat]} {
        lappend lines {*}[repeat_branch $cell $corner $point]
    }
    lappend lines "destroy all"
    return $lines
}

# ------------------------------------------------------------------------------
# Repeat inside the session
# ------------------------------------------------------------------------------
# The first edge's slew is kept in a control variable, because its measures
# stay behind in the plot of its own transient.
proc irpec::characterise::first_slew {} {
    list "let irpec_first = abs(high1 - low1)" {set irpec_first = "$&irpec_first"}
}

# Control lines that run body when the larger derated slew of the two edges
# is over twice the estimate, with that slew in irpec_slew
proc irpec::characterise::repeat_test {derate estimate body} {
    set lines [list \
        [format "let irpec_slew = abs(high2 - low2) / %.6g" $derate] \
        [format "let irpec_other = \$irpec_first / %.6g" $derate] \
        "if irpec_other gt irpec_slew" "let irpec_slew = irpec_other" "end" \
        [format "if irpec_slew gt %.6g" [expr {2 * $estimate}]]]
    concat $lines $body [list end]
}

# The point runs again with the measured slew as its estimate, which sets
# the step and stops as the times procedure does.
proc irpec::characterise::repeat_branch {cell corner point} {
    variable settle
    set times [dict get $point times]
    set derate [dict get $corner attributes slew_derate_from_library]
    set refine [expr {[dict exists $point refine] ? [dict get $point refine] : 1}]
    set floor [number [expr {[step_floor [dict get $point slew]] / $refine}]]
    set body [list \
        "echo irpec-repeat [dict get $point id]" \
        [format "let irpec_wait = %.6g + %d * irpec_slew" [expr {2 * [dict get $cell intrinsic]}] $settle] \
        "let irpec_step = irpec_slew / [expr {50 * $refine}]" "if irpec_step lt $floor" "let irpec_step = $floor" "end"]
    foreach edge {rise fall} {
        lappend body [format "let irpec_stop_$edge = %.6g + irpec_wait" \
            [expr {[dict get $times t1] + [dict get $times ramp_$edge]}]]
    }
    lappend body {set irpec_step = "$&irpec_step"} \
        {set irpec_stop_rise = "$&irpec_stop_rise"} {set irpec_stop_fall = "$&irpec_stop_fall"}
    set output [irpec::deck::node [dict get $cell output]]
    foreach edge {rise fall} out_edge [output_edges [dict get $point arc sense]] {
        lappend body [edge_source $corner $point $edge]
        lappend body {*}[stopped $corner [list $output] $out_edge [tran_line {$irpec_step} "\$irpec_stop_$edge"]]
        lappend body {*}[arc_measures $cell $corner [dict get $point arc] $edge [number [dict get $times t1]]]
    }
    repeat_test $derate [dict get $point estimate] $body
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
# One point a side state and tagged pair of slew and load
proc irpec::characterise::arc_points {cell corner arcs pairs} {
    set attributes [dict get $corner attributes]
    set points {}
    set state 0
    foreach arc $arcs {
        foreach pair $pairs {
            lassign $pair tag slew load
            set estimate [estimate $cell $slew $load]
            lappend points [dict create id s${state}_$tag state $state tag $tag arc $arc \
                slew $slew load $load estimate $estimate repeat 1 \
                times [times $attributes $slew $estimate [dict get $cell intrinsic]]]
        }
        incr state
    }
    return $points
}

proc irpec::characterise::points {cell corner grid arcs} {
    set pairs {}
    set i 0
    foreach slew [dict get $grid slews] {
        set j 0
        foreach load [dict get $grid loads] {
            lappend pairs [list i${i}_j$j $slew $load]
            incr j
        }
        incr i
    }
    lmap point [arc_points $cell $corner $arcs $pairs] {
        regexp {^i(\d+)_j(\d+)$} [dict get $point tag] -> i j
        dict merge $point [dict create i $i j $j]
    }
}

# A point of the first state again, at a step four times finer: the middle
# point, or with least the point of the smallest slew and load. It repeats
# as the point does, at a step four times finer than the repeat's.
proc irpec::characterise::fine_point {cell points grid attributes {least 0}} {
    set middle [expr {$least ? 0 : [llength [dict get $grid slews]] / 2}]
    set column [expr {$least ? 0 : [llength [dict get $grid loads]] / 2}]
    foreach point $points {
        if {[dict get $point state] == 0 && [dict get $point i] == $middle && [dict get $point j] == $column} {
            dict set point id [expr {$least ? "fine_least" : "fine"}]
            dict set point refine 4
            dict set point times [times $attributes [dict get $point slew] [dict get $point estimate] [dict get $cell intrinsic] 4]
            return $point
        }
    }
    error "characterise: no [expr {$least ? {smallest} : {middle}}] point for the step check"
}

proc irpec::characterise::edge_figures {values attributes} {
    set derate [dict get $attributes slew_derate_from_library]
    set figures {}
    foreach k {1 2} {
        lappend figures \
            [expr {[dict get $values mid$k] - [dict get $values in$k]}] \
            [expr {abs([dict get $values high$k] - [dict get $values low$k]) / $derate}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# One ngspice run through the cache
# ------------------------------------------------------------------------------
proc irpec::characterise::extra_files {} {
    set init [irpec::kit::path spiceinit]
    concat [list $init] [lsort [glob -nocomplain [file join [file dirname $init] osdi *.osdi]]]
}

proc irpec::characterise::run_deck {folder stem deck expected} {
    variable processes
    set key [irpec::cache::key $deck $folder [extra_files]]
    set cached [irpec::cache::get $key]
    if {$cached ne ""} {
        return [list [irpec::measure::parse $cached] cached]
    }

    set deck_path [file join $folder $stem.sp]
    set log_path [file join $folder $stem.log]
    irpec::write_file $deck_path $deck
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) $irpec::kit::name
    incr processes
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $stem.sp $stem.log} message]
    if {$status} {
        error "ngspice failed ($message); deck $deck_path, log $log_path"
    }
    if {[catch {irpec::measure::read_log [irpec::read_file $log_path] $expected} table]} {
        error "$table; deck $deck_path, log $log_path"
    }
    irpec::cache::put $key $table
    return [list [irpec::measure::parse $table] run]
}

# ------------------------------------------------------------------------------
# Session of one cell at one corner
# ------------------------------------------------------------------------------
proc irpec::characterise::folder {cell corner} {
    file join $irpec::root build run $cell $corner
}

proc irpec::characterise::session {cell_name corner_name} {
    set corner [irpec::kit::corner $corner_name]
    simulate [irpec::cells::cell $cell_name] $corner [grid [dict get $corner attributes] $cell_name] \
        [folder $cell_name $corner_name]
}

# Arc points, the step check and the pin capacitances run as one deck in one
# ngspice process, and repeated points run again inside it.
proc irpec::characterise::simulate {cell corner grid folder} {
    variable fine_limit
    variable processes
    variable arc_names
    variable pincap_names
    variable receiver_names
    set processes 0
    set started [clock milliseconds]
    set cell_name [dict get $cell name]
    set corner_name [dict get $corner name]
    file mkdir $folder
    file delete -force [file join $folder result.tcl]
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]

    set cell [at_corner $cell $corner]
    set attributes [dict get $corner attributes]
    set arcs [irpec::cells::arcs $cell_name]
    set circuit [irpec::deck::circuit $cell $corner]

    # Deck
    set points [points $cell $corner $grid $arcs]
    set fine [fine_point $cell $points $grid $attributes]
    set fine_least [fine_point $cell $points $grid $attributes 1]
    set pincap_times [pincap_times $cell $corner $grid]
    set runs [list [stop_start]]
    set expected [dict create]
    foreach point [concat $points [list $fine $fine_least]] {
        lappend runs {*}[arc_point $cell $corner $point]
        dict set expected [dict get $point id] $arc_names
    }
    set load [lindex [dict get $grid loads] 0]
    foreach pin [dict get $cell inputs] {
        lappend runs {*}[pincap_point $cell $corner $pin $pincap_times $load]
        dict set expected $pin $pincap_names
        for {set index 1} {$index < [llength [dict get $grid slews]]} {incr index} {
            lappend runs {*}[pincap_point $cell $corner $pin [pincap_times $cell $corner $grid $index] $load $index]
            dict set expected [receiver_point $pin $index] $receiver_names
        }
    }
    set deck [irpec::deck::fill [irpec::deck::template arc] [dict merge $circuit [dict create RUNS [join $runs \n]]]]
    lassign [run_deck $folder session $deck $expected] values status
    if {$processes > 1} {
        error "$cell_name $corner_name: the session started $processes ngspice processes"
    }
    set repeated [llength [lmap point $points {
        expr {[dict exists $values [dict get $point id] repeated] ? 1 : [continue]}
    }]]

    # Step check: the delay of the middle point, and the delay and slew of
    # the point of the smallest slew and load
    set coarse [edge_figures [dict get $values s0_i[dict get $fine i]_j[dict get $fine j]] $attributes]
    set step_error [step_error $coarse [edge_figures [dict get $values fine] $attributes]]
    if {![step_passes $step_error]} {
        error [format "%s %s: delay moved %.3f%% at a step four times finer (limit %.1f%%); deck %s" \
            $cell_name $corner_name [expr {100 * $step_error}] [expr {100 * $fine_limit}] [file join $folder session.sp]]
    }
    set coarse [edge_figures [dict get $values s0_i0_j0] $attributes]
    set least_error [step_error $coarse [edge_figures [dict get $values fine_least] $attributes] {0 1 2 3}]
    if {![step_passes $least_error]} {
        error [format "%s %s: delay or slew of the smallest slew and load moved %.3f%% at a step four times finer (limit %.1f%%); deck %s" \
            $cell_name $corner_name [expr {100 * $least_error}] [expr {100 * $fine_limit}] [file join $folder session.sp]]
    }

    # Pin capacitance, and receiver charges at every index slew
    set pincap [dict create]
    set receivers [dict create]
    foreach pin [dict get $cell inputs] {
        foreach edge {rise fall} {
            if {[catch {
                dict set pincap $pin $edge [pin_capacitance [dict get $values $pin] $edge $pincap_times [dict get $corner vdd]]
                set charges [dict create first {} delay {} slew {}]
                for {set index 0} {$index < [llength [dict get $grid slews]]} {incr index} {
                    set measured [dict get $values [receiver_point $pin $index]]
                    dict for {threshold value} [receiver_charges $measured $edge $attributes [dict get $corner vdd]] {
                        dict lappend charges $threshold $value
                    }
                }
                dict set receivers $pin $edge $charges
            } message]} {
                error "$message at pin $pin; deck [file join $folder session.sp]"
            }
        }
    }

    set tables [tables $points $values $arcs $grid $attributes]
    set result [dict create cell $cell_name corner $corner_name grid $grid arcs $arcs \
        tables $tables pincap $pincap receivers $receivers step_error $step_error least_step_error $least_error \
        repeated $repeated]
    irpec::write_file [file join $folder result.tcl] $result\n
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [format "session %-16s %-16s %7.1f s  %-6s  %4d repeated  step %.3f%% %.3f%%  %d ngspice" \
        $cell_name $corner_name $seconds $status $repeated [expr {100 * $step_error}] [expr {100 * $least_error}] $processes]
}

# Largest relative move of either delay, or of the figures at the indices
# given, between two step sizes
proc irpec::characterise::step_error {coarse finer {indices {0 2}}} {
    set worst 0.0
    foreach index $indices {
        set moved [expr {abs([lindex $coarse $index] - [lindex $finer $index]) / abs([lindex $finer $index])}]
        set worst [expr {max($worst, $moved)}]
    }
    return $worst
}

proc irpec::characterise::step_passes {step_error} {
    variable fine_limit
    expr {$step_error < $fine_limit}
}

# Output rise and fall tables of each state, in seconds
proc irpec::characterise::tables {points values arcs grid attributes} {
    set tables [dict create]
    foreach point $points {
        set state [dict get $point state]
        set sense [dict get [lindex $arcs $state] sense]
        lassign [edge_figures [dict get $values [dict get $point id]] $attributes] delay1 slew1 delay2 slew2
        lassign [output_edges $sense] first second
        dict set tables $state [dict get $point i] [dict get $point j] \
            [dict create delay_$first $delay1 slew_$first $slew1 delay_$second $delay2 slew_$second $slew2]
    }
    set matrices [dict create]
    dict for {state rows} $tables {
        foreach kind {delay_rise slew_rise delay_fall slew_fall} {
            set matrix {}
            for {set i 0} {$i < [llength [dict get $grid slews]]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength [dict get $grid loads]]} {incr j} {
                    lappend row [dict get $rows $i $j $kind]
                }
                lappend matrix $row
            }
            dict set matrices $state $kind $matrix
        }
    }
    return $matrices
}

# ------------------------------------------------------------------------------
# Points of irpec grid
# ------------------------------------------------------------------------------
# Every table of every side state at a list of slew and load pairs, with the
# slowest state of each pin that has several, keyed by irpec::grid::key. A
# list of states keeps only those, numbered as among all states, and leaves
# out the slowest.
proc irpec::characterise::point_session {cell_name corner_name pairs folder {states ""}} {
    variable processes
    variable arc_names
    set processes 0
    set started [clock milliseconds]
    set corner [irpec::kit::corner $corner_name]
    set cell [at_corner [irpec::cells::cell $cell_name] $corner]
    set attributes [dict get $corner attributes]
    set arcs [irpec::cells::arcs $cell_name]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]

    # Deck
    set tagged {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "characterise: a point is a slew and a load in seconds and farads, not {$pair}"
        }
        lappend tagged [list p[llength $tagged] {*}$pair]
    }
    if {![llength $tagged]} {
        error "characterise: no points for $cell_name at $corner_name"
    }
    set points [arc_points $cell $corner $arcs $tagged]
    if {[llength $states]} {
        foreach state $states {
            if {![string is integer -strict $state] || $state < 0 || $state >= [llength $arcs]} {
                error "characterise: $cell_name has no side state $state"
            }
        }
        set points [lmap point $points {expr {[dict get $point state] in $states ? $point : [continue]}}]
    }
    set runs [list [stop_start]]
    set expected [dict create]
    foreach point $points {
        lappend runs {*}[arc_point $cell $corner $point]
        dict set expected [dict get $point id] $arc_names
    }
    set circuit [irpec::deck::circuit $cell $corner]
    set deck [irpec::deck::fill [irpec::deck::template arc] [dict merge $circuit [dict create RUNS [join $runs \n]]]]
    lassign [run_deck $folder points $deck $expected] values status
    if {$processes > 1} {
        error "$cell_name $corner_name: the point session started $processes ngspice processes"
    }

    # Tables by state, then the slowest state of each pin
    set result [dict create]
    set repeated 0
    foreach point $points {
        set measured [dict get $values [dict get $point id]]
        incr repeated [dict exists $measured repeated]
        lassign [edge_figures $measured $attributes] delay1 slew1 delay2 slew2
        lassign [output_edges [dict get $point arc sense]] first second
        set key [irpec::grid::key [dict get $point slew] [dict get $point load]]
        set state s[dict get $point state]
        dict set result $key $state/delay_$first $delay1
        dict set result $key $state/slew_$first $slew1
        dict set result $key $state/delay_$second $delay2
        dict set result $key $state/slew_$second $slew2
    }
    set states_of [dict create]
    set state 0
    foreach arc $arcs {
        dict lappend states_of [dict get $arc pin] s$state
        incr state
    }
    dict for {key tables} $result {
        dict for {pin pin_states} $states_of {
            if {[llength $pin_states] < 2 || [llength $states]} {
                continue
            }
            foreach kind {delay_rise slew_rise delay_fall slew_fall} {
                dict set result $key $pin/slowest/$kind \
                    [tcl::mathfunc::max {*}[lmap state $pin_states {dict get $tables $state/$kind}]]
            }
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    list $result [format "points  %-16s %-16s %7.1f s  %-6s  %5d points  %4d repeated  %d ngspice" \
        $cell_name $corner_name $seconds $status [llength $points] $repeated $processes]
}

# ------------------------------------------------------------------------------
# Pin capacitance and receiver charges
# ------------------------------------------------------------------------------
# Charge from the start of each input edge until the later of the ramp's end
# and the output's far slew threshold, at the smallest slew and load, in the
# first side state that sensitises the pin. Over the ramp alone the Miller
# charge of a slow corner is missed, and over the whole settled edge rise and
# fall carry the same charge. The same transient gives the receiver charges,
# from the start of the edge to each of the input's slew thresholds and to
# its delay threshold, and a transient at every other index slew gives them
# there. They grow with the input slew, because a slow input lets the
# receiver's output move before the input crosses a threshold.
proc irpec::characterise::pincap_measures {cell corner pin arc edge times} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set source v[irpec::deck::node $pin]
    set output [irpec::deck::node [dict get $cell output]]
    set out_edge [lindex [output_edges [dict get $arc sense]] [expr {$edge eq "rise" ? 0 : 1}]]
    set from [dict get $times t1]
    set far [expr {$out_edge eq "rise" ? "slew_upper_threshold_pct_rise" : "slew_lower_threshold_pct_fall"}]
    set level [expr {$vdd * [fraction $attributes $far]}]
    concat [list \
        [format "meas tran tout_$edge when v(%s)=%.6g %s=1 td=%.6g" $output $level $out_edge $from] \
        [format "meas tran qramp_$edge integ i(%s) from=%.6g to=%.6g" \
            $source $from [expr {$from + [dict get $times ramp_$edge]}]] \
        [format "meas tran qout_$edge integ i(%s) from=%.6g to=\$&tout_$edge" $source $from]] \
        [receiver_measures $corner $pin $edge $times]
}

# Charges from the start of an input edge to its slew thresholds and to its
# delay threshold
proc irpec::characterise::receiver_measures {corner pin edge times} {
    set source v[irpec::deck::node $pin]
    set from [dict get $times t1]
    set lines {}
    dict for {threshold share} [receiver_shares [dict get $corner attributes] $edge] {
        lappend lines [format "meas tran q${threshold}_$edge integ i(%s) from=%.6g to=%.6g" \
            $source $from [expr {$from + $share * [dict get $times ramp_$edge]}]]
    }
    return $lines
}

# Shares of the swing that an input edge has made at its first slew
# threshold, at its delay threshold and at its later slew threshold
proc irpec::characterise::receiver_shares {attributes edge} {
    if {$edge eq "rise"} {
        return [dict create \
            first [fraction $attributes slew_lower_threshold_pct_rise] \
            delay [fraction $attributes input_threshold_pct_rise] \
            slew  [fraction $attributes slew_upper_threshold_pct_rise]]
    }
    dict create \
        first [expr {1.0 - [fraction $attributes slew_upper_threshold_pct_fall]}] \
        delay [expr {1.0 - [fraction $attributes input_threshold_pct_fall]}] \
        slew  [expr {1.0 - [fraction $attributes slew_lower_threshold_pct_fall]}]
}

# Charge of one edge over a voltage step, positive on both edges. The
# source's current flows out of the pin on a rising edge.
proc irpec::characterise::charge_capacitance {charge edge step} {
    set sign [expr {$edge eq "rise" ? -1 : 1}]
    if {$sign * $charge <= 0} {
        error "characterise: the $edge charge has the wrong sign ($charge)"
    }
    expr {$sign * $charge / $step}
}

# Capacitance of one edge from its measures, charge over swing
proc irpec::characterise::pin_capacitance {values edge times vdd} {
    set ramp_end [expr {[dict get $times t1] + [dict get $times ramp_$edge]}]
    set charge [dict get $values [expr {[dict get $values tout_$edge] > $ramp_end ? "qout_$edge" : "qramp_$edge"}]]
    charge_capacitance $charge $edge $vdd
}

# Receiver charge of one edge up to each threshold, over the step that the
# input has made there
proc irpec::characterise::receiver_charges {values edge attributes vdd} {
    dict map {threshold share} [receiver_shares $attributes $edge] {
        if {![dict exists $values q${threshold}_$edge]} {
            error "characterise: no q${threshold}_$edge measure"
        }
        charge_capacitance [dict get $values q${threshold}_$edge] $edge [expr {$share * $vdd}]
    }
}

# Index slew and smallest load of every pin's transients
proc irpec::characterise::pincap_times {cell corner grid {slew_index 0}} {
    set slew [lindex [dict get $grid slews] $slew_index]
    set load [lindex [dict get $grid loads] 0]
    times [dict get $corner attributes] $slew [estimate $cell $slew $load] [dict get $cell intrinsic]
}

proc irpec::characterise::pincap_point {cell corner pin times load {slew_index 0}} {
    set arcs [irpec::cells::pin_arcs [dict get $cell name] $pin]
    if {![llength $arcs]} {
        error "characterise: pin $pin of [dict get $cell name] has no arc to sensitise it"
    }
    set arc [lindex $arcs 0]
    set point [dict create arc $arc load $load times $times]
    set lines [list "echo irpec-point [receiver_point $pin $slew_index]"]
    lappend lines {*}[point_stimulus $cell $corner $point]
    foreach edge {rise fall} {
        lappend lines [edge_source $corner $point $edge]
        lappend lines [tran_line [number [dict get $times step]] [number [dict get $times stop_$edge]]]
        if {$slew_index == 0} {
            lappend lines {*}[pincap_measures $cell $corner $pin $arc $edge $times]
        } else {
            lappend lines {*}[receiver_measures $corner $pin $edge $times]
        }
    }
    lappend lines "destroy all"
    return $lines
}

# Point of a pin's transients at one index slew. The first slew's point also
# gives the pin capacitance.
proc irpec::characterise::receiver_point {pin slew_index} {
    expr {$slew_index == 0 ? $pin : "${pin}_slew$slew_index"}
}

# ------------------------------------------------------------------------------
# Job list
# ------------------------------------------------------------------------------
namespace eval irpec::characterise {
    variable default_cells {sg13g2_inv_1 sg13g2_nand2_2 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_buf_8}
}

proc irpec::characterise::cores {} {
    exec nproc
}

# One line per cell and corner, each a whole shell command, so the same file
# also runs under GNU parallel or as a Slurm array. Cells with more side
# states come first, so the longest sessions do not start last, and the short
# line session of each corner comes after them.
proc irpec::characterise::job_list {cells corners} {
    set order {}
    foreach cell $cells {
        irpec::cells::cell $cell
        lappend order [list $cell [llength [irpec::cells::arcs $cell]]]
    }
    foreach corner $corners {
        if {$corner ni [irpec::kit::corner_names]} {
            error "characterise: unknown corner $corner"
        }
    }
    set folder [file join $irpec::root build jobs]
    file mkdir $folder
    set lines {}
    foreach pair [lsort -integer -decreasing -index 1 $order] {
        foreach corner $corners {
            lappend lines "cd '$irpec::root' && tclsh bin/irpec session [lindex $pair 0] $corner"
        }
    }
    foreach corner $corners {
        lappend lines "cd '$irpec::root' && tclsh bin/irpec line $corner"
    }
    irpec::write_file [file join $folder characterise.jobs] [join $lines \n]\n
}

proc irpec::characterise::runner {name jobs} {
    switch -- $name {
        xargs    { set command [list xargs -d \n -P $jobs -I JOB sh -c JOB] }
        parallel { set command [list parallel --will-cite --jobs $jobs] }
        default  { error "characterise: -runner takes xargs or parallel, not $name" }
    }
    if {[auto_execok [lindex $command 0]] eq ""} {
        error "characterise: $name is not installed"
    }
    return $command
}

proc irpec::characterise::run {cells corners jobs {runner xargs}} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "characterise: -jobs takes a positive whole number, not $jobs"
    }
    set command [runner $runner $jobs]
    set path [job_list $cells $corners]
    foreach corner $corners {
        foreach cell $cells {
            file delete -force [file join [folder $cell $corner] result.tcl]
        }
        file delete -force [file join [irpec::degradation::folder $corner] result.tcl]
    }
    catch {exec {*}$command < $path >@ stdout 2>@ stderr}
    write_libraries $cells $corners
}

# Reason of the row that leaves a cell out at a corner, empty when none does.
# An empty cell asks for the row of the whole corner.
proc irpec::characterise::left_out_reason {left_out cell corner} {
    foreach entry $left_out {
        lassign $entry listed_cell listed_corner reason
        if {$listed_corner eq $corner && $listed_cell in [list $cell ""]} {
            return $reason
        }
    }
    return ""
}

# A cell or corner with no result, or one that signoff/pending leaves out, is
# not written. One with no result fails the run unless a row names it, and so
# does a written corner without its line result.
proc irpec::characterise::write_libraries {cells corners} {
    set rows [irpec::pending::rows [file join $irpec::root signoff pending]]
    set left_out [irpec::pending::left_out $rows irpec]
    set unlisted {}
    set lineless {}
    foreach corner $corners {
        set present {}
        foreach cell $cells {
            set reason [left_out_reason $left_out $cell $corner]
            if {$reason ne ""} {
                puts "left out $cell at $corner: $reason"
            } elseif {[file exists [file join [folder $cell $corner] result.tcl]]} {
                lappend present $cell
            } else {
                lappend unlisted "irpec:liberty:$cell/$corner/present"
            }
        }
        set written [expr {[left_out_reason $left_out "" $corner] eq "" && [llength $present]}]
        if {$written && ![file exists [file join [irpec::degradation::folder $corner] result.tcl]]} {
            lappend lineless $corner
            set written 0
        }
        if {$written} {
            puts "liberty [irpec::liberty::write $corner $present]"
        } else {
            file delete -force [file join $irpec::root build liberty $corner.lib]
            puts "liberty $corner not written"
        }
    }
    set problems {}
    if {[llength $unlisted]} {
        lappend problems "no result, and no row in signoff/pending, for [join $unlisted {, }]"
    }
    if {[llength $lineless]} {
        lappend problems "no line result at [join $lineless {, }]"
    }
    if {[llength $problems]} {
        error "characterise: [join $problems {; }]"
    }
}
