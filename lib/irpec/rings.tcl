# ------------------------------------------------------------------------------
# rings.tcl    ring oscillators, their nets and netlists
# ------------------------------------------------------------------------------
namespace eval irpec::rings {
    # Stages of each ring, a driver of irpec::nets::drivers and the Metal2 it
    # drives: a length (um), or a trunk and its branches, where the next stage
    # sits at the trunk's end and each branch ends in an extra receiver
    # kit          ring        driver   wire
    variable table {
        ihp-sg13g2   bare        {nand2_2 10   inv_1 10   o21ai_1 10   inv_1 10   xnor2_1 10   mux2_1 10   buf_8 10}
        ihp-sg13g2   long_wire   {nand2_2 500  buf_8 5000 inv_1 3000   o21ai_1 500 xnor2_1 500  mux2_1 1000 inv_1 500}
        ihp-sg13g2   fanout      {nand2_2 {100 50 50 50} inv_1 {100 50 50 50} o21ai_1 {100 50 50 50}
                                  xnor2_1 {100 50 50 50} mux2_1 {100 50 50 50} inv_1 {100 50 50 50}
                                  buf_8 {100 50 50 50}}
    }

    # The first stage's side pin that enables the ring, and the extra
    # receiver of the fanout branches, whose output drives a fixed capacitor
    variable enable   B
    variable extra    {sg13g2_inv_1 A}
    variable load     5e-15

    # Input slew of the first pass around a ring (s)
    variable slew     50e-12
}

# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
proc irpec::rings::names {{kit ""}} {
    variable table
    if {$kit eq ""} {
        set kit $irpec::kit::name
    }
    set names {}
    foreach {row_kit ring stages} $table {
        if {$row_kit eq $kit} {
            lappend names $ring
        }
    }
    return $names
}

# Every cell that the rings of a kit hold, the extra receiver among them
proc irpec::rings::cells {{kit ""}} {
    variable extra
    set cells [list [lindex $extra 0]]
    foreach ring [names $kit] {
        foreach stage [stages $ring $kit] {
            lappend cells [dict get $stage cell]
        }
    }
    lsort -unique $cells
}

# Stages of a ring in order, each {index inst driver cell pin side sense net
# wire}, stage k driving net nk into stage k+1 and the last into the first. A
# ring whose inversion count is even is refused with its stages named.
proc irpec::rings::stages {ring {kit ""}} {
    variable table
    if {$kit eq ""} {
        set kit $irpec::kit::name
    }
    set found ""
    foreach {row_kit name stages} $table {
        if {$row_kit eq $kit && $name eq $ring} {
            set found $stages
        }
    }
    if {$found eq ""} {
        error "rings: no ring $ring for the kit $kit"
    }
    stage_list $ring $found
}

proc irpec::rings::stage_list {ring pairs} {
    if {[catch {llength $pairs} size] || $size % 2 || $size < 4} {
        error "rings: ring $ring is not two or more pairs of a driver and a wire"
    }
    set stages {}
    set index 0
    set inversions 0
    foreach {driver wire} $pairs {
        incr index
        set found [irpec::nets::driver $driver]
        set cell [dict get $found cell]
        set pin [dict get $found pin]
        set side [dict get $found side]
        set sense ""
        foreach arc [irpec::cells::pin_arcs $cell $pin] {
            if {[lsort -stride 2 [dict get $arc side]] eq [lsort -stride 2 $side]} {
                set sense [dict get $arc sense]
            }
        }
        if {[catch {llength $wire} count] || $count == 0 || $count == 2
                || [llength [lmap length $wire {expr {[string is double -strict $length] && $length > 0 ? $length : [continue]}}]] != $count} {
            error "rings: stage $index of ring $ring has a wire {$wire} that is not a length or a trunk and branches"
        }
        if {$sense eq "negative_unate"} {
            incr inversions
        }
        lappend stages [dict create index $index inst s$index driver $driver cell $cell pin $pin side $side \
            sense $sense net n$index wire $wire]
    }
    if {$inversions % 2 == 0} {
        error "rings: ring $ring has $inversions inversions, an even count, so it cannot oscillate\
            ([join [lmap stage $stages {format %s:%s [dict get $stage inst] [dict get $stage driver]}] {, }])"
    }
    return $stages
}

# The stage that a stage drives
proc irpec::rings::next {stages stage} {
    set index [dict get $stage index]
    lindex $stages [expr {$index % [llength $stages]}]
}

# Instance and pin of every load of a stage's net, in the order of its
# loads: the next stage, then the extra receivers
proc irpec::rings::load_pins {stages stage} {
    variable extra
    set target [next $stages $stage]
    set pins [list [list [dict get $target inst] [dict get $target pin]]]
    foreach instance [extras $stage] {
        lappend pins [list $instance [lindex $extra 1]]
    }
    return $pins
}

# Extra receivers of a stage's net, as instance names in branch order
proc irpec::rings::extras {stage} {
    set count [expr {max(0, [llength [dict get $stage wire]] - 1)}]
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names f[dict get $stage index]_$k
    }
    return $names
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# Net of one stage in the project's net format. The next stage's pin sits at
# the end of the trunk and each extra receiver at the end of its branch.
# Every load pin adds the stand-in capacitance to its node, as the load pins
# of the held-out nets do.
proc irpec::rings::net {stages stage} {
    variable extra
    variable slew
    set per_metre [irpec::wire::per_metre]
    set stand_in [irpec::nets::stand_in]
    set name [dict get $stage net]
    set net [dict create name $name \
        driver [dict create cell [dict get $stage cell] pin [dict get $stage pin] side [dict get $stage side]] \
        slew $slew root n0 nodes {n0 0.0} resistors {} loads {} wire_um 0 total 0]

    set lengths [dict get $stage wire]
    lassign [irpec::nets::ladder net n0 1 [lindex $lengths 0] $per_metre] fork next
    set target [next $stages $stage]
    set ends [list [list $fork [dict get $target cell] [dict get $target pin]]]
    foreach length [lrange $lengths 1 end] {
        lassign [irpec::nets::ladder net $fork $next $length $per_metre] end next
        lappend ends [list $end {*}$extra]
    }
    foreach end $ends {
        dict set net nodes [lindex $end 0] [expr {[dict get $net nodes [lindex $end 0]] + $stand_in}]
        dict lappend net loads $end
    }

    dict set net nodes [dict map {node farads} [dict get $net nodes] {format %.6g $farads}]
    dict set net wire_um [tcl::mathop::+ {*}$lengths]
    dict set net total [format %.6g [irpec::nets::total $net]]
    return $net
}

# Net files of a ring as written, in stage order
proc irpec::rings::nets {ring {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $irpec::root tests cases rings $ring]
    }
    lmap stage [stages $ring] {
        set path [file join $folder [dict get $stage net].net]
        if {![file readable $path]} {
            error "rings: no net file $path; run irpec rings"
        }
        irpec::nets::read $path
    }
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
proc irpec::rings::header {command comment} {
    format "%s Generated by %s. Do not edit.\n" $comment $command
}

# Verilog of the closed ring, the first stage's enable a port, or of the
# opened ring, whose first stage takes the port in and whose closing net
# keeps a copy of the first stage as its load and leaves as the port out
proc irpec::rings::verilog {ring stages opened command} {
    variable enable
    variable extra
    set module [expr {$opened ? "${ring}_open" : $ring}]
    set ports [expr {$opened ? {in out} : {en}}]
    set lines [list "[string trimright [header $command //]]" "module $module ([join $ports {, }]);"]
    if {$opened} {
        lappend lines "  input in;" "  output out;"
    } else {
        lappend lines "  input en;"
    }
    set wires [lmap stage $stages {dict get $stage net}]
    foreach stage $stages {
        foreach instance [extras $stage] {
            lappend wires ${instance}_y
        }
    }
    if {$opened} {
        lappend wires copy_y
    }
    lappend lines "  wire [join $wires {, }];"

    set closing [dict get [lindex $stages end] net]
    foreach stage $stages {
        set connections {}
        set cell [irpec::cells::cell [dict get $stage cell]]
        set previous [expr {[dict get $stage index] == 1 ? $closing : "n[expr {[dict get $stage index] - 1}]"}]
        foreach pin [dict get $cell pins] {
            if {$pin in $irpec::cells::supplies} {
                continue
            }
            if {$pin eq [dict get $cell output]} {
                set to [dict get $stage net]
            } elseif {$pin eq [dict get $stage pin]} {
                set to [expr {$opened && [dict get $stage index] == 1 ? "in" : $previous}]
            } elseif {[dict get $stage index] == 1 && $pin eq $enable} {
                set to [expr {$opened ? "1'b1" : "en"}]
            } else {
                set to [expr {[dict get $stage side $pin] ? "1'b1" : "1'b0"}]
            }
            lappend connections ".$pin\($to\)"
        }
        lappend lines "  [dict get $stage cell] [dict get $stage inst] ([join $connections {, }]);"
        foreach instance [extras $stage] {
            lassign $extra extra_cell extra_pin
            lappend lines "  $extra_cell $instance (.$extra_pin\([dict get $stage net]\), .[dict get [irpec::cells::cell $extra_cell] output]\(${instance}_y\));"
        }
    }
    if {$opened} {
        set first [lindex $stages 0]
        set cell [irpec::cells::cell [dict get $first cell]]
        set connections [lmap pin [dict get $cell pins] {
            expr {$pin in $irpec::cells::supplies ? [continue]
                  : $pin eq [dict get $cell output] ? ".$pin\(copy_y\)"
                  : $pin eq [dict get $first pin] ? ".$pin\($closing\)"
                  : ".$pin\(1'b1\)"}
        }]
        lappend lines "  [dict get $first cell] [dict get $first inst]_copy ([join $connections {, }]);" \
            "  assign out = $closing;"
    }
    lappend lines endmodule
    join $lines \n
}

# SPICE netlist of the closed ring without models, supplies or sources: the
# cells on nodes vdd and vss, the enable on en, every net as its Metal2
# ladder without the stand-ins, and each extra receiver into its capacitor
proc irpec::rings::spice {ring stages nets command} {
    variable enable
    variable extra
    variable load
    set lines [list "[string trimright [header $command *]]" "* closed ring $ring"]
    foreach stage $stages net $nets {
        set name [dict get $stage net]
        set previous [expr {[dict get $stage index] == 1 ? [lindex $nets end] : [lindex $nets [dict get $stage index]-2]}]
        set input [node [dict get $previous name] [lindex [dict get $previous loads] 0 0]]
        set cell [irpec::cells::cell [dict get $stage cell]]
        set ports [lmap pin [dict get $cell pins] {
            expr {$pin in $irpec::cells::supplies ? [string tolower $pin]
                  : $pin eq [dict get $cell output] ? [node $name [dict get $net root]]
                  : $pin eq [dict get $stage pin] ? $input
                  : [dict get $stage index] == 1 && $pin eq $enable ? "en"
                  : [dict get $stage side $pin] ? "vdd" : "vss"}
        }]
        lappend lines "" "* [dict get $stage inst] [dict get $stage cell] into $name" \
            "x[dict get $stage inst] [join $ports] [dict get $stage cell]"
        set k 0
        dict for {node farads} [irpec::nets::wire $net] {
            incr k
            if {$farads > 0} {
                lappend lines [format "c%s_%d %s 0 %.6g" $name $k [node $name $node] $farads]
            }
        }
        set k 0
        foreach resistor [dict get $net resistors] {
            lassign $resistor from to ohm
            lappend lines [format "r%s_%d %s %s %s" $name [incr k] [node $name $from] [node $name $to] $ohm]
        }
        lassign $extra extra_cell extra_pin
        set extra_ports [dict get [irpec::cells::cell $extra_cell] pins]
        foreach instance [extras $stage] position [lrange [dict get $net loads] 1 end] {
            set ports [lmap pin $extra_ports {
                expr {$pin in $irpec::cells::supplies ? [string tolower $pin]
                      : $pin eq $extra_pin ? [node $name [lindex $position 0]] : "${instance}_y"}
            }]
            lappend lines "x$instance [join $ports] $extra_cell" [format "c%s_y %s_y 0 %.6g" $instance $instance $load]
        }
    }
    join $lines \n
}

proc irpec::rings::node {net node} {
    return ${net}_$node
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
# Every ring of the kit into FOLDER/RING: closed.v, opened.v, ring.sp and one
# net file per stage
proc irpec::rings::write {{folder ""} {kit ""}} {
    if {$folder eq ""} {
        set folder [file join $irpec::root tests cases rings]
    }
    set command "irpec rings"
    set paths {}
    foreach ring [names $kit] {
        set stages [stages $ring $kit]
        set place [file join $folder $ring]
        file mkdir $place
        set nets {}
        foreach stage $stages {
            set net [net $stages $stage]
            lappend nets $net
            lappend paths [irpec::write_file [file join $place [dict get $net name].net] \
                [irpec::nets::text $net $command]]
        }
        lappend paths [irpec::write_file [file join $place closed.v] [verilog $ring $stages 0 $command]\n]
        lappend paths [irpec::write_file [file join $place opened.v] [verilog $ring $stages 1 $command]\n]
        lappend paths [irpec::write_file [file join $place ring.sp] [spice $ring $stages $nets $command]\n]
    }
    return $paths
}
