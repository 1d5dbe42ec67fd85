#!/usr/bin/env tclsh
# usage: trim_corners.tcl ?SAMPLES? ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]
source [file join $root scripts trim_procedure.tcl]
cd $root

lassign [concat $argv [lrange {20 2} [llength $argv] end]] samples jobs
if {![string is integer -strict $samples] || $samples < 0 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: trim_corners.tcl ?SAMPLES? ?JOBS?"
    exit 2
}

set config signoff/arundo.toml
set folder build/trim
set corners [lmap table [config_tables $root $config corner] {dict get $table name}]
set limits [dict create]
foreach row [config_tables $root $config spec] {
    if {[dict get $row name] eq "bias_trim"} {
        set limits [dict filter $row key min max]
    }
}
if {![llength $corners] || [dict size $limits] != 2} {
    puts stderr "trim: $config gives no corners or no limits of bias_trim"
    exit 2
}

set commit [run_commit $root $folder]
file delete -force $folder
file mkdir $folder
set command [list signoff sim $config trim --corner [join $corners ,] --samples $samples -j $jobs --out $folder/run]
puts [join $command]
set failures {}
if {[catch {exec {*}$command >& $folder/run.log} message options]} {
    lappend failures "signoff exited with [exit_status $options] (see $folder/run.log)"
}

# every part's readings from its own log
set parts [dict create]
foreach run [lsort [glob -nocomplain -type d -directory $folder/run/spec/trim *]] {
    if {[catch {trim::run_place [read_text $run/header.spice]} place]} {
        lappend failures "[file tail $run]: $place"
        continue
    }
    lassign $place corner sample
    if {[catch {trim::part_figures [read_text $run/command.log]} figures]} {
        lappend failures "$corner sample $sample gave no readings: $figures"
        continue
    }
    dict lappend parts $corner $sample $figures
}

proc extreme {pick} {
    lassign $pick sample value
    return "[figure $value] ($sample)"
}

set spreads [dict create]
foreach corner $corners {
    set found [expr {[dict exists $parts $corner] ? [llength [dict get $parts $corner]] / 2 : 0}]
    if {$found != $samples + 1} {
        lappend failures "$corner: $found of [expr {$samples + 1}] parts gave readings"
    }
    if {$found} {
        dict set spreads $corner [trim::corner_spread [dict get $parts $corner]]
    }
}

set report {}
lappend report "trim: $commit, [join $command]" ""
lappend report "Untrimmed spread at 27 C and 1.62 V, readings of 1 mV (sample in parentheses, 0 is nominal)" ""
lappend report [format "%-12s %5s %14s %14s %14s %14s %8s %s" corner parts "code 8 lowest" "code 8 highest" \
    "code 15 highest" "code 0 lowest" margin inside]
dict for {corner spread} $spreads {
    set inside [dict get $spread inside]
    if {!$inside} {
        lappend failures "$corner: the untrimmed spread is outside the trim range"
    }
    lappend report [format "%-12s %5d %14s %14s %14s %14s %7.1f%% %s" $corner [dict get $spread parts] \
        [extreme [dict get $spread untrimmed_lowest]] [extreme [dict get $spread untrimmed_highest]] \
        [extreme [dict get $spread range_low_highest]] [extreme [dict get $spread range_high_lowest]] \
        [dict get $spread margin_pct] [expr {$inside ? "yes" : "no"}]]
}

lappend report "" "Trimmed, re-measured at 27 C and 1.62 V" ""
lappend report [format "%-12s %10s %14s %14s %18s %18s %s" corner codes "reading lowest" "reading highest" \
    "vbias_v lowest" "vbias_v highest" "picked code not nearest"]
dict for {corner spread} $spreads {
    set lowest [lindex [dict get $spread vbias_lowest] 1]
    set highest [lindex [dict get $spread vbias_highest] 1]
    if {$lowest < [dict get $limits min] || $highest > [dict get $limits max]} {
        lappend failures "$corner: the trimmed bias spans $lowest to $highest V, beyond [dict get $limits min] to [dict get $limits max] V"
    }
    set differ [dict get $spread differ_from_search]
    lappend report [format "%-12s %10s %14s %14s %18s %18s %s" $corner \
        "[lindex [dict get $spread code_lowest] 1] to [lindex [dict get $spread code_highest] 1]" \
        [extreme [dict get $spread trimmed_lowest]] [extreme [dict get $spread trimmed_highest]] \
        [extreme [dict get $spread vbias_lowest]] [extreme [dict get $spread vbias_highest]] \
        [expr {[llength $differ] ? "samples [join $differ {, }]" : "none"}]]
}

lappend report ""
foreach failure $failures {
    lappend report "failed: $failure"
}
lappend report [expr {[llength $failures] ? "TRIM FAILED" : "TRIM PASSED"}]
write_text $folder/report.txt [join $report \n]\n
puts [join $report \n]
exit [expr {[llength $failures] > 0}]
