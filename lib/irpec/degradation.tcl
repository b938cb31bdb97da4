# ------------------------------------------------------------------------------
# degradation.tcl    transition degradation of a Metal2 line
# ------------------------------------------------------------------------------
namespace eval irpec::degradation {
    variable segments 20

    # Metal2 lengths (m) whose Elmore delays start the connect_delay axis in
    # irpec grid. The long-wire ring has 5 mm of Metal2, so they run on to 6 mm.
    variable base_lengths {0.02e-3 0.5e-3 1e-3 2e-3 3e-3 4e-3 5e-3 6e-3}

    variable names {first1 second1 first2 second2}

    # Each edge is followed by this many Elmore delays
    variable settle 4
}

# ------------------------------------------------------------------------------
# Index
# ------------------------------------------------------------------------------
proc irpec::degradation::folder {corner} {
    file join $irpec::root build run line $corner
}

# Length of the line whose Elmore delay is delay
proc irpec::degradation::length {delay per_metre} {
    expr {sqrt($delay / [dict get [irpec::wire::line 1.0 $per_metre] elmore])}
}

# Slews and connect delays (s) from lib/irpec/grids.tcl, with the length (m)
# that gives each delay
proc irpec::degradation::index {{per_metre ""}} {
    if {$per_metre eq ""} {
        set per_metre [irpec::wire::per_metre]
    }
    if {![info exists ::irpec::grids::index] || ![dict exists $::irpec::grids::index line]} {
        error "degradation: lib/irpec/grids.tcl holds no index for the line; run irpec grid"
    }
    set entry [dict get $::irpec::grids::index line]
    set delays [lmap value [dict get $entry delays_ps] {expr {$value * 1e-12}}]
    dict create \
        slews   [lmap value [dict get $entry slews_ps] {expr {$value * 1e-12}}] \
        delays  $delays \
        lengths [lmap delay $delays {length $delay $per_metre}]
}

# Start of irpec grid: the kit's slews and the delays of the base lengths
proc irpec::degradation::base {attributes} {
    variable base_lengths
    set per_metre [irpec::wire::per_metre]
    set time [dict get $attributes time_scale]
    dict create \
        slews  [lmap value [dict get $attributes index_1] {expr {$value * $time}}] \
        delays [lmap length $base_lengths {dict get [irpec::wire::line $length $per_metre] elmore}]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Pi segments from n0 to the open far end
proc irpec::degradation::ladder {segments} {
    set lines [list "c0 n0 0 {chalf}"]
    for {set k 1} {$k <= $segments} {incr k} {
        lappend lines "r$k n[expr {$k - 1}] n$k {rseg}"
        lappend lines [expr {$k < $segments ? "c$k n$k 0 {cseg}" : "c$k n$k 0 {chalf}"}]
    }
    join $lines \n
}

# Alter lines that give every element of the ladder its value
proc irpec::degradation::segment_values {segments rseg cseg} {
    set lines [list [format "alter c0 = %.10g" [expr {$cseg / 2.0}]]]
    for {set k 1} {$k <= $segments} {incr k} {
        lappend lines [format "alter r%d = %.10g" $k $rseg] \
            [format "alter c%d = %.10g" $k [expr {$k < $segments ? $cseg : $cseg / 2.0}]]
    }
    return $lines
}

proc irpec::degradation::far {segments} {
    return n$segments
}

# Ramp, step and stop of one edge. The far-end slew is estimated as the
# table slew plus two Elmore delays.
proc irpec::degradation::times {attributes slew elmore edge} {
    variable settle
    set ramp [irpec::characterise::ramp $attributes $slew $edge]
    set step [expr {max(0.1e-12, ($slew + 2 * $elmore) / 200.0)}]
    set t1 10e-12
    dict create t1 $t1 ramp $ramp step $step \
        stop [expr {$t1 + $ramp + $settle * $elmore + 20 * $step}]
}

# Transient of one edge at the near end and the far end's crossings of the
# slew thresholds, first and second in time
proc irpec::degradation::edge_lines {corner segments slew elmore edge} {
    set attributes [dict get $corner attributes]
    set vdd [dict get $corner vdd]
    set k [expr {$edge eq "rise" ? 1 : 2}]
    set times [times $attributes $slew $elmore $edge]
    set t1 [dict get $times t1]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
    set lines [list [format "alter @vnear\[pwl\] = \[ 0 %s %.6g %s %.10g %s \]" \
        $from $t1 $from [expr {$t1 + [dict get $times ramp]}] $to]]
    lappend lines [irpec::characterise::tran_line [irpec::characterise::number [dict get $times step]] \
        [irpec::characterise::number [dict get $times stop]]]
    set keys [list slew_lower_threshold_pct_$edge slew_upper_threshold_pct_$edge]
    if {$edge eq "fall"} {
        set keys [lreverse $keys]
    }
    foreach name {first second} key $keys {
        set level [expr {$vdd * [irpec::characterise::fraction $attributes $key]}]
        lappend lines [format "meas tran $name$k when v(%s)=%.6g %s=1" [far $segments] $level $edge]
    }
    return $lines
}

proc irpec::degradation::point_id {i j} {
    return i${i}_j$j
}

# Deck text and the measures expected of each point, a list of id, slew and
# length. The segment values are altered in place once per length.
proc irpec::degradation::deck {corner points segments} {
    variable names
    set per_metre [irpec::wire::per_metre]
    set runs {}
    set expected [dict create]
    set current ""
    foreach point [lsort -real -index 2 $points] {
        lassign $point id slew length
        set line [irpec::wire::line $length $per_metre]
        if {$length != $current} {
            set rseg [expr {[dict get $line resistance] / $segments}]
            set cseg [expr {[dict get $line capacitance] / $segments}]
            lappend runs {*}[segment_values $segments $rseg $cseg]
            set current $length
        }
        lappend runs "echo irpec-point $id"
        foreach edge {rise fall} {
            lappend runs {*}[edge_lines $corner $segments $slew [dict get $line elmore] $edge]
        }
        lappend runs "destroy all"
        dict set expected $id $names
    }
    set values [dict create \
        LAYER    $irpec::wire::layer \
        SEGMENTS $segments \
        CORNER   [dict get $corner name] \
        TEMP     [dict get $corner temp] \
        VDD      [dict get $corner vdd] \
        LADDER   [ladder $segments] \
        OPTIONS  $irpec::deck::options \
        RUNS     [join $runs \n]]
    list [irpec::deck::fill [irpec::deck::template line] $values] $expected
}

# ------------------------------------------------------------------------------
# Session of one corner
# ------------------------------------------------------------------------------
proc irpec::degradation::session {corner_name} {
    set corner [irpec::kit::corner $corner_name]
    lindex [simulate $corner [index] [folder $corner_name]] 1
}

# Every length, slew and edge runs in one ngspice process.
proc irpec::degradation::simulate {corner index folder {stem session}} {
    variable segments
    set irpec::characterise::processes 0
    set started [clock milliseconds]
    set corner_name [dict get $corner name]
    file mkdir $folder
    file delete -force [file join $folder result.tcl]
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]

    set points {}
    set i 0
    foreach slew [dict get $index slews] {
        foreach length [dict get $index lengths] j [lsearch -all [dict get $index lengths] *] {
            lappend points [list [point_id $i $j] $slew $length]
        }
        incr i
    }
    lassign [deck $corner $points $segments] text expected
    lassign [irpec::characterise::run_deck $folder $stem $text $expected] values status
    set processes $irpec::characterise::processes
    if {$processes > 1} {
        error "line $corner_name: the session started $processes ngspice processes"
    }

    set result [dict create corner $corner_name layer $irpec::wire::layer segments $segments \
        lengths [dict get $index lengths] slews [dict get $index slews] delays [dict get $index delays] \
        tables [tables $index $values [dict get $corner attributes]]]
    irpec::write_file [file join $folder result.tcl] $result\n
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set report [format "session %-16s %-16s %7.1f s  %-6s  %4d points  %d ngspice" \
        line $corner_name $seconds $status [dict size $expected] $processes]
    list $result $report
}

proc irpec::degradation::far_slew {measured k derate} {
    expr {abs([dict get $measured second$k] - [dict get $measured first$k]) / $derate}
}

# Far-end slews of each edge, rows by slew and columns by length (s)
proc irpec::degradation::tables {index values attributes} {
    set derate [dict get $attributes slew_derate_from_library]
    set tables [dict create]
    foreach edge {rise fall} k {1 2} {
        set matrix {}
        for {set i 0} {$i < [llength [dict get $index slews]]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength [dict get $index lengths]]} {incr j} {
                lappend row [far_slew [dict get $values [point_id $i $j]] $k $derate]
            }
            lappend matrix $row
        }
        dict set tables $edge $matrix
    }
    return $tables
}

# ------------------------------------------------------------------------------
# Points of irpec grid
# ------------------------------------------------------------------------------
# Far-end slews of both edges at a list of slew and connect delay pairs,
# keyed by irpec::grid::key
proc irpec::degradation::point_session {corner_name pairs folder} {
    variable segments
    set irpec::characterise::processes 0
    set started [clock milliseconds]
    set corner [irpec::kit::corner $corner_name]
    set per_metre [irpec::wire::per_metre]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] [file join $folder .spiceinit]

    set points {}
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]] || [lindex $pair 1] <= 0} {
            error "degradation: a point is a slew and a connect delay in seconds, not {$pair}"
        }
        lappend points [list p[llength $points] [lindex $pair 0] [length [lindex $pair 1] $per_metre]]
    }
    if {![llength $points]} {
        error "degradation: no points at $corner_name"
    }
    lassign [deck $corner $points $segments] text expected
    lassign [irpec::characterise::run_deck $folder points $text $expected] values status
    set processes $irpec::characterise::processes
    if {$processes > 1} {
        error "line $corner_name: the point session started $processes ngspice processes"
    }

    set derate [dict get $corner attributes slew_derate_from_library]
    set result [dict create]
    foreach point $points pair $pairs {
        set measured [dict get $values [lindex $point 0]]
        set key [irpec::grid::key {*}$pair]
        dict set result $key rise [far_slew $measured 1 $derate]
        dict set result $key fall [far_slew $measured 2 $derate]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    list $result [format "points  %-16s %-16s %7.1f s  %-6s  %5d points  %d ngspice" \
        line $corner_name $seconds $status [llength $points] $processes]
}

# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------
proc irpec::degradation::result {corner} {
    read_result [file join [folder $corner] result.tcl]
}

# A result whose axes or tables are missing, unequal in size or not positive
# numbers is refused.
proc irpec::degradation::read_result {path} {
    if {![file readable $path]} {
        error "degradation: no line result ($path); run irpec line CORNER"
    }
    set result [string trim [irpec::read_file $path]]
    if {[catch {dict size $result}]} {
        error "degradation: garbled line result in $path (not a dictionary)"
    }
    foreach key {slews delays tables} {
        if {![dict exists $result $key]} {
            error "degradation: garbled line result in $path (no $key)"
        }
    }
    foreach key {slews delays} {
        if {![irpec::table::rises [dict get $result $key]] || [lindex [dict get $result $key] 0] <= 0} {
            error "degradation: garbled line result in $path ($key is not a rising list of numbers)"
        }
        if {[llength [dict get $result $key]] < 2} {
            error "degradation: garbled line result in $path ($key has fewer than two values)"
        }
    }
    foreach edge {rise fall} {
        if {[catch {dict get $result tables $edge} matrix]} {
            error "degradation: garbled line result in $path (no $edge table)"
        }
        if {[llength $matrix] != [llength [dict get $result slews]]} {
            error "degradation: garbled line result in $path ($edge table has [llength $matrix] rows)"
        }
        foreach row $matrix {
            if {[llength $row] != [llength [dict get $result delays]]} {
                error "degradation: garbled line result in $path ($edge table has a row of [llength $row] values)"
            }
            foreach value $row {
                if {![string is double -strict $value] || $value <= 0} {
                    error "degradation: garbled line result in $path ($edge entry $value is not a positive number)"
                }
            }
        }
    }
    return $result
}
