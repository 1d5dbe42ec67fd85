# totals of one testbench log
proc logic_totals {text} {
    if {![regexp -line {\$finish called at} $text]} {
        error "the simulation did not reach its end"
    }
    if {[regexp -line {^(SDF ERROR.*|Error:.*|VVP error.*)$} $text - message]} {
        error "simulator error: $message"
    }
    set totals {}
    foreach name {checks joins response_min_ps failures unknown_outputs} {
        set lines [regexp -all -inline -line "^$name = (.*)\$" $text]
        if {[llength $lines] != 2} {
            error "expected one line \"$name = N\", found [expr {[llength $lines] / 2}]"
        }
        set value [string trim [lindex $lines 1]]
        if {![string is digit -strict $value]} {
            error "$name is not a count: $value"
        }
        dict set totals $name [scan $value %d]
    }
    if {[dict get $totals checks] == 0} {
        error "the simulation made no checks"
    }
    return $totals
}
