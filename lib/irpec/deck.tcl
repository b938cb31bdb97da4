# ------------------------------------------------------------------------------
# deck.tcl    SPICE deck templates
# ------------------------------------------------------------------------------
namespace eval irpec::deck {
    variable options "klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"
}

proc irpec::deck::template {name} {
    set path [file join $irpec::root templates $name.sp]
    if {![file readable $path]} {
        error "deck: no template $path"
    }
    irpec::read_file $path
}

proc irpec::deck::fill {text values} {
    set map {}
    dict for {key value} $values {
        lappend map "@$key@" $value
    }
    set filled [string map $map $text]
    if {[regexp {@[A-Z_]+@} $filled left]} {
        error "deck: $left is not filled"
    }
    return $filled
}

proc irpec::deck::node {pin} {
    string tolower $pin
}

# Every input is a PWL source with as many points as an input edge, so each
# point's edge and side levels are altered in place.
proc irpec::deck::circuit {cell corner} {
    set held {}
    for {set index 0} {$index < [llength $irpec::waveform::shares] + 3} {incr index} {
        lappend held ${index}p 0
    }
    set sources {}
    foreach pin [dict get $cell inputs] {
        lappend sources "v[node $pin] [node $pin] 0 pwl([join $held])"
    }
    variable options
    dict merge [corner_values $corner] [dict create \
        CELL    [dict get $cell name] \
        SOURCES [join $sources \n] \
        PORTS   [join [lmap pin [dict get $cell pins] {node $pin}]] \
        OUTPUT  [node [dict get $cell output]] \
        OPTIONS $options]
}

# Models, cell netlist, temperature and supply of a corner
proc irpec::deck::corner_values {corner} {
    dict create \
        CORNER  [dict get $corner name] \
        MODELS  [irpec::kit::path models] \
        SECTION [dict get $corner section] \
        NETLIST [irpec::kit::path netlist] \
        TEMP    [dict get $corner temp] \
        VDD     [dict get $corner vdd]
}

# Control lines that set the side pins at their levels and the load in place.
# The switching pin's source is set by each edge before its transient, so
# no point needs a reset, which re-reads the deck with its model cards. A
# side source holds its level at the times of the input edge, because every
# PWL corner is a breakpoint of the transient and moves its time steps.
proc irpec::deck::stimulus {cell corner side pin load t1 edge} {
    set vdd [dict get $corner vdd]
    set lines {}
    foreach input [dict get $cell inputs] {
        if {$input eq $pin} {
            continue
        }
        set level [expr {[dict get $side $input] ? $vdd : 0}]
        lappend lines [format "alter @v%s\[pwl\] = \[ %s \]" [node $input] [irpec::waveform::pwl $edge $t1 $level $level]]
    }
    lappend lines [format "alter cload = %.6g" $load]
    return $lines
}
