# ------------------------------------------------------------------------------
# time_ring.tcl    OpenSTA timing of one opened ring
# ------------------------------------------------------------------------------
namespace eval time_ring {
    variable digits 6

    # Ports of every opened ring
    variable port_in  in
    variable port_out out

    # SPEF unit words in s, F and ohm
    # word    scale
    variable scales {
        NS      1e-9
        PS      1e-12
        PF      1e-12
        FF      1e-15
        KOHM    1e3
        OHM     1
    }
}

proc time_ring::fail {message} {
    puts "Error: time_ring: $message"
    exit 1
}

proc time_ring::setting {name} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc time_ring::symbol {edge} {
    expr {$edge eq "rise" ? "^" : "v"}
}

proc time_ring::edge {symbol} {
    expr {$symbol eq "^" ? "rise" : "fall"}
}

# ------------------------------------------------------------------------------
# Reduced nets
# ------------------------------------------------------------------------------
# Every *R_NET of a SPEF file as {name driver pi {C2 R C1} loads {{pin
# delay} ...}}, with sta's pin names and values in s, F and ohm
proc time_ring::reduced {path} {
    variable scales
    set stream [open $path]
    set text [read $stream]
    close $stream

    set delimiter :
    set units [dict create]
    set nets {}
    set net {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        switch -- $keyword {
            *DELIMITER {
                set delimiter [lindex $words 1]
            }
            *T_UNIT - *C_UNIT - *R_UNIT {
                lassign $words -> size word
                if {![string is double -strict $size] || ![dict exists $scales [string toupper $word]]} {
                    fail "$path line $number: unit \"$line\" is not known"
                }
                dict set units $keyword [expr {$size * [dict get $scales [string toupper $word]]}]
            }
            *R_NET {
                if {[dict size $net]} {
                    fail "$path line $number: *R_NET [dict get $net name] has no *END"
                }
                set net [dict create name [lindex $words 1] line $number loads {}]
            }
            *DRIVER - *CELL - *LOADS - *C2_R1_C1 - *RC - *END {
                if {![dict size $net]} {
                    continue
                }
                switch -- $keyword {
                    *DRIVER {
                        dict set net driver [pin_name [lindex $words 1] $delimiter]
                    }
                    *C2_R1_C1 {
                        set values [lrange $words 1 end]
                        if {[llength $values] != 3 || [llength [lmap value $values {
                                expr {[string is double -strict $value] ? $value : [continue]}}]] != 3} {
                            fail "$path line $number: \"$line\" is not three numbers"
                        }
                        dict set net pi [lmap value $values scale {*C_UNIT *R_UNIT *C_UNIT} {
                            expr {$value * [unit $units $scale $path]}
                        }]
                    }
                    *RC {
                        lassign $words -> load delay
                        if {[llength $words] != 3 || ![string is double -strict $delay]} {
                            fail "$path line $number: \"$line\" is not a load and its Elmore delay"
                        }
                        dict lappend net loads [list [pin_name $load $delimiter] \
                            [expr {$delay * [unit $units *T_UNIT $path]}]]
                    }
                    *END {
                        foreach key {driver pi} {
                            if {![dict exists $net $key]} {
                                fail "$path: *R_NET [dict get $net name] (line [dict get $net line]) has no $key"
                            }
                        }
                        if {![llength [dict get $net loads]]} {
                            fail "$path: *R_NET [dict get $net name] (line [dict get $net line]) has no *RC load"
                        }
                        lappend nets $net
                        set net {}
                    }
                }
            }
            default {
                if {[dict size $net] && $keyword ne ""} {
                    fail "$path line $number: \"$line\" is not known inside *R_NET [dict get $net name]"
                }
            }
        }
    }
    if {[dict size $net]} {
        fail "$path: *R_NET [dict get $net name] (line [dict get $net line]) has no *END"
    }
    return $nets
}

proc time_ring::unit {units keyword path} {
    if {![dict exists $units $keyword]} {
        fail "$path has no $keyword"
    }
    dict get $units $keyword
}

# A SPEF pin (instance, delimiter, pin) or port as sta names it
proc time_ring::pin_name {name delimiter} {
    set at [string last $delimiter $name]
    if {$at < 0} {
        return $name
    }
    return "[string range $name 0 $at-1]/[string range $name $at+1 end]"
}

# sta 3.1.0 keeps an *R_NET pi for the rising output edge of the max
# analysis only, and a falling output then sees its load pins alone. Every
# reduced net is set again for both edges of both analyses, which
# sta::set_pi_model and sta::set_elmore do without -min or -max, and read
# back with find_pi_elmore and find_elmore.
proc time_ring::set_reduced {nets} {
    foreach net $nets {
        set driver [dict get $net driver]
        lassign [dict get $net pi] c2 rpi c1
        sta::set_pi_model $driver [sta::capacitance_sta_ui $c2] [sta::resistance_sta_ui $rpi] \
            [sta::capacitance_sta_ui $c1]
        foreach load [dict get $net loads] {
            sta::set_elmore $driver [lindex $load 0] [sta::time_sta_ui [lindex $load 1]]
        }
    }

    # Read back
    foreach net $nets {
        set driver [sta::get_port_pin_error driver [dict get $net driver]]
        foreach rf {rise fall} {
            foreach min_max {min max} {
                set found [sta::find_pi_elmore $driver $rf $min_max]
                if {[llength $found] != 3} {
                    fail "net [dict get $net name] has no pi for $rf $min_max after sta::set_pi_model"
                }
                foreach value $found expected [dict get $net pi] {
                    if {![same $value $expected]} {
                        fail "net [dict get $net name] reads back the pi {$found} for $rf $min_max, not {[dict get $net pi]}"
                    }
                }
                foreach load [dict get $net loads] {
                    lassign $load name expected
                    set value [sta::find_elmore $driver [sta::get_port_pin_error load $name] $rf $min_max]
                    if {$value eq "" || ![same $value $expected]} {
                        fail "net [dict get $net name] reads back the Elmore delay \"$value\" at $name for $rf $min_max, not $expected"
                    }
                }
            }
        }
    }
}

# sta holds parasitics in single precision
proc time_ring::same {value expected} {
    expr {abs($value - $expected) <= abs($expected) * 2.0 ** -23}
}

# ------------------------------------------------------------------------------
# Launches
# ------------------------------------------------------------------------------
proc time_ring::slew {pin edge} {
    [lindex [$pin vertices] 0] slew $edge max
}

# The path from the port in at a launch edge to the port out as {in
# ARRIVAL out ARRIVAL rows ROWS}, a row per stage with its input and output
# pins, edges and arrivals and its far end: the next stage's input pin, or
# for the last stage the pin of the first stage's copy
proc time_ring::launch {edge} {
    variable port_in
    variable port_out
    set ends [find_timing_paths -unconstrained -path_delay max -${edge}_from [get_ports $port_in] \
        -to [get_ports $port_out]]
    if {[llength $ends] != 1} {
        fail "[llength $ends] paths from $port_in [symbol $edge] to $port_out, not one"
    }
    set points [lmap point [get_property [lindex $ends 0] points] {
        list [$point pin] [edge [$point edge]] [$point arrival]
    }]
    if {[get_full_name [lindex $points 0 0]] ne $port_in || [get_full_name [lindex $points end 0]] ne $port_out} {
        fail "the path of the $edge launch runs from [get_full_name [lindex $points 0 0]] to [get_full_name [lindex $points end 0]]"
    }

    set rows {}
    for {set k 1} {$k < [llength $points] - 1} {incr k} {
        lassign [lindex $points $k] in_pin in_edge in_arrival
        lassign [lindex $points $k+1] out_pin out_edge out_arrival
        if {[$in_pin is_top_level_port] || [$out_pin is_top_level_port]
                || [get_property $in_pin direction] ne "input" || [get_property $out_pin direction] ne "output"
                || [$in_pin instance] ne [$out_pin instance]} {
            continue
        }
        set instance [$in_pin instance]
        lappend rows [dict create inst [get_full_name $instance] cell [get_property $instance ref_name] \
            pin [get_property $in_pin lib_pin_name] output [get_property $out_pin lib_pin_name] \
            in_edge $in_edge out_edge $out_edge slew [slew $in_pin $in_edge] \
            in_arrival $in_arrival out_arrival $out_arrival next [lindex $points $k+2]]
    }
    if {![llength $rows]} {
        fail "the path of the $edge launch passes no stage"
    }

    # Far ends
    set copy [dict get [lindex $rows 0] inst]_copy/[dict get [lindex $rows 0] pin]
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        set row [lindex $rows $k]
        lassign [dict get $row next] pin far_edge far_arrival
        if {$k == $count - 1} {
            lassign [copy_end $copy $row $edge] pin far_edge far_arrival
        } elseif {[$pin is_top_level_port] || [get_full_name [$pin instance]] ne [dict get [lindex $rows $k+1] inst]} {
            fail "stage [dict get $row inst] of the $edge launch drives [get_full_name $pin], not the next stage"
        }
        lset rows $k [dict replace [dict remove $row next] far_pin [get_full_name $pin] \
            far_arrival $far_arrival far_slew [slew $pin $far_edge]]
    }
    dict create in [lindex $points 0 2] out [lindex $points end 2] rows $rows
}

# The copy of the first stage hangs off the closing net beside the port
# out, so its arrival is taken from its vertex. The worst arrival there
# must come from this launch through the last stage's output.
proc time_ring::copy_end {name row launch} {
    variable port_in
    set pin [get_pins -quiet $name]
    if {[llength $pin] != 1} {
        fail "the opened ring has no pin $name"
    }
    set edge [dict get $row out_edge]
    set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] $edge max]
    if {$path eq "NULL"} {
        fail "$name has no $edge arrival"
    }
    set pins [lmap found [$path pins] {get_full_name $found}]
    set start [$path start_path]
    if {[lindex $pins 1] ne "[dict get $row inst]/[dict get $row output]" || [lindex $pins end] ne $port_in
            || [edge [$start edge]] ne $launch} {
        fail "the worst $edge arrival at $name comes from $port_in [$start edge] through [lindex $pins 1],\
            not from the $launch launch through [dict get $row inst]/[dict get $row output]"
    }
    list $pin $edge [$path arrival]
}

# ------------------------------------------------------------------------------
# Port slew
# ------------------------------------------------------------------------------
# One pass of irpec::stages::iterate: both launches at the port slews
# {rise S fall S}, and the slews that come back at the copy's pin by the
# edge that they reach it with
proc time_ring::pass {slews} {
    variable port_in
    foreach edge {rise fall} {
        set_input_transition -$edge [sta::time_sta_ui [dict get $slews $edge]] [get_ports $port_in]
    }
    set result [dict create]
    set back [dict create]
    foreach edge {rise fall} {
        set timed [launch $edge]
        dict set result $edge $timed
        set last [lindex [dict get $timed rows] end]
        dict set back [dict get $last out_edge] [dict get $last far_slew]
    }
    list $back $result
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
proc time_ring::reports {result} {
    variable digits
    variable port_in
    variable port_out
    foreach edge {rise fall} {
        puts "path $edge"
        report_checks -unconstrained -path_delay max -${edge}_from [get_ports $port_in] -to [get_ports $port_out] \
            -format full -fields {slew cap input_pins} -digits $digits
    }

    # report_dcalc prints every timing group of the arc with no when text,
    # so irpec picks the group by the path's arc delay.
    set rise_rows [dict get $result rise rows]
    set fall_rows [dict get $result fall rows]
    if {[lmap row $rise_rows {list [dict get $row inst] [dict get $row pin]}]
            ne [lmap row $fall_rows {list [dict get $row inst] [dict get $row pin]}]} {
        fail "the rising and the falling launch pass different stages"
    }
    foreach row $rise_rows {
        set inst [dict get $row inst]
        puts "dcalc $inst [dict get $row pin] [dict get $row output]"
        report_dcalc -from $inst/[dict get $row pin] -to $inst/[dict get $row output] -digits $digits
        puts "dcalc end"
    }
}

# Times in s, as sta holds them
proc time_ring::table {ring corner form count slews result} {
    set lines [list "# time_ring.tcl, times in s" \
        [format "%-8s %s" ring $ring] [format "%-8s %s" corner $corner] [format "%-8s %s" form $form] \
        [format "%-8s %d" passes $count] \
        [format "%-8s rise %.9g fall %.9g" port [dict get $slews rise] [dict get $slews fall]]]
    foreach edge {rise fall} {
        lappend lines [format "%-8s %-4s %.9g %.9g" launch $edge [dict get $result $edge in] [dict get $result $edge out]]
    }
    lappend lines "# stage launch inst cell pin output in_edge out_edge slew in_arrival out_arrival far_pin far_arrival far_slew"
    foreach edge {rise fall} {
        foreach row [dict get $result $edge rows] {
            lappend lines [format "%-8s %-4s %-8s %-16s %-4s %-4s %-4s %-4s %.9g %.9g %.9g %-12s %.9g %.9g" stage $edge \
                {*}[lmap key {inst cell pin output in_edge out_edge slew in_arrival out_arrival far_pin far_arrival far_slew} {
                    dict get $row $key
                }]]
        }
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
# Path decks
# ------------------------------------------------------------------------------
# write_path_spice of both launches at the port slews of the last pass.
# sta takes the file as a stem and writes FOLDER/path_EDGE_1.sp beside its
# subcircuits.
proc time_ring::path_decks {folder} {
    variable port_in
    variable port_out
    foreach edge {rise fall} {
        write_path_spice -path_args [list -unconstrained -path_delay max -${edge}_from $port_in -to $port_out] \
            -spice_file [file join $folder path_$edge] -lib_subckt_file [setting IRPEC_SUBCKTS] \
            -model_file [setting IRPEC_MODELS] -power VDD -ground VSS -simulator ngspice
    }
}

# ------------------------------------------------------------------------------
# SDF read-back
# ------------------------------------------------------------------------------
proc time_ring::read_back {} {
    read_liberty [setting IRPEC_LIBERTY]
    read_verilog [setting IRPEC_NETLIST]
    link_design [setting IRPEC_DESIGN]
    read_sdf [setting IRPEC_SDF_READ]
    report_annotated_delay
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
proc time_ring::main {} {
    variable digits
    if {[info exists ::env(IRPEC_SDF_READ)]} {
        read_back
        return
    }
    set form [setting IRPEC_FORM]
    if {$form ni {dnet rnet}} {
        fail "IRPEC_FORM is $form, not dnet or rnet"
    }
    set start [setting IRPEC_SLEW]
    if {![string is double -strict $start] || $start <= 0} {
        fail "IRPEC_SLEW is $start, not a slew in s"
    }
    uplevel #0 [list source [file join [file dirname [file dirname [file normalize [info script]]]] lib irpec stages.tcl]]

    read_liberty [setting IRPEC_LIBERTY]
    read_verilog [setting IRPEC_NETLIST]
    link_design [setting IRPEC_DESIGN]
    set spef [setting IRPEC_SPEF]
    read_spef $spef
    set nets [reduced $spef]
    if {$form eq "rnet" && ![llength $nets]} {
        fail "$spef holds no *R_NET, so it is not the reduced form"
    }
    if {$form eq "dnet" && [llength $nets]} {
        fail "$spef holds [llength $nets] *R_NET, so it is not the *D_NET form"
    }
    set_reduced $nets
    puts "time_ring: [llength $nets] reduced nets set again for both edges"

    lassign [irpec::stages::iterate time_ring::pass [dict create rise $start fall $start]] result count slews
    puts [format "time_ring: %d passes, port slew rise %.9g s, fall %.9g s" $count [dict get $slews rise] \
        [dict get $slews fall]]
    reports $result
    if {[info exists ::env(IRPEC_SDF)]} {
        write_sdf -digits $digits -no_timestamp $::env(IRPEC_SDF)
    }
    if {[info exists ::env(IRPEC_PATH_SPICE)]} {
        path_decks $::env(IRPEC_PATH_SPICE)
    }

    set path [setting IRPEC_TABLE]
    set partial $path.[pid].partial
    set stream [open $partial w]
    puts $stream [table [setting IRPEC_RING] [setting IRPEC_CORNER] $form $count $slews $result]
    close $stream
    file rename -force $partial $path
}

if {[catch time_ring::main message]} {
    time_ring::fail [regsub {^Error(?: [0-9]+)?: } $message {}]
}
exit 0
