# ------------------------------------------------------------------------------
# sta.tcl    OpenSTA's timing of the opened rings
# ------------------------------------------------------------------------------
namespace eval irpec::sta {
    variable script [file join $irpec::root sta time_ring.tcl]

    # SPEF file of each form under build/rings
    # form    file
    variable forms {
        dnet    .spef
        rnet    .rnet.spef
    }

    # Stage whose SDF delays are held against report_dcalc
    variable sdf_stage s2

    # A printed number
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc irpec::sta::program {} {
    if {[catch {irpec::spef::program} found]} {
        error "sta: no sta on PATH, so OpenSTA cannot time the rings"
    }
    return $found
}

# time_ring.tcl in sta with its settings, the log in LOG. A warning or
# error line of the log fails with the line, and so does a failed run.
proc irpec::sta::run_script {settings log} {
    variable script
    set program [program]
    file mkdir [file dirname $log]
    file delete $log
    set status [catch {
        exec env {*}[lmap {name value} $settings {string cat $name = $value}] \
            $program -no_splash -no_init -exit $script < /dev/null >& $log
    } message]
    if {![file readable $log]} {
        error "sta: sta left no log $log ($message)"
    }
    set text [irpec::read_file $log]
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error)\y} $line]} {
            error "sta: sta says \"[string trim $line]\" (log $log)"
        }
    }
    if {$status} {
        error "sta: sta stopped, $message (log $log)"
    }
    return $text
}

# Liberty, opened Verilog, SPEF and output folder of a ring at a corner
proc irpec::sta::inputs {ring corner form} {
    variable forms
    if {$ring ni [irpec::rings::names]} {
        error "sta: no ring $ring ([join [irpec::rings::names] {, }])"
    }
    if {$corner ni [irpec::kit::corner_names]} {
        error "sta: unknown corner $corner"
    }
    if {![dict exists $forms $form]} {
        error "sta: the form is dnet or rnet, not $form"
    }
    list [file join $irpec::root build liberty $corner.lib] \
        [file join $irpec::root tests cases rings $ring opened.v] \
        [file join $irpec::root build rings $corner $ring[dict get $forms $form]] \
        [file join $irpec::root build rings $ring $corner]
}

# OpenSTA's timing of one opened ring at a corner on one SPEF form, as
# {ring R corner C form F passes N port {rise S fall S} period P launches
# {rise ROWS fall ROWS}}, each row {inst cell pin in_edge out_edge slew ceff
# cell_delay wire_delay delay far_slew c2 rpi c1} in s, F and ohm, where c2,
# rpi and c1 are empty if sta timed the stage on its lumped load. The log
# and table are sta_FORM.log and sta_FORM.txt in build/rings/RING/CORNER.
proc irpec::sta::time {ring corner form} {
    lassign [inputs $ring $corner $form] liberty netlist spef folder
    set result [run $ring $corner $form $liberty $netlist $spef $folder]
    set expected [lmap stage [irpec::rings::stages $ring] {list [dict get $stage inst] [dict get $stage pin]}]
    foreach launch {rise fall} {
        set found [lmap row [dict get $result launches $launch] {list [dict get $row inst] [dict get $row pin]}]
        if {$found ne $expected} {
            error "sta: the $launch launch of $ring passes [join $found {, }], not [join $expected {, }]"
        }
    }
    return $result
}

# The timing of any opened ring RING_open, an SDF written to SDF where
# given
proc irpec::sta::run {ring corner form liberty netlist spef folder {sdf ""} {settings_more {}}} {
    foreach path [list $liberty $netlist $spef] {
        if {![file readable $path]} {
            error "sta: cannot read $path"
        }
    }
    set log [file join $folder sta_$form.log]
    set path [file join $folder sta_$form.txt]
    file mkdir $folder
    file delete $path
    set settings [list IRPEC_LIBERTY $liberty IRPEC_NETLIST $netlist IRPEC_DESIGN ${ring}_open IRPEC_SPEF $spef \
        IRPEC_FORM $form IRPEC_SLEW $irpec::rings::slew IRPEC_TABLE $path IRPEC_RING $ring IRPEC_CORNER $corner]
    if {$sdf ne ""} {
        file mkdir [file dirname $sdf]
        file delete $sdf
        lappend settings IRPEC_SDF $sdf
    }
    lappend settings {*}$settings_more
    set text [run_script $settings $log]
    set table [read_table $path]
    foreach {key value} [list ring $ring corner $corner form $form] {
        if {[dict get $table $key] ne $value} {
            error "sta: $path is for $key [dict get $table $key], not $value"
        }
    }
    result $table [dcalc $text $log] [irpec::spef::units $liberty] $log
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# The table that time_ring.tcl writes, in s. Each line is a word and its
# fields, and a line of another shape, or a field that is not a number or
# an edge where one stands, fails with the line.
proc irpec::sta::read_table {path} {
    if {![file readable $path]} {
        error "sta: sta wrote no table $path"
    }
    set columns {inst cell pin output in_edge out_edge slew in_arrival out_arrival far_pin far_arrival far_slew}
    set table [dict create rows {rise {} fall {}}]
    foreach numbered [irpec::file_words $path #] {
        lassign $numbered count words
        set line [join $words]
        lassign $words kind first second third fourth
        set numbers {}
        set edges {}
        switch -- $kind:[llength $words] {
            ring:2 - corner:2 - form:2 {
                dict set table $kind $first
            }
            passes:2 {
                set numbers [list $first]
                dict set table passes $first
            }
            port:5 {
                set numbers [list $second $fourth]
                set edges [expr {$first eq "rise" && $third eq "fall" ? {} : {x}}]
                dict set table port [dict create rise $second fall $fourth]
            }
            launch:4 {
                set numbers [list $second $third]
                set edges [list $first]
                dict set table launch $first [dict create in $second out $third]
            }
            stage:14 {
                set row [dict create]
                foreach key $columns value [lrange $words 2 end] {
                    dict set row $key $value
                }
                set numbers [lmap key {slew in_arrival out_arrival far_arrival far_slew} {dict get $row $key}]
                set edges [list $first [dict get $row in_edge] [dict get $row out_edge]]
                if {$first in {rise fall}} {
                    dict set table rows $first [linsert [dict get $table rows $first] end $row]
                }
            }
            default {
                set edges x
            }
        }
        foreach value $numbers {
            if {![string is double -strict $value]} {
                set edges x
            }
        }
        foreach edge $edges {
            if {$edge ni {rise fall}} {
                error "sta: $path line $count is not understood: \"$line\""
            }
        }
    }
    foreach key {ring corner form passes port} {
        if {![dict exists $table $key]} {
            error "sta: $path has no $key line"
        }
    }
    foreach launch {rise fall} {
        if {![dict exists $table launch $launch]} {
            error "sta: $path has no launch line for $launch"
        }
        if {![llength [dict get $table rows $launch]]} {
            error "sta: $path has no stage of the $launch launch"
        }
    }
    return $table
}

# ------------------------------------------------------------------------------
# report_dcalc
# ------------------------------------------------------------------------------
# The report_dcalc sections of a log, between the lines "dcalc INST PIN
# OUTPUT" and "dcalc end", by instance: {from PIN to OUTPUT blocks BLOCKS}.
# Each block is one edge pair of one timing group in the order printed:
# {group N cell C from PIN from_edge E to PIN to_edge E slew S load L pi
# {C2 RPI C1 CEFF} delay D out_slew S line N}, as printed in the Liberty's
# units, pi empty where sta timed the block on its lumped load. A line that
# no pattern knows fails with its number and text.
proc irpec::sta::dcalc {text source} {
    variable number
    set sections [dict create]
    set inside ""
    set count 0
    foreach line [split $text \n] {
        incr count
        if {$inside eq ""} {
            if {[regexp {^dcalc (\S+) (\S+) (\S+)$} $line -> inst from to]} {
                if {[dict exists $sections $inst]} {
                    error "sta: $source line $count: a second report_dcalc of $inst"
                }
                set inside $inst
                set group 0
                set header {}
                set block {}
                set blocks {}
            }
            continue
        }

        # Section end
        if {$line eq "dcalc end"} {
            if {[dict size $block]} {
                lappend blocks [close_block $block $source]
            }
            if {![llength $blocks]} {
                error "sta: $source line $count: the report_dcalc of $inside holds no block"
            }
            dict set sections $inside [dict create from $from to $to blocks $blocks]
            set inside ""
            continue
        }

        # Group header
        if {[regexp {^Library: (\S+)$} $line]} {
            if {[dict size $block]} {
                lappend blocks [close_block $block $source]
                set block {}
            }
            incr group
            set header [dict create group $group]
            continue
        }
        if {[regexp {^Cell: (\S+)$} $line -> cell] && [dict size $header]} {
            dict set header cell $cell
            continue
        }
        if {[regexp {^Arc (?:sense|type): [a-z_]+$} $line] && [dict size $header]} {
            continue
        }
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from_pin from_symbol to_pin to_symbol]
                && [dict exists $header cell]} {
            if {[dict size $block]} {
                lappend blocks [close_block $block $source]
            }
            set block [dict merge $header [dict create from $from_pin from_edge [edge $from_symbol] to $to_pin \
                to_edge [edge $to_symbol] pi {} part delay line $count]]
            continue
        }

        # Block lines
        if {[dict size $block]} {
            if {[regexp "^Pi model C2=($number) Rpi=($number) C1=($number), Ceff=($number)\$" $line -> c2 rpi c1 ceff]
                    && [dict get $block pi] eq ""} {
                dict set block pi [list $c2 $rpi $c1 $ceff]
                continue
            }
            if {[regexp "^P = $number V = $number T = $number\$" $line]} {
                continue
            }
            if {[regexp "^-+ (\[a-z_\]+) = ($number)\$" $line -> variable value]
                    || [regexp "^\\|\\s+(\[a-z_\]+) = ($number)\$" $line -> variable value]} {
                if {$variable eq "input_net_transition" && ![dict exists $block slew]} {
                    dict set block slew $value
                } elseif {$variable eq "total_output_net_capacitance" && [dict get $block part] eq "delay"} {
                    dict set block load $value
                }
                continue
            }
            if {[regexp "^\\|(\\s+$number)+\$" $line] || [regexp {^v\s+-+$} $line] || [regexp "^$number \\|(\\s+$number)+\$" $line]
                    || [regexp "^(?:Table value|PVT scale factor|Driver waveform slew) = $number\$" $line]} {
                continue
            }
            if {[regexp "^Delay = ($number)\$" $line -> value] && [dict get $block part] eq "delay"} {
                dict set block delay $value
                dict set block part slew
                continue
            }
            if {[regexp "^Slew = ($number)\$" $line -> value] && [dict get $block part] eq "slew"} {
                dict set block out_slew $value
                continue
            }
        }
        if {[regexp {^\s*$} $line] || [regexp {^\.+$} $line]} {
            continue
        }
        error "sta: $source line $count: report_dcalc line not understood: \"$line\""
    }
    if {$inside ne ""} {
        error "sta: $source: the report_dcalc of $inside has no end"
    }
    return $sections
}

proc irpec::sta::close_block {block source} {
    foreach key {slew load delay out_slew} {
        if {![dict exists $block $key]} {
            error "sta: $source line [dict get $block line]: the report_dcalc block\
                [dict get $block from] -> [dict get $block to] has no [string map {_ " "} $key]"
        }
    }
    dict remove $block part
}

proc irpec::sta::edge {symbol} {
    expr {$symbol eq "^" ? "rise" : "fall"}
}

# A printed value matches a delay in s when it lies within one unit of its
# last printed digit and one float step of the later arrival. The delay is
# the difference of two arrivals that sta keeps in single precision, and
# report_dcalc computes the arc again, which gave the fanout ring's s4 at
# typ_1p20V_25C 0.57 of a printed unit away from its own path. The groups
# that the match tells apart differ by far more.
proc irpec::sta::matches {printed delay arrival scale} {
    if {![regexp {^[-+]?[0-9]*\.([0-9]+)$} $printed -> decimals]} {
        error "sta: $printed is not a fixed-point value"
    }
    set unit [expr {10.0 ** -[string length $decimals] * $scale}]
    set step [expr {$arrival == 0 ? 0.0 : 2.0 ** (floor(log(abs($arrival)) / log(2.0)) - 23)}]
    expr {abs($printed * $scale - $delay) <= $unit + $step}
}

# The block of a stage that the timed path used: the edges of the path's
# arc and a Delay equal to its arc delay, the output arrival less the input
# arrival. Where several groups match with the same Delay, load and pi, the
# row is the same whichever is taken, and the first is.
proc irpec::sta::pick {section row scale} {
    set inst [dict get $row inst]
    if {[dict get $section from] ne [dict get $row pin] || [dict get $section to] ne [dict get $row output]} {
        error "sta: the report_dcalc of $inst runs [dict get $section from] -> [dict get $section to],\
            not [dict get $row pin] -> [dict get $row output]"
    }
    set delay [expr {[dict get $row out_arrival] - [dict get $row in_arrival]}]
    set candidates {}
    set found {}
    set default ""
    foreach block [dict get $section blocks] {
        if {[dict get $block from] ne [dict get $row pin] || [dict get $block to] ne [dict get $row output]
                || [dict get $block from_edge] ne [dict get $row in_edge]
                || [dict get $block to_edge] ne [dict get $row out_edge]} {
            continue
        }
        if {$default eq ""} {
            set default [dict get $block group]
        }
        lappend candidates [dict get $block delay]
        if {[matches [dict get $block delay] $delay [dict get $row out_arrival] $scale]} {
            lappend found $block
        }
    }

    # The group without when holds the slowest state at each grid point, so
    # between points it can come within a printed unit of the state's own
    # group. The path took a state's group, so the default gives way.
    if {[llength $found] > 1} {
        set found [lmap block $found {expr {[dict get $block group] eq $default ? [continue] : $block}}]
    }
    set arc "[dict get $row pin] [dict get $row in_edge] -> [dict get $row output] [dict get $row out_edge]"
    if {![llength $found]} {
        error [format "sta: stage %s: the path's %s arc of %.6f in the Liberty's time unit matches no report_dcalc block (%s)" \
            $inst $arc [expr {$delay / $scale}] [expr {[llength $candidates] ? "Delay [join $candidates {, }]" : "none of these edges"}]]
    }
    set figures [lmap block $found {list [dict get $block delay] [dict get $block load] [dict get $block pi]}]
    if {[llength [lsort -unique $figures]] > 1} {
        error "sta: stage $inst: the path's $arc arc matches the report_dcalc groups\
            [join [lmap block $found {dict get $block group}] {, }], which differ"
    }
    lindex $found 0
}

# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------
proc irpec::sta::result {table sections units log} {
    set time [dict get $units *T_UNIT scale]
    set farads [dict get $units *C_UNIT scale]
    set ohms [dict get $units *R_UNIT scale]
    set launches [dict create]
    set paths [dict create]
    set period 0.0
    foreach launch {rise fall} {
        set rows {}
        foreach found [dict get $table rows $launch] {
            set inst [dict get $found inst]
            if {![dict exists $sections $inst]} {
                error "sta: $log has no report_dcalc of $inst"
            }
            set block [pick [dict get $sections $inst] $found $time]
            if {[dict get $block cell] ne [dict get $found cell]} {
                error "sta: the report_dcalc of $inst is for [dict get $block cell], not [dict get $found cell]"
            }
            set pi [dict get $block pi]
            set cell_delay [expr {[dict get $block delay] * $time}]
            set wire_delay [expr {[dict get $found far_arrival] - [dict get $found out_arrival]}]
            lappend rows [dict create \
                inst        $inst \
                cell        [dict get $found cell] \
                pin         [dict get $found pin] \
                in_edge     [dict get $found in_edge] \
                out_edge    [dict get $found out_edge] \
                slew        [dict get $found slew] \
                ceff        [expr {($pi eq "" ? [dict get $block load] : [lindex $pi 3]) * $farads}] \
                cell_delay  $cell_delay \
                wire_delay  $wire_delay \
                delay       [expr {$cell_delay + $wire_delay}] \
                far_slew    [dict get $found far_slew] \
                c2          [expr {$pi eq "" ? "" : [lindex $pi 0] * $farads}] \
                rpi         [expr {$pi eq "" ? "" : [lindex $pi 1] * $ohms}] \
                c1          [expr {$pi eq "" ? "" : [lindex $pi 2] * $farads}]]
        }
        dict set launches $launch $rows
        dict set paths $launch [expr {[dict get $table launch $launch out] - [dict get $table launch $launch in]}]
        set period [expr {$period + [dict get $paths $launch]}]
    }
    dict create ring [dict get $table ring] corner [dict get $table corner] form [dict get $table form] \
        passes [dict get $table passes] port [dict get $table port] period $period paths $paths launches $launches
}

# ------------------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------------------
# write_sdf of a ring's *D_NET timing at a corner into
# build/rings/RING/CORNER/RING.sdf, read back by a fresh sta, and the SDF
# delays of one stage against report_dcalc
proc irpec::sta::sdf {ring corner} {
    variable sdf_stage
    lassign [inputs $ring $corner dnet] liberty netlist spef folder
    set path [file join $folder $ring.sdf]
    set result [run $ring $corner dnet $liberty $netlist $spef $folder $path]
    check_sdf $path $liberty $netlist ${ring}_open $result $sdf_stage [file join $folder sdf_read.log]
}

# The read-back fails on any warning or error and on an arc that the SDF
# does not annotate. report_dcalc gives the max analysis, so the max value
# of each IOPATH delay is compared, as the same value at the SDF's printed
# digits.
proc irpec::sta::check_sdf {sdf liberty netlist design result inst log} {
    if {![file readable $sdf]} {
        error "sta: sta wrote no SDF $sdf"
    }
    set text [run_script [list IRPEC_LIBERTY $liberty IRPEC_NETLIST $netlist IRPEC_DESIGN $design \
        IRPEC_SDF_READ $sdf] $log]
    set totals [regexp -all -inline -line {^\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)\s*$} $text]
    if {![llength $totals]} {
        error "sta: the read-back log $log lacks the annotation report"
    }
    lassign [lrange $totals end-2 end] total annotated missing
    if {$missing != 0 || $total == 0} {
        error "sta: $sdf annotates $annotated of $total delay arcs (log $log)"
    }

    # IOPATH against report_dcalc
    set rows [concat {*}[lmap launch {rise fall} {
        lmap row [dict get $result launches $launch] {expr {[dict get $row inst] eq $inst ? $row : [continue]}}
    }]]
    if {![llength $rows]} {
        error "sta: no stage $inst in the timing of $design"
    }
    lassign [iopath [irpec::read_file $sdf] $inst [dict get [lindex $rows 0] pin] $sdf] delays scale
    set checked [dict create sdf $sdf inst $inst]
    foreach row $rows {
        set edge [dict get $row out_edge]
        set printed [dict get $delays $edge]
        set value [expr {$printed * $scale}]
        # Both the SDF and report_dcalc round to the printed unit on their
        # own, so one unit between them is rounding (0.257123 ns against
        # 0.257124 ns for the fanout ring's s2 at slow_1p08V_125C)
        regexp {\.([0-9]+)$} $printed -> decimals
        if {abs($value - [dict get $row cell_delay]) > (1.0 + 1e-6) * 10.0 ** -[string length $decimals] * $scale} {
            error [format "sta: the SDF IOPATH %s of %s, %s %s, differs from report_dcalc's %.6g s" \
                [dict get $row pin] $inst $edge $printed [dict get $row cell_delay]]
        }
        dict set checked $edge [dict create sdf $value dcalc [dict get $row cell_delay]]
    }
    foreach edge {rise fall} {
        if {![dict exists $checked $edge]} {
            error "sta: the timing of $design has no $edge output at $inst to hold the SDF against"
        }
    }
    return $checked
}

# The IOPATH from an input pin of one instance as {{rise MAX fall MAX}
# SCALE}, its max values as printed and SCALE the TIMESCALE in s. One delay
# serves both edges, and more than two, or a missing max, fail.
proc irpec::sta::iopath {text inst from source} {
    variable number
    if {![regexp "\\(TIMESCALE\\s+($number)\\s*(fs|ps|ns|us)\\)" $text -> size unit]} {
        error "sta: $source has no TIMESCALE"
    }
    set scale [expr {$size * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6} $unit]}]
    set current ""
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\(INSTANCE\s*([^()\s]*)\s*\)\s*$} $line -> current]} {
            continue
        }
        if {$current eq $inst && [regexp {^\s*\(IOPATH\s+(\S+)\s+\S+\s+(.*)\)\s*$} $line -> pin values]
                && $pin eq $from} {
            lappend found $values
        }
    }
    if {[llength $found] != 1} {
        error "sta: $source holds [llength $found] IOPATH from $inst/$from, not one"
    }
    set delays [lmap {whole triple} [regexp -all -inline {\(([^()]*)\)} [lindex $found 0]] {
        set max [lindex [split [string trim $triple] :] end]
        if {![regexp {^[-+]?[0-9]*\.[0-9]+$} $max]} {
            error "sta: the IOPATH from $inst/$from in $source has no max value in $triple"
        }
        set max
    }]
    if {[llength $delays] == 1} {
        lappend delays [lindex $delays 0]
    } elseif {[llength $delays] != 2} {
        error "sta: the IOPATH from $inst/$from in $source has [llength $delays] delays, not one or two"
    }
    list [dict create rise [lindex $delays 0] fall [lindex $delays 1]] $scale
}
