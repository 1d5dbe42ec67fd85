#!/usr/bin/env tclsh
# usage: mismatch.tcl ?SAMPLES? ?CORNERS? ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]
cd $root

lassign [concat $argv [lrange {200 tt,slow_cold,fast_hot 2} [llength $argv] end]] samples corner_list jobs
if {![string is integer -strict $samples] || $samples < 1
        || ![string is integer -strict $jobs] || $jobs < 1
        || ![regexp {^\w+(,\w+)*$} $corner_list]} {
    puts stderr "usage: mismatch.tcl ?SAMPLES? ?CORNERS? ?JOBS?"
    exit 2
}
set corners [split $corner_list ,]

# the full record
set record_samples 200
set record_corners {tt slow_cold fast_hot}

set config signoff/arundo.toml
set bench trim
set folder build/mismatch
set page doc/mismatch.rst

# figure, and what makes a sample worse
set rules {
    vbias_v          {target 0.8}
    untrimmed_v      {target 0.8}
    range_margin_pct least
    drift_pct        magnitude
    rf_node_offset_mv magnitude
    trim_code        none
}
set rule_words {
    target    "farthest from 0.80 V"
    least     "least"
    magnitude "largest magnitude"
    none      ""
}

set commit [run_commit $root $page]
set started [clock seconds]

file delete -force $folder
file mkdir $folder
set command [list signoff sim $config $bench --corner $corner_list --samples $samples -j $jobs \
    --out $folder/run]
puts [join $command]
set status 0
if {[catch {exec {*}$command >& $folder/run.log} message options]} {
    set status [exit_status $options]
}
set output [read_text $folder/run.log]
set failures {}
if {$status != 0} {
    lappend failures "signoff exited with $status (see $folder/run.log)"
}

# rows with samples, as signoff judged them
set sampled_rows {}
foreach row [config_tables $root $config spec] {
    if {[dict exists $row samples] && [string match "$bench.*" [dict get $row figure]]} {
        dict set sampled_rows [dict get $row name] [string range [dict get $row figure] \
            [string length $bench.] end]
    }
}
set verdicts {}
if {[catch {parse_rows $output} rows]} {
    lappend failures "signoff's output could not be read: $rows"
    set rows {}
}
foreach row $rows {
    if {[dict exists $sampled_rows [dict get $row name]]} {
        lappend verdicts $row
    }
}
foreach name [dict keys $sampled_rows] {
    if {$name ni [lmap row $verdicts {dict get $row name}]} {
        lappend failures "signoff judged no row $name"
    }
}

# every sample's figures from its own log
set values [dict create]
set seeds [dict create]
foreach corner $corners {
    set found 0
    foreach run [glob -nocomplain -type d -directory $folder/run/spec/$bench *] {
        if {![file exists $run/header.spice]} {
            continue
        }
        set header [read_text $run/header.spice]
        if {![regexp -line {^\* (\S+) .*\msample (\d+)$} $header - where sample] || $where ne $corner} {
            continue
        }
        incr found
        if {![regexp -line {^\.option seed=(\d+)} $header - seed]} {
            lappend failures "$corner sample $sample: no seed in its header"
            continue
        }
        dict set seeds $corner $sample $seed
        if {[catch {log_figures [read_text $run/command.log] [dict keys $rules]} figures]} {
            lappend failures "$corner sample $sample gave no figures: $figures"
            continue
        }
        dict for {name value} $figures {
            dict lappend values [list $name $corner] $sample $value
        }
    }
    if {$found != $samples} {
        lappend failures "$corner: $found of $samples samples ran"
    }
}

# the page
proc sample_cell {corner pick} {
    if {![llength $pick]} {
        return ""
    }
    lassign $pick sample value
    return "[figure $value] (sample $sample, seed [dict get $::seeds $corner $sample])"
}

set figure_rows {}
dict for {name rule} $rules {
    set limit ""
    foreach row $verdicts {
        if {[dict get $sampled_rows [dict get $row name]] eq $name} {
            set limit [string trim "[dict get $row limit] [dict get $row unit]"]
        }
    }
    foreach corner $corners {
        if {![dict exists $values [list $name $corner]]} {
            lappend figure_rows [list $name $corner "" "" "" "" "no sample gave it"]
            continue
        }
        set pairs [dict get $values [list $name $corner]]
        lassign [spread $pairs $rule] least greatest worst
        lappend figure_rows [list $name $corner [dict get $rule_words [lindex $rule 0]] \
            [sample_cell $corner $least] [sample_cell $corner $greatest] [sample_cell $corner $worst] $limit]
    }
}

set verdict_rows {}
foreach row $verdicts {
    lappend verdict_rows [list [dict get $row name] [string trim "[dict get $row limit] [dict get $row unit]"] \
        "[figure [dict get $row value]] at [dict get $row where]" [dict get $row status]]
}

set reduced [expr {$samples < $record_samples || [lsort $corners] ne [lsort $record_corners]}]
if {$reduced} {
    set title "Trim over mismatch, reduced run"
    set scope "This is a reduced run of $samples samples at [words $corners], which proves the\
        path only. It is not the record of $record_samples samples at [words $record_corners]."
} else {
    set title "Trim over mismatch"
    set scope "This is the record of $samples samples at each of [words $corners]."
}
if {[llength $failures]} {
    set outcome "The run failed: [join $failures {; }]."
} else {
    set outcome "Every sample gave its figures."
}

set text [list \
    $title \
    [string repeat = [string length $title]] \
    "" \
    ".. generated by scripts/mismatch.tcl; make mismatch writes it again" \
    "" \
    [rst_paragraph "The trim bench is run over fixed-seed mismatch samples at the process corners. Each\
        sample trims at 27 C and 1.62 V and reports the trimmed bias (vbias_v), the untrimmed bias at\
        code 8 (untrimmed_v), the margin of the untrimmed bias to the nearer end of the trim range\
        (range_margin_pct), the largest offset of the RF nodes from vb (rf_node_offset_mv), the drift of the\
        trimmed bias from -40 to 85 C (drift_pct) and the code\
        picked (trim_code). $scope"] \
    "" \
    [rst_paragraph "The run was made by ``make mismatch`` (scripts/mismatch.tcl) on commit $commit,\
        from [run_date $started] to [run_date [clock seconds]], as ``[join $command]``. Sample N\
        of a corner draws its mismatch with the seed given beside it. $outcome"] \
    "" \
    "Samples" \
    "-------" \
    "" \
    [rst_table {14 10 14 20 20 20 14} {Figure Corner "Worst is" Least Greatest Worst Limit} $figure_rows] \
    "" \
    "Rows" \
    "----" \
    "" \
    [rst_paragraph "The rows of the configuration that hold every sample, with the worst sample as\
        signoff judged it."] \
    "" \
    [rst_table {20 20 30 20} {Row Limit Worst Status} $verdict_rows] \
    ""]
write_text $page [join $text \n]
puts "mismatch: $page written; [llength $failures] failures"
foreach failure $failures {
    puts stderr "mismatch: $failure"
}
exit [expr {[llength $failures] > 0}]
