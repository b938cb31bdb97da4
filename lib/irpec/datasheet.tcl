# ------------------------------------------------------------------------------
# datasheet.tcl    per-cell datasheet from the written Liberty libraries
# ------------------------------------------------------------------------------
namespace eval irpec::datasheet {
    # input slew (s)  load (F)
    variable points {
        57.6e-12          6.6e-15
        174e-12           23.4e-15
    }
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable punctuation {( ) \{ \} : ; ,}
}

# ------------------------------------------------------------------------------
# Liberty words
# ------------------------------------------------------------------------------
# Words of a Liberty file with their line numbers, comments dropped. A string
# in quotes is one word and keeps its quotes, and a backslash at the end of
# a line continues it.
proc irpec::datasheet::tokens {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set words {}
    set lines {}
    set number 0
    set inside 0
    foreach line [split [irpec::read_file $path] \n] {
        incr number

        # Comments
        if {$inside} {
            set end [string first */ $line]
            if {$end < 0} {
                continue
            }
            set line [string range $line $end+2 end]
            set inside 0
        }
        while {[set start [string first /* $line]] >= 0} {
            set end [string first */ $line $start+2]
            if {$end < 0} {
                set line [string range $line 0 $start-1]
                set inside 1
                set opened $number
                break
            }
            set line "[string range $line 0 $start-1] [string range $line $end+2 end]"
        }

        # Words
        set found [regexp -all -inline {"[^"]*"?|[^\s"(){}:;,\\]+|\S} $line]
        foreach word $found {
            if {[string index $word 0] eq "\"" && ([string length $word] < 2 || [string index $word end] ne "\"")} {
                error "datasheet: $path line $number: a string is not closed"
            }
        }
        if {[lindex $found end] eq "\\"} {
            set found [lrange $found 0 end-1]
        }
        if {"\\" in $found} {
            error "datasheet: $path line $number: a backslash inside the line"
        }
        foreach word $found {
            lappend words $word
            lappend lines $number
        }
    }
    if {$inside} {
        error "datasheet: $path ends inside the comment opened at line $opened"
    }
    list $words $lines
}

proc irpec::datasheet::unquote {word} {
    if {[string index $word 0] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# ------------------------------------------------------------------------------
# Liberty statements
# ------------------------------------------------------------------------------
# Each statement is a dict of kind (attribute, complex or group), name and
# line, with value, arguments and their lines, or items as the kind needs.

# Next word of a statement, or an error that names the statement the file
# ends inside
proc irpec::datasheet::next {path words lines position_name within} {
    upvar 1 $position_name position
    if {$position >= [llength $words]} {
        lassign $within name line
        error "datasheet: $path ends inside $name of line $line"
    }
    set word [lindex $words $position]
    incr position
    return $word
}

proc irpec::datasheet::statements {path words lines position_name within} {
    variable punctuation
    upvar 1 $position_name position
    set items {}
    while {1} {
        if {$position >= [llength $words]} {
            if {[llength $within]} {
                lassign $within name line
                error "datasheet: $path ends inside $name of line $line"
            }
            return $items
        }
        set name [lindex $words $position]
        set start [lindex $lines $position]
        incr position
        if {$name eq "\}"} {
            if {![llength $within]} {
                error "datasheet: $path line $start: a closing brace without a group"
            }
            return $items
        }
        if {$name in $punctuation || [string index $name 0] eq "\""} {
            error "datasheet: $path line $start: $name where a name belongs"
        }

        set here [list $name $start]
        set mark [next $path $words $lines position $here]
        if {$mark eq ":"} {
            set value [next $path $words $lines position $here]
            if {$value in $punctuation} {
                error "datasheet: $path line $start: $name has no value"
            }
            if {[next $path $words $lines position $here] ne ";"} {
                error "datasheet: $path line [lindex $lines $position-1]: no semicolon after $name"
            }
            lappend items [dict create kind attribute name $name line $start value [unquote $value]]
            continue
        }
        if {$mark ne "("} {
            error "datasheet: $path line $start: $name is followed by $mark"
        }

        # Arguments
        set arguments {}
        set argument_lines {}
        set word [next $path $words $lines position $here]
        while {$word ne ")"} {
            if {$word in $punctuation} {
                error "datasheet: $path line [lindex $lines $position-1]: $word among the arguments of $name"
            }
            lappend arguments [unquote $word]
            lappend argument_lines [lindex $lines $position-1]
            set word [next $path $words $lines position $here]
            if {$word eq ","} {
                set word [next $path $words $lines position $here]
            } elseif {$word ne ")"} {
                error "datasheet: $path line [lindex $lines $position-1]: no comma between the arguments of $name"
            }
        }

        set word [next $path $words $lines position $here]
        if {$word eq "\{"} {
            set inner [statements $path $words $lines position $here]
            lappend items [dict create kind group name $name line $start arguments $arguments items $inner]
        } elseif {$word eq ";"} {
            lappend items [dict create kind complex name $name line $start arguments $arguments \
                argument_lines $argument_lines]
        } else {
            error "datasheet: $path line [lindex $lines $position-1]: $name (...) is followed by $word"
        }
    }
}

proc irpec::datasheet::parse {path} {
    lassign [tokens $path] words lines
    set position 0
    statements $path $words $lines position {}
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------
# Statements of a group by name and kind
proc irpec::datasheet::found {group name kind} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item name] eq $name && [dict get $item kind] eq $kind} {
            lappend found $item
        }
    }
    return $found
}

# The one statement of a name and kind that a group must hold
proc irpec::datasheet::only {path group name kind what} {
    set found [found $group $name $kind]
    if {[llength $found] != 1} {
        error "datasheet: $path line [dict get $group line]: $what holds [llength $found] $name where one belongs"
    }
    lindex $found 0
}

proc irpec::datasheet::number {path line what value} {
    if {![regexp $irpec::compare::number $value]} {
        error "datasheet: $path line $line: $value in $what is not a number"
    }
    return $value
}

proc irpec::datasheet::axis {path group key what} {
    set item [only $path $group $key complex $what]
    set line [dict get $item line]
    if {[llength [dict get $item arguments]] != 1} {
        error "datasheet: $path line $line: $key of $what is not one string"
    }
    set axis [lmap entry [split [lindex [dict get $item arguments] 0] ,] {string trim $entry}]
    foreach entry $axis {
        number $path $line "$key of $what" $entry
    }
    if {[llength $axis] < 2 || ![irpec::table::rises $axis]} {
        error "datasheet: $path line $line: $key of $what is not a rising list of two numbers or more"
    }
    return $axis
}

# A table as index_1 (slew), index_2 (load) and values, one row per slew
proc irpec::datasheet::table_group {path group what} {
    set first [axis $path $group index_1 $what]
    set second [axis $path $group index_2 $what]
    set item [only $path $group values complex $what]
    set rows [dict get $item arguments]
    if {[llength $rows] != [llength $first]} {
        error "datasheet: $path line [dict get $item line]: $what has [llength $rows] rows for [llength $first] index_1 values"
    }
    set values {}
    foreach row $rows line [dict get $item argument_lines] {
        set entries [lmap entry [split $row ,] {string trim $entry}]
        if {[llength $entries] != [llength $second]} {
            error "datasheet: $path line $line: a row of $what has [llength $entries] values for [llength $second] index_2 values"
        }
        foreach entry $entries {
            number $path $line $what $entry
        }
        lappend values $entries
    }
    dict create index_1 $first index_2 $second values $values line [dict get $group line]
}

proc irpec::datasheet::timing_group {path group cell} {
    variable kinds
    set related [dict get [only $path $group related_pin attribute "a timing group of $cell"] value]
    set what "$cell timing from $related"
    set whens [found $group when attribute]
    if {[llength $whens] > 1} {
        error "datasheet: $path line [dict get $group line]: $what holds more than one when"
    }
    set when [expr {[llength $whens] ? [dict get [lindex $whens 0] value] : ""}]
    set sense [dict get [only $path $group timing_sense attribute $what] value]
    if {$when ne ""} {
        append what " when $when"
    }
    set tables [dict create]
    foreach kind $kinds {
        dict set tables $kind [table_group $path [only $path $group $kind group $what] "$kind of $what"]
    }
    dict create related_pin $related when $when sense $sense line [dict get $group line] tables $tables
}

proc irpec::datasheet::cell_group {path group} {
    set name [lindex [dict get $group arguments] 0]
    set item [only $path $group area attribute $name]
    set area [number $path [dict get $item line] "area of $name" [dict get $item value]]
    set inputs [dict create]
    set arcs {}
    foreach pin [found $group pin group] {
        set pin_name [lindex [dict get $pin arguments] 0]
        set what "pin $pin_name of $name"
        set direction [dict get [only $path $pin direction attribute $what] value]
        if {$direction eq "input"} {
            foreach key {rise_capacitance fall_capacitance} {
                set item [only $path $pin $key attribute $what]
                dict set inputs $pin_name $key [number $path [dict get $item line] "$key of $what" [dict get $item value]]
            }
        }
        foreach timing [found $pin timing group] {
            lappend arcs [dict merge [timing_group $path $timing $name] [dict create pin $pin_name]]
        }
    }
    if {![dict size $inputs]} {
        error "datasheet: $path line [dict get $group line]: $name has no input pin"
    }
    dict create area $area inputs $inputs arcs $arcs line [dict get $group line]
}

# A library as path, name, time_scale (s), capacitance_scale (F) and cells,
# each cell with area, inputs (rise and fall capacitance) and arcs, its
# timing groups. Tables stay in the library's own units.
proc irpec::datasheet::read {path} {
    set items [parse $path]
    if {[llength $items] != 1 || [dict get [lindex $items 0] kind] ne "group"
            || [dict get [lindex $items 0] name] ne "library"} {
        error "datasheet: $path does not hold one library group"
    }
    set group [lindex $items 0]

    # Units
    set item [only $path $group time_unit attribute library]
    if {[catch {irpec::kit::unit_scale [dict get $item value] s} time_scale]} {
        error "datasheet: $path line [dict get $item line]: time_unit [dict get $item value] is not a unit of time"
    }
    set item [only $path $group capacitive_load_unit complex library]
    set unit [join [dict get $item arguments] ""]
    if {[llength [dict get $item arguments]] != 2
            || [catch {irpec::kit::unit_scale $unit f} capacitance_scale]} {
        error "datasheet: $path line [dict get $item line]: capacitive_load_unit [join [dict get $item arguments] ,] is not a unit of capacitance"
    }

    # Cells
    set cells [dict create]
    foreach cell [found $group cell group] {
        set name [lindex [dict get $cell arguments] 0]
        if {[dict exists $cells $name]} {
            error "datasheet: $path line [dict get $cell line]: a second cell $name"
        }
        dict set cells $name [cell_group $path $cell]
    }
    if {![dict size $cells]} {
        error "datasheet: $path holds no cell"
    }
    dict create path $path name [lindex [dict get $group arguments] 0] \
        time_scale $time_scale capacitance_scale $capacitance_scale cells $cells
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The timing group of an input without when: the only one for a pin of one
# side state, the slowest state for a pin of several
proc irpec::datasheet::plain_arc {library cell pin} {
    set path [dict get $library path]
    if {![dict exists $library cells $cell]} {
        error "datasheet: $path holds no cell $cell"
    }
    set plain [lmap arc [dict get $library cells $cell arcs] {
        expr {[dict get $arc related_pin] eq $pin && [dict get $arc when] eq "" ? $arc : [continue]}
    }]
    if {[llength $plain] != 1} {
        error "datasheet: $path holds [llength $plain] timing groups of $cell from $pin without when where one belongs"
    }
    lindex $plain 0
}

# Delay and slew (s) of each table kind at an input slew (s) and a load (F)
proc irpec::datasheet::figures {library cell pin slew load} {
    variable kinds
    set arc [plain_arc $library $cell $pin]
    set time_scale [dict get $library time_scale]
    set first [expr {$slew / $time_scale}]
    set second [expr {$load / [dict get $library capacitance_scale]}]
    set figures [dict create]
    foreach kind $kinds {
        set table [dict get $arc tables $kind]
        if {[catch {irpec::table::lookup [dict get $table index_1] [dict get $table index_2] \
                [dict get $table values] $first $second} value]} {
            error "datasheet: [dict get $library path] line [dict get $table line]: $kind of $cell from $pin: $value"
        }
        dict set figures $kind [expr {$value * $time_scale}]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
# Width of count columns from a first one, with the spaces between them
proc irpec::datasheet::span_width {widths column count} {
    expr {[tcl::mathop::+ {*}[lrange $widths $column [expr {$column + $count - 1}]]] + $count - 1}
}

# A simple reStructuredText table with its columns aligned. Spans, if given,
# are {text columns} pairs of a header row above the titles.
proc irpec::datasheet::table {titles rows {spans {}}} {
    set widths [lmap title $titles {string length $title}]
    foreach row $rows {
        set widths [lmap width $widths entry $row {expr {max($width, [string length $entry])}}]
    }

    # Spans
    # A span wider than its columns widens its last column.
    set column 0
    foreach span $spans {
        lassign $span text count
        set width [span_width $widths $column $count]
        incr column $count
        if {[string length $text] > $width} {
            lset widths $column-1 [expr {[lindex $widths $column-1] + [string length $text] - $width}]
        }
    }

    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    if {[llength $spans]} {
        set column 0
        set texts {}
        set underlines {}
        foreach span $spans {
            lassign $span text count
            set width [span_width $widths $column $count]
            incr column $count
            lappend texts [format %-*s $width [expr {$text eq "" ? "\\" : $text}]]
            lappend underlines [string repeat - $width]
        }
        lappend lines [string trimright [join $texts " "]] [join $underlines " "]
    }
    foreach row [concat [list $titles] $rows] {
        lappend lines [string trimright [join [lmap width $widths entry $row {format %-*s $width $entry}] " "]]
        if {$row eq $titles} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    join $lines \n
}

# Words of a paragraph in lines of 100 characters at most
proc irpec::datasheet::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    join $lines \n
}

proc irpec::datasheet::heading {title mark {over 0}} {
    set rule [string repeat $mark [string length $title]]
    expr {$over ? "$rule\n$title\n$rule" : "$title\n$rule"}
}

proc irpec::datasheet::point_text {slew load} {
    format "%s ps into %s fF" [format %.4g [expr {$slew * 1e12}]] [format %.4g [expr {$load * 1e15}]]
}

# The libraries of every corner must hold the same cells with the same
# inputs, and one area per cell.
proc irpec::datasheet::agree {libraries} {
    set first [lindex [dict keys $libraries] 0]
    set reference [dict get $libraries $first]
    dict for {corner library} $libraries {
        foreach name [lsort -unique [concat [dict keys [dict get $reference cells]] [dict keys [dict get $library cells]]]] {
            foreach one [list $reference $library] {
                if {![dict exists $one cells $name]} {
                    error "datasheet: [dict get $one path] holds no cell $name"
                }
            }
            set inputs [dict keys [dict get $library cells $name inputs]]
            set expected [dict keys [dict get $reference cells $name inputs]]
            if {$inputs ne $expected} {
                error "datasheet: $name has inputs [join $inputs {, }] in [dict get $library path] and [join $expected {, }] in [dict get $reference path]"
            }
            set area [dict get $library cells $name area]
            set expected [dict get $reference cells $name area]
            if {$area != $expected} {
                error "datasheet: $name has area $area in [dict get $library path] and $expected in [dict get $reference path]"
            }
        }
    }
}

# The datasheet of the libraries of a dict of corner and Liberty path, in
# that corner order
proc irpec::datasheet::text {paths {source "build/liberty of the nine corners"}} {
    variable points
    variable kinds
    if {![dict size $paths]} {
        error "datasheet: no library to read"
    }
    set libraries [dict create]
    dict for {corner path} $paths {
        dict set libraries $corner [read $path]
    }
    agree $libraries
    set cells [dict get [lindex [dict values $libraries] 0] cells]

    set lines [list ".. Generated by irpec datasheet from $source. Do not edit." ""]
    lappend lines [heading "irpec cell datasheet" = 1] ""

    # Cells
    lappend lines [heading "1. Cells" =] ""
    lappend lines [paragraph "Each cell is characterised in ngspice from the kit's transistor netlists, and one\
        Liberty library is written per corner. All values of this datasheet are read from those libraries.\
        The area of each cell, the same at every corner, is listed in the table below."] ""
    set rows [lmap name [dict keys $cells] {list $name [format %.4f [dict get $cells $name area]]}]
    lappend lines [table {cell "area (um2)"} $rows] ""

    # Pin capacitance
    lappend lines [heading "2. Pin capacitance" =] ""
    lappend lines [paragraph "The rise_capacitance and fall_capacitance of every input are given in fF, one table\
        per cell with a row per corner."] ""
    set number 0
    foreach name [dict keys $cells] {
        incr number
        set inputs [dict keys [dict get $cells $name inputs]]
        set spans [list {"" 1}]
        set titles corner
        foreach pin $inputs {
            lappend spans [list $pin 2]
            lappend titles rise fall
        }
        set rows {}
        dict for {corner library} $libraries {
            set row [list $corner]
            foreach pin $inputs {
                foreach key {rise_capacitance fall_capacitance} {
                    lappend row [format %.3f [expr {[dict get $library cells $name inputs $pin $key]
                                                    * [dict get $library capacitance_scale] * 1e15}]]
                }
            }
            lappend rows $row
        }
        lappend lines [heading "2.$number $name" -] ""
        lappend lines "The input capacitance of $name is listed in the table below." ""
        lappend lines [table $titles $rows $spans] ""
    }

    # Delay and slew
    set point_texts [lmap {slew load} $points {point_text $slew $load}]
    lappend lines [heading "3. Delay and slew" =] ""
    lassign $points slew load
    lappend lines [paragraph "Each input's delay and output slew are taken from its timing group without\
        ``when``, which holds the slowest side state where a pin has several. The delay rise and fall are\
        cell_rise and cell_fall, and the slew rise and fall are rise_transition and fall_transition, all\
        in ps. Each value is interpolated bilinearly in the written table at an input slew of\
        [format %.4g [expr {$slew * 1e12}]] ps into a load of [format %.4g [expr {$load * 1e15}]] fF\
        and at [lindex $point_texts 1]."] ""
    set spans [list {"" 2}]
    set titles {cell pin}
    foreach text $point_texts {
        lappend spans [list $text 4]
        lappend titles "delay rise" "delay fall" "slew rise" "slew fall"
    }
    set number 0
    dict for {corner library} $libraries {
        incr number
        set rows {}
        foreach name [dict keys $cells] {
            foreach pin [dict keys [dict get $cells $name inputs]] {
                set row [list $name $pin]
                foreach {slew load} $points {
                    set figures [figures $library $name $pin $slew $load]
                    foreach kind $kinds {
                        lappend row [format %.2f [expr {[dict get $figures $kind] * 1e12}]]
                    }
                }
                lappend rows $row
            }
        }
        lappend lines [heading "3.$number $corner" -] ""
        lappend lines "The delay and slew at $corner are listed in the table below." ""
        lappend lines [table $titles $rows $spans] ""
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
# The Liberty path of every corner in the kit's order, each of which must
# exist
proc irpec::datasheet::corner_paths {folder} {
    set paths [dict create]
    foreach corner [irpec::kit::corner_names] {
        set path [file join $folder $corner.lib]
        if {![file readable $path]} {
            error "datasheet: no Liberty of $corner ($path)"
        }
        dict set paths $corner $path
    }
    return $paths
}

proc irpec::datasheet::write {path} {
    set text [text [corner_paths [file join $irpec::root build liberty]]]
    file mkdir [file dirname $path]
    irpec::write_file $path $text
}
