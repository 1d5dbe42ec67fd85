#!/usr/bin/env tclsh
# usage: tclsh scripts/sparams.tcl OUTPUT_DIR [CORNER ...]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set output [file normalize [lindex $argv 0]]
set corners [lrange $argv 1 end]
if {$output eq ""} {
    puts stderr "usage: tclsh scripts/sparams.tcl OUTPUT_DIR \[CORNER ...\]"
    exit 2
}
if {$corners eq ""} {
    set corners {tt slow_cold fast_hot slow_hot hot_crossing ss_res_low ff_res_high}
}
file mkdir $output
set env(SPARAMS_DIR) $output

set summary {}
set failed 0
foreach corner $corners {
    if {[catch {exec signoff sim signoff/arundo.toml model --corner $corner 2>@1} text]} {
        puts stderr "sparams: the model bench failed at $corner:\n$text"
        incr failed
        continue
    }
    set row [list $corner]
    foreach figure {il_error_db wideband_error_db} {
        if {![regexp "$figure=(\\S+?)(,|\\s|$)" $text -> value] || ![string is double -strict $value]} {
            puts stderr "sparams: no $figure at $corner"
            incr failed
            set value ?
        }
        lappend row $value
    }
    foreach mode {transmit receive isolate} {
        if {![file exists [file join $output ${corner}_$mode.s3p]]} {
            puts stderr "sparams: no $mode file at $corner"
            incr failed
        }
    }
    lappend summary $row
}

set channel [open [file join $output summary.txt] w]
puts $channel "corner il_error_db wideband_error_db"
foreach row $summary {
    puts $channel [join $row]
    puts [join $row]
}
close $channel
exit [expr {$failed > 0}]
