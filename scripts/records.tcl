# procedures shared by the crossing and mismatch records

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# tables of one kind ([[bench]], [[spec]]) from a configuration and the files it includes;
# only the flat keys that these scripts need are read
proc config_tables {root path kind} {
    set tables {}
    set inside 0
    set current {}
    set top 1
    set included {}
    foreach line [split [read_text [file join $root $path]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            set top 0
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line - key value]} {
            continue
        }
        if {$top && $key eq "include"} {
            foreach name [regexp -all -inline {"[^"]*"} $value] {
                lappend included [string trim $name \"]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value - text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    foreach name $included {
        lappend tables {*}[config_tables $root $name $kind]
    }
    return $tables
}

proc is_number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# the "row NAME, STATUS: ..." lines that signoff sim prints
proc parse_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp {^row (\S+), ([^:]+): (.*)$} $line - name status rest]} {
            error "unread row line: $line"
        }
        set row [dict create name $name status $status value "" unit "" limit "" where "" note ""]
        if {[string match "not measured*" $status]} {
            dict set row note $rest
        } elseif {[regexp {^(\S+)(?: (\S+))? \(([^()]*)\) at ([^;]+)(?:; (.*))?$} $rest - value unit limit where note]} {
            if {![is_number $value]} {
                error "row $name has no number: $line"
            }
            dict set row value $value
            dict set row unit $unit
            dict set row limit $limit
            dict set row where [string trim $where]
            dict set row note $note
        } else {
            error "unread row line: $line"
        }
        lappend rows $row
    }
    return $rows
}

# "name = number" lines of a bench's log; every name asked for must be there
proc log_figures {text names} {
    set figures [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {![llength $matches]} {
            error "no $name in the log"
        }
        set value [lindex $matches end]
        if {![is_number $value]} {
            error "$name is not a number: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# least, greatest and worst of {label value ...}; rule is least, greatest,
# magnitude (largest absolute value) or "target X" (farthest from X)
proc spread {pairs rule} {
    if {![llength $pairs]} {
        error "no values"
    }
    set least ""
    set greatest ""
    set worst ""
    foreach {label value} $pairs {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $label $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $label $value]
        }
        switch -- [lindex $rule 0] {
            least { set badness [expr {-$value}] }
            greatest { set badness $value }
            magnitude { set badness [expr {abs($value)}] }
            target { set badness [expr {abs($value - [lindex $rule 1])}] }
            none { continue }
            default { error "unknown rule $rule" }
        }
        if {$worst eq "" || $badness > [lindex $worst 2]} {
            set worst [list $label $value $badness]
        }
    }
    return [list $least $greatest [lrange $worst 0 1]]
}

proc words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc figure {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# the page being written again is no change to the commit that writes it
proc run_commit {root page} {
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- . ":(exclude)$page"] ne ""} {
        append commit " (with uncommitted changes)"
    }
    return $commit
}

proc run_date {seconds} {
    clock format $seconds -gmt 1 -format "%Y-%m-%d %H:%M UTC"
}

proc exit_status {options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    return 1
}

proc rst_table {widths header rows} {
    if {![llength $rows]} {
        return "There is no entry."
    }
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row [linsert $rows 0 $header] {
        set marker "*"
        foreach cell $row {
            lappend lines [string trimright "   $marker - $cell"]
            set marker " "
        }
    }
    return [join $lines \n]
}

# a sentence of at most width characters a line
proc rst_paragraph {text {width 90}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return [join $lines \n]
}
