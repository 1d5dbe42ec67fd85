#!/usr/bin/env tclsh
# Merges the fingers of each transistor in a flat extracted netlist.
# usage: tclsh merge_fingers.tcl extracted.spice merged.spice
#
# Magic gives one MOS per finger, and a long transient pays for every one of them.
# Fingers that share gate, body, model, width and length and join the same two nets
# become one device with nf fingers, w summed, and each junction's area and perimeter
# summed onto the net it sits on. Every other line, the wiring capacitance included,
# is copied unchanged.

proc parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "not a parameter: $word"
        }
        if {![string is double -strict $value]} {
            error "parameter $key is not a number: $value"
        }
        dict set values [string tolower $key] $value
    }
    return $values
}

proc read_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation before any line in $path"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

proc merge {lines} {
    set output {}
    set groups [dict create]
    set order {}
    set in_subckt 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set in_subckt 1
        } elseif {$first eq ".ends"} {
            if {!$in_subckt} {
                error ".ends without .subckt"
            }
            foreach key $order {
                lappend output [device_line [dict get $groups $key]]
            }
            set groups [dict create]
            set order {}
            set in_subckt 0
        } elseif {[string match -nocase x* $first]
                  && [regexp -nocase {__[np]fet_} [lindex $words 5]]} {
            if {[llength $words] < 7} {
                error "transistor without sizes: $line"
            }
            lassign $words name drain gate source body model
            set values [parameters [lrange $words 6 end]]
            foreach key {w l} {
                if {![dict exists $values $key]} {
                    error "transistor without $key: $line"
                }
            }
            set nf [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
            set finger [expr {[dict get $values w] / $nf}]
            set ends [lsort [list $drain $source]]
            set key [list $gate $body $model [dict get $values l] $finger {*}$ends]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [dict create name $name drain $drain source $source gate $gate \
                    body $body model $model l [dict get $values l] w 0 nf 0 \
                    area [dict create $drain 0 $source 0] perimeter [dict create $drain 0 $source 0]]
            }
            set group [dict get $groups $key]
            dict set group w [expr {[dict get $group w] + [dict get $values w]}]
            dict set group nf [expr {[dict get $group nf] + $nf}]
            foreach {net area perimeter} [list $drain ad pd $source as ps] {
                foreach {field parameter} [list area $area perimeter $perimeter] {
                    set value [expr {[dict exists $values $parameter] ? [dict get $values $parameter] : 0}]
                    dict set group $field $net [expr {[dict get $group $field $net] + $value}]
                }
            }
            dict set groups $key $group
            continue
        }
        lappend output $line
    }
    if {$in_subckt} {
        error "netlist ends inside a subcircuit"
    }
    return $output
}

proc device_line {group} {
    dict with group {
        format "%s %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $name $drain $gate $source $body $model $w $l $nf \
            [dict get $area $drain] [dict get $area $source] \
            [dict get $perimeter $drain] [dict get $perimeter $source]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl extracted.spice merged.spice"
        exit 2
    }
    lassign $argv source target
    set merged [merge [read_lines $source]]
    set handle [open $target w]
    puts $handle "* fingers merged by scripts/merge_fingers.tcl from [file tail $source]"
    puts $handle [join $merged "\n"]
    close $handle
}
