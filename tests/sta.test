# ------------------------------------------------------------------------------
# sta.test    OpenSTA's timing of an opened ring and its SDF
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set sta_cases   [file join $root tests cases sta]
set sta_scratch [file join $root build test sta]
file delete -force $sta_scratch
file mkdir $sta_scratch

# The pair ring: s1 an xnor2 with B tied low, whose A arc has a default, a
# when B and a when !B group, and s2 a buffer closing onto s1's copy
set pair_liberty [file join $sta_cases when_groups.lib]
set pair_netlist [file join $sta_cases pair_open.v]

proc pair_run {form {sdf ""}} {
    set spef [file join $::sta_cases [expr {$form eq "dnet" ? "pair.spef" : "pair.rnet.spef"}]]
    irpec::sta::run pair case $form $::pair_liberty $::pair_netlist $spef [file join $::sta_scratch $form] $sdf
}

proc pair_log {form} {
    irpec::read_file [file join $::sta_scratch $form sta_$form.log]
}

# Both the chosen and the first printed block of the row's edges at stage s1
proc s1_blocks {form launch} {
    set log [file join $::sta_scratch $form sta_$form.log]
    set sections [irpec::sta::dcalc [irpec::read_file $log] $log]
    set table [irpec::sta::read_table [file join $::sta_scratch $form sta_$form.txt]]
    set row [lindex [dict get $table rows $launch] 0]
    set first ""
    foreach block [dict get $sections s1 blocks] {
        if {$first eq "" && [dict get $block from_edge] eq [dict get $row in_edge]
                && [dict get $block to_edge] eq [dict get $row out_edge]} {
            set first $block
        }
    }
    list [irpec::sta::pick [dict get $sections s1] $row 1e-9] $first
}

set pair_dnet [pair_run dnet]
set pair_rnet [pair_run rnet]

# ------------------------------------------------------------------------------
# Port slew loop
# ------------------------------------------------------------------------------
test sta-loop-1.0 {a run records the passes of irpec::stages::iterate, and each port slew agrees with the slew of its edge at the copy's pin} -body {
    set passes [dict get $pair_dnet passes]
    set logged [regexp -line "^time_ring: $passes passes, " [pair_log dnet]]
    set agree {}
    foreach launch {rise fall} {
        set last [lindex [dict get $pair_dnet launches $launch] end]
        set port [dict get $pair_dnet port [dict get $last out_edge]]
        lappend agree [expr {abs([dict get $last far_slew] - $port) / $port < $irpec::stages::agree}]
    }
    list [expr {$passes > 1 && $passes <= $irpec::stages::passes}] $logged $agree
} -result {1 1 {1 1}}

# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------
# report_dcalc prints the default group first, then when B and when !B. B
# is low, so the path times s1 on the when !B group, at about a third of
# the default's delay.
test sta-group-1.0 {the block taken at s1 is the when !B group that the path used, not the default printed first, on both launches} -body {
    lmap launch {rise fall} {
        lassign [s1_blocks dnet $launch] chosen first
        list [dict get $chosen group] [dict get $first group] \
            [expr {[dict get $chosen delay] < 0.5 * [dict get $first delay]}]
    }
} -result {{3 1 1} {3 1 1}}

test sta-group-1.1 {the row of s1 holds the Delay and Ceff of the when !B block} -body {
    lmap launch {rise fall} {
        lassign [s1_blocks dnet $launch] chosen
        set row [lindex [dict get $pair_dnet launches $launch] 0]
        list [expr {[format %.6f [expr {[dict get $row cell_delay] * 1e9}]] eq [dict get $chosen delay]}] \
            [expr {[format %.6f [expr {[dict get $row ceff] * 1e12}]] eq [lindex [dict get $chosen pi] 3]}]
    }
} -result {{1 1} {1 1}}

# ------------------------------------------------------------------------------
# Reduced nets
# ------------------------------------------------------------------------------
test sta-rnet-1.0 {every stage output of the reduced file is timed on the file's pi, on the falling edge too} -body {
    concat {*}[lmap launch {rise fall} {
        lmap row [dict get $pair_rnet launches $launch] {
            list [dict get $row out_edge] [format "%.6f %.6f %.6f" [expr {[dict get $row c2] * 1e12}] \
                [expr {[dict get $row rpi] / 1e3}] [expr {[dict get $row c1] * 1e12}]]
        }
    }]
} -result {{fall {0.004308 0.270400 0.007692}} {fall {0.004308 0.270400 0.007692}}\
    {rise {0.004308 0.270400 0.007692}} {rise {0.004308 0.270400 0.007692}}}

test sta-rnet-1.1 {a *D_NET file given as the reduced form fails} -body {
    irpec::sta::run pair case rnet $pair_liberty $pair_netlist [file join $sta_cases pair.spef] \
        [file join $sta_scratch swapped]
} -returnCodes error -match glob -result {sta: sta says "Error: time_ring: */pair.spef holds no \*R_NET, so it is not the reduced form" (log *)}

# ------------------------------------------------------------------------------
# report_dcalc text
# ------------------------------------------------------------------------------
test sta-dcalc-1.0 {a garbled report_dcalc line fails with its number and text} -body {
    set path [file join $sta_cases dcalc_garbled.txt]
    irpec::sta::dcalc [irpec::read_file $path] $path
} -returnCodes error -match glob -result {sta: */dcalc_garbled.txt line 39: report_dcalc line not understood: "Delay = 0.0689g1"}

test sta-dcalc-1.1 {a block cut before its Delay fails} -body {
    irpec::sta::dcalc [join {{dcalc s2 A Y} {Library: x} {Cell: buf_plain} {A ^ -> Y ^} {------- input_net_transition = 0.1}
        {|       total_output_net_capacitance = 0.01} {dcalc end}} \n] cut
} -returnCodes error -result {sta: cut line 4: the report_dcalc block A -> Y has no delay}

test sta-dcalc-1.2 {a report_dcalc section without its end fails} -body {
    irpec::sta::dcalc [join {{dcalc s2 A Y} {Library: x}} \n] open
} -returnCodes error -result {sta: open: the report_dcalc of s2 has no end}

test sta-table-1.0 {a garbled number in sta's table fails with the line} -body {
    irpec::sta::read_table [file join $sta_cases table_garbled.txt]
} -returnCodes error -match glob -result {sta: */table_garbled.txt line 11 is not understood: "stage *4.67414475e-1l 1.45181908e-10"}

# ------------------------------------------------------------------------------
# Matching a path arc to a block
# ------------------------------------------------------------------------------
# 0.100000 ns printed at six digits matches 0.099999 to 0.100001 ns
test sta-match-1.0 {a delay 0.99 of a printed unit off matches, 1.01 off does not, above and below} -body {
    lmap offset {0.99e-6 1.01e-6 -0.99e-6 -1.01e-6} {
        irpec::sta::matches 0.100000 [expr {(0.1 + $offset) * 1e-9}] 0.0 1e-9
    }
} -result {1 0 1 0}

test sta-match-1.1 {the float step of a 4 ns arrival widens the bound by 0.444e-6 ns} -body {
    lmap offset {1.43e-6 1.46e-6} {
        irpec::sta::matches 0.100000 [expr {(0.1 + $offset) * 1e-9}] 4e-9 1e-9
    }
} -result {1 0}

# s1's blocks of the row's edges with their delays set to the path's arc
# delay, so that every block matches
proc matching_blocks {groups} {
    set log [file join $::sta_scratch dnet sta_dnet.log]
    set sections [irpec::sta::dcalc [irpec::read_file $log] $log]
    set row [lindex [dict get [irpec::sta::read_table [file join $::sta_scratch dnet sta_dnet.txt]] rows rise] 0]
    set delay [format %.6f [expr {([dict get $row out_arrival] - [dict get $row in_arrival]) * 1e9}]]
    set section [dict get $sections s1]
    dict set section blocks [lmap block [dict get $section blocks] {
        if {[dict get $block from_edge] ne [dict get $row in_edge] || [dict get $block group] ni $groups} {
            continue
        }
        dict set block delay $delay
    }]
    list $section $row
}

test sta-pick-2.0 {where the default group and a state's group both match, the state's group is taken} -body {
    lassign [matching_blocks {1 3}] section row
    dict get [irpec::sta::pick $section $row 1e-9] group
} -result 3

# A fourth group as a copy of the third with another Ceff, so that two
# states' groups of the row's edges match
test sta-pick-2.1 {two states' groups that both match with different figures fail} -body {
    lassign [matching_blocks {1 3}] section row
    set third [lindex [dict get $section blocks] end]
    dict lappend section blocks [dict replace $third group 4 load 0.5]
    irpec::sta::pick $section $row 1e-9
} -returnCodes error -result {sta: stage s1: the path's A rise -> Y fall arc matches the report_dcalc groups 3, 4, which differ}

test sta-pick-1.0 {a path arc that matches no block fails with the stage named} -body {
    set log [file join $sta_scratch dnet sta_dnet.log]
    set sections [irpec::sta::dcalc [irpec::read_file $log] $log]
    set row [lindex [dict get [irpec::sta::read_table [file join $sta_scratch dnet sta_dnet.txt]] rows rise] 0]
    dict set row out_arrival [expr {[dict get $row out_arrival] + 2e-15}]
    irpec::sta::pick [dict get $sections s1] $row 1e-9
} -returnCodes error -match glob -result {sta: stage s1: the path's A rise -> Y fall arc of * matches no report_dcalc block (Delay *)}

# ------------------------------------------------------------------------------
# Program
# ------------------------------------------------------------------------------
test sta-program-1.0 {no sta on PATH fails with a clear message} -setup {
    set saved_path $env(PATH)
    file mkdir [file join $sta_scratch empty]
    set env(PATH) [file join $sta_scratch empty]
} -body {
    pair_run dnet
} -cleanup {
    set env(PATH) $saved_path
} -returnCodes error -result {sta: no sta on PATH, so OpenSTA cannot time the rings}

# ------------------------------------------------------------------------------
# SDF
# ------------------------------------------------------------------------------
set pair_sdf [file join $sta_scratch sdf pair.sdf]

test sta-sdf-1.0 {the pair's SDF reads back, and the IOPATH of s2 equals report_dcalc on both edges} -body {
    set result [pair_run dnet $pair_sdf]
    set checked [irpec::sta::check_sdf $pair_sdf $pair_liberty $pair_netlist pair_open $result s2 \
        [file join $sta_scratch sdf read.log]]
    lmap edge {rise fall} {expr {[dict get $checked $edge sdf] == [dict get $checked $edge dcalc]}}
} -result {1 1}

# The IOPATH of s2 moved by UNITS of its last printed digit
proc shifted_sdf {units} {
    set text [irpec::read_file $::pair_sdf]
    set rise [dict get [lindex [irpec::sta::iopath $text s2 A $::pair_sdf] 0] rise]
    set changed [format %.6f [expr {$rise + $units * 1e-6}]]
    set shifted [file join $::sta_scratch sdf shifted_$units.sdf]
    irpec::write_file $shifted [string map [list "::$rise)" "::$changed)"] $text]
}

test sta-sdf-1.1 {an IOPATH of s2 two printed units off report_dcalc fails} -body {
    set result [pair_run dnet $pair_sdf]
    irpec::sta::check_sdf [shifted_sdf 2] $pair_liberty $pair_netlist pair_open $result s2 [file join $sta_scratch sdf shifted.log]
} -returnCodes error -match glob -result {sta: the SDF IOPATH A of s2, rise *, differs from report_dcalc's *}

test sta-sdf-1.4 {one printed unit off, which the two roundings give, passes} -body {
    set result [pair_run dnet $pair_sdf]
    dict exists [irpec::sta::check_sdf [shifted_sdf 1] $pair_liberty $pair_netlist pair_open $result s2 \
        [file join $sta_scratch sdf shifted.log]] rise
} -result 1

test sta-sdf-1.2 {an SDF without the IOPATH of s2 fails} -body {
    irpec::sta::iopath "(DELAYFILE\n (TIMESCALE 1ns)\n (CELL\n  (INSTANCE s2)\n )\n)" s2 A nothing.sdf
} -returnCodes error -result {sta: nothing.sdf holds 0 IOPATH from s2/A, not one}

test sta-sdf-1.3 {an IOPATH without a max value fails} -body {
    irpec::sta::iopath "(DELAYFILE\n (TIMESCALE 1ns)\n (CELL\n  (INSTANCE s2)\n    (IOPATH A Y (0.1::) (0.2::0.2))\n )\n)" \
        s2 A empty.sdf
} -returnCodes error -result {sta: the IOPATH from s2/A in empty.sdf has no max value in 0.1::}

cleanupTests
