# ------------------------------------------------------------------------------
# pending.tcl    open items list
# ------------------------------------------------------------------------------
namespace eval irpec::pending {
    # Checks whose miss is an accuracy figure, which may never stand open
    variable accuracy {arcs reference spec goals}
}

# Rows as {key reason} pairs. A row needs a reason of three words or more.
proc irpec::pending::rows {path} {
    if {![file readable $path]} {
        error "pending: cannot read $path"
    }
    set text [irpec::read_file $path]
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason] || [llength [regexp -all -inline {\S+} $reason]] < 3} {
            error "pending: line $line_number of $path has no reason of three words or more"
        }
        if {![regexp {^[^:\s]+:\S+$} $key]} {
            error "pending: line $line_number of $path has no key of the form NAME:ITEM"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Rows of the sign-off configuration NAME, or a variant of it, that leave an
# accuracy check open
proc irpec::pending::accuracy_rows {rows name} {
    variable accuracy
    set found {}
    foreach row $rows {
        lassign [split [lindex $row 0] :] owner check
        if {($owner eq $name || [string match "$name-*" $owner] || [string match {*\**} $owner])
            && $check in $accuracy} {
            lappend found [lindex $row 0]
        }
    }
    return $found
}

# Cells and corners that rows of the configuration NAME, or a variant of it,
# leave out of the written libraries, as {cell corner reason} with an empty
# cell for a whole corner
proc irpec::pending::left_out {rows name} {
    set found {}
    foreach row $rows {
        lassign [split [lindex $row 0] :] owner check item
        if {($owner eq $name || [string match "$name-*" $owner]) && $check eq "liberty"
                && [regexp {^(?:([^/]+)/)?([^/]+)/present$} $item -> cell corner]} {
            lappend found [list $cell $corner [lindex $row 1]]
        }
    }
    return $found
}

proc irpec::pending::report {path name} {
    set rows [rows $path]
    foreach row $rows {
        puts [format "%-46s %s" {*}$row]
    }
    set open [accuracy_rows $rows $name]
    if {[llength $open]} {
        error "pending: an accuracy check stands open: [join $open {, }]"
    }
    return [llength $rows]
}
