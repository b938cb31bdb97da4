# ------------------------------------------------------------------------------
# kit.tcl    SG13G2 kit paths, corners and shipped header
# ------------------------------------------------------------------------------
namespace eval irpec::kit {
    variable name ihp-sg13g2

    # corner              section  temp  header of the same process
    variable corners {
        typ_1p20V_m40C    mos_tt   -40   typ_1p20V_25C
        typ_1p20V_25C     mos_tt    25   typ_1p20V_25C
        typ_1p20V_125C    mos_tt   125   typ_1p20V_25C
        fast_1p32V_m40C   mos_ff   -40   fast_1p32V_m40C
        fast_1p32V_25C    mos_ff    25   fast_1p32V_m40C
        fast_1p32V_125C   mos_ff   125   fast_1p32V_m40C
        slow_1p08V_m40C   mos_ss   -40   slow_1p08V_125C
        slow_1p08V_25C    mos_ss    25   slow_1p08V_125C
        slow_1p08V_125C   mos_ss   125   slow_1p08V_125C
    }

    variable required {
        delay_model time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit capacitive_load_unit nom_voltage slew_derate_from_library
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable template TIMING_DELAY_7x7ds1

    # Cell of the gate edge chain
    variable edge_cell sg13g2_inv_1
}

# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------
proc irpec::kit::root {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        error "kit: no $name under PDK_ROOT ($path)"
    }
    return $path
}

proc irpec::kit::path {what} {
    set stdcell [file join [root] libs.ref sg13g2_stdcell]
    switch -- $what {
        netlist   { set path [file join $stdcell spice sg13g2_stdcell.spice] }
        lef       { set path [file join $stdcell lef sg13g2_stdcell.lef] }
        techlef   { set path [file join $stdcell lef sg13g2_tech.lef] }
        models    { set path [file join [root] libs.tech ngspice models cornerMOSlv.lib] }
        spiceinit { set path [file join [root] libs.tech ngspice .spiceinit] }
        default   { error "kit: no path called $what" }
    }
    if {![file readable $path]} {
        error "kit: cannot read $path"
    }
    return $path
}

proc irpec::kit::shipped_lib {header} {
    file join [root] libs.ref sg13g2_stdcell lib sg13g2_stdcell_$header.lib
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
proc irpec::kit::corner_names {} {
    variable corners
    set names {}
    foreach {corner section temp header} $corners {
        lappend names $corner
    }
    return $names
}

proc irpec::kit::corner {name} {
    variable corners
    foreach {corner section temp header} $corners {
        if {$corner ne $name} {
            continue
        }
        set attributes [read_header [shipped_lib $header]]
        return [dict create name $corner section $section temp $temp \
            header $header shipped [expr {$corner eq $header}] \
            vdd [dict get $attributes nom_voltage] attributes $attributes]
    }
    error "kit: unknown corner $name"
}

# ------------------------------------------------------------------------------
# Shipped header
# ------------------------------------------------------------------------------
# Reads the library-level attributes and the delay template up to the first
# cell, so the shipped tables themselves are never parsed.
proc irpec::kit::read_header {path} {
    variable required
    variable template
    if {![file readable $path]} {
        error "header: cannot read $path"
    }
    set text [irpec::read_file $path]
    set end [string first "cell (" $text]
    if {$end < 0} {
        set end [string length $text]
    }
    set header [string range $text 0 $end-1]
    regsub -all {/\*.*?\*/} $header {} header

    set attributes [dict create]
    set depth 0
    set group ""
    set line_number 0
    foreach line [split $header \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$depth == 1 && [regexp {^(\w+)\s*:\s*"?([^";]*)"?\s*;$} $line -> key value]} {
            dict set attributes $key [string trim $value]
        } elseif {$depth == 1 && [regexp {^capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)\s*;$} $line -> size unit]} {
            dict set attributes capacitive_load_unit "$size$unit"
        } elseif {$depth == 2 && $group eq $template
                  && [regexp {^(index_[12])\s*\(\s*"([^"]*)"\s*\)\s*;$} $line -> key values]} {
            dict set attributes $key [lmap value [split $values ,] {string trim $value}]
        }
        if {[regexp {^lu_table_template\s*\(\s*(\w+)\s*\)} $line -> found]} {
            set group $found
        }
        incr depth [regexp -all \{ $line]
        incr depth -[regexp -all \} $line]
        if {$depth < 0} {
            error "header: unbalanced braces at line $line_number of $path"
        }
        if {$depth < 2} {
            set group ""
        }
    }
    if {$depth != 1} {
        error "header: library group not open at its first cell in $path"
    }

    foreach key [concat $required index_1 index_2] {
        if {![dict exists $attributes $key]} {
            error "header: $path has no $key"
        }
    }
    foreach key $required {
        if {[string match *_pct_* $key] || $key in {nom_voltage slew_derate_from_library}} {
            set value [dict get $attributes $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "header: $key of $path is not a positive number ($value)"
            }
        }
    }
    foreach key {index_1 index_2} {
        if {![irpec::table::rises [dict get $attributes $key]] || [lindex [dict get $attributes $key] 0] < 0} {
            error "header: $key of $template in $path is not a rising list of numbers"
        }
    }
    dict set attributes time_scale [unit_scale [dict get $attributes time_unit] s]
    dict set attributes capacitance_scale [unit_scale [dict get $attributes capacitive_load_unit] f]
    return $attributes
}

# SI scale of a unit such as 1ns or 1pf
proc irpec::kit::unit_scale {text base} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp -nocase "^(\[\\d.\]+)(\[fpnum\]?)${base}\$" [string trim $text] -> size prefix]} {
        error "header: unit $text is not a multiple of $base"
    }
    return [expr {$size * [dict get $prefixes [string tolower $prefix]]}]
}

# ------------------------------------------------------------------------------
# Cell area from the LEF
# ------------------------------------------------------------------------------
proc irpec::kit::area {cell {lef ""}} {
    if {$lef eq ""} {
        set lef [path lef]
    }
    set text [irpec::read_file $lef]
    set pattern "MACRO $cell\\s*\\n(.*?)\\nEND $cell"
    if {![regexp $pattern $text -> body] || ![regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $body -> width height]} {
        error "kit: no SIZE of $cell in $lef"
    }
    return [format %.6g [expr {$width * $height}]]
}
