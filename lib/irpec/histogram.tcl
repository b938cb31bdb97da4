# ------------------------------------------------------------------------------
# histogram.tcl    kit error histograms from sign-off
# ------------------------------------------------------------------------------
package require json

namespace eval irpec::histogram {
    variable header  {cell arc timing_type table index own_ps kit_ps}
    variable classes {cell_rise cell_fall rise_transition fall_transition}

    # Lower bin edges in percent. The first bin takes every error below -20%
    # and the last every error from +20% up.
    variable edges {
        -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20
    }
}

# Corners whose header is their own, which the kit ships tables for
proc irpec::histogram::corners {} {
    set shipped {}
    foreach {corner section temp header} $irpec::kit::corners {
        if {$corner eq $header} {
            lappend shipped $corner
        }
    }
    return $shipped
}

# Path as the report shows it, from the project root where it lies inside
proc irpec::histogram::shown {path} {
    set path [file normalize $path]
    set root [file normalize $irpec::root]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# ------------------------------------------------------------------------------
# Reference CSV
# ------------------------------------------------------------------------------
# A leading zero is refused, because expr reads 010 as octal
proc irpec::histogram::number {text} {
    regexp {^[-+]?(0|[1-9][0-9]*)(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text
}

# Fields of one line as Python's csv module writes them: a field is bare, or
# quoted with any quote inside doubled
proc irpec::histogram::fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> quoted separator rest]} {
            lappend fields [string map {{""} {"}} $quoted]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> bare separator rest]} {
            lappend fields $bare
        } else {
            error "not a CSV row"
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# Entries of the four timing tables as {error cell arc index own kit} by
# class, with the signed error in percent. Constraint rows are counted and
# left out.
proc irpec::histogram::reference {path} {
    variable header
    variable classes
    if {![file isfile $path] || ![file readable $path]} {
        error "histogram: cannot read $path"
    }
    set lines [split [irpec::read_file $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        error "histogram: $path is empty"
    }

    set entries [dict create]
    foreach class $classes {
        dict set entries $class {}
    }
    set left_out 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set where "line $line_number of $path"
        if {[catch {fields [string trimright $line \r]} row]} {
            error "histogram: $where is not a CSV row"
        }
        if {$line_number == 1} {
            if {$row ne $header} {
                error "histogram: $where is not the header [join $header ,]"
            }
            continue
        }

        # Row
        if {[llength $row] != [llength $header]} {
            error "histogram: $where has [llength $row] fields, not [llength $header]"
        }
        lassign $row cell arc timing_type table index own kit
        if {$cell eq "" || $arc eq ""} {
            error "histogram: $where has no cell or no arc"
        }
        if {![regexp {^[0-9]+ [0-9]+$} $index]} {
            error "histogram: $where has no index of two integers: $index"
        }
        foreach name {own_ps kit_ps} value [list $own $kit] {
            if {![number $value]} {
                error "histogram: $where has $name $value, which is not a number"
            }
        }

        # Class
        if {$table ni $classes} {
            if {![regexp {^(rise|fall)_constraint$} $table]} {
                error "histogram: $where names the table $table, which is neither a timing nor a constraint table"
            }
            incr left_out
            continue
        }
        if {$kit == 0} {
            error "histogram: $where has a kit_ps of zero"
        }
        dict lappend entries $table [list [expr {100.0 * ($own - $kit) / $kit}] $cell $arc $index $own $kit]
    }

    set count 0
    foreach class $classes {
        incr count [llength [dict get $entries $class]]
    }
    if {$count == 0} {
        error "histogram: $path has no row of [join $classes {, }]"
    }
    dict create path $path entries $entries left_out $left_out
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------
# Bin 0 is the underflow and the last bin the overflow. A bin holds its lower
# edge.
proc irpec::histogram::bin {error} {
    variable edges
    set bin 0
    foreach edge $edges {
        if {$error < $edge} {
            break
        }
        incr bin
    }
    return $bin
}

proc irpec::histogram::labels {} {
    variable edges
    set labels [list "< [lindex $edges 0]"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "\[$low, $high)"
    }
    lappend labels ">= [lindex $edges end]"
}

proc irpec::histogram::counts {errors} {
    variable edges
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach error $errors {
        set bin [bin $error]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# Mean of the two middle values for an even count, as numpy's median
proc irpec::histogram::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "histogram: no value to take the median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# Entry of the largest |error|, the first of equals
proc irpec::histogram::largest {entries} {
    set found {}
    foreach entry $entries {
        if {$found eq "" || abs([lindex $entry 0]) > abs([lindex $found 0])} {
            set found $entry
        }
    }
    return $found
}

# Count, bins, median |error| and largest entry of each class, and the
# median |error| of all four
proc irpec::histogram::summary {data} {
    variable classes
    set summary [dict create left_out [dict get $data left_out]]
    set every {}
    foreach class $classes {
        set entries [dict get $data entries $class]
        set errors [lmap entry $entries {lindex $entry 0}]
        set sizes [lmap error $errors {expr {abs($error)}}]
        dict set summary $class [dict create \
            count   [llength $entries] \
            bins    [counts $errors] \
            median  [expr {[llength $sizes] ? [median $sizes] : ""}] \
            largest [largest $entries]]
        lappend every {*}$sizes
    }
    dict set summary median [median $every]
    return $summary
}

# ------------------------------------------------------------------------------
# Sign-off report
# ------------------------------------------------------------------------------
proc irpec::histogram::run_report {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        error "histogram: cannot read $path"
    }
    if {[catch {json::json2dict [irpec::read_file $path]} report]} {
        error "histogram: $path is not JSON: $report"
    }
    if {[catch {dict size $report}]} {
        error "histogram: $path holds no JSON object"
    }
    foreach key {name verdict figures} {
        if {![dict exists $report $key]} {
            error "histogram: $path has no $key"
        }
    }
    if {[catch {dict size [dict get $report figures]}]} {
        error "histogram: the figures of $path are no JSON object"
    }
    if {[dict get $report name] ne $name} {
        error "histogram: $path is the report of [dict get $report name], not of $name"
    }
    return $report
}

# Sign-off's median |error| of the delays and slews at the corner, as
# {figure value}. Plain and extracted cells have a median each, which the
# median of all four classes matches only when one of them is there.
proc irpec::histogram::kit_figure {report corner} {
    set found {}
    foreach kind {plain extracted} {
        set figure kit_median_error_${corner}_${kind}_pct
        if {[dict exists $report figures $figure]} {
            lappend found $figure [dict get $report figures $figure]
        }
    }
    if {[llength $found] == 0} {
        error "histogram: the sign-off report has no kit_median_error_${corner}_plain_pct or _extracted_pct"
    }
    if {[llength $found] > 2} {
        error "histogram: the sign-off report has plain and extracted kit medians at $corner, which no median of the CSV matches"
    }
    if {![number [lindex $found 1]]} {
        error "histogram: the sign-off figure [lindex $found 0] is not a number: [lindex $found 1]"
    }
    return $found
}

# The CSV holds each value to six significant digits, so an error moves by
# less than 0.00101 (1 + |error| / 100) percentage points, and the median by
# no more than that bound taken at the median.
proc irpec::histogram::agrees {median figure} {
    expr {abs($median - $figure) <= 0.00101 * (1 + max(abs($median), abs($figure)) / 100.0)}
}

# ------------------------------------------------------------------------------
# Text report
# ------------------------------------------------------------------------------
proc irpec::histogram::utc {seconds} {
    clock format $seconds -format {%Y-%m-%d %H:%M:%S UTC} -gmt 1
}

# blocks holds {corner summary} pairs, each summary with its path, modified,
# figure and value added
proc irpec::histogram::text {name folder report blocks} {
    variable classes
    set version [expr {[dict exists $report version] ? "signoff [dict get $report version]" : "signoff"}]
    set lines [list "Generated by irpec histogram -config $name" ""]
    lappend lines [format "%-17s %s" configuration $name]
    lappend lines [format "%-17s %s" "sign-off run" "[shown $folder], $version, verdict [dict get $report verdict]"]
    lappend lines [format "%-17s %s" error "100 (own - kit) / kit in percent, a bin holding its lower edge"]
    lappend lines "" [format "%-17s %s" corner "models/reference.CORNER.csv written"]
    foreach {corner summary} $blocks {
        lappend lines [format "%-17s %s" $corner [utc [dict get $summary modified]]]
    }

    set widths [lmap class $classes {expr {max([string length $class], 9) + 2}}]
    foreach {corner summary} $blocks {
        lappend lines "" "" $corner ""

        # Bins
        set line [format %-16s bin]
        foreach class $classes width $widths {
            append line [format %${width}s $class]
        }
        lappend lines $line
        set bin 0
        foreach label [labels] {
            set line [format %-16s $label]
            foreach class $classes width $widths {
                append line [format %${width}d [lindex [dict get $summary $class bins] $bin]]
            }
            lappend lines $line
            incr bin
        }
        set line [format %-16s entries]
        foreach class $classes width $widths {
            append line [format %${width}d [dict get $summary $class count]]
        }
        lappend lines $line
        set line [format %-16s "median |error|"]
        foreach class $classes width $widths {
            set median [dict get $summary $class median]
            append line [format %${width}s [expr {$median eq "" ? "-" : [format %.3f%% $median]}]]
        }
        lappend lines $line ""

        # Largest errors
        set rows {}
        set cell_width 4
        set arc_width 3
        foreach class $classes {
            set largest [dict get $summary $class largest]
            if {$largest ne ""} {
                lappend rows [list $class {*}$largest]
                set cell_width [expr {max($cell_width, [string length [lindex $largest 1]])}]
                set arc_width [expr {max($arc_width, [string length [lindex $largest 2]])}]
            }
        }
        set row_format "%-16s %-${cell_width}s  %-${arc_width}s  %-5s %10s %10s %9s"
        lappend lines [format $row_format "largest |error|" cell arc index "own ps" "kit ps" error]
        foreach row $rows {
            lassign $row class error cell arc index own kit
            lappend lines [format $row_format $class $cell $arc $index $own $kit [format %+.2f%% $error]]
        }
        lappend lines ""
        lappend lines "Constraint entries left out: [dict get $summary left_out]."
        lappend lines [format "Median |error| of the four classes: %.3f%%, against %.3f%% in %s." \
            [dict get $summary median] [dict get $summary value] [dict get $summary figure]]
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
proc irpec::histogram::gnuplot {} {
    set program [auto_execok gnuplot]
    if {$program eq ""} {
        error "histogram: gnuplot is missing; install the Debian package gnuplot-nox"
    }
    return $program
}

proc irpec::histogram::quoted {path} {
    return '[string map {' ''} $path]'
}

# One panel per corner with the four classes side by side in each bin. The
# count axis is logarithmic so that single entries in the tails show.
proc irpec::histogram::plot {blocks work png} {
    variable classes
    set program [gnuplot]
    file mkdir $work
    set data [file join $work kit_histograms.dat]
    set script [file join $work kit_histograms.gp]
    set partial $png.[pid].partial

    # Data
    set text ""
    foreach {corner summary} $blocks {
        set bin 0
        foreach label [labels] {
            append text "\"$label\""
            foreach class $classes {
                append text " [lindex [dict get $summary $class bins] $bin]"
            }
            append text \n
            incr bin
        }
        append text \n\n
    }
    irpec::write_file $data $text

    # Script
    set corners [expr {[llength $blocks] / 2}]
    set most 1
    foreach {corner summary} $blocks {
        foreach class $classes {
            set most [tcl::mathfunc::max $most {*}[dict get $summary $class bins]]
        }
    }
    set top [expr {max(10, 10 ** int(ceil(log10(1.3 * $most))))}]
    set lines [list \
        "set terminal pngcairo noenhanced size 1200,[expr {40 + 420 * $corners}] font 'sans,10'" \
        "set output [quoted $partial]" \
        "set multiplot layout $corners,1" \
        "set style data histogram" \
        "set style histogram clustered gap 1" \
        "set style fill solid 0.85 border -1" \
        "set logscale y" \
        "set yrange \[0.7:$top\]" \
        "set ylabel 'entries, logarithmic'" \
        "set xlabel '100 (own - kit) / kit, %'" \
        "set xtics rotate by -30 nomirror" \
        "set grid ytics" \
        "set key outside right top"]
    set index 0
    foreach {corner summary} $blocks {
        set count [tcl::mathop::+ {*}[lmap class $classes {dict get $summary $class count}]]
        lappend lines [format "set title '%s, median |error| %.2f%% of %d entries'" \
            $corner [dict get $summary median] $count]
        set plots {}
        set column 2
        foreach class $classes {
            lappend plots "[expr {$column == 2 ? [quoted $data] : {''}}] index $index using $column[expr {$column == 2 ? {:xtic(1)} : {}}] title '$class'"
            incr column
        }
        lappend lines "plot [join $plots {, }]"
        incr index
    }
    lappend lines "unset multiplot"
    irpec::write_file $script [join $lines \n]\n

    if {[catch {exec $program $script} message]} {
        file delete $partial
        error "histogram: gnuplot failed on $script: $message"
    }
    if {![file isfile $partial] || [file size $partial] == 0} {
        error "histogram: gnuplot wrote no image for $script"
    }
    file rename -force $partial $png
    return $png
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
# folder is the sign-off run's own folder, work takes gnuplot's files
proc irpec::histogram::write {name folder out work} {
    set report [run_report [file join $folder report.json] $name]
    set blocks {}
    foreach corner [corners] {
        set path [file join $folder models reference.$corner.csv]
        set summary [summary [reference $path]]
        lassign [kit_figure $report $corner] figure value
        if {![agrees [dict get $summary median] $value]} {
            error [format "histogram: the median |error| at %s is %.4f%% in %s, against %.4f%% for %s" \
                $corner [dict get $summary median] $path $value $figure]
        }
        dict set summary path $path
        dict set summary modified [file mtime $path]
        dict set summary figure $figure
        dict set summary value $value
        lappend blocks $corner $summary
    }

    gnuplot
    file mkdir $out
    set text [irpec::write_file [file join $out kit_histograms.txt] [text $name $folder $report $blocks]]
    set png [plot $blocks $work [file join $out kit_histograms.png]]
    list $text $png
}

proc irpec::histogram::run {name out} {
    write $name [file join $irpec::root build signoff $name] $out [file join $irpec::root build histogram]
}
