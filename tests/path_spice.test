# ------------------------------------------------------------------------------
# path_spice.test    write_path_spice decks: subcircuits, models and runs
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set path_scratch [file join $root build test path_spice]
file delete -force $path_scratch
file mkdir $path_scratch
set path_cases [file join $root tests cases path_spice]
set typ [irpec::kit::corner typ_1p20V_25C]

# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------
test path_spice-models-1.0 {every corner's model file sets its own section and temperature} -body {
    set wrong {}
    foreach name [irpec::kit::corner_names] {
        set corner [irpec::kit::corner $name]
        set path [irpec::path_spice::write_models $name [file join $::path_scratch models $name]]
        set found [irpec::path_spice::check_models $path $name]
        if {[dict get $found section] ne [dict get $corner section] || [dict get $found temp] != [dict get $corner temp]} {
            lappend wrong $name
        }
    }
    list [llength [irpec::kit::corner_names]] $wrong
} -result {9 {}}

proc model_file {name text} {
    irpec::write_file [file join $::path_scratch $name] $text
}

test path_spice-models-1.1 {a model file without .temp fails} -body {
    irpec::path_spice::read_models [model_file no_temp.sp ".lib \"models.lib\" mos_tt\n"]
} -returnCodes error -match glob -result {path_spice: * sets no temperature}

test path_spice-models-1.2 {a model file without its section fails} -body {
    irpec::path_spice::read_models [model_file no_lib.sp ".temp 25\n"]
} -returnCodes error -match glob -result {path_spice: * sets no process section}

test path_spice-models-1.3 {the fast cold corner's file checked as the slow hot corner fails} -body {
    set path [irpec::path_spice::write_models fast_1p32V_m40C [file join $::path_scratch models fast_1p32V_m40C]]
    irpec::path_spice::check_models $path slow_1p08V_125C
} -returnCodes error -match glob -result {path_spice: * sets mos_ff at -40 C, where slow_1p08V_125C is mos_ss at 125 C}

test path_spice-models-1.4 {a line that is neither .lib nor .temp fails with its number} -body {
    irpec::path_spice::read_models [model_file garbled.sp ".lib \"models.lib\" mos_tt\n.temp 25\n.param x=1\n"]
} -returnCodes error -match glob -result {path_spice: line 3 of * is not a .lib or .temp line: .param x=1}

# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------
test path_spice-subckt-1.0 {after every device statement a comment that names the cell, the devices as they were} -body {
    irpec::path_spice::subckt_text [irpec::read_file [file join $::path_cases two_cells.sp]] {cell_b cell_a} two_cells.sp
} -result {.subckt cell_b Y A B VDD VSS
* pull-down
XN0 net1 A VSS VSS sg13_lv_nmos
+ w=740.00n l=130.00n ng=1 m=1
* cell_b
XN1 Y B net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
* cell_b
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* cell_b
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* cell_b
.ends

.subckt cell_a Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
* cell_a
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
* cell_a
.ends}

# The scanner of sta 3.1.0 as it reads a cell: lines that start with + join
# the statement before them, and an X statement calls the subcircuit named
# by the last word of the line that ends it
proc scanned_calls {text cell} {
    set calls {}
    set inside 0
    set statement ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell}]
            continue
        }
        if {[string index $line 0] eq "+"} {
            append statement [string range $line 1 end]
            continue
        }
        if {[string tolower [string index $statement 0]] eq "x"} {
            lappend calls [lindex $words end]
        }
        set statement $line
        if {[string match .ends* $line]} {
            break
        }
    }
    lsort -unique $calls
}

test path_spice-subckt-1.1 {the kit's six cells: the scanner finds only the cell itself, and the kit's lines are kept} -body {
    set cells $irpec::characterise::default_cells
    set netlist [irpec::kit::path netlist]
    set text [irpec::path_spice::subckt_text [irpec::read_file $netlist] $cells $netlist]
    set kit [irpec::read_file $netlist]
    set found {}
    foreach cell $cells {
        set calls [scanned_calls $text $cell]
        set ours [lsearch -all -inline -not -exact [split [irpec::path_spice::subckt_text $kit [list $cell] kit] \n] "* $cell"]
        set from [string first ".subckt $cell " $kit]
        set block [string range $kit $from [expr {[string first .ends $kit $from] + 4}]]
        lappend found [expr {$calls eq [list $cell] && [join $ours \n] eq $block}]
    }
    list [scanned_calls [irpec::read_file $netlist] sg13g2_inv_1] $found
} -result {{.ends m=1} {1 1 1 1 1 1}}

test path_spice-subckt-2.0 {a line in a cell that is no subcircuit call fails with its number} -body {
    set text [string map {"XP1 Y B VDD VDD" "R1 Y B 1k\nXP1 Y B VDD VDD"} [irpec::read_file [file join $::path_cases two_cells.sp]]]
    irpec::path_spice::subckt_text $text {cell_b} garbled.sp
} -returnCodes error -result {path_spice: line 15 of garbled.sp in cell_b is not a subcircuit call: R1 Y B 1k}

test path_spice-subckt-2.1 {a continuation line with no device line before it fails} -body {
    irpec::path_spice::subckt_text ".subckt cell_c Y A VDD VSS\n+ w=1u\n.ends\n" {cell_c} loose.sp
} -returnCodes error -result {path_spice: line 2 of loose.sp continues no device line: + w=1u}

test path_spice-subckt-2.2 {a cell with no .ends, and a cell the netlist lacks, fail} -body {
    list [catch {irpec::path_spice::subckt_text ".subckt cell_c Y A VDD VSS\nXN0 Y A VSS VSS n m=1\n" {cell_c} open.sp} one] $one \
        [catch {irpec::path_spice::subckt_text [irpec::read_file [file join $::path_cases two_cells.sp]] {cell_d} two_cells.sp} two] $two
} -result {1 {path_spice: cell_c in open.sp has no .ends} 1 {path_spice: two_cells.sp defines no cell_d}}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
test path_spice-rewrite-1.0 {the .tran line at the new step, the .print line out and the path measures in} -body {
    set text [irpec::path_spice::rewrite [irpec::read_file [file join $::path_cases no_crossing.sp]] 2e-12 $::typ rise fall]
    lmap pattern {{^\.tran 2e-12 2e-10$} {^\.print} {^meas tran path_in when v\(in\)=0\.6 rise=1$} {^meas tran path_out when v\(out\)=0\.6 fall=1$}} {
        regexp -line -- $pattern $text
    }
} -result {1 0 1 1}

test path_spice-rewrite-1.1 {a deck with two .tran lines, or none, fails} -body {
    set text [irpec::read_file [file join $::path_cases no_crossing.sp]]
    list [catch {irpec::path_spice::rewrite [string map {".tran 1e-13 2e-10" ".tran 1e-13 2e-10\n.tran 1e-13 2e-10"} $text] 2e-12 $::typ rise fall} one] $one \
        [catch {irpec::path_spice::rewrite [string map {".tran 1e-13 2e-10" ""} $text] 2e-12 $::typ rise fall} two] $two
} -result {1 {path_spice: the deck has 2 .tran and 1 .print lines, not one of each} 1 {path_spice: the deck has 0 .tran and 1 .print lines, not one of each}}

# Points of the port's PWL source as {time voltage}
proc port_points {text} {
    set points {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^v\S+ in 0 pwl\($} $line]} {
            set inside 1
        } elseif {$inside && $line eq "+)"} {
            return $points
        } elseif {$inside} {
            lappend points [lrange [regexp -all -inline {\S+} [string range $line 1 end]] 0 1]
        }
    }
    error "no PWL source at the port in"
}

# no_crossing.sp with its first two source points replaced
proc source_case {points} {
    string map [list "+0.000e+00 0.000e+00\n+2.500e-11 1.200e+00\n" $points] [irpec::read_file [file join $::path_cases no_crossing.sp]]
}

test path_spice-rewrite-2.0 {a point at the level of the one before it that does not come later is dropped} -body {
    lmap points [list "+0.000e+00 0.000e+00\n+0.000e+00 0.000e+00\n+2.500e-11 1.200e+00\n" \
            "+0.000e+00 0.000e+00\n+2.500e-11 1.200e+00\n+2.400e-11 1.200e+00\n"] {
        port_points [irpec::path_spice::rewrite [source_case $points] 2e-12 $::typ rise fall]
    }
} -result {{{0.000e+00 0.000e+00} {2.500e-11 1.200e+00} {2.000e-10 1.200e+00}} {{0.000e+00 0.000e+00} {2.500e-11 1.200e+00} {2.000e-10 1.200e+00}}}

test path_spice-rewrite-2.1 {a repeated time at another level fails, and a time 1 fs later passes} -body {
    list [catch {irpec::path_spice::rewrite [source_case "+0.000e+00 0.000e+00\n+0.000e+00 6.000e-03\n+2.500e-11 1.200e+00\n"] 2e-12 $::typ rise fall} one] $one \
        [llength [port_points [irpec::path_spice::rewrite [source_case "+0.000e+00 0.000e+00\n+1.000e-15 6.000e-03\n+2.500e-11 1.200e+00\n"] 2e-12 $::typ rise fall]]]
} -result {1 {path_spice: the deck's source v1 does not rise in time from 0.000e+00 to 0.000e+00 s} 4}

test path_spice-rewrite-2.2 {a time that falls back fails} -body {
    irpec::path_spice::rewrite [source_case "+0.000e+00 0.000e+00\n+2.500e-11 6.000e-01\n+2.400e-11 1.200e+00\n"] 2e-12 $::typ rise fall
} -returnCodes error -result {path_spice: the deck's source v1 does not rise in time from 2.500e-11 to 2.400e-11 s}

test path_spice-rewrite-2.3 {a source line that is no point, and a source without its end, fail} -body {
    set text [irpec::read_file [file join $::path_cases no_crossing.sp]]
    list [catch {irpec::path_spice::rewrite [string map {"+2.500e-11 1.200e+00" "+2.500e-11 1.2V"} $text] 2e-12 $::typ rise fall} one] $one \
        [catch {irpec::path_spice::rewrite [string range $text 0 [string first "+)" $text]-2] 2e-12 $::typ rise fall} two] $two
} -result {1 {path_spice: the deck's source v1 holds a line that is no point: +2.500e-11 1.2V} 1 {path_spice: the deck's source v1 has no end}}

test path_spice-rewrite-2.4 {a measure with a share of the supply is set at that level} -body {
    set text [irpec::path_spice::rewrite [irpec::read_file [file join $::path_cases no_crossing.sp]] 2e-12 $::typ rise fall \
        {{low in rise 0.2} {middle in rise}}]
    list [regexp -line {^meas tran low when v\(in\)=0\.24 rise=1$} $text] [regexp -line {^meas tran middle when v\(in\)=0\.6 rise=1$} $text]
} -result {1 1}

test path_spice-run-1.0 {a deck whose port out never switches fails its measure, and the deck is named} -body {
    set folder [file join $::path_scratch no_crossing]
    file mkdir $folder
    set deck [file join $folder no_crossing.sp]
    file copy -force [file join $::path_cases no_crossing.sp] $deck
    irpec::path_spice::run_deck $deck $::typ rise fall 2e-12
} -returnCodes error -match glob -result {path_spice: the deck */no_crossing/no_crossing.sp did not run to its measures: *}

# The source on one line passes the rewrite as it stands, so the repeated
# time reaches ngspice
test path_spice-run-1.1 {a deck whose source repeats a time fails on ngspice's warning} -body {
    set folder [file join $::path_scratch repeated_time]
    file mkdir $folder
    set text [irpec::read_file [file join $::path_cases no_crossing.sp]]
    set deck [irpec::write_file [file join $folder repeated_time.sp] [string map \
        [list "v1 in 0 pwl(\n+0.000e+00 0.000e+00\n+2.500e-11 1.200e+00\n+2.000e-10 1.200e+00\n+)" \
            "v1 in 0 pwl(0 0 0 0 2.5e-11 1.2 2e-10 1.2)"] $text]]
    irpec::path_spice::run_deck $deck $::typ rise fall 2e-12
} -returnCodes error -match glob -result {path_spice: the deck */repeated_time.sp did not run to its measures: measure: ngspice reports "Warning : voltage source v1 has non-increasing PWL time points." at line 1; *}

# ------------------------------------------------------------------------------
# Driver waveform
# ------------------------------------------------------------------------------
# The committed inv_1 result written by the project's Liberty writer with
# the test waveform, and the decks of both launches that sta writes for two
# inverters in a row at a port slew of 50 ps
set waveform_case [irpec::waveform::read [file join $root tests cases gate_edge.tcl] typ_1p20V_25C]
set port_slew 50e-12

proc pair_liberty {} {
    set result [string trim [regsub -all -line {^#.*$} [irpec::read_file [file join $::root tests cases driver_inv_1_typ.tcl]] {}]]
    irpec::liberty::library_text $::typ [list $result] $::waveform_case "" "irpec path_spice tests"
}

# A warning or error line of sta's log fails
proc pair_decks {name liberty_text} {
    set folder [file join $::path_scratch pair $name]
    file delete -force $folder
    file mkdir $folder
    set liberty [irpec::write_file [file join $folder pair.lib] $liberty_text\n]
    set subckts [irpec::path_spice::write_subckts {sg13g2_inv_1} [file join $folder cells.sp]]
    set models [irpec::path_spice::write_models typ_1p20V_25C $folder]
    set log [file join $folder sta.log]
    exec env IRPEC_LIBERTY=$liberty IRPEC_NETLIST=[file join $::root tests cases inv_wire_inv.v] \
        IRPEC_SLEW=[expr {$::port_slew / 1e-9}] IRPEC_SUBCKTS=$subckts IRPEC_MODELS=$models IRPEC_PATH_SPICE=$folder \
        sta -no_splash -no_init -exit [file join $::path_cases write_pair.tcl] < /dev/null >& $log
    foreach line [split [irpec::read_file $log] \n] {
        if {[regexp {^(Warning|Error)\y} $line]} {
            error "sta says \"$line\" (log $log)"
        }
    }
    dict create rise [file join $folder path_rise_1.sp] fall [file join $folder path_fall_1.sp]
}

# Points against the edge at the port slew, to the four digits that sta
# prints
proc holds_edge {points edge} {
    set vdd [dict get $::typ vdd]
    set edge_points [irpec::waveform::edge $::waveform_case [irpec::waveform::span [dict get $::typ attributes] $::port_slew]]
    set matched [expr {[llength $points] == [llength $edge_points]}]
    foreach point $points expected $edge_points {
        lassign $point time voltage
        lassign $expected exact share
        set level [expr {$edge eq "rise" ? $share * $vdd : (1.0 - $share) * $vdd}]
        set matched [expr {$matched && abs($time - $exact) <= 5e-4 * $exact && abs($voltage - $level) <= 5e-4 * $vdd}]
    }
    return $matched
}

proc rises {points} {
    set rising 1
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        set rising [expr {$rising && [lindex $later 0] > [lindex $earlier 0]}]
    }
    return $rising
}

# At 50 ps the edge ends 4.32 spans, 216 ps, into the deck, and sta ends
# the source at its stop time of 167 ps.
test path_spice-waveform-1.0 {sta writes its own point at zero, the edge's 19 points and its end, which comes before the edge's} -body {
    set decks [pair_decks named [pair_liberty]]
    lmap edge {rise fall} {
        set points [port_points [irpec::read_file [dict get $decks $edge]]]
        list [llength $points] [lmap point [lrange $points 0 1] {expr {[lindex $point 0] == 0}}] \
            [holds_edge [lrange $points 1 end-1] $edge] [expr {[lindex $points end 0] < [lindex $points end-1 0]}]
    }
} -result {{21 {1 1} 1 1} {21 {1 1} 1 1}}

test path_spice-waveform-1.1 {the deck as run holds the edge alone, and its times rise strictly} -body {
    set decks [pair_decks named [pair_liberty]]
    lmap edge {rise fall} {
        set points [port_points [irpec::path_spice::rewrite [irpec::read_file [dict get $decks $edge]] 2e-12 $::typ $edge $edge]]
        list [llength $points] [rises $points] [holds_edge $points $edge]
    }
} -result {{19 1 1} {19 1 1}}

test path_spice-waveform-1.2 {pins without the attributes, or naming a waveform the library lacks, give a ramp without a word} -body {
    set text [pair_liberty]
    set bare [regsub -all -line {^\s*driver_waveform_(rise|fall) : .*\n} $text {}]
    set misnamed [string map {"\"irpec_gate_edge\";\n      driver" "\"irpec_nokit_edge\";\n      driver"} $text]
    list [string equal $bare $text] [string equal $misnamed $text] \
        [lmap case [list [pair_decks bare $bare] [pair_decks misnamed $misnamed]] {
            llength [port_points [irpec::read_file [dict get $case rise]]]
        }]
} -result {0 0 {3 3}}

# The slew set on the port is 50 ps at a derate of 1, so the source's 20-80
# time in ngspice is 50 ps.
test path_spice-waveform-2.0 {in ngspice the port's 20-80 time is the port slew within 1%, both launches} -body {
    set decks [pair_decks named [pair_liberty]]
    lmap edge {rise fall} {
        set found [irpec::path_spice::run_deck [dict get $decks $edge] $::typ $edge $edge $irpec::closed::step \
            [list [list low in $edge 0.2] [list high in $edge 0.8]]]
        set slew [expr {abs([dict get $found high] - [dict get $found low])}]
        puts [format "path_spice-waveform-2.0: %s launch, port 20-80 %.4f ps for a slew of %.4f ps, %+.3f%%" $edge \
            [expr {$slew * 1e12}] [expr {$::port_slew * 1e12}] [expr {100.0 * ($slew - $::port_slew) / $::port_slew}]]
        expr {abs($slew - $::port_slew) <= 0.01 * $::port_slew}
    }
} -result {1 1}

# A log of ngspice 45 on a path deck of two inverters as sta 3.1.0 wrote it
# with the test waveform, its repeated point at zero left in
test path_spice-waveform-3.0 {a log with ngspice's warning of non-increasing PWL times fails, and passes without it} -body {
    set text [irpec::read_file [file join $::path_cases repeated_zero.txt]]
    set expected [dict create path {path_in path_out}]
    list [catch {irpec::measure::read_log $text $expected} message] $message \
        [catch {irpec::measure::read_log [regsub -line {^Warning : voltage source.*$} $text {}] $expected}]
} -result {1 {measure: ngspice reports "Warning : voltage source v1 has non-increasing PWL time points." at line 1} 0}

# ------------------------------------------------------------------------------
# Decks of a ring
# ------------------------------------------------------------------------------
# The decks of a ring at typ_1p20V_25C, timed by sta with the kit's Liberty
# of that corner on the ring's *D_NET file, which needs no characterisation
set ring_paths [dict create]
proc ring_paths {ring} {
    if {![dict exists $::ring_paths $ring]} {
        set folder [file join $::path_scratch $ring]
        set liberty [irpec::kit::shipped_lib typ_1p20V_25C]
        irpec::spef::write typ_1p20V_25C [list $ring] $folder $liberty
        set subckts [irpec::path_spice::write_subckts $irpec::characterise::default_cells [file join $folder cells.sp]]
        set models [irpec::path_spice::write_models typ_1p20V_25C $folder]
        dict set ::ring_paths $ring [irpec::path_spice::ring $ring typ_1p20V_25C $subckts $models \
            [file join $folder path] $liberty [file join $folder $ring.spef]]
    }
    dict get $::ring_paths $ring
}

test path_spice-step-1.0 {a deck at the closed ring's step lies within 0.5% of the same deck at the step that sta wrote} -body {
    set path [dict get [ring_paths bare] rise]
    set written [irpec::path_spice::run_deck [dict get $path deck] $::typ rise fall written]
    set share [expr {([dict get $path spice] - [dict get $written delay]) / [dict get $written delay]}]
    puts [format "path_spice-step-1.0: bare rise at 2 ps %.3f ps, at 0.1 ps %.3f ps, %+.4f%%" \
        [expr {[dict get $path spice] * 1e12}] [expr {[dict get $written delay] * 1e12}] [expr {100.0 * $share}]]
    expr {abs($share) <= 0.005}
} -result 1

# The first stage of the long_wire ring's decks against the same stage in
# the closed ring, with the deck's input set to the measured gate edge of
# the test cases at the ring's measured slew, in place of the source that
# sta wrote. That stage drives 0.5 mm, so its delay is the cell's into the
# wire. The bare ring's first stage drives 10 um, and its delay follows the
# shape of its input edge (doc/rings.rst, section 5).
proc first_stage {launch} {
    set path [dict get [ring_paths long_wire] $launch]
    set closed [irpec::closed::run long_wire typ_1p20V_25C [file join $::path_scratch long_wire closed] 7.9e-9]
    set out [expr {$launch eq "rise" ? "fall" : "rise"}]
    set ring [dict get [lindex [dict get $closed stages] 0] edges $out]

    # Port source
    set text [irpec::read_file [dict get $path deck]]
    set vdd [dict get $::typ vdd]
    set waveform [irpec::waveform::read [irpec::waveform::path typ_1p20V_25C] typ_1p20V_25C]
    set edge [irpec::waveform::edge $waveform [irpec::waveform::span [dict get $::typ attributes] [dict get $ring slew]]]
    set points [lmap point $edge {
        lassign $point time share
        format "+%.6e %.6e" $time [expr {$launch eq "rise" ? $share * $vdd : (1.0 - $share) * $vdd}]
    }]
    set open [string first "\nv1 in 0 pwl(\n" $text]
    set close [string first "\n+)\n" $text $open]
    if {$open < 0 || $close < 0} {
        error "the deck's port source is not where the test expects it"
    }
    set shaped [string replace $text [expr {$open + 14}] [expr {$close - 1}] [join $points \n]]
    set deck [file join [file dirname [dict get $path deck]] shaped_$launch.sp]
    irpec::write_file $deck $shaped

    set found [irpec::path_spice::run_deck $deck $::typ $launch [dict get {rise fall fall rise} $launch] 2e-12 \
        [list [list first s2/A $out]]]
    set alone [expr {[dict get $found first] - [dict get $found path_in]}]
    set share [expr {($alone - [dict get $ring delay]) / [dict get $ring delay]}]
    puts [format "path_spice-stage-1.0: long_wire %s launch, s1 %s: deck %.3f ps, closed ring %.3f ps at %.3f ps, %+.2f%%" \
        $launch $out [expr {$alone * 1e12}] [expr {[dict get $ring delay] * 1e12}] [expr {[dict get $ring slew] * 1e12}] \
        [expr {100.0 * $share}]]
    expr {abs($share) <= 0.05}
}

# Held by its row while the gate edge at the ring's slew misses the far end
# of the wire that feeds the first stage in the closed ring
set first_stage_listed [expr {[lsearch -index 0 [irpec::pending::rows [file join $root signoff pending]] irpec-test:path_spice_first_stage] >= 0}]
testConstraint firstStageMet [expr {!$first_stage_listed}]

test path_spice-stage-1.0 {the first stage of both decks against the closed ring at the same input slew, within 5%} -constraints firstStageMet -body {
    list [first_stage rise] [first_stage fall]
} -result {1 1}

cleanupTests
