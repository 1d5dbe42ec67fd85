#!/usr/bin/env tclsh
# Reduces Magic's resistance extraction of the switch core to one node a net, fingers merged,
# with the wire resistance of each RF net kept as a star of lumped resistors.
# usage: tclsh reduce_core.tcl extracted.spice schematic.spice reduced.spice

source [file join [file dirname [file normalize [info script]]] merge_fingers.tcl]

namespace eval reduce {
    variable rf_nets {ant ant_i tx tx_i rx rx_i sh_b vss}
    variable short 1e-6
}

# name, nodes, model and parameters of an X line
proc reduce::instance {line} {
    # quoted expressions such as nrd='0.29 / W' hold spaces
    regsub -all {'[^']*'} $line {''} plain
    set words [regexp -all -inline {\S+} $plain]
    set last [expr {[llength $words] - 1}]
    while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
        incr last -1
    }
    if {$last < 2} {
        error "instance without nodes: $line"
    }
    return [list [lindex $words 0] [lrange $words 1 [expr {$last - 1}]] [lindex $words $last] \
        [lrange $words [expr {$last + 1}] end]]
}

proc reduce::number {value line} {
    if {![string is double -strict $value]} {
        error "value is not a number: $line"
    }
    return $value
}

# the elements of one subcircuit; a line of any other kind is an error
proc reduce::read_subckt {lines {name ""}} {
    set found 0
    set result [dict create wires {} caps {} devices {}]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {!$found} {
            if {$first eq ".subckt" && ($name eq "" || [lindex $words 1] eq $name)} {
                set found 1
                dict set result name [lindex $words 1]
                dict set result ports [lrange $words 2 end]
            }
            continue
        }
        switch -glob -- $first {
            .ends* {
                return $result
            }
            r* {
                if {[llength $words] != 4} {
                    error "unparsed resistor: $line"
                }
                lassign $words element a b value
                dict lappend result wires [list $element $a $b [number $value $line]]
            }
            c* {
                if {[llength $words] != 4} {
                    error "unparsed capacitor: $line"
                }
                lassign $words element a b value
                dict lappend result caps [list $element $a $b [number $value $line]]
            }
            x* {
                dict lappend result devices [instance $line]
            }
            default {
                error "unparsed line: $line"
            }
        }
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    error "subcircuit [dict get $result name] has no .ends"
}

proc reduce::kind {model} {
    if {[regexp {__[np]fet_} $model]} {
        return mos
    }
    if {[regexp {__cap_mim_} $model]} {
        return mim
    }
    return other
}

# node to net: pieces joined by wire resistors, each net named after its port or its one label
proc reduce::nets {subckt} {
    variable parent
    array unset parent
    set nodes [dict get $subckt ports]
    foreach wire [dict get $subckt wires] {
        lassign $wire - a b
        lappend nodes $a $b
        set top [root $a]
        if {$top ne [root $b]} {
            set parent($top) [root $b]
        }
    }
    foreach cap [dict get $subckt caps] {
        lappend nodes {*}[lrange $cap 1 2]
    }
    foreach device [dict get $subckt devices] {
        lappend nodes {*}[lindex $device 1]
    }
    set members [dict create]
    foreach node [lsort -unique $nodes] {
        dict lappend members [root $node] $node
    }
    set ports [dict get $subckt ports]
    set map [dict create]
    dict for {- pieces} $members {
        set named [lmap piece $pieces {expr {[string first __ $piece] < 0 ? $piece : [continue]}}]
        set on_ports [lmap piece $named {expr {$piece in $ports ? $piece : [continue]}}]
        if {[llength $on_ports] > 1} {
            error "ports [join $on_ports { and }] are joined by wires"
        } elseif {[llength $on_ports] == 1} {
            set net [lindex $on_ports 0]
        } elseif {[llength $named] == 1} {
            set net [lindex $named 0]
        } elseif {[llength $pieces] == 1} {
            set net [lindex $pieces 0]
        } else {
            error "net of [lindex $pieces 0] has [llength $named] names: $named"
        }
        foreach piece $pieces {
            dict set map $piece $net
        }
    }
    return $map
}

proc reduce::root {node} {
    variable parent
    set path {}
    while {[info exists parent($node)]} {
        lappend path $node
        set node $parent($node)
    }
    foreach piece $path {
        set parent($piece) $node
    }
    return $node
}

# each transistor finger and MIM unit of the extraction, matched to its schematic instance
proc reduce::match {subckt schematic map} {
    set owners [dict create]
    foreach device [dict get $subckt devices] {
        lassign $device element nodes model
        set kind [kind $model]
        if {$kind eq "other"} {
            continue
        }
        set nets [lmap node $nodes {dict get $map $node}]
        set found {}
        foreach instance [dict get $schematic devices] {
            lassign $instance name wanted wanted_model
            if {[kind $wanted_model] ne $kind || [llength $wanted] != [llength $nets]} {
                continue
            }
            if {$kind eq "mos"} {
                set same [expr {$wanted_model eq $model
                    && [lindex $wanted 1] eq [lindex $nets 1] && [lindex $wanted 3] eq [lindex $nets 3]
                    && [lsort [lmap i {0 2} {lindex $wanted $i}]] eq [lsort [lmap i {0 2} {lindex $nets $i}]]}]
            } else {
                set same [expr {[lsort $wanted] eq [lsort $nets]}]
            }
            if {$same} {
                lappend found [string range $name 1 end]
            }
        }
        if {[llength $found] != 1} {
            error "$element on [join $nets] matches [llength $found] schematic instances"
        }
        dict set owners $element [lindex $found 0]
    }
    return $owners
}

# the terminals of each RF net: its port label, every transistor on it and every MIM group
# between two RF nets; a compensation cap's plate carries little RF current and stays at the centre
proc reduce::terminals {subckt schematic map owners} {
    variable rf_nets
    set ports [dict get $subckt ports]
    set known [lsort -unique [dict values $map]]
    set result [dict create]
    foreach net $rf_nets {
        if {$net ni $known} {
            error "no net $net in the extraction"
        }
        set groups [dict create]
        if {$net in $ports} {
            dict set groups port [list $net]
        }
        foreach instance [dict get $schematic devices] {
            lassign $instance name nodes model
            set kind [kind $model]
            set plates [expr {$kind eq "mos" ? [lmap i {0 2} {lindex $nodes $i}] : $nodes}]
            set across [expr {$kind eq "mos" || [llength [lmap plate $plates {
                expr {$plate in $rf_nets ? [continue] : $plate}}]] == 0}]
            if {$kind ne "other" && $across && $net in $plates} {
                dict set groups [string range $name 1 end] {}
            }
        }
        foreach device [dict get $subckt devices] {
            lassign $device element nodes
            if {![dict exists $owners $element]} {
                continue
            }
            set owner [dict get $owners $element]
            if {![dict exists $groups $owner]} {
                continue
            }
            foreach node $nodes {
                if {[dict get $map $node] eq $net} {
                    dict lappend groups $owner $node
                }
            }
        }
        dict for {name nodes} $groups {
            if {![llength $nodes]} {
                error "$name has no terminal on $net in the extraction"
            }
            dict set groups $name [lsort -unique $nodes]
        }
        dict set result $net $groups
    }
    return $result
}

# node names of the reduced netlist
proc reduce::terminal_node {net terminal} {
    return [expr {$terminal eq "port" ? $net : "${net}__$terminal"}]
}

proc reduce::centre_node {net groups} {
    if {[dict size $groups] > 1 && [dict exists $groups port]} {
        return ${net}__centre
    }
    return $net
}

# one copy of a net's wires for each pair of terminals, 1 A in at the first with the second
# grounded, and one copy of each arm with its straps from label to label, every finger shorted
proc reduce::solve_deck {subckt schematic map owners terminals} {
    variable short
    set wires [dict create]
    foreach wire [dict get $subckt wires] {
        dict lappend wires [dict get $map [lindex $wire 1]] $wire
    }
    set text "switch core wire resistance between the terminals of each RF net\n"
    set probes {}
    set copy 0
    dict for {net groups} $terminals {
        set names [dict keys $groups]
        foreach first $names {
            foreach second [lrange $names [expr {[lsearch -exact $names $first] + 1}] end] {
                set prefix k[incr copy]_
                append text [copy_wires $wires [list $net] $prefix]
                set index 0
                foreach name $names {
                    foreach node [dict get $groups $name] {
                        append text "rs${prefix}[incr index] $prefix$node ${prefix}t_$name $short\n"
                    }
                }
                append text "v$prefix ${prefix}t_$second 0 0\n"
                append text "i$prefix 0 ${prefix}t_$first dc 1\n"
                lappend probes [list pairs [list $net $first $second] ${prefix}t_$first]
            }
        }
    }

    foreach instance [dict get $schematic devices] {
        lassign $instance name nodes model
        set arm [string range $name 1 end]
        set ends [lmap i {0 2} {lindex $nodes $i}]
        if {[kind $model] ne "mos" || ![dict exists $terminals [lindex $ends 0]]
                || ![dict exists $terminals [lindex $ends 1]]} {
            continue
        }
        set prefix k[incr copy]_
        append text [copy_wires $wires $ends $prefix]
        set index 0
        foreach device [dict get $subckt devices] {
            lassign $device element pins
            if {[dict exists $owners $element] && [dict get $owners $element] eq $arm} {
                append text "rs${prefix}[incr index] $prefix[lindex $pins 0] $prefix[lindex $pins 2] $short\n"
            }
        }
        lassign $ends drain source
        append text "v$prefix $prefix$source 0 0\n"
        append text "i$prefix 0 $prefix$drain dc 1\n"
        lappend probes [list straps [list $arm $drain $source] $prefix$drain]
    }

    append text ".control\nset num_threads=1\nset numdgt=9\nop\n"
    foreach probe $probes {
        append text "print v([lindex $probe 2])\n"
    }
    append text ".endc\n.end\n"
    return [list $text $probes]
}

proc reduce::copy_wires {wires nets prefix} {
    set text ""
    foreach net $nets {
        if {![dict exists $wires $net]} {
            continue
        }
        foreach wire [dict get $wires $net] {
            lassign $wire element a b value
            append text "r${prefix}$element $prefix$a $prefix$b $value\n"
        }
    }
    return $text
}

# resistances: pairs as net -> {first second} -> ohm, straps as arm -> {drain source ohm}
proc reduce::solve {subckt schematic map owners terminals work} {
    lassign [solve_deck $subckt $schematic $map $owners $terminals] text probes
    file mkdir $work
    set deck [file join $work wires.sp]
    set log [file join $work wires.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {[regexp -line -nocase {^\s*error.*$} $output line]} {
        error "ngspice on $deck: $line"
    }
    set result [dict create pairs {} straps {}]
    foreach probe $probes {
        lassign $probe kind what node
        if {![regexp -line -nocase "^v\\($node\\)\\s*=\\s*(\\S+)" $output -> value]
                || ![string is double -strict $value] || $value < 0} {
            error "no resistance for $kind [join $what] in $log"
        }
        if {$kind eq "pairs"} {
            lassign $what net first second
            dict set result pairs $net [list $first $second] $value
        } else {
            lassign $what arm drain source
            dict set result straps $arm [list $drain $source $value]
        }
    }
    return $result
}

# star of resistors whose pairwise sums fit the solved resistances, least squares in relative error
proc reduce::star {names pairs} {
    variable short
    set count [llength $names]
    if {$count < 2} {
        return [dict create {*}[concat {*}[lmap name $names {list $name 0}]]]
    }
    if {$count == 2} {
        set half [expr {[dict get $pairs $names] / 2.0}]
        return [dict create [lindex $names 0] $half [lindex $names 1] $half]
    }
    set fixed {}
    while 1 {
        set free [lmap name $names {expr {$name in $fixed ? [continue] : $name}}]
        set size [llength $free]
        set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
        dict for {pair value} $pairs {
            set weight [expr {1.0 / max($value, $short) ** 2}]
            set rows [lmap name $pair {lsearch -exact $free $name}]
            foreach row $rows {
                if {$row < 0} {
                    continue
                }
                lset matrix $row $size [expr {[lindex $matrix $row $size] + $weight * $value}]
                foreach column $rows {
                    if {$column >= 0} {
                        lset matrix $row $column [expr {[lindex $matrix $row $column] + $weight}]
                    }
                }
            }
        }
        set values [gauss $matrix]
        set result [dict create]
        foreach name $names {
            set index [lsearch -exact $free $name]
            dict set result $name [expr {$index < 0 ? 0.0 : [lindex $values $index]}]
        }
        set negative [lmap name $free {expr {[dict get $result $name] < 0 ? $name : [continue]}}]
        if {![llength $negative]} {
            return $result
        }
        lappend fixed {*}$negative
    }
}

proc reduce::gauss {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "star fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set values {}
    for {set row 0} {$row < $size} {incr row} {
        lappend values [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $values
}

# the reduced subcircuit, in the schematic's name and port order
proc reduce::reduced_lines {subckt schematic map owners terminals stars} {
    variable short
    set lines [list ".subckt [dict get $schematic name] [join [dict get $schematic ports]]"]
    set ports [dict get $subckt ports]
    foreach port [dict get $schematic ports] {
        if {$port ni $ports} {
            error "port $port of the schematic is not in the extraction"
        }
    }

    # elements on a net's centre, fingers and plates on their own terminal
    foreach device [dict get $subckt devices] {
        lassign $device element nodes model parameters
        set owner [expr {[dict exists $owners $element] ? [dict get $owners $element] : ""}]
        set mapped {}
        foreach node $nodes {
            set net [dict get $map $node]
            if {![dict exists $terminals $net]} {
                lappend mapped $net
            } elseif {$owner ne "" && [dict exists $terminals $net $owner]} {
                lappend mapped [terminal_node $net $owner]
            } else {
                lappend mapped [plain_node $net $node $terminals]
            }
        }
        lappend lines [join [list $element {*}$mapped $model {*}$parameters]]
    }

    dict for {net groups} $terminals {
        set centre [centre_node $net $groups]
        dict for {name value} [dict get $stars $net] {
            set node [terminal_node $net $name]
            if {$node ne $centre} {
                lappend lines [format "Rw_%s_%s %s %s %.6g" $net $name $node $centre [expr {max($value, $short)}]]
            }
        }
    }

    # capacitors summed between each pair of nodes
    set sums [dict create]
    foreach cap [dict get $subckt caps] {
        lassign $cap - a b value
        set ends [lsort [lmap node [list $a $b] {
            set net [dict get $map $node]
            expr {[dict exists $terminals $net] ? [plain_node $net $node $terminals] : $net}
        }]]
        if {[lindex $ends 0] ne [lindex $ends 1]} {
            set sum [expr {[dict exists $sums $ends] ? [dict get $sums $ends] : 0.0}]
            dict set sums $ends [expr {$sum + $value}]
        }
    }
    set index 0
    dict for {ends value} $sums {
        lappend lines [format "C%d %s %s %.6g" $index {*}$ends $value]
        incr index
    }
    lappend lines ".ends [dict get $schematic name]"
    return [merge $lines]
}

# a piece that is the port label itself stays on the port, every other piece goes to the centre
proc reduce::plain_node {net node terminals} {
    set groups [dict get $terminals $net]
    if {$node eq $net && [dict exists $groups port]} {
        return $net
    }
    return [centre_node $net $groups]
}

proc reduce::report {terminals resistances stars} {
    set text ""
    dict for {net groups} $terminals {
        set star [dict get $stars $net]
        append text "$net\n"
        dict for {name value} $star {
            append text [format "  star %-10s %8.3f ohm\n" $name $value]
        }
        if {![dict exists $resistances pairs $net]} {
            continue
        }
        dict for {pair value} [dict get $resistances pairs $net] {
            lassign $pair first second
            set fit [expr {[dict get $star $first] + [dict get $star $second]}]
            append text [format "  path %-10s %-10s %8.3f ohm, star %8.3f ohm\n" $first $second $value $fit]
        }
    }
    dict for {arm straps} [dict get $resistances straps] {
        lassign $straps drain source value
        append text [format "straps %-6s %s to %s label, fingers shorted %8.3f ohm\n" $arm $drain $source $value]
    }
    return $text
}

proc reduce::run {source schematic_path target} {
    set schematic [read_subckt [read_lines $schematic_path]]
    set subckt [read_subckt [read_lines $source] [dict get $schematic name]]
    set map [nets $subckt]
    set owners [match $subckt $schematic $map]
    set terminals [terminals $subckt $schematic $map $owners]
    set work [file rootname $target]_wires
    set resistances [solve $subckt $schematic $map $owners $terminals $work]
    set stars [dict create]
    dict for {net groups} $terminals {
        set pairs [expr {[dict exists $resistances pairs $net] ? [dict get $resistances pairs $net] : {}}]
        dict set stars $net [star [dict keys $groups] $pairs]
    }
    set lines [reduced_lines $subckt $schematic $map $owners $terminals $stars]
    set channel [open $target w]
    puts $channel "* [dict get $schematic name] reduced by scripts/reduce_core.tcl from [file tail $source]"
    puts $channel [join $lines \n]
    close $channel
    set text [report $terminals $resistances $stars]
    set channel [open [file join $work paths.txt] w]
    puts -nonewline $channel $text
    close $channel
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh reduce_core.tcl extracted.spice schematic.spice reduced.spice"
        exit 2
    }
    if {[catch {reduce::run {*}$argv} text]} {
        puts stderr "reduce_core: $text"
        exit 1
    }
    puts -nonewline $text
}
