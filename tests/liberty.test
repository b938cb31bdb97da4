# ------------------------------------------------------------------------------
# liberty.test    written cell attributes, gate edge and refused inputs
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# Synthetic inv_1 on a 2x2 grid whose four entries all differ
proc inverter_result {} {
    set grid [dict create slews {20e-12 400e-12} loads {1e-15 300e-15}]
    set table {{1e-11 2e-11} {3e-11 4e-11}}
    dict create cell sg13g2_inv_1 grid $grid arcs [irpec::cells::arcs sg13g2_inv_1] \
        tables [dict create 0 [dict create delay_rise $table slew_rise $table delay_fall $table slew_fall $table]] \
        pincap {A {rise 3.2e-15 fall 3.5e-15}}
}

proc attribute {text name} {
    if {![regexp -line "^\\s*$name : (\[^;\]+);" $text -> value]} {
        error "no $name"
    }
    return $value
}

set typical [irpec::kit::corner typ_1p20V_25C]
set waveform [irpec::waveform::read [file join $root tests cases gate_edge.tcl] typ_1p20V_25C]
set inverter_text [irpec::liberty::cell_text [inverter_result] $typical]

test liberty-cell-1.0 {area from the kit LEF, limits from the last index} -body {
    lmap name {area max_capacitance max_transition} {attribute $inverter_text $name}
} -result {5.4432 0.3 0.4}

test liberty-cell-1.1 {capacitance is the larger of rise and fall} -body {
    lmap name {capacitance rise_capacitance fall_capacitance} {attribute $inverter_text $name}
} -result {0.0035 0.0032 0.0035}

test liberty-cell-1.2 {supply pins and the inverter's single group} -body {
    list [regexp -all {pg_type : primary_(power|ground);} $inverter_text] \
        [regexp -all {timing \(\)} $inverter_text] [attribute $inverter_text timing_sense] \
        [string match *when* $inverter_text]
} -result {2 1 negative_unate 0}

test liberty-library-1.0 {library named by corner, supply and temperature of the corner} -body {
    set text [irpec::liberty::library_text $typical [list [inverter_result]] $waveform]
    list [regexp -line -inline {^library \(\S+\)} $text] [attribute $text nom_voltage] \
        [attribute $text nom_temperature] [regexp {voltage_map \(VDD, 1.2\);} $text]
} -result {{{library (irpec_sg13g2_typ_1p20V_25C)}} 1.2 25 1}

# ------------------------------------------------------------------------------
# Gate edge
# ------------------------------------------------------------------------------
# Synthetic cell whose delays and slews grow with slew and load, a form
# that abc maps with
proc synthetic_result {cell slews loads} {
    set table [lmap slew $slews {lmap load $loads {expr {10e-12 + 0.3 * $slew + 3000.0 * $load}}}]
    set arcs [irpec::cells::arcs $cell]
    set tables [dict create]
    for {set state 0} {$state < [llength $arcs]} {incr state} {
        dict set tables $state [dict create delay_rise $table slew_rise $table delay_fall $table slew_fall $table]
    }
    set pincap [dict create]
    foreach pin [dict get [irpec::cells::cell $cell] inputs] {
        dict set pincap $pin {rise 3.2e-15 fall 3.5e-15}
    }
    dict create cell $cell grid [dict create slews $slews loads $loads] arcs $arcs tables $tables pincap $pincap
}

# The inverter on 20 and 400 ps, the nand2 on 20, 100 and 1000 ps
proc two_cells {} {
    list [inverter_result] [synthetic_result sg13g2_nand2_2 {20e-12 100e-12 1e-9} {1e-15 300e-15}]
}

# Template variables, name, indexes and rows of the written driver waveform
proc driver_waveform {text} {
    set start [string first "normalized_driver_waveform (" $text]
    if {$start < 0 || ![regexp {lu_table_template \((\S+)\) \{\s*variable_1 : (\S+);\s*variable_2 : (\S+);\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*\}\s*$} \
            [string range $text 0 $start-1] -> template variable_1 variable_2]} {
        error "no driver waveform on its template"
    }
    set body [string range $text $start [string first "\n  \}" $text $start]]
    regexp {^normalized_driver_waveform \((\S+)\)} $body -> group
    regexp {driver_waveform_name : "([^"]*)";} $body -> name
    regexp {index_1 \("([^"]*)"\);} $body -> slews
    regexp {index_2 \("([^"]*)"\);} $body -> voltages
    set rows [lmap row [regexp -all -inline {"[^"]*"} [string range $body [string first values $body] end]] {
        lmap value [split [string trim $row \"] ,] {string trim $value}
    }]
    dict create template $template variables [list $variable_1 $variable_2] group $group name $name \
        slews [lmap value [split $slews ,] {string trim $value}] \
        voltages [lmap value [split $voltages ,] {string trim $value}] rows $rows
}

# Corner of the header with a slew derate of 0.6, and the same edge for it
set derate_corner [dict create name derate_case temp 25 vdd 1.2 \
    attributes [irpec::kit::read_header [file join $root tests cases header_derate.lib]]]
set derate_waveform [dict replace $waveform corner derate_case]

test liberty-waveform-1.0 {the gate edge is named on its own template of slew and voltage} -body {
    set found [driver_waveform [irpec::liberty::library_text $typical [two_cells] $waveform]]
    list [dict get $found name] [dict get $found template] [dict get $found group] [dict get $found variables]
} -result {irpec_gate_edge irpec_driver_waveform irpec_driver_waveform {input_net_transition normalized_voltage}}

test liberty-waveform-1.1 {19 voltages: the rails and the 17 shares} -body {
    set voltages [dict get [driver_waveform [irpec::liberty::library_text $typical [two_cells] $waveform]] voltages]
    list [llength $voltages] [expr {$voltages eq [concat 0 $irpec::waveform::shares 1]}]
} -result {19 1}

test liberty-waveform-1.2 {one row of 19 times per slew of either cell's index, in either order} -body {
    lmap results [list [two_cells] [lreverse [two_cells]]] {
        set found [driver_waveform [irpec::liberty::library_text $typical $results $waveform]]
        list [dict get $found slews] [llength [dict get $found rows]] \
            [lsort -unique [lmap row [dict get $found rows] {llength $row}]]
    }
} -result {{{0.02 0.1 0.4 1} 4 19} {{0.02 0.1 0.4 1} 4 19}}

test liberty-waveform-1.3 {every row starts at zero and rises strictly} -body {
    set found [driver_waveform [irpec::liberty::library_text $typical [two_cells] $waveform]]
    lmap row [dict get $found rows] {
        set rising [expr {[lindex $row 0] == 0}]
        foreach earlier [lrange $row 0 end-1] later [lrange $row 1 end] {
            set rising [expr {$rising && $later > $earlier}]
        }
        set rising
    }
} -result {1 1 1 1}

# Each row is the edge of the decks at its slew, printed to six digits
test liberty-waveform-1.4 {each row is the deck's edge at its slew} -body {
    set found [driver_waveform [irpec::liberty::library_text $typical [two_cells] $waveform]]
    set worst 0.0
    foreach slew [dict get $found slews] row [dict get $found rows] {
        set edge [irpec::waveform::edge $waveform [irpec::waveform::span [dict get $typical attributes] [expr {$slew * 1e-9}]]]
        foreach time $row point $edge voltage [dict get $found voltages] {
            set exact [lindex $point 0]
            set worst [expr {$exact == 0 ? max($worst, abs($time)) : max($worst, abs($time * 1e-9 - $exact) / $exact)}]
            if {$voltage != [lindex $point 1]} {
                error "voltage $voltage where the edge has [lindex $point 1]"
            }
        }
    }
    expr {$worst <= 5e-6}
} -result 1

# The 20-80 time of a row is its slew times the derate: 0.1 ns of slew gives
# 0.1 ns at a derate of 1 and 0.06 ns at 0.6.
proc worst_span {corner waveform} {
    set found [driver_waveform [irpec::liberty::library_text $corner [two_cells] $waveform]]
    set derate [dict get $corner attributes slew_derate_from_library]
    set worst 0.0
    foreach slew [dict get $found slews] row [dict get $found rows] {
        set points [lmap time $row voltage [dict get $found voltages] {list $time $voltage}]
        set span [expr {[irpec::waveform::at $points 0.8] - [irpec::waveform::at $points 0.2]}]
        set worst [expr {max($worst, abs($span - $slew * $derate) / ($slew * $derate))}]
    }
    list $derate [expr {$worst <= 0.001}]
}

test liberty-waveform-2.0 {the 20-80 time of every row is the slew times a derate of 1, within 0.1%} -body {
    worst_span $typical $waveform
} -result {1 1}

test liberty-waveform-2.1 {the 20-80 time of every row is the slew times a derate of 0.6, within 0.1%} -body {
    worst_span $derate_corner $derate_waveform
} -result {0.6 1}

test liberty-waveform-3.0 {every input pin names the gate edge for both edges} -body {
    set text [irpec::liberty::library_text $typical [two_cells] $waveform]
    set named {}
    foreach {match pin body} [regexp -all -inline {pin \((\w+)\) \{\n      direction : input;([^\}]*)\}} $text] {
        lappend named $pin [regexp {driver_waveform_rise : "irpec_gate_edge";} $body] \
            [regexp {driver_waveform_fall : "irpec_gate_edge";} $body]
    }
    list $named [regexp -all {driver_waveform_(rise|fall) :} $text]
} -result {{A 1 1 A 1 1 B 1 1} 6}

test liberty-waveform-4.0 {a missing waveform fails} -body {
    irpec::liberty::library_text $typical [two_cells] ""
} -returnCodes error -result {liberty: no gate edge waveform for typ_1p20V_25C; run irpec waveform}

test liberty-waveform-4.1 {a waveform of another corner fails} -body {
    irpec::liberty::library_text $typical [two_cells] $derate_waveform
} -returnCodes error -result {liberty: the gate edge waveform is of derate_case, not typ_1p20V_25C}

test liberty-waveform-4.2 {a waveform without its times, or one that is no dict, fails} -body {
    list [catch {irpec::liberty::library_text $typical [two_cells] [dict remove $waveform times]} one] $one \
        [catch {irpec::liberty::library_text $typical [two_cells] {corner typ_1p20V_25C times}} two] $two
} -result {1 {liberty: the gate edge waveform for typ_1p20V_25C is garbled} 1 {liberty: the gate edge waveform for typ_1p20V_25C is garbled}}

# Two times of the waveform 1e-7 spans apart print as one at the 20 ps slew
# of the inverter, and 1e-4 spans apart as two. The first of them lies
# (0.2518 + 1.763) * 0.02 = 0.040296 ns into the edge.
proc close_times {gap} {
    set times [dict get $::waveform times]
    dict replace $::waveform times [lreplace $times 8 8 [expr {[lindex $times 7] + $gap}]]
}

test liberty-waveform-4.3 {two times of a row that print as one fail, and two that print apart pass} -body {
    list [catch {irpec::liberty::library_text $typical [list [inverter_result]] [close_times 1e-7]} one] $one \
        [catch {irpec::liberty::library_text $typical [list [inverter_result]] [close_times 1e-4]}]
} -result {1 {liberty: the gate edge at a slew of 0.02 does not rise in time as written (0.040296 then 0.040296)} 0}

test liberty-waveform-4.4 {a library without a cell has no slew for the waveform and fails} -body {
    irpec::liberty::library_text $typical {} $waveform
} -returnCodes error -result {liberty: no cell gives an index slew for the gate edge waveform}

# ------------------------------------------------------------------------------
# Reading by OpenSTA and Yosys
# ------------------------------------------------------------------------------
set liberty_scratch [file join $root build test liberty]
file delete -force $liberty_scratch
file mkdir $liberty_scratch

# The six cells of the rings, each on an index of its own
proc tool_library {name {cells ""}} {
    if {$cells eq ""} {
        set cells $irpec::characterise::default_cells
    }
    set slews {20e-12 100e-12 400e-12}
    set results {}
    foreach cell $cells {
        lappend results [synthetic_result $cell $slews {1e-15 10e-15 300e-15}]
        set slews [lreplace $slews 1 1 [expr {[lindex $slews 1] + 10e-12}]]
    }
    irpec::write_file [file join $::liberty_scratch $name.lib] \
        [irpec::liberty::library_text $::typical $results $::waveform "" "irpec liberty tests"]\n
}

# Lines that sta prints as it reads a Liberty
proc sta_reads {liberty} {
    if {[auto_execok sta] eq ""} {
        error "no sta on PATH"
    }
    set printed [exec sta -no_init -no_splash << "read_liberty $liberty\n" 2>@1]
    lsearch -all -inline -not -exact [split $printed \n] ""
}

test liberty-tools-1.0 {OpenSTA reads the library with its gate edge and prints nothing} -body {
    sta_reads [tool_library six_cells]
} -result {}

# Two values of the voltage index, or of the first row, swapped
proc swapped_library {name list_of} {
    set text [irpec::read_file [tool_library six_cells]]
    set values [lindex [dict get [driver_waveform $text] $list_of] 0]
    if {$list_of eq "voltages"} {
        set values [dict get [driver_waveform $text] voltages]
    }
    set swapped [lreplace $values 3 4 [lindex $values 4] [lindex $values 3]]
    set start [string first normalized_driver_waveform $text]
    set at [string first [join $values ", "] $text $start]
    set end [expr {$at + [string length [join $values ", "]] - 1}]
    irpec::write_file [file join $::liberty_scratch $name.lib] [string replace $text $at $end [join $swapped ", "]]
}

test liberty-tools-1.1 {voltages that fall back draw a warning from OpenSTA, and times that fall back do not} -body {
    list [lmap line [sta_reads [swapped_library voltages_back voltages]] {regsub {^(Warning \d+): .* line \d+, } $line {\1: }}] \
        [sta_reads [swapped_library times_back rows]]
} -result {{{Warning 1173: non-increasing table index values.}} {}}

test liberty-tools-2.0 {Yosys maps the adder with the library, with no warning} -body {
    irpec::mapping::run [tool_library six_cells] [file join $::liberty_scratch map]
} -match glob -result {map six_cells * cells: *}

test liberty-tools-2.1 {without a buffer abc warns, and the mapping fails} -body {
    irpec::mapping::run [tool_library no_buffer [lrange $irpec::characterise::default_cells 0 end-1]] \
        [file join $::liberty_scratch map_no_buffer]
} -returnCodes error -match glob -result {mapping: Yosys reports "ABC: Warnings: genlib library reader cannot detect the buffer gate." in *}

test liberty-refused-1.0 {a session that left no result is refused} -body {
    irpec::liberty::read_result sg13g2_inv_1 nokit_corner
} -returnCodes error -match glob -result {liberty: no result of sg13g2_inv_1 at nokit_corner*}

test liberty-refused-1.1 {an unknown cell is refused} -body {
    irpec::cells::cell sg13g2_nokit_1
} -returnCodes error -result {cells: unknown cell sg13g2_nokit_1}

test liberty-refused-1.2 {a job list with an unknown corner is refused} -body {
    irpec::characterise::job_list sg13g2_inv_1 nokit_1p20V_25C
} -returnCodes error -result {characterise: unknown corner nokit_1p20V_25C}

test liberty-refused-1.3 {no workers is refused} -body {
    irpec::characterise::run sg13g2_inv_1 typ_1p20V_25C 0
} -returnCodes error -result {characterise: -jobs takes a positive whole number, not 0}

cleanupTests
