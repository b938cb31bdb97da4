# ------------------------------------------------------------------------------
# characterise.tcl    arc and pin capacitance sessions
# ------------------------------------------------------------------------------
namespace eval irpec::characterise {
    variable arc_names    {in1 mid1 low1 high1 in2 mid2 low2 high2}
    variable pincap_names {tout_rise qramp_rise qout_rise tout_fall qramp_fall qout_fall}
    variable ln4          1.3862943611198906
    variable fine_limit   0.003
    variable settle       8

    # Bilinear interpolation from 1 fF to 12.2 fF missed ngspice by up to 8.5%
    # at 6.6 fF, because delay bends sharply at light loads, so the first load
    # interval is split twice more (library units).
    variable extra_loads  {0.0038 0.0066}

    # The cell table's first estimates hold at the slow corner. Typical and
    # fast transistors take these shares of them.
    variable speed        {mos_ss 1.0 mos_tt 0.65 mos_ff 0.45}

    # ngspice processes started by the current session
    variable processes    0
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
# The kit's delay template with the midpoint of every interval inserted
proc irpec::characterise::refine {values} {
    set refined [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend refined [expr {($low + $high) / 2.0}] $high
    }
    return $refined
}

proc irpec::characterise::grid {attributes} {
    variable extra_loads
    set time [dict get $attributes time_scale]
    set capacitance [dict get $attributes capacitance_scale]
    set loads [lsort -real -unique [lmap value [concat [refine [dict get $attributes index_2]] $extra_loads] {
        format %.6g $value
    }]]
    dict create \
        slews [lmap value [refine [dict get $attributes index_1]] {expr {$value * $time}}] \
        loads [lmap value $loads {expr {$value * $capacitance}}]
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

# Each edge is followed by twice the intrinsic delay and eight expected
# output slews.
proc irpec::characterise::times {attributes slew estimate intrinsic {refine 1}} {
    variable settle
    set step [expr {max(1e-12, $estimate / 50.0) / $refine}]
    set rise [ramp $attributes $slew rise]
    set fall [ramp $attributes $slew fall]
    set wait [expr {2 * $intrinsic + $settle * $estimate}]
    set t1 10e-12
    set t2 [expr {$t1 + $rise + $wait}]
    dict create t1 $t1 t2 $t2 ramp_rise $rise ramp_fall $fall step $step \
        stop [expr {$t2 + $fall + $wait}]
}

# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
proc irpec::characterise::output_edges {sense} {
    expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}
}

proc irpec::characterise::starts {times} {
    list [format %.6g [dict get $times t1]] [format %.6g [dict get $times t2]]
}

# Input and output crossings of both edges. Each output measure starts at its
# own input edge, given as a number or as a control variable.
proc irpec::characterise::arc_measures {cell corner arc starts} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set input [irpec::deck::node [dict get $arc pin]]
    set output [irpec::deck::node [dict get $cell output]]
    set lines {}
    foreach k {1 2} in_edge {rise fall} out_edge [output_edges [dict get $arc sense]] start $starts {
        set level [expr {$vdd * [fraction $attributes input_threshold_pct_$in_edge]}]
        lappend lines [format "meas tran in$k when v(%s)=%.6g %s=1" $input $level $in_edge]
        foreach name {mid low high} key {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
            set level [expr {$vdd * [fraction $attributes ${key}_$out_edge]}]
            lappend lines [format "meas tran $name$k when v(%s)=%.6g %s=1 td=%s" $output $level $out_edge $start]
        }
    }
    return $lines
}

proc irpec::characterise::tran_line {times} {
    format "tran %.6g %.6g 0 %.6g" [dict get $times step] [dict get $times stop] [dict get $times step]
}

proc irpec::characterise::arc_point {cell corner point} {
    set arc [dict get $point arc]
    set times [dict get $point times]
    set lines [list "echo irpec-point [dict get $point id]"]
    lappend lines {*}[irpec::deck::stimulus $cell $corner [dict get $arc side] [dict get $arc pin] $times [dict get $point load]]
    lappend lines [tran_line $times]
    lappend lines {*}[arc_measures $cell $corner $arc [starts $times]]
    if {[dict get $point repeat]} {
        lappend lines {*}[repeat_branch $cell $corner $point]
    }
    lappend lines "destroy all"
    return $lines
}

# ------------------------------------------------------------------------------
# Repeat inside the session
# ------------------------------------------------------------------------------
# Control lines that run body when the larger derated slew of the two edges
# is over twice the estimate, with that slew in irpec_slew
proc irpec::characterise::repeat_test {derate estimate body} {
    set lines [list \
        [format "let irpec_slew = abs(high1 - low1) / %.6g" $derate] \
        [format "let irpec_other = abs(high2 - low2) / %.6g" $derate] \
        "if irpec_other gt irpec_slew" "let irpec_slew = irpec_other" "end" \
        [format "if irpec_slew gt %.6g" [expr {2 * $estimate}]]]
    concat $lines $body [list end]
}

# The point runs again with the measured slew as its estimate, which sets
# the step and stop as the times procedure does.
proc irpec::characterise::repeat_branch {cell corner point} {
    variable settle
    set times [dict get $point times]
    set derate [dict get $corner attributes slew_derate_from_library]
    set body [list \
        "echo irpec-repeat [dict get $point id]" \
        [format "let irpec_wait = %.6g + %d * irpec_slew" [expr {2 * [dict get $cell intrinsic]}] $settle] \
        "let irpec_step = irpec_slew / 50" "if irpec_step lt 1e-12" "let irpec_step = 1e-12" "end" \
        [format "let irpec_t2 = %.6g + irpec_wait" [expr {[dict get $times t1] + [dict get $times ramp_rise]}]] \
        [format "let irpec_stop = irpec_t2 + %.6g + irpec_wait" [dict get $times ramp_fall]] \
        {set irpec_step = "$&irpec_step"} {set irpec_t2 = "$&irpec_t2"} {set irpec_stop = "$&irpec_stop"} \
        {alterparam t2=$irpec_t2} reset {tran $irpec_step $irpec_stop 0 $irpec_step}]
    lappend body {*}[arc_measures $cell $corner [dict get $point arc] [list [lindex [starts $times] 0] {$irpec_t2}]]
    repeat_test $derate [dict get $point estimate] $body
}

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
proc irpec::characterise::points {cell corner grid arcs} {
    set attributes [dict get $corner attributes]
    set points {}
    set state 0
    foreach arc $arcs {
        set i 0
        foreach slew [dict get $grid slews] {
            set j 0
            foreach load [dict get $grid loads] {
                set estimate [estimate $cell $slew $load]
                lappend points [dict create id s${state}_i${i}_j$j state $state i $i j $j arc $arc \
                    slew $slew load $load estimate $estimate repeat 1 times [times $attributes $slew $estimate [dict get $cell intrinsic]]]
                incr j
            }
            incr i
        }
        incr state
    }
    return $points
}

# The middle point of the first state again, at a step four times finer
proc irpec::characterise::fine_point {cell points grid attributes} {
    set middle [expr {[llength [dict get $grid slews]] / 2}]
    set column [expr {[llength [dict get $grid loads]] / 2}]
    foreach point $points {
        if {[dict get $point state] == 0 && [dict get $point i] == $middle && [dict get $point j] == $column} {
            dict set point id fine
            dict set point repeat 0
            dict set point times [times $attributes [dict get $point slew] [dict get $point estimate] [dict get $cell intrinsic] 4]
            return $point
        }
    }
    error "characterise: no middle point for the step check"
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
    simulate [irpec::cells::cell $cell_name] $corner [grid [dict get $corner attributes]] \
        [folder $cell_name $corner_name]
}

# Arc points, the step check and the pin capacitances run as one deck in one
# ngspice process, and repeated points run again inside it.
proc irpec::characterise::simulate {cell corner grid folder} {
    variable fine_limit
    variable processes
    variable arc_names
    variable pincap_names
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
    set pincap_times [pincap_times $cell $corner $grid]
    set runs {}
    set expected [dict create]
    foreach point [concat $points [list $fine]] {
        lappend runs {*}[arc_point $cell $corner $point]
        dict set expected [dict get $point id] $arc_names
    }
    foreach pin [dict get $cell inputs] {
        lappend runs {*}[pincap_point $cell $corner $pin $pincap_times [lindex [dict get $grid loads] 0]]
        dict set expected $pin $pincap_names
    }
    set deck [irpec::deck::fill [irpec::deck::template arc] [dict merge $circuit [dict create RUNS [join $runs \n]]]]
    lassign [run_deck $folder session $deck $expected] values status
    if {$processes > 1} {
        error "$cell_name $corner_name: the session started $processes ngspice processes"
    }
    set repeated [llength [lmap point $points {
        expr {[dict exists $values [dict get $point id] repeated] ? 1 : [continue]}
    }]]

    # Step check
    set coarse [edge_figures [dict get $values s0_i[dict get $fine i]_j[dict get $fine j]] $attributes]
    set step_error [step_error $coarse [edge_figures [dict get $values fine] $attributes]]
    if {![step_passes $step_error]} {
        error [format "%s %s: delay moved %.3f%% at a step four times finer (limit %.1f%%); deck %s" \
            $cell_name $corner_name [expr {100 * $step_error}] [expr {100 * $fine_limit}] [file join $folder session.sp]]
    }

    # Pin capacitance
    set pincap [dict create]
    foreach pin [dict get $cell inputs] {
        foreach edge {rise fall} {
            if {[catch {pin_capacitance [dict get $values $pin] $edge $pincap_times [dict get $corner vdd]} farads]} {
                error "$farads at pin $pin; deck [file join $folder session.sp]"
            }
            dict set pincap $pin $edge $farads
        }
    }

    set tables [tables $points $values $arcs $grid $attributes]
    set result [dict create cell $cell_name corner $corner_name grid $grid arcs $arcs \
        tables $tables pincap $pincap step_error $step_error repeated $repeated]
    irpec::write_file [file join $folder result.tcl] $result\n
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return [format "session %-16s %-16s %7.1f s  %-6s  %4d repeated  step %.3f%%  %d ngspice" \
        $cell_name $corner_name $seconds $status $repeated [expr {100 * $step_error}] $processes]
}

# Largest relative move of either delay between two step sizes
proc irpec::characterise::step_error {coarse finer} {
    set worst 0.0
    foreach index {0 2} {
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
# Pin capacitance
# ------------------------------------------------------------------------------
# Charge from the start of each input edge until the later of the ramp's end
# and the output's far slew threshold, at the smallest slew and load, in the
# first side state that sensitises the pin. Over the ramp alone the Miller
# charge of a slow corner is missed, and over the whole settled edge rise and
# fall carry the same charge.
proc irpec::characterise::pincap_measures {cell corner pin arc times} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set source v[irpec::deck::node $pin]
    set output [irpec::deck::node [dict get $cell output]]
    set lines {}
    foreach in_edge {rise fall} start {t1 t2} out_edge [output_edges [dict get $arc sense]] {
        set from [dict get $times $start]
        set far [expr {$out_edge eq "rise" ? "slew_upper_threshold_pct_rise" : "slew_lower_threshold_pct_fall"}]
        set level [expr {$vdd * [fraction $attributes $far]}]
        lappend lines [format "meas tran tout_$in_edge when v(%s)=%.6g %s=1 td=%.6g" $output $level $out_edge $from]
        lappend lines [format "meas tran qramp_$in_edge integ i(%s) from=%.6g to=%.6g" \
            $source $from [expr {$from + [dict get $times ramp_$in_edge]}]]
        lappend lines [format "meas tran qout_$in_edge integ i(%s) from=%.6g to=\$&tout_$in_edge" $source $from]
    }
    return $lines
}

# Capacitance of one edge from its measures, charge over swing
proc irpec::characterise::pin_capacitance {values edge times vdd} {
    set start [dict get $times [expr {$edge eq "rise" ? "t1" : "t2"}]]
    set ramp_end [expr {$start + [dict get $times ramp_$edge]}]
    set charge [dict get $values [expr {[dict get $values tout_$edge] > $ramp_end ? "qout_$edge" : "qramp_$edge"}]]
    set sign [expr {$edge eq "rise" ? -1 : 1}]
    if {$sign * $charge <= 0} {
        error "characterise: the $edge charge has the wrong sign ($charge)"
    }
    expr {$sign * $charge / $vdd}
}

# Smallest index slew and load for every pin
proc irpec::characterise::pincap_times {cell corner grid} {
    set slew [lindex [dict get $grid slews] 0]
    set load [lindex [dict get $grid loads] 0]
    times [dict get $corner attributes] $slew [estimate $cell $slew $load] [dict get $cell intrinsic]
}

proc irpec::characterise::pincap_point {cell corner pin times load} {
    set arc [lindex [irpec::cells::pin_arcs [dict get $cell name] $pin] 0]
    set lines [list "echo irpec-point $pin"]
    lappend lines {*}[irpec::deck::stimulus $cell $corner [dict get $arc side] $pin $times $load]
    lappend lines [tran_line $times]
    lappend lines {*}[pincap_measures $cell $corner $pin $arc $times] "destroy all"
    return $lines
}

# ------------------------------------------------------------------------------
# Job list
# ------------------------------------------------------------------------------
namespace eval irpec::characterise {
    variable default_cells {sg13g2_inv_1 sg13g2_nand2_2}
}

proc irpec::characterise::cores {} {
    exec nproc
}

# One line per cell and corner, each a whole shell command, so the same file
# also runs under GNU parallel or as a Slurm array.
proc irpec::characterise::job_list {cells corners} {
    foreach cell $cells {
        irpec::cells::cell $cell
    }
    foreach corner $corners {
        if {$corner ni [irpec::kit::corner_names]} {
            error "characterise: unknown corner $corner"
        }
    }
    set folder [file join $irpec::root build jobs]
    file mkdir $folder
    set lines {}
    foreach corner $corners {
        foreach cell $cells {
            lappend lines "cd '$irpec::root' && tclsh bin/irpec session $cell $corner"
        }
    }
    irpec::write_file [file join $folder characterise.jobs] [join $lines \n]\n
}

proc irpec::characterise::run {cells corners jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "characterise: -jobs takes a positive whole number, not $jobs"
    }
    set path [job_list $cells $corners]
    foreach corner $corners {
        foreach cell $cells {
            file delete -force [file join [folder $cell $corner] result.tcl]
        }
    }
    catch {exec xargs -d \n -P $jobs -I JOB sh -c JOB < $path >@ stdout 2>@ stderr}

    set missing {}
    foreach corner $corners {
        foreach cell $cells {
            if {![file exists [file join [folder $cell $corner] result.tcl]]} {
                lappend missing "$cell/$corner"
            }
        }
    }
    if {[llength $missing]} {
        error "characterise: no result for [join $missing {, }]"
    }
    foreach corner $corners {
        puts "liberty [irpec::liberty::write $corner $cells]"
    }
}
