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

test path_spice-run-1.0 {a deck whose port out never switches fails its measure, and the deck is named} -body {
    set folder [file join $::path_scratch no_crossing]
    file mkdir $folder
    set deck [file join $folder no_crossing.sp]
    file copy -force [file join $::path_cases no_crossing.sp] $deck
    irpec::path_spice::run_deck $deck $::typ rise fall 2e-12
} -returnCodes error -match glob -result {path_spice: the deck */no_crossing/no_crossing.sp did not run to its measures: *}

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
# the closed ring, with the deck's input ramp set to the ring's measured
# slew. That stage drives 0.5 mm, so its delay is the cell's into the wire.
# The bare ring's first stage drives 10 um, and its delay follows the shape
# of its input edge, which a ramp does not have (doc/rings.rst, section 5).
proc first_stage {launch} {
    set path [dict get [ring_paths long_wire] $launch]
    set closed [irpec::closed::run long_wire typ_1p20V_25C [file join $::path_scratch long_wire closed] 7.9e-9]
    set out [expr {$launch eq "rise" ? "fall" : "rise"}]
    set ring [dict get [lindex [dict get $closed stages] 0] edges $out]

    set text [irpec::read_file [dict get $path deck]]
    set attributes [dict get $::typ attributes]
    set ramp [irpec::characterise::ramp $attributes [dict get $ring slew] $launch]
    set sloped [regsub {(pwl\(\n\+0\.000e\+00 [0-9.e+-]+\n\+)[0-9.e+-]+ } $text "\\1[format %.4e $ramp] "]
    if {$sloped eq $text} {
        error "the deck's input ramp is not where the test expects it"
    }
    set deck [file join [file dirname [dict get $path deck]] sloped_$launch.sp]
    irpec::write_file $deck $sloped
    set found [irpec::path_spice::run_deck $deck $::typ $launch [dict get {rise fall fall rise} $launch] 2e-12 \
        [list [list first s2/A $out]]]
    set alone [expr {[dict get $found first] - [dict get $found path_in]}]
    set share [expr {($alone - [dict get $ring delay]) / [dict get $ring delay]}]
    puts [format "path_spice-stage-1.0: long_wire %s launch, s1 %s: deck %.3f ps, closed ring %.3f ps at %.3f ps, %+.2f%%" \
        $launch $out [expr {$alone * 1e12}] [expr {[dict get $ring delay] * 1e12}] [expr {[dict get $ring slew] * 1e12}] \
        [expr {100.0 * $share}]]
    expr {abs($share) <= 0.05}
}

test path_spice-stage-1.0 {the first stage of both decks against the closed ring at the same input slew, within 5%} -body {
    list [first_stage rise] [first_stage fall]
} -result {1 1}

cleanupTests
