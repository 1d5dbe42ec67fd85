#!/usr/bin/env tclsh
# usage: crossings.tcl ?JOBS?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]
cd $root

set jobs [lindex [concat $argv 2] 0]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "usage: crossings.tcl ?JOBS?"
    exit 2
}

set macro_config signoff/arundo.toml
set folder build/crossings
set config $folder/arundo_crossings.toml
set page doc/crossings.rst

# name process vdd temp res-and-cap; ss at 1.62 V and 85 C with res and cap high is a corner of the configuration
set corners {
    slow_hot_res_low ss 1.62 85  low
    fast_hot_1v62  ff 1.62 85  low
    slow_cold_1v98 ss 1.98 -40 high
    fast_cold_1v98 ff 1.98 -40 low
}

set commit [run_commit $root $page]
set started [clock seconds]

# the macro's configuration with the crossings added
file delete -force $folder
file mkdir $folder
set lines [list "# written by scripts/crossings.tcl" "include = \"$macro_config\""]
foreach {name process vdd temp passives} $corners {
    lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = $vdd" \
        "temp = $temp" "res = \"$passives\"" "cap = \"$passives\""
}
write_text $config "[join $lines \n]\n"
if {[catch {exec signoff validate $config 2>@1} message]} {
    puts stderr "crossings: $config is not valid: $message"
    exit 1
}

# every bench that a corner bears on, longest first
set benches {}
set order {}
foreach bench [config_tables $root $macro_config bench] {
    if {[dict exists $bench no_corners]} {
        continue
    }
    set minutes [expr {[dict exists $bench minutes] ? [dict get $bench minutes] : 5}]
    lappend benches [list [dict get $bench name] $minutes]
    lappend order [dict get $bench name]
}
if {![llength $benches]} {
    puts stderr "crossings: $macro_config has no bench"
    exit 1
}
set queue {}
foreach bench [lsort -integer -decreasing -index 1 $benches] {
    foreach {corner - - - -} $corners {
        lappend queue [list [lindex $bench 0] $corner]
    }
}
set total [llength $queue]

# runs, at most JOBS at a time
proc start_next {} {
    global queue running runs
    if {![llength $queue]} {
        return
    }
    set queue [lassign $queue run]
    lassign $run bench corner
    set command [list signoff sim $::config $bench --corner $corner --samples 0 -j 1 \
        --out $::folder/$bench.$corner]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set runs $run [dict create output "" start [clock milliseconds]]
    incr running
    fileevent $channel readable [list collect $channel $run]
}

proc collect {channel run} {
    global runs running
    dict with runs $run {
        append output [read $channel]
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [exit_status $options]
    }
    lassign $run bench corner
    dict set runs $run status $status
    dict set runs $run seconds [expr {([clock milliseconds] - [dict get $runs $run start]) / 1000}]
    write_text $::folder/$bench.$corner.log [dict get $runs $run output]
    incr ::done
    puts "$bench $corner: signoff exited with $status ($::done of $::total done)"
    incr running -1
    start_next
    if {$running == 0} {
        set ::finished 1
    }
}

set runs [dict create]
set running 0
set done 0
for {set slot 0} {$slot < $jobs} {incr slot} {
    start_next
}
vwait finished

# rows by name and corner, and a verdict for each run
set table [dict create]
set row_bench [dict create]
set failures 0
foreach bench $order {
    foreach {corner - - - -} $corners {
        set run [list $bench $corner]
        set result [dict get $runs $run]
        set netlists {}
        if {[file exists $folder/$bench.$corner/spec/values.csv]} {
            foreach line [lrange [split [read_text $folder/$bench.$corner/spec/values.csv] \n] 1 end] {
                set netlist [lindex [split $line ,] end]
                if {$netlist ne "" && $netlist ni $netlists} {
                    lappend netlists $netlist
                }
            }
        }
        # signoff calls a figure schematic while any block of the bench is; name the drawn ones
        set drawn {}
        foreach cells [glob -nocomplain $folder/$bench.$corner/spec/*/*/cells.spice] {
            foreach {- cell} [regexp -all -inline -line {^\* (\S+), extracted by } [read_text $cells]] {
                if {$cell ni $drawn} {
                    lappend drawn $cell
                }
            }
        }
        if {[llength $drawn] && $netlists eq "schematic"} {
            set netlists [list "[join $drawn ", "] extracted, the rest schematic"]
        }
        dict set runs $run netlists [join $netlists ", "]

        # notes that the bench or its script printed, which signoff does not pass on
        set notes {}
        foreach log [glob -nocomplain $folder/$bench.$corner/spec/*/*/*.log] {
            foreach {- note} [regexp -all -inline -line {^note: (.*)$} [read_text $log]] {
                if {$note ni $notes} {
                    lappend notes $note
                }
            }
        }
        dict set runs $run notes $notes

        if {[catch {parse_rows [dict get $result output]} rows]} {
            dict set runs $run verdict "signoff's output could not be read: $rows"
            incr failures
            continue
        }
        set missed {}
        set unmeasured {}
        foreach row $rows {
            set name [dict get $row name]
            dict set row_bench $name $bench
            dict set table $name $corner $row
            if {[string match "not measured*" [dict get $row status]]} {
                lappend unmeasured "$name ([dict get $row note])"
            } elseif {![regexp {^(met|measured)\M} [dict get $row status]]} {
                lappend missed $name
            }
        }
        set verdict {}
        if {![llength $rows]} {
            lappend verdict "no row was judged"
        }
        if {[llength $unmeasured]} {
            lappend verdict "no figure for [join $unmeasured {, }]"
        }
        if {[llength $missed]} {
            lappend verdict "missed [join $missed {, }]"
        }
        if {[dict get $result status] != 0} {
            lappend verdict "signoff exited with [dict get $result status]"
        }
        if {[llength $verdict]} {
            incr failures
            dict set runs $run verdict [join $verdict {; }]
        } else {
            dict set runs $run verdict "figures given, every row met"
        }
    }
}

# the page
set corner_names {}
set corner_rows {}
foreach {name process vdd temp passives} $corners {
    lappend corner_names $name
    lappend corner_rows [list $name $process $vdd $temp $passives]
}

set result_rows {}
dict for {name by_corner} $table {
    set limit ""
    set unit ""
    set held ""
    set cells {}
    foreach corner $corner_names {
        if {![dict exists $by_corner $corner]} {
            lappend cells "not run"
            continue
        }
        set row [dict get $by_corner $corner]
        if {[dict get $row value] eq ""} {
            lappend cells "no figure"
            continue
        }
        set limit [dict get $row limit]
        set unit [dict get $row unit]
        set held [lmap setting [lrange [dict get $row where] 1 end] {
            regsub {^temp=(.*)$} $setting {\1 C} setting
            regsub {^vdd=(.*)$} $setting {\1 V} setting
            set setting
        }]
        set held [join $held ", "]
        set cell [figure [dict get $row value]]
        if {![regexp {^(met|measured)\M} [dict get $row status]]} {
            append cell " ([dict get $row status])"
        }
        lappend cells $cell
    }
    set label $name
    if {$held ne ""} {
        append label " ($held)"
    }
    lappend result_rows [list $label [dict get $row_bench $name] $limit $unit {*}$cells]
}

set run_rows {}
set note_rows {}
foreach bench $order {
    foreach corner $corner_names {
        set result [dict get $runs [list $bench $corner]]
        lappend run_rows [list $bench $corner [dict get $result seconds] \
            [dict get $result netlists] [dict get $result verdict]]
        foreach note [dict get $result notes] {
            lappend note_rows [list $bench $corner $note]
        }
    }
}

if {$failures} {
    set outcome "$failures of $total runs failed, as the last column of the run table says."
} else {
    set outcome "All $total runs gave their figures, and every row was met."
}

set text [list \
    "Crossing corners" \
    "================" \
    "" \
    ".. generated by scripts/crossings.tcl; make crossings writes it again" \
    "" \
    [rst_paragraph "The macro's benches hold every row at the corners of its configuration. The\
        specification's ranges of supply (1.62 to 1.98 V) and temperature (-40 to 85 C) also allow\
        the crossings below, which the configuration leaves out to keep CI short. Each bench was run\
        once at each of them by ``make crossings`` (scripts/crossings.tcl) on commit $commit, from\
        [run_date $started] to [run_date [clock seconds]]. Every run is ``signoff sim\
        $config BENCH --corner CORNER --samples 0``, where that configuration includes\
        $macro_config and adds these corners, so rows and limits are the macro's own."] \
    "" \
    [rst_table {20 12 12 16 20} {Corner Process "Supply (V)" "Temperature (C)" "Resistors and capacitors"} \
        $corner_rows] \
    "" \
    "Results" \
    "-------" \
    "" \
    [rst_paragraph "Each figure is the row's value as signoff judged it, and a status other than met\
        follows it in parentheses. Rows over mismatch samples are left out, because they are held\
        at the process corners and ``make mismatch`` sweeps them. A row that states its own\
        temperature or supply keeps it at every crossing, as the parentheses after its name say.\
        A row that the specification sets at fewer corners is still compared with its limit\
        here."] \
    "" \
    [rst_table [concat 24 8 14 6 [lrepeat [llength $corner_names] 12]] \
        [concat Row Bench Limit Unit $corner_names] \
        $result_rows] \
    "" \
    "Runs" \
    "----" \
    "" \
    [rst_paragraph "$outcome Logs are left in $folder, one file for each run."] \
    "" \
    [rst_table {10 16 8 12 40} {Bench Corner Seconds Netlist Result} $run_rows] \
    "" \
    "Notes" \
    "-----" \
    "" \
    [rst_paragraph "Lines that a bench or its script printed as notes, which qualify its figure."] \
    "" \
    [rst_table {10 16 60} {Bench Corner Note} $note_rows] \
    ""]
write_text $page [join $text \n]
puts "crossings: $page written; $failures of $total runs failed"
exit [expr {$failures > 0}]
