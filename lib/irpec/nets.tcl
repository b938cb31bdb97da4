# ------------------------------------------------------------------------------
# nets.tcl    RC trees of Metal2 for the driver study and benches
# ------------------------------------------------------------------------------
namespace eval irpec::nets {
    variable segment_um 50
    variable margin     0.03
    variable draws      100

    # Stand-in load pin, inv_1 A. It is also the receiver of every end that a
    # table leaves unnamed. Its capacitance is the one that the Liberty
    # sample at typ_1p20V_25C held when the sets and rings were generated,
    # measured then with the 18.6 ps ramp, so that they regenerate to the
    # byte as the sample follows the index (3.51299 fF with the 6 ps ramp).
    variable sample   [file join $irpec::root doc samples typ_1p20V_25C_inv_1.lib]
    variable load     {sg13g2_inv_1 A}
    variable stand_in 3.51598e-15

    # Fixed capacitor on the output of every real receiver (F)
    variable receiver_load 5e-15

    # Arcs that the rings switch on. The side levels pick the arc, and mux2_1
    # takes the first of its two arcs with S low.
    # driver      cell              pin   side levels
    variable drivers {
        inv_1       sg13g2_inv_1      A     {}
        nand2_2     sg13g2_nand2_2    A     {}
        o21ai_1     sg13g2_o21ai_1    A1    {}
        xnor2_1     sg13g2_xnor2_1    A     {B 0}
        mux2_1      sg13g2_mux2_1     A0    {S 0}
        buf_8       sg13g2_buf_8      A     {}
    }

    # Sets and their seeds. A length (um) is fixed or drawn from a range. A net
    # without branches has its load at the end of the trunk, otherwise one load
    # ends each branch. The receivers name the load pin of each end in order,
    # and none means inv_1 A at every end.
    variable seeds {heldout 2 study 1}

    # New nets go at the end of a table, so the draws of the others stay.
    # net             driver    trunk        branches                              receivers
    variable heldout {
        inv_1_3mm       inv_1     3000         {}                                    {}
        buf_8_5mm       buf_8     5000         {}                                    {}
        inv_1_short     inv_1     {50 150}     {}                                    {}
        xnor2_1_short   xnor2_1   {50 150}     {}                                    {}
        nand2_2_tree    nand2_2   {200 800}    {{100 600} {100 600} {100 600}}       {}
        nand2_2_line    nand2_2   {100 2500}   {}                                    {}
        o21ai_1_line    o21ai_1   {100 2500}   {}                                    {}
        xnor2_1_line    xnor2_1   {100 2500}   {}                                    {}
        mux2_1_line     mux2_1    {100 2500}   {}                                    {}
        buf_8_line      buf_8     {500 4500}   {}                                    {}
        inv_1_fanout    inv_1     {60 150}     {{30 80} {30 80} {30 80}}
                        {sg13g2_o21ai_1 A1 sg13g2_nand2_2 A sg13g2_xnor2_1 A}
        o21ai_1_fanout  o21ai_1   {800 950}    {{30 80} {30 80} {30 80} {30 80}}
                        {sg13g2_o21ai_1 A1 sg13g2_nand2_2 A sg13g2_xnor2_1 A sg13g2_inv_1 A}
    }

    # net             driver    trunk        branches                              receivers
    variable study {
        inv_1_line      inv_1     {100 2500}   {}                                    {}
        nand2_2_line    nand2_2   {100 2500}   {}                                    {}
        o21ai_1_line    o21ai_1   {100 2500}   {}                                    {}
        xnor2_1_line    xnor2_1   {100 2500}   {}                                    {}
        mux2_1_line     mux2_1    {100 2500}   {}                                    {}
        buf_8_line      buf_8     {500 4500}   {}                                    {}
    }

    # Short nets that also carry an inv_1 A load at the driver, which brings
    # Cnear of their pi model close to Cfar
    variable near_loads {inv_1_short xnor2_1_short}

    variable keys {name driver slew root nodes resistors loads wire_um total}
}

# ------------------------------------------------------------------------------
# Load pin
# ------------------------------------------------------------------------------
# Capacitance (F) of one pin of one cell in a Liberty file
proc irpec::nets::pin_capacitance {{liberty ""} {cell ""} {pin ""}} {
    variable sample
    variable load
    if {$liberty eq ""} {
        set liberty $sample
    }
    if {$cell eq ""} {
        lassign $load cell pin
    }
    if {![file readable $liberty]} {
        error "nets: cannot read Liberty $liberty"
    }
    regsub -all {/\*.*?\*/} [irpec::read_file $liberty] {} text
    if {![regexp {capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)} $text -> size unit]} {
        error "nets: no capacitive_load_unit in $liberty"
    }
    set scale [irpec::kit::unit_scale $size$unit f]

    set groups {}
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{$} $line -> kind name]} {
            lappend groups "$kind $name"
            continue
        }
        foreach brace [regexp -all -inline {[{}]} $line] {
            if {$brace eq "\{"} {
                lappend groups {}
            } else {
                set groups [lrange $groups 0 end-1]
            }
        }
        if {[lrange $groups end-1 end] eq [list "cell $cell" "pin $pin"]
                && [regexp {^capacitance\s*:\s*([^;]*);$} $line -> value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] != 1} {
        error "nets: [llength $found] capacitance attributes for pin $pin of $cell in $liberty"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "nets: capacitance of pin $pin of $cell in $liberty is not a positive number ($value)"
    }
    expr {$value * $scale}
}

# ------------------------------------------------------------------------------
# Wire and receivers
# ------------------------------------------------------------------------------
# A net file's node capacitance holds the wire and, for every load pin on the
# node, the stand-in capacitance of inv_1 A in the Liberty sample, whatever
# cell the load names. The wire is what is left once the stand-ins are taken
# off, to the rounding of the file's six digits.
proc irpec::nets::stand_in {} {
    variable stand_in
    return $stand_in
}

proc irpec::nets::wire {net} {
    set stand_in [stand_in]
    set nodes [dict get $net nodes]
    foreach load [dict get $net loads] {
        set node [lindex $load 0]
        if {![dict exists $nodes $node]} {
            error "nets: load {$load} of [dict get $net name] is on an unknown node $node"
        }
        dict set nodes $node [expr {[dict get $nodes $node] - $stand_in}]
    }
    dict map {node farads} $nodes {
        if {$farads < -1e-5 * $stand_in} {
            error "nets: node $node of [dict get $net name] holds less than the stand-in of its load pins"
        }
        expr {max(0.0, $farads)}
    }
}

# The net with its wire and one capacitance per load pin, in the order of
# its loads
proc irpec::nets::with_pins {net farads} {
    set loads [dict get $net loads]
    if {[llength $farads] != [llength $loads]} {
        error "nets: [dict get $net name] has [llength $loads] load pins, not [llength $farads]"
    }
    set nodes [wire $net]
    foreach load $loads value $farads {
        if {![positive $value]} {
            error "nets: load {$load} of [dict get $net name] takes a capacitance that is no positive number ($value)"
        }
        set node [lindex $load 0]
        dict set nodes $node [expr {[dict get $nodes $node] + $value}]
    }
    dict set net nodes $nodes
    dict set net total [tcl::mathop::+ {*}[dict values $nodes]]
    return $net
}

# Side levels of a receiver: those of the ring table where it names the cell
# and pin, otherwise the pin's first arc
proc irpec::nets::receiver_side {cell pin} {
    variable drivers
    if {$pin ni [dict get [irpec::cells::cell $cell] inputs]} {
        error "nets: receiver $cell has no input $pin"
    }
    foreach {driver listed listed_pin levels} $drivers {
        if {$listed eq $cell && $listed_pin eq $pin} {
            return [arc_side $cell $pin $levels]
        }
    }
    arc_side $cell $pin {}
}

# Every load pin as node, cell, pin and the side state that lets it switch
proc irpec::nets::receivers {net} {
    lmap load [dict get $net loads] {
        lassign $load node cell pin
        dict create node $node cell $cell pin $pin side [receiver_side $cell $pin]
    }
}

# ------------------------------------------------------------------------------
# Grid distance
# ------------------------------------------------------------------------------
# Slews and loads (s, F) of a cell's refined index
proc irpec::nets::axes {cell} {
    if {![info exists ::irpec::grids::index] || ![dict exists $::irpec::grids::index $cell]} {
        error "nets: lib/irpec/grids.tcl holds no index for $cell; run irpec grid"
    }
    set entry [dict get $::irpec::grids::index $cell]
    dict create \
        slews [lmap value [dict get $entry slews_ps] {expr {$value / 1e12}}] \
        loads [lmap value [dict get $entry loads_ff] {expr {$value / 1e15}}]
}

# First and last slew of the kit's delay template, in ps
proc irpec::nets::slew_span {} {
    set attributes [dict get [irpec::kit::corner [lindex $irpec::grid::shipped 0]] attributes]
    set slews [lmap value [dict get $attributes index_1] {expr {$value * [dict get $attributes time_scale] * 1e12}}]
    list [lindex $slews 0] [lindex $slews end]
}

# Empty when the value lies strictly inside the axis and the margin away from
# every point and every midpoint of two points, otherwise the reason
proc irpec::nets::off_grid {axis value} {
    variable margin
    if {$value <= [lindex $axis 0] || $value >= [lindex $axis end]} {
        return "[format %.6g $value] is not inside [format %.6g [lindex $axis 0]] .. [format %.6g [lindex $axis end]]"
    }
    foreach point [concat $axis [irpec::grid::midpoints $axis]] {
        if {abs($value - $point) < $margin * $point} {
            return "[format %.6g $value] is within [expr {$margin * 100}]% of [format %.6g $point]"
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------
# Side state of an arc from a pin whose side pins take the given levels, the
# first such arc in derivation order
proc irpec::nets::arc_side {cell pin levels} {
    foreach arc [irpec::cells::pin_arcs $cell $pin] {
        set side [dict get $arc side]
        if {[dict size [dict filter $side script {key level} {
            expr {[dict exists $levels $key] && [dict get $levels $key] != $level}
        }]] == 0} {
            return $side
        }
    }
    error "nets: $cell has no arc from $pin with $levels"
}

proc irpec::nets::driver {name} {
    variable drivers
    foreach {driver cell pin levels} $drivers {
        if {$driver eq $name} {
            return [dict create cell $cell pin $pin side [arc_side $cell $pin $levels]]
        }
    }
    error "nets: no driver called $name"
}

# A fixed length, or one drawn evenly in log between the ends of a range
proc irpec::nets::length {range} {
    if {[llength $range] == 1} {
        return $range
    }
    lassign $range low high
    expr {round(exp(log($low) + rand() * (log($high) - log($low))))}
}

# Pi segments of one wire from the node from. New nodes are numbered on from
# next.
proc irpec::nets::ladder {net_name from next length per_metre} {
    upvar 1 $net_name net
    variable segment_um
    set segments [expr {max(1, int(ceil(double($length) / $segment_um)))}]
    set metres [expr {$length * 1e-6 / $segments}]
    set ohm [format %.6g [expr {[dict get $per_metre resistance] * $metres}]]
    set half [expr {[dict get $per_metre capacitance] * $metres / 2}]
    for {set segment 0} {$segment < $segments} {incr segment} {
        set to n$next
        incr next
        dict lappend net resistors [list $from $to $ohm]
        dict set net nodes $from [expr {[dict get $net nodes $from] + $half}]
        dict set net nodes $to $half
        set from $to
    }
    return [list $from $next]
}

# Load pin (full cell name and pin) of every end of a net, inv_1 A at each end
# when the table names no receivers
proc irpec::nets::load_pins {name receivers ends} {
    variable load
    if {[catch {llength $receivers} size] || $size % 2} {
        error "nets: receivers {$receivers} of $name are not pairs of a cell and a pin"
    }
    if {$size == 0} {
        return [lrepeat $ends $load]
    }
    if {$size / 2 != $ends} {
        error "nets: $name has $ends load ends but [expr {$size / 2}] receivers"
    }
    lmap {cell pin} $receivers {
        if {$cell ni [irpec::cells::names]} {
            error "nets: receiver $cell of $name is an unknown cell"
        }
        if {$pin ni [dict get [irpec::cells::cell $cell] inputs]} {
            error "nets: receiver $cell of $name has no input $pin"
        }
        list $cell $pin
    }
}

# Every load pin adds the stand-in capacitance to its node, whatever cell it
# names.
proc irpec::nets::build {name driver slew lengths per_metre pin_capacitance pins} {
    variable load
    set net [dict create name $name driver $driver slew $slew root n0 \
        nodes {n0 0.0} resistors {} loads {} wire_um 0 total 0]

    # Trunk and branches
    lassign [ladder net n0 1 [lindex $lengths 0] $per_metre] fork next
    set ends {}
    foreach length [lrange $lengths 1 end] {
        lassign [ladder net $fork $next $length $per_metre] end next
        lappend ends $end
    }
    if {![llength $ends]} {
        set ends [list $fork]
    }

    # Load pins
    variable near_loads
    if {$name in $near_loads} {
        set ends [linsert $ends 0 n0]
        set pins [linsert $pins 0 $load]
    }
    foreach end $ends pin $pins {
        dict set net nodes $end [expr {[dict get $net nodes $end] + $pin_capacitance}]
        dict lappend net loads [list $end {*}$pin]
    }

    dict set net nodes [dict map {node farads} [dict get $net nodes] {format %.6g $farads}]
    dict set net wire_um [tcl::mathop::+ {*}$lengths]
    dict set net total [format %.6g [total $net]]
    return $net
}

# Nets of one set. Each net draws its slew and then its lengths from the
# set's seed until they lie clear of the driver's grid.
proc irpec::nets::generate {set_name} {
    variable seeds
    variable draws
    if {![dict exists $seeds $set_name]} {
        error "nets: no set called $set_name ([join [dict keys $seeds] { or }])"
    }
    variable $set_name
    set per_metre [irpec::wire::per_metre]
    set pin_capacitance [stand_in]
    expr {srand([dict get $seeds $set_name])}

    set nets {}
    foreach {name driver_name trunk branches receivers} [set $set_name] {
        set driver [driver $driver_name]
        set axes [axes [dict get $driver cell]]
        set pins [load_pins $name $receivers [expr {max(1, [llength $branches])}]]

        # Input slew, drawn over the kit's slews, on which the sets were
        # generated, so an index that grows below them leaves the sets alone
        lassign [slew_span] low high
        set reason "no draw"
        for {set draw 0} {$draw < $draws && $reason ne ""} {incr draw} {
            set picoseconds [expr {round(exp(log($low) + rand() * (log($high) - log($low))) * 10) / 10.0}]
            set slew [format %.6g [expr {$picoseconds * 1e-12}]]
            set reason [off_grid [dict get $axes slews] $slew]
        }
        if {$reason ne ""} {
            error "nets: no slew of $name in $draws draws lies clear of the grid ($reason)"
        }

        # Wires
        set reason "no draw"
        for {set draw 0} {$draw < $draws && $reason ne ""} {incr draw} {
            set lengths [concat [list [length $trunk]] [lmap branch $branches {length $branch}]]
            set net [build $name $driver $slew $lengths $per_metre $pin_capacitance $pins]
            set reason [off_grid [dict get $axes loads] [dict get $net total]]
        }
        if {$reason ne ""} {
            error "nets: no total of $name in $draws draws lies clear of the grid ($reason)"
        }
        lappend nets $net
    }
    return $nets
}

# ------------------------------------------------------------------------------
# Net files
# ------------------------------------------------------------------------------
proc irpec::nets::text {net command} {
    variable keys
    set text "# Generated by $command. Do not edit.\n"
    foreach key $keys {
        append text [format "%-10s %s" $key [list [dict get $net $key]]] \n
    }
    return $text
}

proc irpec::nets::write {set_name folder} {
    set command "irpec nets -set $set_name"
    file mkdir $folder
    set paths {}
    foreach net [generate $set_name] {
        lappend paths [irpec::write_file [file join $folder [dict get $net name].net] [text $net $command]]
    }
    return $paths
}

proc irpec::nets::positive {value} {
    expr {[string is double -strict $value] && $value > 0}
}

proc irpec::nets::read {path} {
    variable keys
    if {![file readable $path]} {
        error "nets: cannot read $path"
    }

    # Keys
    set net [dict create]
    set line_number 0
    foreach line [split [irpec::read_file $path] \n] {
        incr line_number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} size] || $size != 2} {
            error "nets: line $line_number of $path is not a key and one value"
        }
        lassign $line key value
        if {$key ni $keys} {
            error "nets: line $line_number of $path has an unknown key $key"
        }
        if {[dict exists $net $key]} {
            error "nets: line $line_number of $path repeats the key $key"
        }
        dict set net $key $value
    }
    foreach key $keys {
        if {![dict exists $net $key]} {
            error "nets: $path has no $key"
        }
    }
    if {[dict get $net name] ne [file rootname [file tail $path]]} {
        error "nets: name [dict get $net name] of $path differs from its file name"
    }
    foreach key {slew wire_um total} {
        if {![positive [dict get $net $key]]} {
            error "nets: $key of $path is not a positive number ([dict get $net $key])"
        }
    }

    # Driver
    set driver [dict get $net driver]
    if {[catch {dict size $driver}] || [lsort [dict keys $driver]] ne {cell pin side}} {
        error "nets: driver of $path is not a dict of cell, pin and side"
    }
    dict with driver {
        if {$cell ni [irpec::cells::names]} {
            error "nets: driver of $path is an unknown cell $cell"
        }
        if {$pin ni [dict get [irpec::cells::cell $cell] inputs]} {
            error "nets: driver $cell of $path has no input $pin"
        }
        set sides [lmap arc [irpec::cells::pin_arcs $cell $pin] {lsort -stride 2 [dict get $arc side]}]
        if {[catch {lsort -stride 2 $side} sorted] || $sorted ni $sides} {
            error "nets: side state {$side} of $path is no arc of $cell from $pin"
        }
    }

    # Nodes
    set nodes [dict get $net nodes]
    if {[catch {dict size $nodes} size] || $size * 2 != [llength $nodes]} {
        error "nets: nodes of $path are not pairs of a node and a capacitance"
    }
    dict for {node farads} $nodes {
        if {![positive $farads]} {
            error "nets: node $node of $path has a capacitance that is no positive number ($farads)"
        }
    }
    set sum [total $net]
    if {abs($sum - [dict get $net total]) > 1e-5 * $sum} {
        error "nets: total of $path is not the sum of its node capacitances ([format %.6g $sum])"
    }
    set root [dict get $net root]
    if {![dict exists $nodes $root]} {
        error "nets: root $root of $path is an unknown node"
    }

    # Resistors: a tree from the root
    if {[catch {irpec::reduce::check [dict create name $path root $root nodes $nodes \
            resistors [dict get $net resistors] loads {}]} message]} {
        error "nets: [string map {{reduce: } {}} $message]"
    }

    # Loads
    foreach load [dict get $net loads] {
        if {[catch {llength $load} size] || $size != 3} {
            error "nets: load {$load} of $path is not a node, a cell and a pin"
        }
        lassign $load node cell pin
        if {![dict exists $nodes $node]} {
            error "nets: load {$load} of $path is on an unknown node $node"
        }
        if {$cell ni [irpec::cells::names]} {
            error "nets: load {$load} of $path is an unknown cell $cell"
        }
        if {$pin ni [dict get [irpec::cells::cell $cell] inputs]} {
            error "nets: load {$load} of $path names no input of $cell"
        }
    }
    return $net
}

# ------------------------------------------------------------------------------
# Tree figures
# ------------------------------------------------------------------------------
proc irpec::nets::total {net} {
    tcl::mathop::+ {*}[dict values [dict get $net nodes]]
}

# Elmore delay (s) from the root to every node. The nodes are put in order
# from the root outwards once, the capacitance beyond each resistor is summed
# on the way back, and the delays follow on the way out.
proc irpec::nets::delays {net} {
    set nodes [dict get $net nodes]
    set root [dict get $net root]
    foreach resistor [dict get $net resistors] {
        lassign $resistor from to ohm
        lappend adjacent($from) $to $ohm
        lappend adjacent($to) $from $ohm
    }

    # Order from the root
    set order [list $root]
    set parent($root) ""
    for {set index 0} {$index < [llength $order]} {incr index} {
        set node [lindex $order $index]
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach {other ohm} $adjacent($node) {
            if {![info exists parent($other)]} {
                set parent($other) $node
                set resistance($other) $ohm
                lappend order $other
            }
        }
    }

    # Capacitance beyond each node
    dict for {node farads} $nodes {
        set beyond($node) $farads
    }
    foreach node [lreverse [lrange $order 1 end]] {
        set beyond($parent($node)) [expr {$beyond($parent($node)) + $beyond($node)}]
    }

    set delays [dict create $root 0.0]
    foreach node [lrange $order 1 end] {
        dict set delays $node [expr {[dict get $delays $parent($node)] + $resistance($node) * $beyond($node)}]
    }
    return $delays
}

proc irpec::nets::elmore {net node} {
    set delays [delays $net]
    if {![dict exists $delays $node]} {
        error "nets: [dict get $net name] has no node $node reached from its root"
    }
    dict get $delays $node
}
