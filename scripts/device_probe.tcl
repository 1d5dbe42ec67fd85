# Terminal nodes of every 1.8 V transistor inside chosen cells of a SPICE hierarchy,
# named as ngspice names them after flattening.

namespace eval device_probe {
    variable low_voltage {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$}
}

# subcircuits of a netlist as a dict: name -> {ports {...} lines {...}}
proc device_probe::subcircuits {text} {
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                error "continuation line '$line' follows nothing"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] starts inside $current"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
                set body {}
            }
            .ends {
                if {$current eq ""} {
                    error ".ends without a subcircuit"
                }
                dict set cells $current [dict create ports $ports lines $body]
                set current ""
            }
            default {
                if {$current ne ""} {
                    lappend body $words
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $cells
}

# nodes and model of an X instance line, the parameters dropped
proc device_probe::instance {words} {
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    if {[llength $plain] < 2} {
        error "instance [lindex $words 0] has no nodes"
    }
    return [list [lrange $plain 0 end-1] [lindex $plain end]]
}

# ngspice's name of a net seen inside a chain of instances; each level is
# {instance ports connections}, outermost first
proc device_probe::node {chain net} {
    for {set level [expr {[llength $chain] - 1}]} {$level >= 0} {incr level -1} {
        if {$net eq "0"} {
            return 0
        }
        lassign [lindex $chain $level] instance ports connections
        set index [lsearch -exact $ports $net]
        if {$index < 0} {
            set names {}
            foreach item [lrange $chain 0 $level] {
                lappend names [lindex $item 0]
            }
            return [join [concat $names [list $net]] .]
        }
        set net [lindex $connections $index]
    }
    return $net
}

# Every 1.8 V transistor inside an instance of one of 'targets', below the
# instance line 'top' (a deck's line of words). Each device is {path d g s b}.
proc device_probe::devices {cells top targets} {
    variable low_voltage
    set found {}
    set pending [list [list {} $top 0]]
    while {[llength $pending]} {
        set pending [lassign $pending item]
        lassign $item chain words inside
        lassign [instance $words] connections model
        if {![dict exists $cells $model]} {
            if {$inside && [regexp $low_voltage $model]} {
                if {[llength $connections] != 4} {
                    error "[lindex $words 0] of $model has [llength $connections] nodes, not 4"
                }
                set names {}
                foreach level $chain {
                    lappend names [lindex $level 0]
                }
                set device [list [join [concat $names [list [lindex $words 0]]] .]]
                foreach net $connections {
                    lappend device [node $chain $net]
                }
                lappend found $device
            }
            continue
        }
        set ports [dict get $cells $model ports]
        if {[llength $ports] != [llength $connections]} {
            error "[lindex $words 0] gives $model [llength $connections] nodes for [llength $ports] ports"
        }
        set level [list [lindex $words 0] $ports $connections]
        set below [expr {$inside || [lsearch -exact $targets $model] >= 0}]
        foreach line [dict get $cells $model lines] {
            if {[string index [lindex $line 0] 0] eq "x"} {
                lappend pending [list [concat $chain [list $level]] $line $below]
            }
        }
    }
    return $found
}

# ngspice lines that print the largest voltage across any terminal pair of each device
# as peak_INDEX, for devices numbered from 0
proc device_probe::peak_lines {devices} {
    set lines {}
    set index 0
    foreach device $devices {
        set terms {}
        foreach node [lrange $device 1 end] {
            lappend terms [expr {$node eq "0" ? "0" : "v($node)"}]
        }
        set pairs {}
        for {set first 0} {$first < 4} {incr first} {
            for {set second [expr {$first + 1}]} {$second < 4} {incr second} {
                set a [lindex $terms $first]
                set b [lindex $terms $second]
                set pair "vecmax(abs($a - $b))"
                if {$a ne $b && [lsearch -exact $pairs $pair] < 0} {
                    lappend pairs $pair
                }
            }
        }
        if {$pairs eq ""} {
            lappend lines "let peak_$index = 0"
        } else {
            lappend lines "let peak_$index = [lindex $pairs 0]"
            foreach pair [lrange $pairs 1 end] {
                lappend lines "let pair = $pair" "let peak_$index = (pair gt peak_$index) * pair + (pair le peak_$index) * peak_$index"
            }
        }
        lappend lines "print peak_$index"
        incr index
    }
    return $lines
}

# the nodes that the peak lines read
proc device_probe::nodes {devices} {
    set nodes {}
    foreach device $devices {
        foreach node [lrange $device 1 end] {
            if {$node ne "0" && [lsearch -exact $nodes $node] < 0} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# the worst device from a log of the peak lines, as {path volts}; the devices' peaks are
# numbered from first
proc device_probe::worst {devices log {first 0}} {
    set worst {}
    set index $first
    foreach device $devices {
        if {![regexp -line "^peak_$index = (\\S+)\\s*\$" $log - value] || ![string is double -strict $value]} {
            error "no peak_$index for [lindex $device 0] in the log"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list [lindex $device 0] $value]
        }
        incr index
    }
    if {$worst eq ""} {
        error "no devices to judge"
    }
    return $worst
}
