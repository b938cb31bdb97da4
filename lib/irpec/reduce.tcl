# ------------------------------------------------------------------------------
# reduce.tcl    RC trees reduced to a pi by three moments
# ------------------------------------------------------------------------------
namespace eval irpec::reduce {
    # IEEE 1481 unit words and their scale to s, F, ohm and H
    # keyword      word      scale
    variable units {
        *T_UNIT      NS        1e-9
        *T_UNIT      PS        1e-12
        *C_UNIT      PF        1e-12
        *C_UNIT      FF        1e-15
        *R_UNIT      OHM       1
        *R_UNIT      KOHM      1e3
        *L_UNIT      HENRY     1
        *L_UNIT      MH        1e-3
        *L_UNIT      UH        1e-6
    }
    variable needed {*T_UNIT *C_UNIT *R_UNIT *DIVIDER *DELIMITER *BUS_DELIMITER}

    # Header lines whose text a tree does not need, and header sections
    # whose entries are passed over
    variable passed_lines    {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW}
    variable passed_sections {*POWER_NETS *GROUND_NETS *PORTS *PHYSICAL_PORTS *DEFINE *PDEFINE}
    variable net_kinds       {*D_NET *R_NET *D_PNET *R_PNET}

    # Characters of the divider, delimiter and bus brackets
    variable dividers {. / : |}
    variable brackets [list {[ ]} "\{ \}" {( )} {< >} : .]
}

# ------------------------------------------------------------------------------
# Trees
# ------------------------------------------------------------------------------
# A finite number as written, without a unit
proc irpec::reduce::number {text} {
    expr {[string is double -strict $text] && [regexp -nocase {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $text]}
}

proc irpec::reduce::label {tree} {
    expr {[dict exists $tree name] ? "net [dict get $tree name]" : "the tree"}
}

proc irpec::reduce::from_net {net} {
    set tree [dict create]
    foreach key {name root nodes resistors loads total} {
        dict set tree $key [dict get $net $key]
    }
    check $tree
    return $tree
}

# The nodes from the root outwards as {node parent ohm}, the root first with
# no parent. Anything that keeps the resistors from forming one tree over
# every node is refused with the node named.
proc irpec::reduce::check {tree} {
    set where [label $tree]
    foreach key {root nodes resistors loads} {
        if {![dict exists $tree $key]} {
            error "reduce: $where has no $key"
        }
    }

    # Nodes
    set nodes [dict get $tree nodes]
    if {[catch {llength $nodes} size]} {
        error "reduce: nodes of $where are not a list"
    }
    if {$size % 2} {
        error "reduce: node [lindex $nodes end] of $where has no capacitance"
    }
    set seen [dict create]
    foreach {node farads} $nodes {
        if {[dict exists $seen $node]} {
            error "reduce: node $node of $where is listed twice"
        }
        dict set seen $node 1
        if {![number $farads]} {
            error "reduce: node $node of $where has a capacitance that is not a number ($farads)"
        }
        if {$farads < 0} {
            error "reduce: node $node of $where has a negative capacitance ($farads)"
        }
    }
    set root [dict get $tree root]
    if {![dict exists $nodes $root]} {
        error "reduce: root $root of $where is not a node"
    }

    # Resistors
    set index 0
    foreach resistor [dict get $tree resistors] {
        if {[catch {llength $resistor} size] || $size != 3} {
            error "reduce: resistor {$resistor} of $where is not two nodes and a resistance"
        }
        lassign $resistor from to ohm
        foreach node [list $from $to] {
            if {![dict exists $nodes $node]} {
                error "reduce: resistor {$resistor} of $where runs to node $node, which does not exist"
            }
        }
        if {![number $ohm] || $ohm <= 0} {
            error "reduce: resistor {$resistor} of $where between $from and $to has a resistance that is not a positive number"
        }
        if {$from eq $to} {
            error "reduce: resistor {$resistor} of $where closes a loop at node $from"
        }
        lappend adjacent($from) $index $to $ohm
        lappend adjacent($to) $index $from $ohm
        incr index
    }

    # Walk from the root
    # Each node records the resistor that reached it, so the way back is not
    # taken for a second path.
    set order [list [list $root {} 0]]
    set via($root) -1
    for {set position 0} {$position < [llength $order]} {incr position} {
        set node [lindex $order $position 0]
        if {![info exists adjacent($node)]} {
            continue
        }
        foreach {index other ohm} $adjacent($node) {
            if {$index == $via($node)} {
                continue
            }
            if {[info exists via($other)]} {
                error "reduce: node $other of $where is reached twice from the root $root, so its resistors form a loop"
            }
            set via($other) $index
            lappend order [list $other $node $ohm]
        }
    }
    foreach node [dict keys $nodes] {
        if {![info exists via($node)]} {
            error "reduce: node $node of $where is floating, no resistor joins it to the root $root"
        }
    }

    # Loads
    foreach load [dict get $tree loads] {
        if {[catch {lindex $load 0} node] || ![dict exists $nodes $node]} {
            error "reduce: load {$load} of $where is on node $node, which does not exist"
        }
    }
    return $order
}

# ------------------------------------------------------------------------------
# Driving-point admittance
# ------------------------------------------------------------------------------
# y1, y2 and y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 at the root, in one pass from
# the leaves. A subtree seen through a series resistor R keeps y1, and its y2
# and y3 become y2 - R y1^2 and y3 - 2 R y1 y2 + R^2 y1^3.
proc irpec::reduce::moments {tree} {
    set order [check $tree]
    dict for {node farads} [dict get $tree nodes] {
        set y1($node) [expr {double($farads)}]
        set y2($node) 0.0
        set y3($node) 0.0
    }
    foreach step [lreverse [lrange $order 1 end]] {
        lassign $step node parent ohm
        set first $y1($node)
        set second $y2($node)
        set y1($parent) [expr {$y1($parent) + $first}]
        set y2($parent) [expr {$y2($parent) + $second - $ohm * $first * $first}]
        set y3($parent) [expr {$y3($parent) + $y3($node) - 2 * $ohm * $first * $second
                               + $ohm * $ohm * $first * $first * $first}]
    }
    set root [dict get $tree root]
    dict create y1 $y1($root) y2 $y2($root) y3 $y3($root)
}

# Cnear at the driver, R and Cfar by the moment matching of O'Brien and
# Savarino
proc irpec::reduce::pi {tree} {
    set moments [moments $tree]
    dict with moments {}

    # A tree whose capacitance all lies at the root, or only beyond
    # resistors into nodes of no capacitance, has y2 = y3 = 0. It is a plain
    # capacitor and is given as Cnear = y1 with R and Cfar zero.
    if {$y2 == 0 || $y3 == 0} {
        return [dict create Cnear $y1 R 0.0 Cfar 0.0 y1 $y1 y2 $y2 y3 $y3]
    }
    set far [expr {$y2 * $y2 / $y3}]
    dict create Cnear [expr {$y1 - $far}] R [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}] Cfar $far \
        y1 $y1 y2 $y2 y3 $y3
}

# ------------------------------------------------------------------------------
# Transfer moments
# ------------------------------------------------------------------------------
# m1, m2 and m3 at every node, with H(s) = 1 - m1 s + m2 s^2 - m3 s^3 from the
# root, so that every moment of an RC tree is positive and m1 is the Elmore
# delay. m_k at a node is m_k at its parent plus the resistor between them
# times the sum of C m_(k-1) beyond it, with m0 = 1.
proc irpec::reduce::node_moments {tree} {
    set order [check $tree]
    set nodes [dict get $tree nodes]
    set root [dict get $tree root]
    foreach node [dict keys $nodes] {
        set previous($node) 1.0
    }
    set moments [dict create]
    for {set k 1} {$k <= 3} {incr k} {

        # Pass up
        dict for {node farads} $nodes {
            set beyond($node) [expr {$farads * $previous($node)}]
        }
        foreach step [lreverse [lrange $order 1 end]] {
            lassign $step node parent
            set beyond($parent) [expr {$beyond($parent) + $beyond($node)}]
        }

        # Pass down
        set current($root) 0.0
        foreach step [lrange $order 1 end] {
            lassign $step node parent ohm
            set current($node) [expr {$current($parent) + $ohm * $beyond($node)}]
        }
        foreach step $order {
            set node [lindex $step 0]
            dict set moments $node m$k $current($node)
        }
        array set previous [array get current]
    }
    return $moments
}

# m1, m2 and m3 at every load node
proc irpec::reduce::transfer {tree} {
    set moments [node_moments $tree]
    set loads [dict create]
    foreach load [dict get $tree loads] {
        set node [lindex $load 0]
        dict set loads $node [dict get $moments $node]
    }
    return $loads
}

# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------
# Half a unit in the last written digit, the most that rounding moves a value
proc irpec::reduce::half_place {text} {
    regexp -nocase {^[-+]?[0-9]*(?:\.([0-9]*))?(?:e([-+]?[0-9]+))?$} $text -> fraction exponent
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    expr {0.5 * 10.0 ** ($exponent - [string length $fraction])}
}

# A name with its *N index replaced from the name map
proc irpec::reduce::mapped {token names where} {
    if {![regexp {^\*([0-9]+)(.*)$} $token -> index rest]} {
        return $token
    }
    set index [scan $index %d]
    if {![dict exists $names $index]} {
        error "reduce: $where names *$index, which the *NAME_MAP does not hold"
    }
    return [dict get $names $index]$rest
}

# One *D_NET of a SPEF file, the one named or the only one
proc irpec::reduce::read_spef {path {name ""}} {
    variable units
    variable needed
    variable passed_lines
    variable passed_sections
    variable net_kinds
    variable dividers
    variable brackets
    if {![file readable $path]} {
        error "reduce: cannot read $path"
    }

    # Comments
    # Block comments become as many newlines as they spanned, so the lines
    # keep their numbers.
    set text [irpec::read_file $path]
    while {[regexp -indices {/\*.*?\*/} $text span]} {
        lassign $span first last
        set newlines [regexp -all \n [string range $text $first $last]]
        set text [string replace $text $first $last [string repeat \n $newlines]]
    }
    regsub -all -line {//.*$} $text {} text

    # Header and nets
    set header [dict create]
    set names [dict create]
    set nets {}
    set section ""
    set open ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set where "line $line_number of $path"
        set keyword [lindex $words 0]

        # Lines of an open net are kept for later
        if {$open ne ""} {
            if {$keyword in $net_kinds} {
                error "reduce: [dict get $open kind] [dict get $open name] on line [dict get $open line] of $path has no *END"
            }
            dict lappend open lines [list $line_number $words]
            if {$keyword eq "*END"} {
                lappend nets $open
                set open ""
            }
            continue
        }

        if {$keyword in $net_kinds} {
            if {[llength $words] != 3} {
                error "reduce: $where is not $keyword, a net and its total"
            }
            set open [dict create kind $keyword name [mapped [lindex $words 1] $names $where] \
                line $line_number total [lindex $words 2] lines {}]
            set section ""
        } elseif {$keyword in {*T_UNIT *C_UNIT *R_UNIT *L_UNIT}} {
            lassign $words keyword size word
            set word [string toupper $word]
            set found [lmap {unit_keyword unit_word scale} $units {
                expr {$unit_keyword eq $keyword && $unit_word eq $word ? $scale : [continue]}
            }]
            if {[llength $words] != 3 || ![number $size] || $size <= 0 || ![llength $found]} {
                error "reduce: $where has an unknown unit ([join $words])"
            }
            dict set header $keyword [expr {$size * [lindex $found 0]}]
            set section ""
        } elseif {$keyword in {*DIVIDER *DELIMITER}} {
            if {[llength $words] != 2 || [lindex $words 1] ni $dividers} {
                error "reduce: $where is not $keyword and one of [join $dividers]"
            }
            dict set header $keyword [lindex $words 1]
            set section ""
        } elseif {$keyword eq "*BUS_DELIMITER"} {
            set pair [join [lrange $words 1 end]]
            if {$pair ni $brackets} {
                error "reduce: $where holds no bus delimiter of IEEE 1481"
            }
            dict set header $keyword $pair
            set section ""
        } elseif {$keyword in $passed_lines} {
            set section ""
        } elseif {$keyword eq "*NAME_MAP" || $keyword in $passed_sections} {
            if {[llength $words] != 1} {
                error "reduce: $where holds more than $keyword"
            }
            set section $keyword
        } elseif {$keyword eq "*END"} {
            error "reduce: $where holds an *END outside a net"
        } elseif {[regexp {^\*[A-Z_]+$} $keyword]} {
            error "reduce: $where has an unknown keyword $keyword"
        } elseif {$section eq "*NAME_MAP"} {
            if {[llength $words] != 2 || ![regexp {^\*([0-9]+)$} $keyword -> index]} {
                error "reduce: $where is not a *NAME_MAP entry of an index and a name"
            }
            set index [scan $index %d]
            if {[dict exists $names $index]} {
                error "reduce: $where maps *$index a second time"
            }
            dict set names $index [lindex $words 1]
        } elseif {$section eq ""} {
            error "reduce: $where is not understood"
        }
    }
    if {$open ne ""} {
        error "reduce: [dict get $open kind] [dict get $open name] on line [dict get $open line] of $path has no *END"
    }
    foreach keyword $needed {
        if {![dict exists $header $keyword]} {
            error "reduce: $path has no $keyword line"
        }
    }

    # Net
    set found [lmap net $nets {
        expr {[dict get $net kind] eq "*D_NET" && ($name eq "" || [dict get $net name] eq $name) ? $net : [continue]}
    }]
    if {$name ne "" && ![llength $found]} {
        error "reduce: $path has no *D_NET $name"
    }
    if {[llength $found] != 1} {
        error "reduce: $path holds [llength $found] *D_NET nets, so one must be named"
    }
    spef_net [lindex $found 0] $names $header $path
}

# The tree of one *D_NET whose lines read_spef kept
proc irpec::reduce::spef_net {net names header path} {
    set net_name [dict get $net name]
    set delimiter [dict get $header *DELIMITER]
    set farads [dict get $header *C_UNIT]
    set ohms [dict get $header *R_UNIT]
    set label "*D_NET $net_name on line [dict get $net line] of $path"

    # Sections
    set pins {}
    set drivers {}
    set capacitance [dict create]
    set resistors {}
    set rounding 0.0
    set sections {}
    set section ""
    foreach entry [dict get $net lines] {
        lassign $entry line_number words
        set where "line $line_number of $path"
        set keyword [lindex $words 0]
        if {$keyword in {*CONN *CAP *RES *INDUC *END}} {
            if {$keyword in $sections} {
                error "reduce: $where repeats $keyword"
            }
            if {$keyword eq "*INDUC"} {
                error "reduce: $where opens an *INDUC section, and irpec's trees hold no inductance"
            }
            lappend sections $keyword
            set section $keyword
            continue
        }
        if {$keyword eq "*V" && $section eq "" && [llength $words] == 2} {
            continue
        }
        switch -- $section {
            *CONN {
                if {$keyword eq "*N"} {
                    continue
                }
                lassign $words kind pin direction
                if {$kind ni {*P *I} || [llength $words] < 3} {
                    error "reduce: $where is not understood in *CONN"
                }
                set pin [mapped $pin $names $where]
                if {$direction ni {I O B}} {
                    error "reduce: $where gives pin $pin the direction $direction, not I, O or B"
                }
                if {$kind eq "*I" && [string first $delimiter $pin] < 1} {
                    error "reduce: $where names $pin as an instance pin without the delimiter $delimiter"
                }
                if {$pin in $pins} {
                    error "reduce: $where lists pin $pin a second time"
                }
                lappend pins $pin
                if {($kind eq "*I" && $direction eq "O") || ($kind eq "*P" && $direction eq "I")} {
                    lappend drivers $pin
                }
            }
            *CAP {
                if {[llength $words] == 4} {
                    lassign $words id from to
                    error "reduce: $where holds a coupling capacitance between [mapped $from $names $where] and [mapped $to $names $where], which irpec's trees cannot hold"
                }
                if {[llength $words] != 3 || ![string is digit -strict [lindex $words 0]]} {
                    error "reduce: $where is not understood in *CAP"
                }
                lassign $words id node value
                set node [mapped $node $names $where]
                if {![number $value]} {
                    error "reduce: $where gives node $node a capacitance that is not a number ($value)"
                }
                if {$value < 0} {
                    error "reduce: $where gives node $node a negative capacitance ($value)"
                }
                dict lappend capacitance $node [list $line_number [expr {$value * $farads}]]
                set rounding [expr {$rounding + [half_place $value]}]
            }
            *RES {
                if {[llength $words] != 4 || ![string is digit -strict [lindex $words 0]]} {
                    error "reduce: $where is not understood in *RES"
                }
                lassign $words id from to value
                set from [mapped $from $names $where]
                set to [mapped $to $names $where]
                if {![number $value]} {
                    error "reduce: $where gives the resistor between $from and $to a value that is not a number ($value)"
                }
                if {$value <= 0} {
                    error "reduce: $where gives the resistor between $from and $to a resistance that is not positive ($value)"
                }
                lappend resistors [list $line_number $from $to [expr {$value * $ohms}]]
            }
            default {
                error "reduce: $where is not understood in $label"
            }
        }
    }
    foreach keyword {*CONN *CAP *RES} {
        if {$keyword ni $sections} {
            error "reduce: $label has no $keyword section"
        }
    }

    # Nodes
    # A node is a pin of *CONN or an internal node NET:N of this net. An
    # internal node that only *RES names has no capacitance.
    set nodes [dict create]
    foreach pin $pins {
        dict set nodes $pin 0.0
    }
    set pattern "^[regsub -all {\W} $net_name {\\&}][regsub -all {\W} $delimiter {\\&}]\[0-9\]+\$"
    set named [concat \
        [lmap {node entries} $capacitance {list [lindex $entries 0 0] $node}] \
        [concat {*}[lmap resistor $resistors {
            lassign $resistor line_number from to
            list [list $line_number $from] [list $line_number $to]
        }]]]
    foreach pair $named {
        lassign $pair line_number node
        if {[dict exists $nodes $node]} {
            continue
        }
        if {![regexp $pattern $node]} {
            error "reduce: line $line_number of $path names node $node, which is neither a pin of *CONN nor a node of net $net_name"
        }
        dict set nodes $node 0.0
    }
    dict for {node entries} $capacitance {
        foreach entry $entries {
            dict set nodes $node [expr {[dict get $nodes $node] + [lindex $entry 1]}]
        }
    }

    # Total
    set total [dict get $net total]
    if {![number $total] || $total < 0} {
        error "reduce: $label has a total that is not a number ($total)"
    }
    set sum [expr {[tcl::mathop::+ 0.0 {*}[dict values $nodes]] / $farads}]
    if {abs($sum - $total) > $rounding + [half_place $total]} {
        error "reduce: $label has the total $total, but its *CAP entries sum to [format %.6g $sum]"
    }

    # Driver and loads
    if {![llength $drivers]} {
        error "reduce: $label has no driver, an *I pin of direction O or a *P port of direction I"
    }
    if {[llength $drivers] > 1} {
        error "reduce: $label has [llength $drivers] drivers ([join $drivers {, }]) where one is allowed"
    }
    set root [lindex $drivers 0]
    set loads [lmap pin $pins {
        expr {$pin eq $root ? [continue] : [list $pin $pin]}
    }]

    set tree [dict create name $net_name root $root nodes $nodes \
        resistors [lmap resistor $resistors {lrange $resistor 1 end}] loads $loads \
        total [expr {$total * $farads}]]
    check $tree
    return $tree
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
proc irpec::reduce::summary {path {name ""}} {
    switch -- [file extension $path] {
        .net {
            if {$name ne ""} {
                error "reduce: a net file holds one net, so no name is taken"
            }
            set tree [from_net [irpec::nets::read $path]]
        }
        .spef {
            set tree [read_spef $path $name]
        }
        default {
            error "reduce: $path is neither a .net nor a .spef file"
        }
    }
    set pi [pi $tree]
    set text [format "%-10s %s\n" net [dict get $tree name]]
    append text [format "%-10s %s\n" root [dict get $tree root]]
    append text [format "%-10s %d\n" nodes [dict size [dict get $tree nodes]]]
    append text [format "%-10s %.6g fF\n" Cnear [expr {[dict get $pi Cnear] * 1e15}]]
    append text [format "%-10s %.6g ohm\n" R [dict get $pi R]]
    append text [format "%-10s %.6g fF\n" Cfar [expr {[dict get $pi Cfar] * 1e15}]]
    append text [format "%-14s %12s %12s %12s\n" load "m1 (ps)" "m2 (ps2)" "m3 (ps3)"]
    dict for {node moments} [transfer $tree] {
        dict with moments {
            append text [format "%-14s %12.6g %12.6g %12.6g\n" $node [expr {$m1 * 1e12}] \
                [expr {$m2 * 1e24}] [expr {$m3 * 1e36}]]
        }
    }
    return $text
}
