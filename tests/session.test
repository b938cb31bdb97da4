# ------------------------------------------------------------------------------
# session.test    one ngspice process per cell and corner
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

set session_folder    [file join $root build test session]
set session_corner    [irpec::kit::corner typ_1p20V_25C]
set session_grid      {slews {6e-12 1263e-12} loads {1e-15 180e-15 300e-15}}
set session_cell      [irpec::cells::cell sg13g2_inv_1]
set low_cell          [source [file join $root tests cases inv_1_low_estimate.tcl]]
set session_tolerance 0.001
file delete -force $session_folder
file mkdir $session_folder

# Scratch cache
set session_cache [file join $session_folder cache]
set session_cache_body [info body irpec::cache::folder]
proc irpec::cache::folder {} [list return $session_cache]

# Process count
# A script named ngspice at the front of PATH logs each start to the count
# file and then runs the real ngspice, so starts are counted outside irpec.
set real_ngspice [lindex [auto_execok ngspice] 0]
if {$real_ngspice eq ""} {
    error "session.test: no ngspice on PATH"
}
set wrapper_folder [file join $session_folder bin]
set count_file [file join $session_folder ngspice.count]
file mkdir $wrapper_folder
irpec::write_file [file join $wrapper_folder ngspice] \
    "#!/bin/sh\necho started >> '$count_file'\nexec '$real_ngspice' \"\$@\"\n"
file attributes [file join $wrapper_folder ngspice] -permissions 0755

proc wrap_ngspice {} {
    file delete -force $::count_file
    set ::saved_path $::env(PATH)
    set ::env(PATH) "$::wrapper_folder:$::saved_path"
}

proc unwrap_ngspice {} {
    set ::env(PATH) $::saved_path
}

proc started {} {
    if {![file exists $::count_file]} {
        return 0
    }
    llength [split [string trim [irpec::read_file $::count_file]] \n]
}

# Runs
proc session_run {cell name} {
    irpec::characterise::simulate $cell $::session_corner $::session_grid [file join $::session_folder $name]
}

proc session_result {name} {
    irpec::read_file [file join $::session_folder $name result.tcl]
}

proc cache_entries {} {
    llength [glob -nocomplain -directory $::session_cache *.meas]
}

# Entries compared, and the largest relative difference with its place
proc worst_difference {reference tables} {
    set count 0
    set worst 0.0
    set place ""
    dict for {state kinds} $reference {
        dict for {kind matrix} $kinds {
            set i 0
            foreach reference_row $matrix row [dict get $tables $state $kind] {
                set j 0
                foreach expected $reference_row value $row {
                    set difference [expr {abs($value - $expected) / abs($expected)}]
                    if {$difference >= $worst} {
                        set worst $difference
                        set place "state $state $kind ($i, $j)"
                    }
                    incr count
                    incr j
                }
                incr i
            }
        }
    }
    list $count $worst $place
}

# ------------------------------------------------------------------------------
# Process count
# ------------------------------------------------------------------------------
test session-process-1.0 {a fresh session starts exactly one ngspice process} -setup {
    wrap_ngspice
} -body {
    set line [session_run $session_cell fresh]
    list [started] [lrange $line end-1 end]
} -cleanup {
    unwrap_ngspice
} -result {1 {1 ngspice}}

test session-process-1.1 {the same deck again comes from the cache and starts none} -setup {
    wrap_ngspice
} -body {
    set line [session_run $session_cell fresh]
    list [started] [lrange $line end-1 end] [regexp {\mcached\M} $line]
} -cleanup {
    unwrap_ngspice
} -result {0 {0 ngspice} 1}

# ------------------------------------------------------------------------------
# Repeat branch
# ------------------------------------------------------------------------------
test session-repeat-1.0 {a low drive estimate repeats points inside one ngspice process} -setup {
    wrap_ngspice
} -body {
    set line [session_run $low_cell low]
    if {![regexp {(\d+) repeated} $line -> line_repeats]} {
        error "no repeat count in \"$line\""
    }
    set result_repeats [dict get [session_result low] repeated]
    list [started] [lrange $line end-1 end] [expr {$line_repeats > 0}] [expr {$result_repeats == $line_repeats}]
} -cleanup {
    unwrap_ngspice
} -result {1 {1 ngspice} 1 1}

test session-repeat-1.1 {every delay and slew within 0.1% of a run at the cell table's estimate} -body {
    session_run $session_cell reference
    lassign [worst_difference [dict get [session_result reference] tables] [dict get [session_result low] tables]] \
        count worst place
    list $count [expr {$worst < $session_tolerance ? "within" : "off by [format %.3f%% [expr {100 * $worst}]] at $place"}]
} -result {24 within}

# The low estimate repeats the points of the step check too, each at a
# quarter of its repeat's step, and a 6 ps point's repeat keeps the step
# floor of its slew
test session-repeat-1.2 {the finer points of the step check repeat at a quarter of the step, with the 6 ps floor} -body {
    set deck [irpec::read_file [file join $session_folder low session.sp]]
    set log [irpec::read_file [file join $session_folder low session.log]]
    set floors [lsort -unique [regexp -all -inline {if irpec_step lt [0-9.e-]+} $deck]]
    list [regexp {irpec-repeat fine\M} $log] [regexp {irpec-repeat fine_least\M} $log] \
        [regexp {let irpec_step = irpec_slew / 200} $deck] $floors
} -result {1 1 1 {{if irpec_step lt 1e-12} {if irpec_step lt 2.5e-13} {if irpec_step lt 6.25e-14}}}

# ------------------------------------------------------------------------------
# Failure inside the repeat branch
# ------------------------------------------------------------------------------
test session-failure-1.0 {a failed repeat measure names the deck and log and leaves nothing} -setup {
    rename irpec::characterise::repeat_branch irpec::characterise::repeat_branch_unchanged
    proc irpec::characterise::repeat_branch {cell corner point} {
        lreplace [repeat_branch_unchanged $cell $corner $point] end end \
            {meas tran never when v(y)=5 rise=1} end
    }
    set entries_before [cache_entries]
} -body {
    set folder [file join $session_folder failed]
    set code [catch {session_run $low_cell failed} message]
    list $code [string match {*never*} $message] \
        [expr {[string first "deck [file join $folder session.sp]" $message] >= 0}] \
        [expr {[string first "log [file join $folder session.log]" $message] >= 0}] \
        [file exists [file join $folder result.tcl]] [expr {[cache_entries] - $entries_before}]
} -cleanup {
    rename irpec::characterise::repeat_branch {}
    rename irpec::characterise::repeat_branch_unchanged irpec::characterise::repeat_branch
} -result {1 1 1 1 0 0}

# ------------------------------------------------------------------------------
# Settled start of each edge
# ------------------------------------------------------------------------------
# mux2_1 A0 falling with A1 and S low, at 951.9 ps and 1 fF at the fast
# corner. With the falling edge 1.1 ns after a rising one in the same
# transient, an internal node had not settled and the slew read 43.06 ps.
# The separate deck starts the edge from its operating point: a 1586.5 ps
# ramp, the 20-80 slew between 1.056 V and 0.264 V.
set settle_deck {* mux2_1 A0 falling edge from the operating point
.lib "@MODELS@" mos_ff
.include "@NETLIST@"
.temp -40

vvdd vdd 0 1.32
vvss vss 0 0
va1 a1 0 0
vs s 0 0
va0 a0 0 pwl(0 1.32 10p 1.32 1596.5p 0)
xdut x a0 a1 s vdd vss sg13g2_mux2_1
cload x 0 1f

.control
set num_threads=1
tran 1p 3n 0 1p
meas tran input when v(a0)=0.66 fall=1
meas tran middle when v(x)=0.66 fall=1
meas tran upper when v(x)=1.056 fall=1
meas tran lower when v(x)=0.264 fall=1
quit
.endc
.end
}

proc settle_separate {} {
    set folder [file join $::session_folder settle_separate]
    file mkdir $folder
    file copy -force [irpec::kit::path spiceinit] $folder
    irpec::write_file [file join $folder settle.sp] [string map [list \
        @MODELS@ [irpec::kit::path models] @NETLIST@ [irpec::kit::path netlist]] $::settle_deck]
    exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec ngspice -b settle.sp > settle.log 2>&1} sh $folder
    set log [file join $folder settle.log]
    set text [irpec::read_file $log]
    if {[regexp -line -nocase {^.*(error|failed).*$} $text line]} {
        error "ngspice reports \"$line\" in $log"
    }
    foreach name {input middle upper lower} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
            error "no $name in $log"
        }
        set $name $value
    }
    list [expr {$middle - $input}] [expr {$lower - $upper}]
}

test session-settle-1.0 {a falling edge starts from the settled state, as in a separate deck} -body {
    set corner [irpec::kit::corner fast_1p32V_m40C]
    irpec::characterise::simulate [irpec::cells::cell sg13g2_mux2_1] $corner \
        {slews {951.9e-12} loads {1e-15}} [file join $session_folder settle]
    set tables [dict get [session_result settle] tables 0]
    lassign [settle_separate] delay slew
    lmap written [list [lindex [dict get $tables delay_fall] 0 0] [lindex [dict get $tables slew_fall] 0 0]] \
            separate [list $delay $slew] {
        set error [expr {abs($written - $separate) / $separate}]
        expr {$error < 0.005 ? "within" : "off by [format %.2f%% [expr {100 * $error}]]"}
    }
} -result {within within}

proc irpec::cache::folder {} $session_cache_body
file delete -force $session_cache
cleanupTests
