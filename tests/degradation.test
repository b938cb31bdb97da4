# ------------------------------------------------------------------------------
# degradation.test    line session, its check and OpenSTA's use of the tables
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set degradation_folder [file join $root build test degradation]
set degradation_corner [irpec::kit::corner typ_1p20V_25C]
set cases [file join $root tests cases]
file delete -force $degradation_folder
file mkdir $degradation_folder

# Scratch cache
set degradation_cache [file join $degradation_folder cache]
set degradation_cache_body [info body irpec::cache::folder]
proc irpec::cache::folder {} [list return $degradation_cache]

proc line_run {} {
    set corner $::degradation_corner
    irpec::degradation::simulate $corner [irpec::degradation::index] [file join $::degradation_folder line]
}

proc picoseconds {values} {
    lmap value $values {format %.2f [expr {$value * 1e12}]}
}

# ------------------------------------------------------------------------------
# Separate deck of 40 segments
# ------------------------------------------------------------------------------
# The line is written from the hand calculation of 1 mm of Metal2 at 0.20 um
# (515 ohm and 93.02 fF) and integrated with the trapezoidal rule, where the
# session has its own ladder and gear.
proc forty_segments {edge slew length} {
    set attributes [dict get $::degradation_corner attributes]
    set vdd [dict get $::degradation_corner vdd]
    set lower [expr {[dict get $attributes slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $attributes slew_upper_threshold_pct_$edge] / 100.0}]
    set derate [dict get $attributes slew_derate_from_library]
    set ramp [expr {$slew * $derate / ($upper - $lower)}]
    set resistance [expr {515.0 * $length / 1e-3}]
    set capacitance [expr {93.02e-15 * $length / 1e-3}]
    set elmore [expr {$resistance * $capacitance / 2}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd $lower $upper] : [list $vdd 0 $upper $lower]}] from to first second

    set lines [list "* forty segments of Metal2, $edge" \
        [format "vnear n0 0 pwl(0 %s 10p %s %.6g %s)" $from $from [expr {10e-12 + $ramp}] $to] \
        [format "c0 n0 0 %.6g" [expr {$capacitance / 80}]]]
    for {set k 1} {$k <= 40} {incr k} {
        lappend lines [format "r$k n[expr {$k - 1}] n$k %.6g" [expr {$resistance / 40}]]
        lappend lines [format "c$k n$k 0 %.6g" [expr {$capacitance / ($k < 40 ? 40 : 80)}]]
    }
    set step [expr {($slew + 2 * $elmore) / 400}]
    lappend lines ".option reltol=1e-4" ".control" "set num_threads=1" \
        [format "tran %.6g %.6g 0 %.6g" $step [expr {10e-12 + $ramp + 5 * $elmore}] $step] \
        [format "meas tran first when v(n40)=%.6g %s=1" [expr {$first * $vdd}] $edge] \
        [format "meas tran second when v(n40)=%.6g %s=1" [expr {$second * $vdd}] $edge] \
        quit .endc .end

    set folder [file join $::degradation_folder forty_$edge]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] $folder
    irpec::write_file [file join $folder forty.sp] [join $lines \n]\n
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec ngspice -b forty.sp > forty.log 2>&1} sh $folder
    set log [file join $folder forty.log]
    set text [irpec::read_file $log]
    if {[regexp -line -nocase {^.*(error|failed).*$} $text line]} {
        error "ngspice reports \"$line\" in $log"
    }
    foreach name {first second} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> $name]} {
            error "no $name in $log"
        }
    }
    expr {abs($second - $first) / $derate}
}

# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------
set line_index [irpec::degradation::index]
set line_size [list [llength [dict get $line_index slews]] [llength [dict get $line_index delays]]]

test degradation-session-1.0 {one ngspice process for the whole index of lib/irpec/grids.tcl, both edges} -body {
    lassign [line_run] result report
    list [lrange $report 0 1] [lrange $report end-3 end] \
        [llength [dict get $result slews]] [llength [dict get $result delays]]
} -result [list {session line} [list [expr [join $line_size *]] points 1 ngspice] {*}$line_size]

test degradation-session-1.1 {the same deck again comes from the cache} -body {
    lassign [line_run] result report
    list [regexp {\mcached\M} $report] [lrange $report end-1 end]
} -result {1 {0 ngspice}}

test degradation-session-1.2 {the written result is read back whole} -body {
    set line [irpec::degradation::read_result [file join $degradation_folder line result.tcl]]
    list [dict get $line corner] [llength [dict get $line tables rise]] [llength [lindex [dict get $line tables fall] 0]]
} -result [list typ_1p20V_25C {*}$line_size]

test degradation-session-1.3 {far-end slew is the table slew at the shortest length and never falls with length} -body {
    set rows 0
    foreach edge {rise fall} {
        foreach row [dict get $line tables $edge] slew [dict get $line slews] {
            set previous 0.0
            set rising [expr {abs([lindex $row 0] - $slew) < 0.01e-12}]
            foreach value $row {
                if {$value < $previous - 0.01e-12} {
                    set rising 0
                }
                set previous $value
            }
            incr rows $rising
        }
    }
    return $rows
} -result [expr {2 * [lindex $line_size 0]}]

# ------------------------------------------------------------------------------
# Own check against 40 segments and the hand calculation
# ------------------------------------------------------------------------------
# Entries near 3 mm and at the longest length
proc nearest {values target} {
    set best 0
    foreach value $values k [lsearch -all $values *] {
        if {abs($value - $target) < abs([lindex $values $best] - $target)} {
            set best $k
        }
    }
    return $best
}
set near_3mm [nearest [dict get $line lengths] 3e-3]
set longest [expr {[llength [dict get $line lengths]] - 1}]
set middle_slew [expr {[llength [dict get $line slews]] / 2}]

test degradation-check-1.0 {connect_delay of two lengths against the hand calculation, 23.95 ps times the length in mm squared} -body {
    lmap j [list $near_3mm $longest] {
        set millimetres [expr {[lindex [dict get $line lengths] $j] * 1e3}]
        set hand [expr {515.0 * 93.02e-15 / 2 * $millimetres * $millimetres}]
        expr {abs([lindex [dict get $line delays] $j] - $hand) < 1e-4 * $hand}
    }
} -result {1 1}

test degradation-check-1.1 {the longest length reaches past the 5 mm of the long-wire ring} -body {
    expr {[lindex [dict get $line lengths] end] >= 5e-3}
} -result 1

test degradation-check-1.2 {a rising entry (second slew, near 3 mm) is within 2% of a 40-segment deck} -body {
    set written [lindex [dict get $line tables rise] 1 $near_3mm]
    set separate [forty_segments rise [lindex [dict get $line slews] 1] [lindex [dict get $line lengths] $near_3mm]]
    set error [expr {abs($written - $separate) / $separate}]
    expr {$error < 0.02 ? "within" : "off by [format %.2f%% [expr {100 * $error}]]"}
} -result within

test degradation-check-1.3 {a falling entry (middle slew, longest length) is within 2% of a 40-segment deck} -body {
    set written [lindex [dict get $line tables fall] $middle_slew $longest]
    set separate [forty_segments fall [lindex [dict get $line slews] $middle_slew] [lindex [dict get $line lengths] $longest]]
    set error [expr {abs($written - $separate) / $separate}]
    expr {$error < 0.02 ? "within" : "off by [format %.2f%% [expr {100 * $error}]]"}
} -result within

test degradation-check-1.4 {the 40-segment deck tells a line of twice the R*C from the written entry} -body {
    set written [lindex [dict get $line tables rise] 1 $near_3mm]
    set separate [forty_segments rise [lindex [dict get $line slews] 1] [expr {sqrt(2) * [lindex [dict get $line lengths] $near_3mm]}]]
    expr {abs($written - $separate) / $separate > 0.02}
} -result 1

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
set garbled_line [file join $cases line_result_garbled.tcl]

proc line_case {name text} {
    irpec::write_file [file join $::degradation_folder $name.tcl] $text\n
}

test degradation-refused-1.0 {a corner without a line result is refused} -body {
    irpec::degradation::read_result [file join $degradation_folder nowhere result.tcl]
} -returnCodes error -match glob -result {degradation: no line result (*nowhere/result.tcl); run irpec line CORNER}

test degradation-refused-1.1 {an entry that is no number is refused} -body {
    irpec::degradation::read_result $garbled_line
} -returnCodes error -match glob -result {*fall entry 1.17z-10 is not a positive number*}

test degradation-refused-1.2 {the same case with the entry mended is read} -body {
    set mended [line_case mended [string map {1.17z-10 1.172e-10} [irpec::read_file $garbled_line]]]
    dict get [irpec::degradation::read_result $mended] tables fall
} -result {{3.115e-11 1.088e-10} {6.067e-11 1.172e-10}}

test degradation-refused-1.3 {a table short of a row is refused} -body {
    set short [string map {{rise {{3.115e-11 1.088e-10} {6.067e-11 1.172e-10}}} {rise {{3.115e-11 1.088e-10}}}} \
        [irpec::read_file $garbled_line]]
    irpec::degradation::read_result [line_case short $short]
} -returnCodes error -match glob -result {*rise table has 1 rows*}

test degradation-refused-1.4 {text that is no dictionary is refused} -body {
    irpec::degradation::read_result [line_case cut "corner typ_1p20V_25C layer"]
} -returnCodes error -match glob -result {degradation: garbled line result in */cut.tcl (not a dictionary)}

# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------
# Synthetic inv_1 and line whose table corners all differ (library units: ns, pF)
proc sta_inverter {} {
    set grid [dict create slews {20e-12 400e-12} loads {1e-15 300e-15}]
    set delay {{1e-11 2e-11} {3e-11 4e-11}}
    dict create cell sg13g2_inv_1 grid $grid arcs [irpec::cells::arcs sg13g2_inv_1] \
        tables [dict create 0 [dict create delay_rise $delay delay_fall $delay \
            slew_rise {{60e-12 300e-12} {90e-12 340e-12}} slew_fall {{50e-12 250e-12} {80e-12 290e-12}}]] \
        pincap {A {rise 3.2e-15 fall 3.5e-15}}
}

proc sta_line {} {
    dict create corner typ_1p20V_25C slews {20e-12 400e-12} delays {1e-12 500e-12} \
        tables {rise {{30e-12 250e-12} {410e-12 700e-12}} fall {{25e-12 300e-12} {420e-12 650e-12}}}
}

set sta_pi     {0.02 0.3 0.03}
set sta_elmore 0.2

proc sta_library {name line} {
    irpec::write_file [file join $::degradation_folder $name.lib] \
        [irpec::liberty::library_text $::degradation_corner [list [sta_inverter]] $line]\n
}

# Slews in ns by calculator: driver and load, rising then falling
proc sta_slews {liberty} {
    set output [exec env IRPEC_LIBERTY=$liberty IRPEC_NETLIST=[file join $::cases inv_wire_inv.v] \
        IRPEC_PI=$::sta_pi IRPEC_ELMORE=$::sta_elmore IRPEC_SLEW=0.1 \
        sta -no_splash -no_init -exit [file join $::root sta degradation.tcl] 2>@1]
    set slews [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            error "sta: $line"
        }
        if {[regexp {^slew (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> calculator a b c d]} {
            dict set slews $calculator [list $a $b $c $d]
        }
    }
    if {[dict size $slews] == 0} {
        error "sta printed no slews: $output"
    }
    return $slews
}

test degradation-sta-1.0 {OpenSTA and Yosys read the written tables with no warning} -body {
    set with_tables [sta_library with_tables [sta_line]]
    set yosys [exec yosys -q -p "read_liberty -lib $with_tables" 2>@1]
    set text [irpec::read_file $with_tables]
    list [regexp -all {(rise|fall)_transition_degradation \(irpec_degradation_2x2\)} $text] \
        [regexp {variable_1 : output_pin_transition;\s+variable_2 : connect_delay;\s+index_1 \("0.02, 0.4"\);\s+index_2 \("0.001, 0.5"\);} $text] \
        [regexp -nocase {warning} $yosys] [dict keys [sta_slews $with_tables]]
} -result {2 1 0 {arnoldi ccs_ceff dmp_ceff_elmore dmp_ceff_two_pole lumped_cap prima unit}}

test degradation-sta-1.1 {no delay calculator of sta 3.1.0 applies the tables to a pi and Elmore wire} -body {
    set with [sta_slews $with_tables]
    set without [sta_slews [sta_library without_tables ""]]
    lmap calculator [dict keys $with] {
        expr {[dict get $with $calculator] eq [dict get $without $calculator] ? $calculator : [continue]}
    }
} -result {arnoldi ccs_ceff dmp_ceff_elmore dmp_ceff_two_pole lumped_cap prima unit}

test degradation-sta-1.2 {the tables at the driver slew and Elmore delay would give a far-end slew 20% off dmp_ceff_elmore's} -body {
    set line [sta_line]
    lassign [dict get $with dmp_ceff_elmore] driver_rise load_rise driver_fall load_fall
    lmap edge {rise fall} driver [list $driver_rise $driver_fall] load [list $load_rise $load_fall] {
        set hand [expr {[irpec::table::lookup [dict get $line slews] [dict get $line delays] \
            [dict get $line tables $edge] [expr {$driver * 1e-9}] [expr {$sta_elmore * 1e-9}]] * 1e9}]
        expr {abs($hand - $load) / $load > 0.2}
    }
} -result {1 1}

proc irpec::cache::folder {} $degradation_cache_body
cleanupTests
