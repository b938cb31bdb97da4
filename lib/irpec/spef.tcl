# ------------------------------------------------------------------------------
# spef.tcl    ring parasitics in SPEF and their reading check
# ------------------------------------------------------------------------------
namespace eval irpec::spef {
    # SPEF unit, the Liberty attribute that sets it and the SPEF word of
    # each Liberty prefix
    # keyword     attribute                 words
    variable units {
        *T_UNIT     time_unit                 {ns NS ps PS}
        *C_UNIT     capacitive_load_unit      {pf PF ff FF}
        *R_UNIT     pulling_resistance_unit   {kohm KOHM ohm OHM}
    }

    # Format of written values
    variable digits    %.9g

    # Resistor that joins a port of an opened ring to its pin (ohm). ngspice
    # takes 0 ohm as 1e-12 ohm, and its 1e12 S left the write_path_spice
    # deck of the long_wire ring's rising path at slow_1p08V_125C between
    # 5.93 ns and 6.46 ns by the solver and integration method, where each
    # of them gave 6.31 ns with 1 mohm.
    variable port_link 1e-3
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# Unit lines of a Liberty's header and their scale to s, F and ohm
proc irpec::spef::units {liberty} {
    variable units
    if {![file readable $liberty]} {
        error "spef: cannot read Liberty $liberty"
    }
    regsub -all {/\*.*?\*/} [irpec::read_file $liberty] {} text
    set found [dict create]
    foreach {keyword attribute words} $units {
        if {![regexp "\\m$attribute\\s*(?::\\s*\"(\[^\"\]*)\"\\s*;|\\(\\s*(\[^)\]*)\\))" $text -> quoted pair]} {
            error "spef: no $attribute in $liberty"
        }
        set written [string tolower [string map {, {} " " {}} $quoted$pair]]
        if {![regexp {^([0-9.]+)([a-z]+)$} $written -> size prefix] || ![irpec::reduce::number $size]
                || $size <= 0 || ![dict exists $words $prefix]} {
            error "spef: $attribute of $liberty is no unit that SPEF can hold ($quoted$pair)"
        }
        set word [dict get $words $prefix]
        set scale [lmap {unit_keyword unit_word unit_scale} $irpec::reduce::units {
            expr {$unit_keyword eq $keyword && $unit_word eq $word ? $unit_scale : [continue]}
        }]
        dict set found $keyword [dict create line "$keyword $size $word" scale [expr {$size * $scale}]]
    }
    return $found
}

proc irpec::spef::value {number keyword units} {
    variable digits
    format $digits [expr {$number / [dict get $units $keyword scale]}]
}

# ------------------------------------------------------------------------------
# Twins among the held-out nets
# ------------------------------------------------------------------------------
# Driver cell and wire length of every held-out net that a bench-ceff row
# of signoff/pending names
proc irpec::spef::missed {{pending ""} {heldout ""}} {
    if {$pending eq ""} {
        set pending [file join $irpec::root signoff pending]
    }
    if {$heldout eq ""} {
        set heldout [file join $irpec::root tests cases heldout]
    }
    set names {}
    foreach row [irpec::pending::rows $pending] {
        if {[regexp {^bench-ceff:([^/]+)/} [lindex $row 0] -> name]} {
            lappend names $name
        }
    }
    lmap name [lsort -unique $names] {
        set path [file join $heldout $name.net]
        if {![file readable $path]} {
            error "spef: $pending names the held-out net $name, which $heldout does not hold"
        }
        set net [irpec::nets::read $path]
        list [dict get $net driver cell] [dict get $net wire_um]
    }
}

# Stage nets of a ring that keep their *D_NET in the reduced file
proc irpec::spef::kept {ring {missed ""}} {
    if {$missed eq ""} {
        set missed [missed]
    }
    lmap net [irpec::rings::nets $ring] {
        expr {[twin $net $missed] ? [dict get $net name] : [continue]}
    }
}

proc irpec::spef::twin {net missed} {
    foreach pair $missed {
        lassign $pair cell wire_um
        if {$cell eq [dict get $net driver cell] && $wire_um == [dict get $net wire_um]} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# SPEF name of every node of a net: the driver pin at the root, the
# instance pin of each load, given as {instance pin} in the order of the
# net's loads, and NET:N elsewhere
proc irpec::spef::names {net driver pins} {
    set name [dict get $net name]
    set loads [dict get $net loads]
    if {[llength $pins] != [llength $loads]} {
        error "spef: net $name has [llength $loads] loads, not [llength $pins]"
    }
    set names [dict create [dict get $net root] $driver]
    set cells [dict create $driver [dict get $net driver cell]]
    foreach load $loads pin $pins {
        set node [lindex $load 0]
        if {[dict exists $names $node]} {
            error "spef: node $node of net $name holds a second pin, which SPEF cannot name"
        }
        dict set names $node [join $pin :]
        dict set cells [join $pin :] [lindex $load 1]
    }
    foreach node [dict keys [dict get $net nodes]] {
        if {[dict exists $names $node]} {
            continue
        }
        if {![regexp {^n([0-9]+)$} $node -> number]} {
            error "spef: node $node of net $name has no number"
        }
        dict set names $node $name:$number
    }
    dict create names $names cells $cells driver $driver ports {} \
        loads [lmap load $loads {dict get $names [lindex $load 0]}]
}

# The capacitance is the wire's alone, since OpenSTA adds the Liberty pin
# capacitance of every load itself.
proc irpec::spef::d_net {net named units} {
    set names [dict get $named names]
    set wire [irpec::nets::wire $net]
    set lines [list "*D_NET [dict get $net name] [value [tcl::mathop::+ {*}[dict values $wire]] *C_UNIT $units]" *CONN]
    dict for {pin cell} [dict get $named cells] {
        lappend lines "*I $pin [expr {$pin eq [dict get $named driver] ? "O" : "I"}] *D $cell"
    }
    foreach pair [dict get $named ports] {
        lappend lines "*P [lindex $pair 0] O"
    }

    # Capacitors and resistors
    lappend lines *CAP
    set k 0
    dict for {node farads} $wire {
        lappend lines "[incr k] [dict get $names $node] [value $farads *C_UNIT $units]"
    }
    lappend lines *RES
    set k 0
    foreach resistor [dict get $net resistors] {
        lassign $resistor from to ohm
        lappend lines "[incr k] [dict get $names $from] [dict get $names $to] [value $ohm *R_UNIT $units]"
    }
    foreach pair [dict get $named ports] {
        lassign $pair port node
        lappend lines "[incr k] [dict get $names $node] $port [value $irpec::spef::port_link *R_UNIT $units]"
    }
    lappend lines *END
    join $lines \n
}

# OpenSTA 3.1.0 takes an *R_NET pi as the whole load of its driver and adds
# no load pin to it, unlike a *D_NET, and it drops a pi whose total lies
# under the Liberty capacitance of the load pins (the bare ring's n4 into
# xnor2_1 A, 5.68 fF against a pi of 4.45 fF with the stand-in pin). The pi
# and the Elmore delay of each load therefore hold the load pins at their
# Liberty capacitance, one value per pin.
proc irpec::spef::r_net {net named units pins} {
    set wire [dict replace $net nodes [irpec::nets::wire $net]]
    set loaded [irpec::nets::with_pins $net $pins]
    set pi [irpec::reduce::pi [irpec::reduce::from_net $loaded]]
    set delays [irpec::nets::delays $loaded]
    set driver [dict get $named driver]
    set lines [list "*R_NET [dict get $net name] [value [irpec::nets::total $wire] *C_UNIT $units]" \
        "*DRIVER $driver" "*CELL [dict get $named cells $driver]" \
        [format "*C2_R1_C1 %s %s %s" [value [dict get $pi Cnear] *C_UNIT $units] \
            [value [dict get $pi R] *R_UNIT $units] [value [dict get $pi Cfar] *C_UNIT $units]] \
        *LOADS]
    foreach load [dict get $net loads] pin [dict get $named loads] {
        lappend lines "*RC $pin [value [dict get $delays [lindex $load 0]] *T_UNIT $units]"
    }
    foreach pair [dict get $named ports] {
        lassign $pair port node
        lappend lines "*RC $port [value [dict get $delays $node] *T_UNIT $units]"
    }
    lappend lines *END
    join $lines \n
}

proc irpec::spef::lumped {name driver cell farads units} {
    set total [value $farads *C_UNIT $units]
    join [list "*D_NET $name $total" *CONN "*I $driver O *D $cell" *CAP "1 $driver $total" *END] \n
}

# ------------------------------------------------------------------------------
# Opened ring
# ------------------------------------------------------------------------------
# The ports in and out stand at the first stage's input, so each joins its
# pin by a resistor of port_link.

proc irpec::spef::stage_net {stages stage net} {
    set driver [dict get $stage inst]:[dict get [irpec::cells::cell [dict get $stage cell]] output]
    set pins [irpec::rings::load_pins $stages $stage]

    # The closing net drives the first stage's copy in opened.v
    if {[dict get $stage index] == [llength $stages]} {
        lset pins 0 0 [lindex $pins 0 0]_copy
    }
    set named [names $net $driver $pins]
    if {[dict get $stage index] == [llength $stages]} {
        dict set named ports [list [list out [lindex [dict get $net loads] 0 0]]]
    }
    return $named
}

# Nets of the opened ring beyond the stage nets. An extra receiver's output
# holds its capacitor of the closed ring, and the copy's output copy_y
# drives nothing.
proc irpec::spef::other_nets {stages units} {
    lassign $irpec::rings::extra cell
    set output [dict get [irpec::cells::cell $cell] output]
    set nets {}
    foreach stage $stages {
        foreach instance [irpec::rings::extras $stage] {
            lappend nets [lumped ${instance}_y $instance:$output $cell $irpec::rings::load $units]
        }
    }

    set first [lindex $stages 0]
    set output [dict get [irpec::cells::cell [dict get $first cell]] output]
    lappend nets [lumped copy_y [dict get $first inst]_copy:$output [dict get $first cell] 0 $units]
    set pin [dict get $first inst]:[dict get $first pin]
    lappend nets [join [list "*D_NET in 0" *CONN "*P in I" "*I $pin I *D [dict get $first cell]" \
        *RES "1 in $pin [value $irpec::spef::port_link *R_UNIT $units]" *END] \n]
}

proc irpec::spef::header {design units command} {
    set lines [list "// Generated by $command. Do not edit." \
        {*SPEF "IEEE 1481-1998"} "*DESIGN \"$design\"" \
        "*DATE \"[clock format [clock seconds] -format {%a %b %d %H:%M:%S %Y}]\"" \
        {*VENDOR "irpec"} "*PROGRAM \"$command\"" "*VERSION \"[package present irpec]\"" \
        {*DESIGN_FLOW "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]}]
    foreach keyword {*T_UNIT *C_UNIT *R_UNIT} {
        lappend lines [dict get $units $keyword line]
    }
    lappend lines {*L_UNIT 1 HENRY} "" *PORTS "in I" "out O"
    join $lines \n
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
# RING.spef and RING.rnet.spef of one ring, and the stage nets that keep
# their *D_NET in the reduced file
proc irpec::spef::write_ring {ring folder liberty missed} {
    set capacitance [dict create]
    set units [units $liberty]
    set stages [irpec::rings::stages $ring]
    set header [header ${ring}_open $units "irpec spef"]
    set full {}
    set reduced {}
    set kept {}
    foreach stage $stages net [irpec::rings::nets $ring] {
        set named [stage_net $stages $stage $net]
        set text [d_net $net $named $units]
        lappend full $text
        if {[twin $net $missed]} {
            lappend reduced $text
            lappend kept [dict get $net name]
        } else {
            set pins [lmap load [dict get $net loads] {
                lassign $load node cell pin
                if {![dict exists $capacitance $cell/$pin]} {
                    dict set capacitance $cell/$pin [irpec::nets::pin_capacitance $liberty $cell $pin]
                }
                dict get $capacitance $cell/$pin
            }]
            lappend reduced [r_net $net $named $units $pins]
        }
    }
    set others [other_nets $stages $units]

    file mkdir $folder
    dict create \
        spef [irpec::write_file [file join $folder $ring.spef] [join [list $header {*}$full {*}$others] \n\n]\n] \
        rnet [irpec::write_file [file join $folder $ring.rnet.spef] [join [list $header {*}$reduced {*}$others] \n\n]\n] \
        kept $kept
}

# Both files of every ring at one corner, into build/rings/CORNER, with the
# units and pin capacitances of the corner's Liberty
proc irpec::spef::write {corner {rings ""} {folder ""} {liberty ""}} {
    if {$rings eq ""} {
        set rings [irpec::rings::names]
    }
    if {$folder eq ""} {
        set folder [file join $irpec::root build rings $corner]
    }
    if {$liberty eq ""} {
        set liberty [file join $irpec::root build liberty $corner.lib]
    }
    set missed [missed]
    set written [dict create]
    foreach ring $rings {
        dict set written $ring [write_ring $ring $folder $liberty $missed]
    }
    return $written
}

# ------------------------------------------------------------------------------
# Reading check
# ------------------------------------------------------------------------------
# PATH is searched afresh on every call, because auto_execok keeps what it
# found before.
proc irpec::spef::program {} {
    set path [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    foreach folder [split $path :] {
        set candidate [file join $folder sta]
        if {$folder ne "" && [file isfile $candidate] && [file executable $candidate]} {
            return $candidate
        }
    }
    error "spef: no sta on PATH, so the reading check cannot run"
}

# OpenSTA reads one SPEF of a ring with its opened Verilog. A warning or
# error, an unannotated driver or a log without the annotation report
# fails, with the file and the line.
proc irpec::spef::check {ring spef liberty log} {
    set program [program]
    set netlist [file join $irpec::root tests cases rings $ring opened.v]
    foreach path [list $spef $liberty $netlist] {
        if {![file readable $path]} {
            error "spef: cannot read $path"
        }
    }
    file mkdir [file dirname $log]
    file delete $log

    # Run
    set status [catch {
        exec env IRPEC_LIBERTY=$liberty IRPEC_NETLIST=$netlist IRPEC_DESIGN=${ring}_open IRPEC_SPEF=$spef \
            $program -no_splash -no_init -exit [file join $irpec::root sta read_spef.tcl] \
            < /dev/null >& $log
    } message]
    if {![file readable $log]} {
        error "spef: $spef: sta left no log ($message)"
    }
    set lines [split [irpec::read_file $log] \n]
    foreach line $lines {
        if {[regexp -nocase {warning|error} $line]} {
            error "spef: $spef: sta says \"[string trim $line]\" (log $log)"
        }
    }
    if {$status} {
        error "spef: $spef: sta stopped, $message (log $log)"
    }

    # Annotation report
    set plain [lsearch -regexp $lines {^Found [0-9]+ unannotated drivers\.$}]
    set partial [lsearch -regexp $lines {^Found [0-9]+ partially unannotated drivers\.$}]
    if {$plain < 0 || $partial < $plain} {
        error "spef: $spef: the log $log lacks the annotation report"
    }
    foreach start [list $plain $partial] end [list $partial [llength $lines]] {
        set line [lindex $lines $start]
        if {![string match "Found 0 *" $line]} {
            set listed [lmap entry [lrange $lines $start+1 $end-1] {
                expr {[string trim $entry] eq "" ? [continue] : [string trim $entry]}
            }]
            error "spef: $spef: sta says \"$line\" ([join $listed {, }]; log $log)"
        }
    }
    return "$spef reads with every driver annotated"
}

# Both files of every ring at one corner, as lines and a count of failures
proc irpec::spef::check_rings {corner {rings ""} {folder ""}} {
    if {$corner ni [irpec::kit::corner_names]} {
        error "spef: unknown corner $corner"
    }
    if {$rings eq ""} {
        set rings [irpec::rings::names]
    }
    foreach ring $rings {
        if {$ring ni [irpec::rings::names]} {
            error "spef: no ring $ring ([join [irpec::rings::names] {, }])"
        }
    }
    if {$folder eq ""} {
        set folder [file join $irpec::root build rings $corner]
    }
    set liberty [file join $irpec::root build liberty $corner.lib]
    set lines {}
    set failed 0
    foreach ring $rings {
        foreach name [list $ring.spef $ring.rnet.spef] {
            set log [file join $folder $name.log]
            if {[catch {check $ring [file join $folder $name] $liberty $log} message]} {
                lappend lines "fail  $message"
                incr failed
            } else {
                lappend lines "pass  $message"
            }
        }
    }
    list $lines $failed
}
