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
# equal levels before and after each edge.
proc irpec::deck::circuit {cell corner} {
    set levels {}
    set sources {}
    foreach pin [dict get $cell inputs] {
        set node [node $pin]
        lappend levels ".param from_$node=0 to_$node=0"
        lappend sources "v$node $node 0 pwl(0 {from_$node} {t1} {from_$node} {t1+ramp1} {to_$node}\
            {t2} {to_$node} {t2+ramp2} {from_$node})"
    }
    variable options
    dict merge [corner_values $corner] [dict create \
        CELL    [dict get $cell name] \
        LEVELS  [join $levels \n] \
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
# side source keeps the corners of a rising ramp at t1 and at never, as its
# parameters gave it, because every corner is a breakpoint of the transient
# and moves its time steps. The corners at never are printed to 15 digits,
# because at 10 a ramp of 10 ps after 1 s printed as no time at all, and
# ngspice warns of PWL times that do not rise.
proc irpec::deck::stimulus {cell corner side pin load t1 ramp never} {
    set vdd [dict get $corner vdd]
    set lines {}
    foreach input [dict get $cell inputs] {
        if {$input eq $pin} {
            continue
        }
        set level [expr {[dict get $side $input] ? $vdd : 0}]
        lappend lines [format "alter @v%s\[pwl\] = \[ 0 %s %.6g %s %.10g %s %.15g %s %.15g %s \]" \
            [node $input] $level $t1 $level [expr {$t1 + $ramp}] $level $never $level [expr {$never + $ramp}] $level]
    }
    lappend lines [format "alter cload = %.6g" $load]
    return $lines
}
