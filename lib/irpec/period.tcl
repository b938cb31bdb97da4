# ------------------------------------------------------------------------------
# period.tcl    ring periods against measured frequencies
# ------------------------------------------------------------------------------
namespace eval irpec::period {
}

# ------------------------------------------------------------------------------
# Measured frequencies
# ------------------------------------------------------------------------------
# A CSV of measured ring frequencies: a header line naming ring, corner and
# frequency_mhz in any order among other columns, which are ignored, then one
# row a ring and corner. A field may be quoted, with a quote inside doubled,
# and may then hold commas and line ends. Lines may end in CRLF, and blank
# lines are skipped. Line numbers are those of the file, a row's being the
# line it starts on.

# Records of a CSV text whose line ends are \n, as {line fields}
proc irpec::period::csv_records {text path} {
    set records {}
    set length [string length $text]
    set i 0
    set line 1
    while {$i < $length} {
        # Blank line
        if {[regexp -start $i -indices {\A[ \t]*(?:\n|\Z)} $text span]} {
            set i [expr {[lindex $span 1] + 1}]
            incr line
            continue
        }

        # Fields up to the end of the record
        set first $line
        set fields {}
        while 1 {
            if {[string index $text $i] eq "\""} {
                if {![regexp -start [expr {$i + 1}] -indices {\A(?:[^"]|"")*"} $text span]} {
                    error "period: line $line of $path: a quoted field is not closed"
                }
                set body [string range $text [expr {$i + 1}] [expr {[lindex $span 1] - 1}]]
                lappend fields [string map {{""} {"}} $body]
                incr line [regexp -all {\n} $body]
                set i [expr {[lindex $span 1] + 1}]
                set next [string index $text $i]
                if {$next ni [list , \n ""]} {
                    error "period: line $line of $path: text follows the closing quote of a field"
                }
            } else {
                regexp -start $i -indices {\A[^,\n]*} $text span
                lappend fields [string range $text $i [lindex $span 1]]
                set i [expr {[lindex $span 1] + 1}]
                set next [string index $text $i]
            }
            incr i
            if {$next ne ","} {
                if {$next eq "\n"} {
                    incr line
                }
                break
            }
        }
        lappend records [list $first $fields]
    }
    return $records
}

# Frequency in Hz of a frequency_mhz field, or "" when it is not a positive
# finite number. A leading zero is read as decimal, not octal.
proc irpec::period::measured_hz {text} {
    if {![regexp {^\+?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    set hz [expr {[scan $text %g] * 1e6}]
    if {!($hz > 0.0 && $hz <= 1.7976931348623157e308)} {
        return ""
    }
    return $hz
}

# Measured frequency in Hz of each row, keyed by "RING CORNER"
proc irpec::period::read_measured {path} {
    if {![file exists $path]} {
        error "period: no file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "period: cannot read $path"
    }
    if {[catch {
        set stream [open $path]
        fconfigure $stream -encoding utf-8 -translation auto
        set text [read $stream]
        close $stream
    } message]} {
        catch {close $stream}
        error "period: cannot read $path: $message"
    }
    # A byte order mark, which spreadsheets write, is not part of the header
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }

    set records [csv_records $text $path]
    if {![llength $records]} {
        error "period: $path is empty"
    }

    # Header
    lassign [lindex $records 0] line header
    set where "line $line of $path"
    set missing {}
    foreach name {ring corner frequency_mhz} {
        set found [lsearch -exact -all $header $name]
        if {[llength $found] > 1} {
            error "period: $where: column $name appears [llength $found] times"
        }
        if {![llength $found]} {
            lappend missing $name
        }
        set column($name) [lindex $found 0]
    }
    if {[llength $missing] == 1} {
        error "period: $where: no column $missing"
    } elseif {[llength $missing]} {
        error "period: $where: no columns [join $missing {, }]"
    }
    if {[llength $records] == 1} {
        error "period: $path has no row below its header"
    }

    # Rows
    set rings [irpec::rings::names]
    set corners [irpec::kit::corner_names]
    set measured [dict create]
    set first_line [dict create]
    foreach record [lrange $records 1 end] {
        lassign $record line row
        set where "line $line of $path"
        if {[llength $row] != [llength $header]} {
            error "period: $where: [llength $row] fields, where the header has [llength $header]"
        }
        set ring [lindex $row $column(ring)]
        set corner [lindex $row $column(corner)]
        set frequency [lindex $row $column(frequency_mhz)]
        if {$ring ni $rings} {
            error "period: $where: unknown ring \"$ring\", not one of [join $rings {, }]"
        }
        if {$corner ni $corners} {
            error "period: $where: unknown corner \"$corner\", not one of [join $corners {, }]"
        }
        set key "$ring $corner"
        if {[dict exists $first_line $key]} {
            error "period: $where: $key repeats line [dict get $first_line $key]"
        }
        set hz [measured_hz $frequency]
        if {$hz eq ""} {
            error "period: $where: frequency_mhz \"$frequency\" is not a positive number"
        }
        dict set first_line $key $line
        dict set measured $key $hz
    }
    return $measured
}

# ------------------------------------------------------------------------------
# Period table
# ------------------------------------------------------------------------------
# Written corners whose driver models hold every cell of the rings
proc irpec::period::ring_corners {} {
    set found {}
    foreach corner [irpec::kit::corner_names] {
        set path [file join $irpec::root build driver $corner.tcl]
        if {![file readable $path]} {
            continue
        }
        set model [irpec::driver::read $corner]
        set held 1
        foreach cell [irpec::rings::cells] {
            if {![dict exists $model cells $cell]} {
                set held 0
            }
        }
        if {$held} {
            lappend found $corner
        }
    }
    if {![llength $found]} {
        error "period: no written corner holds every cell of the rings; run make shipped and make driver"
    }
    return $found
}

# One row of a ring at a corner from its split: the periods of OpenSTA on
# both SPEF forms, of irpec and of the closed ring, in s, and the measured
# frequency in Hz or empty
proc irpec::period::row {found measured} {
    set key "[dict get $found ring] [dict get $found corner]"
    dict merge [dict create ring [dict get $found ring] corner [dict get $found corner]] [dict get $found periods] \
        [dict create measured [expr {[dict exists $measured $key] ? [dict get $measured $key] : ""}]]
}

# Errors of a row in percent: each prediction against the closed ring, and
# each prediction and the closed ring against the measured period where a
# frequency was measured, empty otherwise
proc irpec::period::errors {row} {
    set found [dict create]
    foreach source {dnet rnet irpec} {
        dict set found $source [expr {100.0 * ([dict get $row $source] - [dict get $row closed]) / [dict get $row closed]}]
    }
    set frequency [dict get $row measured]
    foreach source {dnet rnet irpec closed} {
        dict set found measured_$source [expr {$frequency eq "" ? ""
            : 100.0 * ([dict get $row $source] * $frequency - 1.0)}]
    }
    return $found
}

proc irpec::period::cell {value format} {
    expr {$value eq "" ? "" : [format $format $value]}
}

# The table in ps and MHz, a blank where nothing was measured
proc irpec::period::table {rows} {
    set lines [list [format "%-10s %-16s %11s %11s %11s %11s %9s %8s %8s %8s %9s %9s %9s %9s" \
        ring corner "D_NET ps" "R_NET ps" "irpec ps" "closed ps" "MHz" "D_NET %" "R_NET %" "irpec %" \
        "D_NET m%" "R_NET m%" "irpec m%" "closed m%"]]
    foreach row $rows {
        set errors [errors $row]
        set frequency [dict get $row measured]
        lappend lines [format "%-10s %-16s %11.3f %11.3f %11.3f %11.3f %9s %+8.3f %+8.3f %+8.3f %9s %9s %9s %9s" \
            [dict get $row ring] [dict get $row corner] \
            {*}[lmap key {dnet rnet irpec closed} {expr {[dict get $row $key] * 1e12}}] \
            [cell [expr {$frequency eq "" ? "" : $frequency / 1e6}] %.3f] \
            {*}[lmap key {dnet rnet irpec} {dict get $errors $key}] \
            {*}[lmap key {dnet rnet irpec closed} {cell [dict get $errors measured_$key] %+.3f}]]
    }
    join $lines \n
}

proc irpec::period::csv {rows} {
    set lines [list "ring,corner,opensta_dnet_ps,opensta_rnet_ps,irpec_ps,closed_ps,frequency_mhz,opensta_dnet_pct,opensta_rnet_pct,irpec_pct,opensta_dnet_measured_pct,opensta_rnet_measured_pct,irpec_measured_pct,closed_measured_pct"]
    foreach row $rows {
        set errors [errors $row]
        set frequency [dict get $row measured]
        lappend lines [join [concat [list [dict get $row ring] [dict get $row corner]] \
            [lmap key {dnet rnet irpec closed} {format %.4f [expr {[dict get $row $key] * 1e12}]}] \
            [list [cell [expr {$frequency eq "" ? "" : $frequency / 1e6}] %.6g]] \
            [lmap key {dnet rnet irpec} {format %.4f [dict get $errors $key]}] \
            [lmap key {dnet rnet irpec closed} {cell [dict get $errors measured_$key] %.4f}]] ,]
    }
    join $lines \n
}

# The table of every ring at every corner given, the split of each ring's
# error beneath it, into build/period/period.txt and period.csv. The
# measured file is read first, so a bad file prints nothing.
proc irpec::period::run {corners measured_path} {
    set measured [expr {$measured_path eq "" ? {} : [read_measured $measured_path]}]
    if {$corners eq ""} {
        set corners [ring_corners]
    }
    set folder [file join $irpec::root build period]
    set rows {}
    set splits {}
    foreach corner $corners {
        foreach ring [irpec::rings::names] {
            set found [irpec::split::stages $ring $corner [file join $folder $ring $corner]]
            lappend rows [row $found $measured]
            lappend splits [irpec::split::text [irpec::split::ring_parts $found]]
        }
    }
    set text "[table $rows]\n\nerror split in ps against the closed ring\n[join $splits \n]"
    file mkdir $folder
    irpec::write_file [file join $folder period.txt] $text\n
    irpec::write_file [file join $folder period.csv] [csv $rows]\n
    return $text
}
