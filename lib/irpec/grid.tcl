# ------------------------------------------------------------------------------
# grid.tcl    index refinement by midpoint simulation
# ------------------------------------------------------------------------------
namespace eval irpec::grid {
    # Insertion bound, a share of the larger of the value and the floor. It
    # leaves margin under the 5% or 2 ps of sign-off's arcs check.
    variable limit_pct   1.5
    variable floor       40e-12
    variable rounds      3

    # Points an axis may gain over its base: 16 on the kit's 7
    variable most_added  9

    # Every cell's slews start below the kit's 18.6 ps, because the bare
    # ring's stages switch at 9 ps to 17 ps
    variable least_slew  6e-12

    # buf_8 drives 5 mm of Metal2 (465 fF) in the long-wire ring, so its
    # base load axis runs on to 600 fF.
    variable long_loads  {sg13g2_buf_8 600e-15}

    variable shipped     {typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C}
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------
# The kit's delay template in seconds and farads, the start of refinement.
# The line's second axis holds connect delays in seconds.
proc irpec::grid::base {attributes cell} {
    variable long_loads
    variable least_slew
    if {$cell eq "line"} {
        set line [irpec::degradation::base $attributes]
        return [dict create slews [dict get $line slews] loads [dict get $line delays]]
    }
    set time [dict get $attributes time_scale]
    set capacitance [dict get $attributes capacitance_scale]
    set loads [lmap value [dict get $attributes index_2] {expr {$value * $capacitance}}]
    if {[dict exists $long_loads $cell]} {
        lappend loads [dict get $long_loads $cell]
    }
    set slews [lmap value [dict get $attributes index_1] {expr {$value * $time}}]
    if {$least_slew < [lindex $slews 0]} {
        set slews [linsert $slews 0 $least_slew]
    }
    dict create slews $slews loads [lsort -real -unique $loads]
}

proc irpec::grid::key {slew load} {
    format "%.6g %.6g" $slew $load
}

proc irpec::grid::midpoints {axis} {
    lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {expr {($low + $high) / 2.0}}
}

# Grid points and the midpoint of every interval along each grid line
proc irpec::grid::needed {axes} {
    set slews [dict get $axes slews]
    set loads [dict get $axes loads]
    set pairs {}
    foreach slew [concat $slews [midpoints $slews]] {
        foreach load $loads {
            lappend pairs [list $slew $load]
        }
    }
    foreach slew $slews {
        foreach load [midpoints $loads] {
            lappend pairs [list $slew $load]
        }
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Midpoint errors
# ------------------------------------------------------------------------------
# Error of linear interpolation against the simulated midpoint, in percent of
# the larger of the midpoint value and the floor
proc irpec::grid::error_pct {low high middle} {
    variable floor
    expr {100.0 * abs(($low + $high) / 2.0 - $middle) / max(abs($middle), $floor)}
}

proc irpec::grid::values {measured corner slew load} {
    set key [key $slew $load]
    if {![dict exists $measured $key]} {
        error "grid: no simulated point at slew $slew and load $load (corner $corner)"
    }
    dict get $measured $key
}

# Worst error of each interval of both axes, or of the axes in only, over
# every corner and table. measured holds one dict a corner, from point key
# to table values.
proc irpec::grid::scores {axes measured {only {slews loads}}} {
    set result [dict create worst [dict create pct -1.0]]
    foreach axis {slews loads} other {loads slews} {
        if {$axis ni $only} {
            continue
        }
        set line [dict get $axes $axis]
        set worsts [lrepeat [expr {[llength $line] - 1}] 0.0]
        set corner 0
        foreach values $measured {
            foreach middle [midpoints $line] low [lrange $line 0 end-1] high [lrange $line 1 end] \
                    interval [lsearch -all [lrange $line 1 end] *] {
                foreach across [dict get $axes $other] {
                    if {$axis eq "slews"} {
                        set at [list $low $across $high $across $middle $across]
                    } else {
                        set at [list $across $low $across $high $across $middle]
                    }
                    set first  [values $values $corner {*}[lrange $at 0 1]]
                    set second [values $values $corner {*}[lrange $at 2 3]]
                    set centre [values $values $corner {*}[lrange $at 4 5]]
                    dict for {name value} $centre {
                        if {![dict exists $first $name] || ![dict exists $second $name]} {
                            error "grid: table $name is missing beside slew [lindex $at 4] and load [lindex $at 5]"
                        }
                        set pct [error_pct [dict get $first $name] [dict get $second $name] $value]
                        if {$pct > [lindex $worsts $interval]} {
                            lset worsts $interval $pct
                        }
                        if {$pct > [dict get $result worst pct]} {
                            dict set result worst [dict create pct $pct axis $axis interval $interval \
                                corner $corner table $name slew [lindex $at 4] load [lindex $at 5] \
                                ngspice $value interpolated [expr {([dict get $first $name] + [dict get $second $name]) / 2.0}]]
                        }
                    }
                }
            }
            incr corner
        }
        dict set result $axis $worsts
    }
    return $result
}

# The axis with the midpoint of every interval over the bound inserted,
# worst first, while the axis holds fewer than the most points
proc irpec::grid::insert {axis errors {most_points 16}} {
    variable limit_pct
    set over {}
    foreach pct $errors interval [lsearch -all $errors *] {
        if {$pct > $limit_pct} {
            lappend over [list $interval $pct]
        }
    }
    set room [expr {$most_points - [llength $axis]}]
    set chosen [lrange [lsort -real -decreasing -index 1 $over] 0 [expr {$room - 1}]]
    set added [lmap pair $chosen {
        set interval [lindex $pair 0]
        expr {([lindex $axis $interval] + [lindex $axis $interval+1]) / 2.0}
    }]
    lsort -real [concat $axis $added]
}

# ------------------------------------------------------------------------------
# Rounds
# ------------------------------------------------------------------------------
# Each round simulates what the axes of every cell still being refined need,
# through evaluate, which takes the round and a dict of cell to point pairs
# and returns a dict of cell to a list of measured dicts, one a corner. A
# round after the last that inserts only measures the final axes.
proc irpec::grid::refine {axes_by_cell evaluate} {
    variable rounds
    variable most_added
    set most [dict map {cell axes} $axes_by_cell {
        dict map {axis values} $axes {expr {[llength $values] + $most_added}}
    }]
    set report [dict create]
    set active [dict keys $axes_by_cell]
    for {set round 1} {[llength $active]} {incr round} {
        set wanted [dict create]
        foreach cell $active {
            dict set wanted $cell [needed [dict get $axes_by_cell $cell]]
        }
        set measured [{*}$evaluate $round $wanted]

        set still {}
        foreach cell $active {
            if {![dict exists $measured $cell]} {
                error "grid: round $round returned nothing for $cell"
            }
            set axes [dict get $axes_by_cell $cell]
            set scores [scores $axes [dict get $measured $cell]]
            dict lappend report $cell [dict create round $round \
                slews [llength [dict get $axes slews]] loads [llength [dict get $axes loads]] \
                worst [dict get $scores worst]]
            if {$round > $rounds} {
                continue
            }
            set next [dict create \
                slews [insert [dict get $axes slews] [dict get $scores slews] [dict get $most $cell slews]] \
                loads [insert [dict get $axes loads] [dict get $scores loads] [dict get $most $cell loads]]]
            if {$next ne $axes} {
                dict set axes_by_cell $cell $next
                lappend still $cell
            }
        }
        set active $still
    }
    list $axes_by_cell $report
}

# ------------------------------------------------------------------------------
# Sessions of ngspice points
# ------------------------------------------------------------------------------
proc irpec::grid::folder {cell corner} {
    file join $irpec::root build grid $cell $corner
}

# Every cell and corner runs as one job of the round, on the points that no
# earlier round simulated. Cells with more side states start first.
proc irpec::grid::ngspice {corners jobs runner store_name round wanted} {
    upvar #0 $store_name store
    set command [irpec::characterise::runner $runner $jobs]
    set lines {}
    set files {}
    set order [lsort -integer -decreasing -index 1 [lmap cell [dict keys $wanted] {
        list $cell [expr {$cell eq "line" ? 0 : [llength [irpec::cells::arcs $cell]]}]
    }]]
    foreach entry $order {
        set cell [lindex $entry 0]
        set pairs [dict get $wanted $cell]
        foreach corner $corners {
            set missing {}
            foreach pair $pairs {
                if {![dict exists $store $cell $corner [key {*}$pair]]} {
                    lappend missing $pair
                }
            }
            if {![llength $missing]} {
                continue
            }
            set folder [folder $cell $corner]
            file mkdir $folder
            set pairs_path [file join $folder round_$round.pairs]
            set result_path [file join $folder round_$round.tcl]
            file delete -force $result_path
            irpec::write_file $pairs_path [join $missing \n]\n
            lappend lines "cd '$irpec::root' && tclsh bin/irpec points $cell $corner '$pairs_path' '$result_path'"
            lappend files [list $cell $corner $result_path]
        }
    }
    set jobs_path [file join $irpec::root build grid round_$round.jobs]
    irpec::write_file $jobs_path [join $lines \n]\n
    puts "grid round $round: [llength $lines] sessions"
    if {[llength $lines]} {
        catch {exec {*}$command < $jobs_path >@ stdout 2>@ stderr}
    }

    set failed {}
    foreach entry $files {
        lassign $entry cell corner path
        if {![file readable $path]} {
            lappend failed "$cell $corner"
            continue
        }
        dict for {key tables} [string trim [irpec::read_file $path]] {
            dict set store $cell $corner $key $tables
        }
    }
    if {[llength $failed]} {
        error "grid: round $round has no result for [join $failed {, }]"
    }

    set measured [dict create]
    dict for {cell pairs} $wanted {
        dict set measured $cell [lmap corner $corners {dict get $store $cell $corner}]
    }
    return $measured
}

proc irpec::grid::run {cells corners jobs runner} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "grid: -jobs takes a positive whole number, not $jobs"
    }
    set attributes [dict get [irpec::kit::corner [lindex $corners 0]] attributes]
    set axes [dict create]
    foreach cell $cells {
        irpec::cells::cell $cell
        dict set axes $cell [base $attributes $cell]
    }
    dict set axes line [base $attributes line]
    set ::irpec::grid::store [dict create]
    lassign [refine $axes [list irpec::grid::ngspice $corners $jobs $runner ::irpec::grid::store]] axes report
    set path [write_grids $axes $corners]
    puts "grid written to $path"
    puts [report_text $report $corners]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# Cells that this run did not refine keep their index.
proc irpec::grid::write_grids {axes corners} {
    set index [expr {[info exists ::irpec::grids::index] ? $::irpec::grids::index : {}}]
    dict for {cell cell_axes} $axes {
        set second [expr {$cell eq "line" ? {delays_ps 1e12} : {loads_ff 1e15}}]
        dict set index $cell [dict create \
            slews_ps [lmap value [dict get $cell_axes slews] {format %.6g [expr {$value * 1e12}]}] \
            [lindex $second 0] [lmap value [dict get $cell_axes loads] {format %.6g [expr {$value * [lindex $second 1]}]}]]
    }
    set lines [list "# Generated by irpec grid -corners \"$corners\" from its ngspice runs. Do not edit." \
        "# [string repeat - 78]" "# grids.tcl    refined index of each cell and the line" "# [string repeat - 78]" \
        "namespace eval irpec::grids \{" "    variable index \{"]
    dict for {cell entry} $index {
        lappend lines "        $cell \{"
        dict for {axis values} $entry {
            lappend lines [format "            %-8s \{%s\}" $axis $values]
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    irpec::write_file [file join $irpec::library grids.tcl] [join $lines \n]\n
}

proc irpec::grid::report_text {report corners} {
    set lines [list [format "%-16s %5s %6s %6s %8s  %s" cell round slews loads "worst %" where]]
    dict for {cell rounds} $report {
        foreach entry $rounds {
            set worst [dict get $entry worst]
            lassign [expr {$cell eq "line" ? {1e12 ps} : {1e15 fF}}] scale unit
            set where [format "%s %s %s at %.4g ps, %.4g %s: %.4g ps against %.4g ps" \
                [lindex $corners [dict get $worst corner]] [dict get $worst table] [dict get $worst axis] \
                [expr {[dict get $worst slew] * 1e12}] [expr {[dict get $worst load] * $scale}] $unit \
                [expr {[dict get $worst interpolated] * 1e12}] [expr {[dict get $worst ngspice] * 1e12}]]
            lappend lines [format "%-16s %5d %6d %6d %8.2f  %s" $cell [dict get $entry round] \
                [dict get $entry slews] [dict get $entry loads] [dict get $worst pct] $where]
        }
    }
    set text [join $lines \n]
    irpec::write_file [file join $irpec::root build grid report.txt] $text\n
    return $text
}

# ------------------------------------------------------------------------------
# One slew interval after a run
# ------------------------------------------------------------------------------
# Worst midpoint error of one slew interval of each cell's index in
# lib/irpec/grids.tcl, per corner, from the points that the rounds of the
# last run left in build/grid: {cell {corner {pct P table T load L}}}
proc irpec::grid::interval_worst {cells corners interval} {
    set found [dict create]
    foreach cell $cells {
        set grid [irpec::characterise::grid {} $cell]
        foreach corner $corners {
            set measured [dict create]
            foreach path [lsort [glob -nocomplain -directory [folder $cell $corner] round_*.tcl]] {
                dict for {key tables} [string trim [irpec::read_file $path]] {
                    dict set measured $key $tables
                }
            }
            if {![dict size $measured]} {
                error "grid: no round results of $cell at $corner in [folder $cell $corner]; run irpec grid"
            }
            set axes [dict create slews [lrange [dict get $grid slews] $interval $interval+1] loads [dict get $grid loads]]
            dict set found $cell $corner [dict get [scores $axes [list $measured] slews] worst]
        }
    }
    return $found
}
