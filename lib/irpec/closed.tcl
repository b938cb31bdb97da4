# ------------------------------------------------------------------------------
# closed.tcl    closed rings in ngspice: period and stage delays
# ------------------------------------------------------------------------------
namespace eval irpec::closed {
    # Enable switched on at this time with this edge (s)
    variable enable   0.2e-9
    variable edge     10e-12

    # The run lasts this many periods of irpec's first estimate and one more,
    # so that the last of them ends inside it while the estimate is up to an
    # eighth short. When fewer rising
    # crossings come, the repeat assumes at least this many for its length.
    variable periods  7
    variable fewest   3

    # Transient step (s): the maximum step as well, as ngspice takes the
    # smaller of the step and a fiftieth of the run
    variable step     2e-12

    # Periods averaged at the end of the run, and the share by which the
    # last two may differ
    variable averaged 4
    variable settled  0.001
}

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------
# Per stage in order: its input pin, which is the first load of the net
# before it, and its driving point, the root of its own net. The reference
# node of the period is the first stage's input pin.
proc irpec::closed::nodes {stages nets} {
    set rows {}
    set count [llength $stages]
    foreach stage $stages net $nets {
        set index [dict get $stage index]
        set previous [lindex $nets [expr {($index + $count - 2) % $count}]]
        lappend rows [dict create inst [dict get $stage inst] cell [dict get $stage cell] sense [dict get $stage sense] \
            pin [irpec::rings::node [dict get $previous name] [lindex [dict get $previous loads] 0 0]] \
            driving [irpec::rings::node [dict get $net name] [dict get $net root]]]
    }
    return $rows
}

# Threshold voltages of the corner: at an input pin the input threshold, at
# a driving point the output threshold, and the slew thresholds at both
proc irpec::closed::levels {corner kind} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set key [expr {$kind eq "pin" ? "input_threshold_pct" : "output_threshold_pct"}]
    set levels [dict create]
    foreach edge {rise fall} {
        foreach name {mid low high} attribute [list $key slew_lower_threshold_pct slew_upper_threshold_pct] {
            dict set levels $edge $name [expr {$vdd * [irpec::characterise::fraction $attributes ${attribute}_$edge]}]
        }
    }
    return $levels
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
proc irpec::closed::netlist {ring} {
    set path [file join $irpec::root tests cases rings $ring ring.sp]
    if {![file readable $path]} {
        error "closed: no netlist $path; run irpec rings"
    }
    return $path
}

# Deck of one ring at one corner from templates/ring.sp, running for the
# periods of the estimate (s) and writing the waveforms of NODES to WAVES.
# The ring's netlist is the committed one unless a path is given.
proc irpec::closed::deck {ring corner estimate nodes waves {netlist ""}} {
    variable enable
    variable edge
    variable periods
    variable fewest
    variable step
    if {![string is double -strict $estimate] || $estimate <= 0} {
        error "closed: the estimated period of $ring is $estimate, not a positive time"
    }
    set reference [lindex $nodes 0]
    set level [dict get [levels $corner pin] rise mid]
    set stop [expr {$enable + ($periods + 1) * $estimate}]
    irpec::deck::fill [irpec::deck::template ring] [dict merge [irpec::deck::corner_values $corner] [dict create \
        RING         $ring \
        ENABLE       [format %.6g $enable] \
        ENABLED      [format %.6g [expr {$enable + $edge}]] \
        RING_NETLIST [expr {$netlist eq "" ? [netlist $ring] : $netlist}] \
        OPTIONS      $irpec::deck::options \
        PERIODS      $periods \
        FEWEST       $fewest \
        STEP         [format %.6g $step] \
        STOP         [format %.6g $stop] \
        REFERENCE    $reference \
        LEVEL        [format %.6g $level] \
        WAVES        $waves \
        NODES        [join [lmap node $nodes {format v(%s) $node}]]]]
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Times at which a sampled waveform crosses each level of LEVELS, a dict
# edge -> name -> volts, in that edge's direction, linear between samples:
# a dict edge -> name -> list of times
proc irpec::closed::crossings {times values levels} {
    set checks {}
    dict for {edge named} $levels {
        dict for {name level} $named {
            lappend checks $edge $name $level
            set list($edge,$name) {}
        }
    }
    set low [tcl::mathfunc::min {*}[dict values [dict merge {*}[dict values $levels]]]]
    set high [tcl::mathfunc::max {*}[dict values [dict merge {*}[dict values $levels]]]]
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && max($previous_v, $v) >= $low && min($previous_v, $v) <= $high} {
            foreach {edge name level} $checks {
                if {$edge eq "rise" ? ($previous_v < $level && $v >= $level) : ($previous_v > $level && $v <= $level)} {
                    lappend list($edge,$name) [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
                }
            }
        }
        set previous_t $t
        set previous_v $v
    }
    set found [dict create]
    foreach {edge name level} $checks {
        dict set found $edge $name $list($edge,$name)
    }
    return $found
}

# The waveforms that ngspice's wrdata wrote with one time column and the
# vector names, as crossings per node. A line that is not all numbers, a
# column count that differs from the header, or a node missing from it
# fails with the line.
proc irpec::closed::read_waves {path kinds corner} {
    if {![file readable $path]} {
        error "closed: no waveforms $path"
    }
    set stream [open $path]
    gets $stream header
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time"} {
        close $stream
        error "closed: $path does not start with a time column: $header"
    }
    set columns {}
    dict for {node kind} $kinds {
        set column [lsearch -exact $names v($node)]
        if {$column < 0} {
            close $stream
            error "closed: $path has no column v($node)"
        }
        lappend columns $node $column
    }
    set width [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set line_number 1
    set times {}
    set vectors [lrepeat $width {}]
    while {[gets $stream line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            close $stream
            error "closed: line $line_number of $path has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $stream
                error "closed: line $line_number of $path holds $field, not a number"
            }
        }
        for {set k 0} {$k < $width} {incr k} {
            lset vectors $k end+1 [lindex $fields $k]
        }
    }
    close $stream
    if {[llength [lindex $vectors 0]] < 2} {
        error "closed: $path holds fewer than two time points"
    }
    set found [dict create]
    foreach {node column} $columns {
        dict set found $node [crossings [lindex $vectors 0] [lindex $vectors $column] \
            [levels $corner [dict get $kinds $node]]]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Period
# ------------------------------------------------------------------------------
# Period from the rising crossings of the reference node: the mean of the
# last four periods, the last two within the settled share of each other.
# A run with fewer rising crossings than its periods did not oscillate
# long enough, and fails as not settled.
proc irpec::closed::period {rises {needed ""}} {
    variable averaged
    variable settled
    variable periods
    if {$needed eq ""} {
        set needed $periods
    }
    foreach rise $rises {
        if {![string is double -strict $rise]} {
            error "closed: crossing time $rise is not a number"
        }
    }
    set count [llength $rises]
    if {$count < max($needed, $averaged + 1)} {
        error "closed: not settled: $count rising crossings of the reference node, fewer than the\
            [expr {max($needed, $averaged + 1)}] of the run"
    }
    set intervals {}
    for {set k 1} {$k < $count} {incr k} {
        set interval [expr {[lindex $rises $k] - [lindex $rises $k-1]}]
        if {$interval <= 0} {
            error "closed: crossing times are not in order at [lindex $rises $k]"
        }
        lappend intervals $interval
    }
    set last [lindex $intervals end]
    set before [lindex $intervals end-1]
    set apart [expr {abs($last - $before) / $last}]
    if {$apart > $settled} {
        error [format "closed: not settled: the last two periods are %.4f ps and %.4f ps, %.4f%% apart, over %.4g%%" \
            [expr {$before * 1e12}] [expr {$last * 1e12}] [expr {100.0 * $apart}] [expr {100.0 * $settled}]]
    }
    set from [lindex $rises end-$averaged]
    set to [lindex $rises end]
    dict create period [expr {($to - $from) / $averaged}] from $from to $to apart $apart \
        periods [lrange $intervals end-[expr {$averaged - 1}] end]
}

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
proc irpec::closed::opposite {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

# Input edge that gives an output edge through an arc of the sense
proc irpec::closed::input_edge {sense edge} {
    expr {$sense eq "negative_unate" ? [opposite $edge] : $edge}
}

# Mean delay from crossings at a node FROM to crossings at a node TO, over
# every TO crossing of its edge inside the window (from, to], each paired
# with the last FROM crossing of its edge before it. The window must hold
# exactly the averaged count.
proc irpec::closed::delay {from_times to_times window what} {
    variable averaged
    lassign $window start end
    set delays {}
    foreach t $to_times {
        if {$t <= $start || $t > $end} {
            continue
        }
        set paired ""
        foreach s $from_times {
            if {$s < $t} {
                set paired $s
            }
        }
        if {$paired eq ""} {
            error "closed: $what: no crossing before [format %.6g $t]"
        }
        lappend delays [expr {$t - $paired}]
    }
    if {[llength $delays] != $averaged} {
        error "closed: $what: [llength $delays] crossings inside the last $averaged periods, not $averaged"
    }
    expr {[tcl::mathop::+ {*}$delays] / $averaged}
}

# Mean slew of the transitions of one edge whose middle crossing lies in the
# window: from the lower to the upper slew threshold, over the derate
proc irpec::closed::slew {node_crossings edge window derate what} {
    variable averaged
    lassign $window start end
    set first [expr {$edge eq "rise" ? "low" : "high"}]
    set second [expr {$edge eq "rise" ? "high" : "low"}]
    set slews {}
    foreach t [dict get $node_crossings $edge mid] {
        if {$t <= $start || $t > $end} {
            continue
        }
        set before ""
        foreach s [dict get $node_crossings $edge $first] {
            if {$s <= $t} {
                set before $s
            }
        }
        set after ""
        foreach s [dict get $node_crossings $edge $second] {
            if {$s >= $t} {
                set after $s
                break
            }
        }
        if {$before eq "" || $after eq ""} {
            error "closed: $what: the $edge edge at [format %.6g $t] has no slew thresholds around it"
        }
        lappend slews [expr {($after - $before) / $derate}]
    }
    if {[llength $slews] != $averaged} {
        error "closed: $what: [llength $slews] $edge edges inside the last $averaged periods, not $averaged"
    }
    expr {[tcl::mathop::+ {*}$slews] / $averaged}
}

# Every stage's figures per output edge, averaged over the window: the
# delay from its input pin to the next stage's input pin, split at its
# driving point into cell and wire, and the slews at its input pin, its
# driving point and the next stage's input pin
proc irpec::closed::stage_rows {rows crossings window derate} {
    set count [llength $rows]
    set found {}
    foreach row $rows next [concat [lrange $rows 1 end] [lrange $rows 0 0]] {
        set inst [dict get $row inst]
        set pin [dict get $crossings [dict get $row pin]]
        set driving [dict get $crossings [dict get $row driving]]
        set receiver [dict get $crossings [dict get $next pin]]
        set edges [dict create]
        foreach edge {rise fall} {
            set in_edge [input_edge [dict get $row sense] $edge]
            set what "$inst $edge"
            set delay [delay [dict get $pin $in_edge mid] [dict get $receiver $edge mid] $window "$what, input pin to next pin"]
            set cell [delay [dict get $pin $in_edge mid] [dict get $driving $edge mid] $window "$what, input pin to driving point"]
            dict set edges $edge [dict create delay $delay cell_delay $cell wire_delay [expr {$delay - $cell}] \
                in_edge $in_edge \
                slew [slew $pin $in_edge $window $derate "$what, input pin"] \
                driving_slew [slew $driving $edge $window $derate "$what, driving point"] \
                far_slew [slew $receiver $edge $window $derate "$what, next pin"]]
        }
        lappend found [dict create inst $inst cell [dict get $row cell] edges $edges]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
proc irpec::closed::folder {ring corner} {
    file join $irpec::root build rings $ring $corner closed
}

# irpec's predicted period with receiver charges, the first estimate of the
# run's length
proc irpec::closed::estimate {ring corner} {
    lassign [irpec::stages::timing $ring [dict get $corner name]] result
    irpec::stages::period $result
}

# Core seconds of the children from the output of the shell's times: its
# second line, user and system time as NmN.NNNs
proc irpec::closed::core_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2
            || ![regexp {^\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s\s*$} [lindex $lines 1] -> um us sm ss]} {
        error "closed: cannot read the times of ngspice from \"$text\""
    }
    expr {60 * $um + $us + 60 * $sm + $ss}
}

# One ngspice process per ring and corner, cached by deck like the cells:
# the cache keeps the crossings, never the waveforms, which are deleted
# once read. The code that reads the crossings joins the deck in the key,
# so a change to it runs the ring again.
proc irpec::closed::simulate {ring corner estimate folder {netlist ""}} {
    set extraction ""
    foreach name {read_waves crossings levels} {
        append extraction "\n* $name [info args irpec::closed::$name]\n[info body irpec::closed::$name]"
    }
    set stages [irpec::rings::stages $ring]
    set nets [irpec::rings::nets $ring]
    set rows [nodes $stages $nets]
    set kinds [dict create]
    foreach row $rows {
        dict set kinds [dict get $row pin] pin
    }
    foreach row $rows {
        dict set kinds [dict get $row driving] driving
    }
    set waves waves.txt
    set text [deck $ring $corner $estimate [dict keys $kinds] $waves $netlist]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]
    set key [irpec::cache::key $text$extraction $folder [irpec::characterise::extra_files]]
    set cached [awaited $key]
    if {$cached ne ""} {
        set stored $cached
        set how cached
    } else {
        set deck_path [file join $folder closed.sp]
        set log_path [file join $folder closed.log]
        irpec::write_file $deck_path $text
        set ::env(OMP_NUM_THREADS) 1
        set ::env(PDK) $irpec::kit::name
        file delete [file join $folder $waves]
        # The shell's times gives the core seconds of ngspice, its child
        if {[catch {exec sh -c {cd "$1" && ngspice -b closed.sp > closed.log 2>&1 && times} sh $folder} times]} {
            release $key
            error "closed: ngspice failed on $ring at [dict get $corner name] ($times); deck $deck_path, log $log_path"
        }
        set seconds [core_seconds $times]
        if {[catch {irpec::measure::parse [irpec::measure::read_log [irpec::read_file $log_path] \
                [dict create first rises run {rises stop}]]} measured]} {
            release $key
            error "closed: $measured; deck $deck_path, log $log_path"
        }
        if {[catch {read_waves [file join $folder $waves] $kinds $corner} crossings]} {
            release $key
            error $crossings
        }
        file delete [file join $folder $waves]
        set stored [list rises [dict get $measured run rises] first [dict get $measured first rises] \
            stop [dict get $measured run stop] seconds $seconds crossings $crossings]
        irpec::cache::put $key $stored
        release $key
        set how run
    }
    dict create rows $rows stored $stored how $how
}

# ------------------------------------------------------------------------------
# One run of a deck among processes
# ------------------------------------------------------------------------------
# signoff runs the ring, stage and path_spice benches of a corner side by
# side, and each needs the same closed rings. The first process to ask for
# a deck claims it with a lock file beside its cache entry, and the others
# wait for the entry, polling once a second up to the count below. A lock
# whose process has gone is taken over.
namespace eval irpec::closed {
    variable polls 1800
}

proc irpec::closed::lock {key} {
    file join [irpec::cache::folder] $key.lock
}

proc irpec::closed::claim {key} {
    file mkdir [irpec::cache::folder]
    if {[catch {open [lock $key] {WRONLY CREAT EXCL}} stream]} {
        return 0
    }
    puts $stream [pid]
    close $stream
    return 1
}

proc irpec::closed::release {key} {
    file delete [lock $key]
}

proc irpec::closed::holder_alive {key} {
    if {[catch {string trim [irpec::read_file [lock $key]]} holder] || ![string is integer -strict $holder]} {
        return 0
    }
    file isdirectory /proc/$holder
}

# The cache entry of a deck, or empty once this process holds its claim
proc irpec::closed::awaited {key} {
    variable polls
    for {set count 0} {$count <= $polls} {incr count} {
        set cached [irpec::cache::get $key]
        if {$cached ne ""} {
            return $cached
        }
        if {[claim $key]} {
            set cached [irpec::cache::get $key]
            if {$cached ne ""} {
                release $key
            }
            return $cached
        }
        if {![holder_alive $key]} {
            release $key
            continue
        }
        after 1000
    }
    error "closed: another process still runs the deck of cache entry $key after $polls polls"
}

# Period and stage figures of one ring at one corner. A run that did not
# settle fails with its ring and corner. The estimate is irpec's predicted
# period unless given, and the netlist the committed one.
proc irpec::closed::run {ring corner_name {folder ""} {estimate ""} {netlist ""}} {
    set corner [irpec::kit::corner $corner_name]
    if {$folder eq ""} {
        set folder [folder $ring $corner_name]
    }
    if {$estimate eq ""} {
        set estimate [estimate $ring $corner]
    }
    set simulated [simulate $ring $corner $estimate $folder $netlist]
    set stored [dict get $simulated stored]
    set rows [dict get $simulated rows]
    set crossings [dict get $stored crossings]
    set reference [dict get [lindex $rows 0] pin]
    if {[catch {period [dict get $crossings $reference rise mid]} found]} {
        error "closed: $ring at $corner_name: [regsub {^closed: } $found {}]"
    }
    set derate [dict get $corner attributes slew_derate_from_library]
    set window [list [dict get $found from] [dict get $found to]]
    if {[catch {stage_rows $rows $crossings $window $derate} stages]} {
        error "closed: $ring at $corner_name: [regsub {^closed: } $stages {}]"
    }
    dict create ring $ring corner $corner_name estimate $estimate period [dict get $found period] \
        periods [dict get $found periods] apart [dict get $found apart] stages $stages \
        how [dict get $simulated how] seconds [dict get $stored seconds] stop [dict get $stored stop] \
        repeated [expr {[dict get $stored first] < $irpec::closed::periods}]
}

# Table of one closed ring, times in ps
proc irpec::closed::table {result} {
    set lines [list [format "# closed ring %s at %s: period %.4f ps (mean of the last %d), estimate %.4f ps, run %.4f ns%s, %.1f s of one core in ngspice%s" \
        [dict get $result ring] [dict get $result corner] [expr {[dict get $result period] * 1e12}] \
        $irpec::closed::averaged [expr {[dict get $result estimate] * 1e12}] [expr {[dict get $result stop] * 1e9}] \
        [expr {[dict get $result repeated] ? " after a longer repeat" : ""}] [dict get $result seconds] \
        [expr {[dict get $result how] eq "cached" ? " (from the cache)" : ""}]]]
    lappend lines [format "# last periods %s ps, the last two %.4f%% apart" \
        [join [lmap p [dict get $result periods] {format %.4f [expr {$p * 1e12}]}] {, }] [expr {100.0 * [dict get $result apart]}]]
    lappend lines [format "%-16s %-4s %10s %10s %10s %10s %10s %10s" stage edge "delay ps" "cell ps" "wire ps" \
        "slew ps" "drive ps" "far ps"]
    foreach stage [dict get $result stages] {
        foreach edge {rise fall} {
            set row [dict get $stage edges $edge]
            lappend lines [format "%-16s %-4s %10.3f %10.3f %10.3f %10.3f %10.3f %10.3f" \
                "[dict get $stage inst] [string map {sg13g2_ {}} [dict get $stage cell]]" $edge \
                {*}[lmap key {delay cell_delay wire_delay slew driving_slew far_slew} {expr {[dict get $row $key] * 1e12}}]]
        }
    }
    join $lines \n
}
