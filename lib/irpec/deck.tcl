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

# Every input is a two-edge source, so a side pin is the same source with
# equal levels before and after the edge.
proc irpec::deck::circuit {cell corner} {
    set levels {}
    set sources {}
    foreach pin [dict get $cell inputs] {
        set node [node $pin]
        lappend levels ".param lo_$node=0 hi_$node=0"
        lappend sources "v$node $node 0 pwl(0 {lo_$node} {t1} {lo_$node} {t1+ramp_rise} {hi_$node}\
            {t2} {hi_$node} {t2+ramp_fall} {lo_$node})"
    }
    variable options
    dict create \
        CELL    [dict get $cell name] \
        CORNER  [dict get $corner name] \
        MODELS  [irpec::kit::path models] \
        SECTION [dict get $corner section] \
        NETLIST [irpec::kit::path netlist] \
        TEMP    [dict get $corner temp] \
        VDD     [dict get $corner vdd] \
        LEVELS  [join $levels \n] \
        SOURCES [join $sources \n] \
        PORTS   [join [lmap pin [dict get $cell pins] {node $pin}]] \
        OUTPUT  [node [dict get $cell output]] \
        OPTIONS $options
}

# Control lines that set the stimulus of one point and reset the circuit
proc irpec::deck::stimulus {cell corner side pin times load} {
    set vdd [dict get $corner vdd]
    set lines {}
    foreach input [dict get $cell inputs] {
        set node [node $input]
        if {$input eq $pin} {
            lappend lines "alterparam lo_$node=0" "alterparam hi_$node=$vdd"
        } else {
            set level [expr {[dict get $side $input] ? $vdd : 0}]
            lappend lines "alterparam lo_$node=$level" "alterparam hi_$node=$level"
        }
    }
    foreach key {t1 t2 ramp_rise ramp_fall} {
        lappend lines [format "alterparam %s=%.6g" $key [dict get $times $key]]
    }
    lappend lines [format "alterparam cload=%.6g" $load] reset
    return $lines
}
