# ------------------------------------------------------------------------------
# mapping.tcl    Yosys mapping of an adder to each Liberty
# ------------------------------------------------------------------------------
namespace eval irpec::mapping {
    variable design [file join $irpec::root tests cases adder4.v]
    variable top    adder4
}

# Names of the Liberty's cell groups
proc irpec::mapping::library_cells {liberty} {
    if {![file isfile $liberty] || ![file readable $liberty]} {
        error "mapping: cannot read Liberty $liberty"
    }
    set cells {}
    foreach {match name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)} [irpec::read_file $liberty]] {
        lappend cells $name
    }
    if {![llength $cells]} {
        error "mapping: no cell group in $liberty"
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Yosys script
# ------------------------------------------------------------------------------
# synth runs without its own abc, and abc runs strash, dc2 and map in place
# of its default script. Both defaults hold scorr, which warns on every
# combinational network, and any warning fails the check.
proc irpec::mapping::script {liberty design netlist} {
    variable top
    join [list \
        "read_verilog \"$design\"" \
        "read_liberty -lib \"$liberty\"" \
        "synth -top $top -flatten -noabc" \
        "abc -liberty \"$liberty\" -script +strash;dc2;map" \
        "opt_clean" \
        "stat -liberty \"$liberty\"" \
        "hierarchy -check -top $top" \
        "check -assert" \
        "write_verilog -noattr -noexpr \"$netlist\"" \
    ] \n
}

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
# Instance counts by cell type, in order of first use. Every line of the
# written netlist must take a known form, and it must hold exactly one module.
proc irpec::mapping::netlist_cells {text} {
    set counts [dict create]
    set modules 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [regexp {^/\*.*\*/$} $line]
            || [regexp {^(input|output|inout|wire|reg|assign)\s.*;$} $line]
            || [regexp {^\.\S+\(.*\),?$} $line] || $line in {");" endmodule}} {
            continue
        }
        if {[regexp {^module\s+\S+\s*\(.*\);$} $line]} {
            incr modules
        } elseif {[regexp {^(\\\S+|[A-Za-z_][\w$]*)\s+(#\(|(\\\S+|[A-Za-z_][\w$]*)\s*\()$} $line -> type]} {
            dict incr counts [string trimleft $type \\]
        } elseif {![regexp {^\)\s*(\\\S+|[A-Za-z_][\w$]*)\s*\($} $line]} {
            error "mapping: unparsed line $line_number of the netlist: $line"
        }
    }
    if {$modules != 1} {
        error "mapping: the netlist holds $modules modules, not one"
    }
    return $counts
}

# Every used cell must be a cell of the Liberty, and at least one is used
proc irpec::mapping::check_cells {counts cells} {
    set foreign {}
    foreach type [dict keys $counts] {
        if {$type ni $cells} {
            lappend foreign $type
        }
    }
    if {[llength $foreign]} {
        error "mapping: the netlist uses cells that are not in the Liberty: [join $foreign {, }]"
    }
    if {![dict size $counts]} {
        error "mapping: the netlist uses no cell"
    }
    return $counts
}

proc irpec::mapping::judge {log netlist cells} {
    if {![file readable $log]} {
        error "mapping: no Yosys log $log"
    }
    set lines [split [irpec::read_file $log] \n]

    # The first error is quoted ahead of the first warning
    foreach word {error warning} {
        set line [lsearch -inline -nocase -regexp $lines $word]
        if {$line ne ""} {
            error "mapping: Yosys reports \"[string trim $line]\" in $log"
        }
    }
    if {[lsearch -regexp $lines {^End of script\.}] < 0} {
        error "mapping: the Yosys log $log stops before the end of the script"
    }
    if {![file readable $netlist]} {
        error "mapping: no mapped netlist $netlist"
    }
    check_cells [netlist_cells [irpec::read_file $netlist]] $cells
}

proc irpec::mapping::summary {name counts} {
    set total 0
    set pairs {}
    foreach {type count} $counts {
        incr total $count
        lappend pairs [list $type $count]
    }
    set pairs [lsort -integer -decreasing -index 1 [lsort -index 0 $pairs]]
    format "map %s %d cells: %s" $name $total [join [lmap pair $pairs {join $pair " "}] ", "]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
proc irpec::mapping::run {liberty folder} {
    variable design
    set liberty [file normalize $liberty]
    set cells [library_cells $liberty]
    if {![file isfile $design] || ![file readable $design]} {
        error "mapping: cannot read the design $design"
    }
    if {[auto_execok yosys] eq ""} {
        error "mapping: yosys is not on PATH"
    }

    set folder [file normalize $folder]
    file mkdir $folder
    set log [file join $folder yosys.log]
    set netlist [file join $folder mapped.v]
    set console [file join $folder yosys.out]
    file delete -force $log $netlist $console
    set ys [irpec::write_file [file join $folder map.ys] [script $liberty $design $netlist]\n]

    # Yosys
    set status [catch {exec yosys -q -l $log -s $ys >& $console} message]

    # Under -q the console holds only warnings, errors and what abc prints
    # outside the log, so any line there fails. A console line missing from
    # the log often names the cause, so it joins the message.
    set printed [lsearch -all -inline -not -exact [lmap line [split [irpec::read_file $console] \n] {string trim $line}] ""]
    set logged [lmap line [split [expr {[file readable $log] ? [irpec::read_file $log] : ""}] \n] {string trim $line}]
    set unlogged ""
    foreach line $printed {
        if {$line ni $logged} {
            set unlogged $line
            break
        }
    }
    if {[catch {judge $log $netlist $cells} counts]} {
        if {$unlogged ne ""} {
            append counts ", and its console adds \"$unlogged\""
        }
        error $counts
    }
    if {$status} {
        error "mapping: Yosys failed ($message), see $log"
    }
    if {[llength $printed]} {
        error "mapping: Yosys prints \"[lindex $printed 0]\" on its console ($console)"
    }

    summary [file rootname [file tail $liberty]] $counts
}

# Corners of every written Liberty
proc irpec::mapping::written_corners {} {
    set paths [glob -nocomplain -types f -directory [file join $irpec::root build liberty] *.lib]
    if {![llength $paths]} {
        error "mapping: no Liberty under build/liberty"
    }
    lsort [lmap path $paths {file rootname [file tail $path]}]
}

# Every corner is tried, and the first failure does not stop the others
proc irpec::mapping::corners {names} {
    set failed {}
    foreach name $names {
        set liberty [file join $irpec::root build liberty $name.lib]
        if {[catch {run $liberty [file join $irpec::root build map $name]} message]} {
            puts stderr "map $name failed: $message"
            lappend failed $name
        } else {
            puts $message
        }
    }
    if {[llength $failed]} {
        error "mapping: [llength $failed] of [llength $names] corners failed: [join $failed {, }]"
    }
    return [llength $names]
}
