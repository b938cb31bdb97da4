# ------------------------------------------------------------------------------
# liberty.tcl    Liberty writer
# ------------------------------------------------------------------------------
namespace eval irpec::liberty {
    variable header_keys {
        delay_model time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage
    }
    variable quoted {time_unit voltage_unit current_unit pulling_resistance_unit leakage_power_unit}
}

proc irpec::liberty::number {value} {
    format %.6g $value
}

proc irpec::liberty::index {values scale} {
    join [lmap value $values {number [expr {$value / $scale}]}] ", "
}

# ------------------------------------------------------------------------------
# Slowest state
# ------------------------------------------------------------------------------
# Entry by entry, the largest value over all states
proc irpec::liberty::slowest {matrices} {
    set result [lindex $matrices 0]
    foreach matrix [lrange $matrices 1 end] {
        if {[llength $matrix] != [llength $result]} {
            error "liberty: tables of unequal size"
        }
        set result [lmap row_a $result row_b $matrix {
            if {[llength $row_a] != [llength $row_b]} {
                error "liberty: tables of unequal size"
            }
            lmap a $row_a b $row_b {expr {max($a, $b)}}
        }]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------
# One group per side state with its when where a pin has several, and one
# group without when that holds the slowest state at each entry.
proc irpec::liberty::groups {result} {
    set arcs [dict get $result arcs]
    set tables [dict get $result tables]
    set pins {}
    foreach arc $arcs {
        if {[dict get $arc pin] ni $pins} {
            lappend pins [dict get $arc pin]
        }
    }
    set groups {}
    foreach pin $pins {
        set states {}
        set senses {}
        for {set state 0} {$state < [llength $arcs]} {incr state} {
            set arc [lindex $arcs $state]
            if {[dict get $arc pin] eq $pin} {
                lappend states $state
                lappend senses [dict get $arc sense]
            }
        }
        if {[llength $states] > 1} {
            foreach state $states {
                set arc [lindex $arcs $state]
                lappend groups [dict create pin $pin sense [dict get $arc sense] \
                    when [dict get $arc when] tables [dict get $tables $state]]
            }
        }
        set merged [dict create]
        foreach kind {delay_rise slew_rise delay_fall slew_fall} {
            dict set merged $kind [slowest [lmap state $states {dict get $tables $state $kind}]]
        }
        set sense [expr {[llength [lsort -unique $senses]] > 1 ? "non_unate" : [lindex $senses 0]}]
        lappend groups [dict create pin $pin sense $sense when "" tables $merged]
    }
    return $groups
}

# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
proc irpec::liberty::table {name template kind matrix grid attributes indent} {
    set time [dict get $attributes time_scale]
    set capacitance [dict get $attributes capacitance_scale]
    set lines [list "$indent$name ($template) \{"]
    lappend lines "$indent  index_1 (\"[index [dict get $grid slews] $time]\");"
    lappend lines "$indent  index_2 (\"[index [dict get $grid loads] $capacitance]\");"
    set rows [lmap row $matrix {
        format "$indent    \"%s\"" [join [lmap value $row {number [expr {$value / $time}]}] ", "]
    }]
    lappend lines "$indent  values ( \\" "[join $rows ", \\\n"] \\" "$indent  );" "$indent\}"
    join $lines \n
}

# One template a cell, because irpec grid gives each cell its own index
proc irpec::liberty::template_name {result} {
    return irpec_delay_[dict get $result cell]
}

proc irpec::liberty::cell_text {result corner} {
    set attributes [dict get $corner attributes]
    set name [dict get $result cell]
    set cell [irpec::cells::cell $name]
    set grid [dict get $result grid]
    set template [template_name $result]
    set capacitance [dict get $attributes capacitance_scale]
    set time [dict get $attributes time_scale]

    set lines [list "  cell ($name) \{" "    area : [irpec::kit::area $name];"]
    lappend lines "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}"
    lappend lines "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}"

    # Inputs
    foreach pin [dict get $cell inputs] {
        set rise [dict get $result pincap $pin rise]
        set fall [dict get $result pincap $pin fall]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      capacitance : [number [expr {max($rise, $fall) / $capacitance}]];" \
            "      rise_capacitance : [number [expr {$rise / $capacitance}]];" \
            "      fall_capacitance : [number [expr {$fall / $capacitance}]];" \
            "      max_transition : [number [expr {[lindex [dict get $grid slews] end] / $time}]];" \
            "    \}"
    }

    # Output and its timing groups
    set output [dict get $cell output]
    lappend lines "    pin ($output) \{" "      direction : output;" \
        "      function : \"[dict get $cell function]\";" \
        "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
        "      max_capacitance : [number [expr {[lindex [dict get $grid loads] end] / $capacitance}]];"
    foreach group [groups $result] {
        lappend lines "      timing () \{" "        related_pin : \"[dict get $group pin]\";" \
            "        timing_sense : [dict get $group sense];" "        timing_type : combinational;"
        if {[dict get $group when] ne ""} {
            lappend lines "        when : \"[dict get $group when]\";"
        }
        foreach liberty_name {cell_rise rise_transition cell_fall fall_transition} \
                kind {delay_rise slew_rise delay_fall slew_fall} {
            lappend lines [table $liberty_name $template $kind [dict get $group tables $kind] $grid $attributes "        "]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}" "  \}"
    join $lines \n
}

# Library-level degradation tables of the Metal2 line, on a template of
# their own
proc irpec::liberty::degradation_text {line attributes} {
    set time [dict get $attributes time_scale]
    set slews [dict get $line slews]
    set delays [dict get $line delays]
    set template [format irpec_degradation_%dx%d [llength $slews] [llength $delays]]
    set lines [list "  lu_table_template ($template) \{" \
        "    variable_1 : output_pin_transition;" "    variable_2 : connect_delay;" \
        "    index_1 (\"[index $slews $time]\");" "    index_2 (\"[index $delays $time]\");" "  \}"]
    foreach edge {rise fall} {
        set rows [lmap row [dict get $line tables $edge] {
            format "      \"%s\"" [join [lmap value $row {number [expr {$value / $time}]}] ", "]
        }]
        lappend lines "  ${edge}_transition_degradation ($template) \{" \
            "    values ( \\" "[join $rows ", \\\n"] \\" "    );" "  \}"
    }
    join $lines \n
}

proc irpec::liberty::library_text {corner results {line ""} {command "irpec characterise"}} {
    variable header_keys
    variable quoted
    set attributes [dict get $corner attributes]
    set name irpec_sg13g2_[dict get $corner name]
    set vdd [dict get $corner vdd]
    set lines [list "/* Generated by $command from ngspice runs of the kit's transistor netlists. */" \
        "library ($name) \{"]

    # Header of the shipped library of the same process
    foreach key $header_keys {
        set value [dict get $attributes $key]
        lappend lines [expr {$key in $quoted ? "  $key : \"$value\";" : "  $key : $value;"}]
    }
    regexp {^([\d.]+)(\w+)$} [dict get $attributes capacitive_load_unit] -> size unit
    lappend lines "  capacitive_load_unit ($size,$unit);"
    lappend lines "  nom_process : 1;" "  nom_temperature : [dict get $corner temp];"
    lappend lines "  voltage_map (VDD, $vdd);" "  voltage_map (VSS, 0);"
    lappend lines "  operating_conditions ([dict get $corner name]) \{" "    process : 1;" \
        "    temperature : [dict get $corner temp];" "    voltage : $vdd;" "  \}"
    lappend lines "  default_operating_conditions : [dict get $corner name];"

    # Templates
    set written {}
    foreach result $results {
        set grid [dict get $result grid]
        set template [template_name $result]
        if {$template in $written} {
            continue
        }
        lappend written $template
        lappend lines "  lu_table_template ($template) \{" \
            "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[index [dict get $grid slews] [dict get $attributes time_scale]]\");" \
            "    index_2 (\"[index [dict get $grid loads] [dict get $attributes capacitance_scale]]\");" "  \}"
    }
    if {$line ne ""} {
        lappend lines [degradation_text $line $attributes]
    }
    foreach result $results {
        lappend lines [cell_text $result $corner]
    }
    lappend lines "\}"
    join $lines \n
}

proc irpec::liberty::read_result {cell corner} {
    set path [file join [irpec::characterise::folder $cell $corner] result.tcl]
    if {![file readable $path]} {
        error "liberty: no result of $cell at $corner ($path)"
    }
    string trim [irpec::read_file $path]
}

proc irpec::liberty::read_line {corner} {
    set path [file join [irpec::degradation::folder $corner] result.tcl]
    if {![file readable $path]} {
        error "liberty: no line result at $corner ($path); run irpec line $corner"
    }
    irpec::degradation::read_result $path
}

proc irpec::liberty::write {corner_name cells {path ""} {command "irpec characterise"}} {
    set corner [irpec::kit::corner $corner_name]
    set results [lmap cell $cells {read_result $cell $corner_name}]
    set line [read_line $corner_name]
    if {$path eq ""} {
        set path [file join $irpec::root build liberty $corner_name.lib]
    }
    file mkdir [file dirname $path]
    irpec::write_file $path [library_text $corner $results $line $command]\n
}
