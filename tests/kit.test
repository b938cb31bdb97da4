# ------------------------------------------------------------------------------
# kit.test    shipped header reader, kit paths and corner table
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set cases [file join $root tests cases]
set kit_scratch [file join $root build test kit]
file delete -force $kit_scratch
file mkdir $kit_scratch

# Copy of the derate header with one edit
proc header_variant {name map} {
    set stream [open [file join $::cases header_derate.lib]]
    set text [read $stream]
    close $stream
    set path [file join $::kit_scratch $name.lib]
    set stream [open $path w]
    puts -nonewline $stream [string map $map $text]
    close $stream
    return $path
}

# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
test kit-header-1.0 {a header that does not exist is refused} -body {
    irpec::kit::read_header [file join $cases nokit header_missing.lib]
} -returnCodes error -match glob -result "header: cannot read */nokit/header_missing.lib"

test kit-header-1.1 {an extra closing brace is refused} -body {
    irpec::kit::read_header [file join $cases header_garbled.lib]
} -returnCodes error -match glob -result "header: library group not open at its first cell in */header_garbled.lib"

test kit-header-1.2 {a threshold that is not a number is refused} -body {
    irpec::kit::read_header [header_variant threshold_word \
        {"slew_upper_threshold_pct_rise : 80;" "slew_upper_threshold_pct_rise : eighty;"}]
} -returnCodes error -match glob -result "header: slew_upper_threshold_pct_rise of */threshold_word.lib is not a positive number (eighty)"

test kit-header-1.3 {a header without slew_derate_from_library is refused} -body {
    irpec::kit::read_header [header_variant no_derate {"  slew_derate_from_library : 0.6;\n" ""}]
} -returnCodes error -match glob -result "header: */no_derate.lib has no slew_derate_from_library"

test kit-header-2.0 {the derate header reads its thresholds, derate and units} -body {
    set attributes [irpec::kit::read_header [file join $cases header_derate.lib]]
    lmap key {
        slew_derate_from_library slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall
        input_threshold_pct_rise output_threshold_pct_fall nom_voltage time_scale capacitance_scale
    } {format %g [dict get $attributes $key]}
} -result {0.6 20 80 50 50 1.2 1e-09 1e-12}

test kit-header-2.1 {the derate header reads the 7 slews and 7 loads of its template} -body {
    set attributes [irpec::kit::read_header [file join $cases header_derate.lib]]
    list [dict get $attributes index_1] [dict get $attributes index_2]
} -result {{0.02 0.05 0.1 0.2 0.5 1 2} {0.001 0.002 0.005 0.01 0.02 0.05 0.1}}

# ------------------------------------------------------------------------------
# Kit name and root
# ------------------------------------------------------------------------------
test kit-name-1.0 {a kit name that is not under PDK_ROOT is refused} -setup {
    set kit_name $irpec::kit::name
    set irpec::kit::name nokit
} -body {
    irpec::kit::root
} -cleanup {
    set irpec::kit::name $kit_name
} -returnCodes error -match glob -result "kit: no nokit under PDK_ROOT (*/nokit)"

test kit-name-1.1 {a PDK_ROOT without the kit is refused} -setup {
    set pdk_root $env(PDK_ROOT)
    set env(PDK_ROOT) $kit_scratch
} -body {
    irpec::kit::path netlist
} -cleanup {
    set env(PDK_ROOT) $pdk_root
} -returnCodes error -match glob -result "kit: no ihp-sg13g2 under PDK_ROOT (*)"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
test kit-corner-1.0 {an unknown corner is refused} -body {
    irpec::kit::corner nokit
} -returnCodes error -result "kit: unknown corner nokit"

test kit-corner-2.0 {nine corners with their section, supply, temperature and shipped flag} -body {
    lmap name [irpec::kit::corner_names] {
        set corner [irpec::kit::corner $name]
        list $name [dict get $corner section] [dict get $corner vdd] [dict get $corner temp] [dict get $corner shipped]
    }
} -result {{typ_1p20V_m40C mos_tt 1.2 -40 0} {typ_1p20V_25C mos_tt 1.2 25 1} {typ_1p20V_125C mos_tt 1.2 125 0}\
    {fast_1p32V_m40C mos_ff 1.32 -40 1} {fast_1p32V_25C mos_ff 1.32 25 0} {fast_1p32V_125C mos_ff 1.32 125 0}\
    {slow_1p08V_m40C mos_ss 1.08 -40 0} {slow_1p08V_25C mos_ss 1.08 25 0} {slow_1p08V_125C mos_ss 1.08 125 1}}

file delete -force $kit_scratch
cleanupTests
