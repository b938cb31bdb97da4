# ------------------------------------------------------------------------------
# waveform.tcl    the kit's gate edge, measured per corner
# ------------------------------------------------------------------------------
namespace eval irpec::waveform {
    variable shares {0.005 0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 0.98 0.99 0.995}
    variable keys   {corner cell stages shares times}
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
proc irpec::waveform::folder {} {
    file join $irpec::root build waveform
}

proc irpec::waveform::path {corner {extension tcl}} {
    file join [folder] $corner.$extension
}

# A waveform file holds the keys corner, cell, stages, shares and times as a
# Tcl dict after its comment lines. The shares must be exactly those of the
# design, and the times start at zero and rise strictly, in spans between
# the slew thresholds.
proc irpec::waveform::read {path {corner ""}} {
    variable shares
    variable keys
    if {![file readable $path]} {
        error "waveform: cannot read $path; run irpec waveform"
    }
    set lines [lmap line [split [irpec::read_file $path] \n] {
        expr {[string match #* [string trimleft $line]] ? [continue] : $line}
    }]
    set text [join $lines \n]
    if {[catch {dict size $text}] || [lsort [dict keys $text]] ne [lsort $keys]} {
        error "waveform: $path is garbled; it must hold exactly the keys [join $keys {, }]"
    }
    if {$corner ne "" && [dict get $text corner] ne $corner} {
        error "waveform: $path holds corner [dict get $text corner], not $corner"
    }
    set listed [dict get $text shares]
    set times [dict get $text times]
    if {[llength $listed] != [llength $shares] || [llength $times] != [llength $shares]} {
        error "waveform: $path holds [llength $listed] shares and [llength $times] times where the design has [llength $shares]"
    }
    foreach share $shares value $listed time $times {
        if {![string is double -strict $value] || abs($value - $share) > 1e-12} {
            error "waveform: $path holds share $value where the design has $share"
        }
        if {![string is double -strict $time]} {
            error "waveform: $path holds time \"$time\" at share $share"
        }
    }
    if {[lindex $times 0] != 0} {
        error "waveform: $path starts at [lindex $times 0] spans, not at zero"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] share [lrange $shares 1 end] {
        if {$later <= $earlier} {
            error "waveform: $path does not rise at share $share ($earlier then $later spans)"
        }
    }
    if {![string is integer -strict [dict get $text stages]] || [dict get $text stages] < 2} {
        error "waveform: $path holds no chain length of two stages or more"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Scaled edge
# ------------------------------------------------------------------------------
# Times from the start of an edge and shares of its swing, for a span of
# seconds between the slew thresholds. The rails sit one interval before the
# first share and one after the last, on the lines through the two outer
# points, so the edge leaves and reaches them with the waveform's own slope.
proc irpec::waveform::edge {waveform span} {
    set times [dict get $waveform times]
    set shares [dict get $waveform shares]
    set lead [expr {[lindex $times 1] - [lindex $times 0]}]
    set tail [expr {[lindex $times end] - [lindex $times end-1]}]
    set points [list [list 0.0 0.0]]
    foreach time $times share $shares {
        lappend points [list [expr {($lead + $time) * $span}] $share]
    }
    lappend points [list [expr {($lead + [lindex $times end] + $tail) * $span}] 1.0]
    return $points
}

# ------------------------------------------------------------------------------
# Measured edge
# ------------------------------------------------------------------------------
namespace eval irpec::waveform {
    # source   full-swing ramp (s)
    variable ramps {
        steep    10e-12
        shallow  1e-9
    }

    # Chain lengths tried, and the move of a normalised time between the two
    # source ramps (spans) under which a length is long enough
    variable fewest   2
    variable usual    5
    variable most     8
    variable moved    0.02

    # Largest step, start of the rising source edge, and the wait after the
    # slower source edge before the falling one and before the end (s)
    variable step     0.1e-12
    variable start    20e-12
    variable settle   0.25e-9

    # Share of the swing by which an edge may lie off its rail where its
    # window starts and ends
    variable settled  0.001

    # Shares printed per corner
    variable printed  {0.05 0.2 0.5 0.8 0.95}
}

# ------------------------------------------------------------------------------
# Normalisation
# ------------------------------------------------------------------------------
# Slew and delay thresholds of an edge as shares of the transition it makes,
# so that a falling edge from 80% to 20% of the supply runs from share 0.2
# to share 0.8
proc irpec::waveform::thresholds {attributes edge} {
    set found [dict create]
    foreach name {lower upper delay} key {slew_lower_threshold_pct slew_upper_threshold_pct input_threshold_pct} {
        dict set found $name [expr {[dict get $attributes ${key}_$edge] / 100.0}]
    }
    if {$edge eq "fall"} {
        set found [dict create lower [expr {1.0 - [dict get $found upper]}] \
            upper [expr {1.0 - [dict get $found lower]}] delay [expr {1.0 - [dict get $found delay]}]]
    }
    return $found
}

# Time at which the shares of an edge cross a level upwards, linear between
# samples, where the delay crossing lies between samples index and index + 1.
# A level under the delay share is taken at its last crossing before the
# delay crossing, a level over it at its first crossing after, and the delay
# share at the delay crossing itself.
proc irpec::waveform::crossing {times levels index delay level what} {
    if {$level == $delay} {
        set range [list $index $index 1]
    } elseif {$level < $delay} {
        set range [list $index 0 -1]
    } else {
        set range [list $index [expr {[llength $levels] - 2}] 1]
    }
    lassign $range from to by
    for {set k $from} {$by > 0 ? $k <= $to : $k >= $to} {incr k $by} {
        set low [lindex $levels $k]
        set high [lindex $levels $k+1]
        if {$low < $level && $high >= $level} {
            set t0 [lindex $times $k]
            set t1 [lindex $times $k+1]
            return [expr {$t0 + ($level - $low) / ($high - $low) * ($t1 - $t0)}]
        }
    }
    if {$level < $delay} {
        error "waveform: $what does not cross share $level before its delay threshold"
    }
    error "waveform: $what never reaches share $level"
}

# Times of an edge at the design's shares, from its delay threshold in spans
# between its slew thresholds. The chain's edge first moves 7% to 13% of the
# swing the wrong way, so that a share below the delay threshold can be
# crossed more than once before it.
proc irpec::waveform::normalise {times volts from to thresholds what} {
    variable shares
    set levels [lmap volt $volts {expr {($volt - $from) / ($to - $from)}}]
    if {[llength $levels] < 2} {
        error "waveform: $what holds fewer than two samples"
    }

    set delay [dict get $thresholds delay]
    set index -1
    for {set k 0} {$k < [llength $levels] - 1} {incr k} {
        if {[lindex $levels $k] < $delay && [lindex $levels $k+1] >= $delay} {
            set index $k
            break
        }
    }
    if {$index < 0} {
        error "waveform: $what never reaches share $delay, its delay threshold"
    }
    set t_delay [crossing $times $levels $index $delay $delay $what]
    set lower [crossing $times $levels $index $delay [dict get $thresholds lower] $what]
    set upper [crossing $times $levels $index $delay [dict get $thresholds upper] $what]
    set span [expr {$upper - $lower}]
    if {$span <= 0} {
        error "waveform: $what reaches its upper slew threshold no later than its lower one"
    }

    set normalised [lmap share $shares {
        expr {([crossing $times $levels $index $delay $share $what] - $t_delay) / $span}
    }]
    rising $normalised $what
    return $normalised
}

# An edge whose window starts or ends off its rail by more than the settled
# share fails, as the edge before it or the edge itself had not settled.
proc irpec::waveform::check_settled {volts from to what} {
    variable settled
    foreach end {0 end} rail {0.0 1.0} name {starts ends} {
        set off [expr {abs(([lindex $volts $end] - $from) / ($to - $from) - $rail)}]
        if {$off > $settled} {
            error [format "waveform: %s %s %.4g of the swing off its rail, more than %g; it has not settled" \
                $what $name $off $settled]
        }
    }
}

# A list of times at the design's shares that does not rise strictly fails
# at the first share where it does not
proc irpec::waveform::rising {times what} {
    variable shares
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] share [lrange $shares 1 end] {
        if {$later <= $earlier} {
            error "waveform: $what does not rise at share $share ($earlier then $later spans)"
        }
    }
}

# Mean of two edges' normalised times, shifted to start at zero
proc irpec::waveform::mean {first second what} {
    set sums [lmap a $first b $second {expr {($a + $b) / 2.0}}]
    set origin [lindex $sums 0]
    set times [lmap time $sums {expr {$time - $origin}}]
    rising $times $what
    return $times
}

# Times written to four significant digits, which must still rise
proc irpec::waveform::rounded {times what} {
    set written [lmap time $times {format %.4g $time}]
    rising $written "$what, written to four significant digits,"
    return $written
}

# Largest move of a normalised time between two measurements, each a dict
# edge -> times, with the edge and share where it lies
proc irpec::waveform::apart {first second} {
    variable shares
    set found [dict create largest -1.0 edge "" share ""]
    foreach edge {rise fall} {
        foreach share $shares a [dict get $first $edge] b [dict get $second $edge] {
            set move [expr {abs($a - $b)}]
            if {$move > [dict get $found largest]} {
                set found [dict create largest $move edge $edge share $share]
            }
        }
    }
    return $found
}

proc irpec::waveform::close_enough {apart} {
    variable moved
    expr {[dict get $apart largest] < $moved}
}

# ------------------------------------------------------------------------------
# Chain deck
# ------------------------------------------------------------------------------
# Times of the two source edges and of the end of the run (s)
proc irpec::waveform::schedule {} {
    variable ramps
    variable start
    variable settle
    set slowest [tcl::mathfunc::max {*}[dict values $ramps]]
    set fall [expr {$start + $slowest + $settle}]
    dict create rise $start fall $fall stop [expr {$fall + $slowest + $settle}]
}

# Node that a stage of a chain drives; stage 0 is the source
proc irpec::waveform::node {chain stage} {
    return ${chain}_$stage
}

# Node at which a chain of some stages gives its edge: the input of its last
# stage
proc irpec::waveform::recorded {chain stages} {
    node $chain [expr {$stages - 1}]
}

proc irpec::waveform::deck {corner stages waves} {
    variable ramps
    variable step
    set cell [irpec::cells::cell $irpec::kit::edge_cell]
    set input [lindex [dict get $cell inputs] 0]
    set output [dict get $cell output]
    set times [schedule]
    set sources {}
    set chains {}
    set nodes {}
    dict for {chain ramp} $ramps {
        set source [node $chain 0]
        lappend sources [format "v%s %s 0 pwl(0 0 %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0)" $source $source \
            [dict get $times rise] [expr {[dict get $times rise] + $ramp}] \
            [dict get $times fall] [expr {[dict get $times fall] + $ramp}]]
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set ports [lmap pin [dict get $cell pins] {
                if {$pin eq $input} {
                    node $chain [expr {$stage - 1}]
                } elseif {$pin eq $output} {
                    node $chain $stage
                } else {
                    irpec::deck::node $pin
                }
            }]
            lappend chains "x${chain}_$stage [join $ports] [dict get $cell name]"
        }
        lappend nodes [format v(%s) [recorded $chain $stages]]
    }
    irpec::deck::fill [irpec::deck::template chain] [dict merge [irpec::deck::corner_values $corner] [dict create \
        STAGES  $stages \
        CELL    [dict get $cell name] \
        SOURCES [join $sources \n] \
        CHAINS  [join $chains \n] \
        OPTIONS $irpec::deck::options \
        STEP    [format %.6g $step] \
        STOP    [format %.6g [dict get $times stop]] \
        WAVES   $waves \
        NODES   [join $nodes]]]
}

# Columns of the file that ngspice's wrdata wrote with one time column and
# the vector names, a dict name -> values. A line that is not all numbers
# or a column count that differs from the header fails with the line. The
# fields are matched as decimal numbers, because string is double takes
# nan and inf as well.
proc irpec::waveform::read_waves {path names} {
    if {![file readable $path]} {
        error "waveform: no waveforms $path"
    }
    set lines [split [irpec::read_file $path] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "waveform: $path does not start with a time column: [lindex $lines 0]"
    }
    set width [llength $header]
    set columns [lrepeat $width {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "waveform: line $line_number of $path has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                error "waveform: line $line_number of $path holds $field, not a number"
            }
        }
        for {set k 0} {$k < $width} {incr k} {
            lset columns $k end+1 [lindex $fields $k]
        }
    }
    set found [dict create time [lindex $columns 0]]
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "waveform: $path has no column $name"
        }
        dict set found $name [lindex $columns $column]
    }
    return $found
}

# Samples of one column from a time on and before another
proc irpec::waveform::window {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach time $times value $values {
        if {$time >= $from && $time < $to} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    list $kept_times $kept_values
}

# ------------------------------------------------------------------------------
# Chain runs
# ------------------------------------------------------------------------------
proc irpec::waveform::work_folder {corner} {
    file join [folder] $corner
}

proc irpec::waveform::source_label {chain} {
    variable ramps
    set ramp [dict get $ramps $chain]
    expr {$ramp < 1e-9 ? [format "%g ps" [expr {$ramp * 1e12}]] : [format "%g ns" [expr {$ramp * 1e9}]]}
}

# A log with a line that irpec's measures take for an error fails with the
# line, the deck and the log
proc irpec::waveform::check_log {deck_path log_path} {
    if {![file readable $log_path]} {
        error "waveform: ngspice left no log; deck $deck_path, log $log_path"
    }
    set line_number 0
    foreach line [split [irpec::read_file $log_path] \n] {
        incr line_number
        if {[regexp -nocase -- $irpec::measure::errors $line]} {
            error "waveform: ngspice reports \"[string trim $line]\" at line $line_number; deck $deck_path, log $log_path"
        }
    }
}

# Normalised edges of a cached chain run, each chain's rising and falling
# times at every share. A garbled entry fails with its path.
proc irpec::waveform::cached_edges {text path} {
    variable ramps
    variable shares
    foreach chain [dict keys $ramps] {
        foreach edge {rise fall} {
            if {[catch {dict get $text $chain $edge} times] || [llength $times] != [llength $shares]
                    || [llength [lmap time $times {expr {[string is double -strict $time] ? $time : [continue]}}]] != [llength $shares]} {
                error "waveform: the cache entry $path holds no $edge times of the [source_label $chain] chain"
            }
        }
    }
    return $text
}

# One ngspice run of both chains at a length: per chain the normalised times
# of its rising and its falling edge, a dict chain -> edge -> times
proc irpec::waveform::chain {corner stages folder} {
    variable ramps
    set name [dict get $corner name]
    set stem chain_$stages
    set waves $stem.txt
    set deck_path [file join $folder $stem.sp]
    set log_path [file join $folder $stem.log]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    file delete [file join $folder $waves]
    set text [deck $corner $stages $waves]
    irpec::write_file $deck_path $text

    # A chain run already made from the same deck and models
    set key [irpec::cache::key $text $folder [irpec::characterise::extra_files]]
    set cached [irpec::cache::get $key edge]
    if {$cached ne ""} {
        return [cached_edges $cached [file join [irpec::cache::folder] $key.edge]]
    }

    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) $irpec::kit::name
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $folder $stem.sp $stem.log} message]} {
        error "waveform: ngspice failed at $name with $stages stages ($message); deck $deck_path, log $log_path"
    }
    check_log $deck_path $log_path
    set names [dict create]
    dict for {chain ramp} $ramps {
        dict set names $chain v([recorded $chain $stages])
    }
    if {[catch {read_waves [file join $folder $waves] [dict values $names]} columns]} {
        error "$columns; deck $deck_path, log $log_path"
    }
    file delete [file join $folder $waves]

    # The recorded node follows the source through stages - 1 inverting stages
    set times [schedule]
    set vdd [dict get $corner vdd]
    set attributes [dict get $corner attributes]
    set found [dict create]
    dict for {chain column} $names {
        foreach source {rise fall} from [list 0 [dict get $times fall]] to [list [dict get $times fall] Inf] {
            set edge [expr {($stages - 1) % 2 == 0 ? $source : ($source eq "rise" ? "fall" : "rise")}]
            lassign [expr {$edge eq "rise" ? [list 0.0 $vdd] : [list $vdd 0.0]}] low high
            lassign [window [dict get $columns time] [dict get $columns $column] $from $to] sampled volts
            set what "$name, [expr {$edge eq "rise" ? "rising" : "falling"}] edge of $stages stages\
                after the [source_label $chain] source ramp,"
            check_settled $volts $low $high $what
            dict set found $chain $edge [normalise $sampled $volts $low $high [thresholds $attributes $edge] $what]
        }
    }
    irpec::cache::put $key $found edge
    return $found
}

# The shortest chain whose edges move by less than the limit between the
# two source ramps, and the mean of the rising and falling edge behind the
# 10 ps source ramp, which is the one written. At that length the edges
# behind the 1 ns ramp lie within the limit of it. The search starts at the
# usual length and walks down while the shorter chain still passes, or up
# until one passes, because every chain run costs 10 s to 20 s.
proc irpec::waveform::measure {corner_name folder {fewest ""} {most ""}} {
    variable moved
    variable usual
    if {$fewest eq ""} {
        set fewest $irpec::waveform::fewest
    }
    if {$most eq ""} {
        set most $irpec::waveform::most
    }
    set corner [irpec::kit::corner $corner_name]
    set runs [dict create]
    set passed ""
    set stages [expr {min(max($usual, $fewest), $most)}]
    while {$stages >= $fewest && $stages <= $most} {
        set edges [chain $corner $stages $folder]
        set apart [apart [dict get $edges steep] [dict get $edges shallow]]
        dict set runs $stages [list $edges $apart]
        if {[close_enough $apart]} {
            set passed $stages
            incr stages -1
        } elseif {$passed ne ""} {
            break
        } else {
            incr stages
        }
    }
    if {$passed eq ""} {
        error [format "waveform: at %s the %s edge of %d stages still moves %.4g spans at share %s between the\
            %s and the %s source ramp, not less than %g" $corner_name \
            [expr {[dict get $apart edge] eq "rise" ? "rising" : "falling"}] $most \
            [dict get $apart largest] [dict get $apart share] [source_label steep] [source_label shallow] $moved]
    }
    lassign [dict get $runs $passed] edges apart
    set times [mean [dict get $edges steep rise] [dict get $edges steep fall] "$corner_name, the mean edge,"]
    dict create corner $corner_name cell $irpec::kit::edge_cell stages $passed \
        times [rounded $times "$corner_name, the mean edge"] apart $apart edges $edges
}

# ------------------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------------------
proc irpec::waveform::banner {path description} {
    set rule "# [string repeat - 78]"
    format "%s\n# %s    %s\n%s\n" $rule [file tail $path] $description $rule
}

# The waveform in spans and, for sign-off, as [models] waveform. The first
# file is read back before the other is written, so that both hold what read
# takes.
proc irpec::waveform::write {measured {directory ""}} {
    variable shares
    if {$directory eq ""} {
        set directory [folder]
    }
    set corner [dict get $measured corner]
    file mkdir $directory
    set tcl_path [file join $directory $corner.tcl]
    set text [banner $tcl_path "gate edge of the kit at $corner"]
    append text "# Generated by irpec waveform from its ngspice runs. Do not edit.\n"
    append text "corner $corner\n"
    append text "cell   [dict get $measured cell]\n"
    append text "stages [dict get $measured stages]\n"
    append text "shares [list $shares]\n"
    append text "times  [list [dict get $measured times]]\n"
    irpec::write_file $tcl_path $text
    set waveform [read $tcl_path $corner]

    # signoff takes only an edge from share 0 to share 1, so the rails are
    # added one interval beyond the outer shares.
    set toml_path [file join $directory $corner.toml]
    set text [banner $toml_path "gate edge of the kit at $corner"]
    append text "# Generated by irpec waveform from its ngspice runs. Do not edit. Times are in\n"
    append text "# spans between the slew thresholds, and each point is a time and a share of\n"
    append text "# the swing, with the rails one interval beyond the outer shares.\n"
    append text "\[models\]\n"
    set points [lmap point [edge $waveform 1.0] {
        lassign $point time share
        format {[%.6g, %.6g]} $time $share
    }]
    append text "waveform = \[[join $points {, }]\]\n"
    irpec::write_file $toml_path $text
    list $tcl_path $toml_path
}

# Measures and writes the waveform of one corner
proc irpec::waveform::run {corner} {
    set begun [clock milliseconds]
    set measured [measure $corner [work_folder $corner]]
    set paths [write $measured]
    dict set measured seconds [expr {([clock milliseconds] - $begun) / 1000.0}]
    dict set measured paths $paths
    return $measured
}

# One line of a measured corner: its chain length, seconds and the times at
# the printed shares
proc irpec::waveform::summary {measured} {
    variable shares
    variable printed
    set text [format "%-16s %d stages %6.1f s " [dict get $measured corner] [dict get $measured stages] \
        [dict get $measured seconds]]
    foreach share $printed {
        append text [format " %s:%s" $share [lindex [dict get $measured times] [lsearch -exact -real $shares $share]]]
    }
    return $text
}
