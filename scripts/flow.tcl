#!/usr/bin/env tclsh
# The mode decode through the stock OpenROAD flow, judged on its final database.

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# exactly one "name = number" line for each name
proc read_figures {text names} {
    set figures {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "$name: [expr {[llength $values] / 2}] lines, one expected"
        }
        set value [lindex $values 1]
        if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1000} {
            error "$name: unreadable value '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# The router writes an empty report when it leaves no violation, so only a
# missing file or text without whole violation records is an error.
proc count_drc {path} {
    if {![file isfile $path]} {
        error "no DRC report $path"
    }
    set text [read_file $path]
    set violations [regexp -all -line {^violation type: \S} $text]
    set boxes [regexp -all -line {^\s+bbox = \(.*\) on Layer \S+$} $text]
    if {$violations != $boxes || ($violations == 0 && [string trim $text] ne "")} {
        error "unreadable DRC report $path"
    }
    return $violations
}

proc smallest {values} {
    if {[llength $values] == 0} {
        error "no value to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc largest {values} {
    if {[llength $values] == 0} {
        error "no value to compare"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc run {command log} {
    if {[catch {exec {*}$command >& $log < /dev/null}]} {
        set lines [split [string trimright [read_file $log]] \n]
        puts stderr [join [lrange $lines end-20 end] \n]
        puts stderr "flow: failed, see $log"
        exit 1
    }
}

proc main {} {
    global root env

    # yosys-abc hangs where TERM is unset and TMPDIR is long
    set env(TMPDIR) /tmp
    if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} {
        set env(TERM) xterm
    }
    foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk FLOW_CORES 2} {
        if {![info exists env($name)] || $env($name) eq ""} {
            set env($name) $default
        }
    }
    set makefile [file join $env(FLOW_HOME) Makefile]
    if {![file isfile $makefile]} {
        puts stderr "flow: no $makefile"
        exit 1
    }

    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set make [list make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$env(FLOW_CORES)]

    set start [clock seconds]
    run $make [file join $work flow.log]
    set figures_log [file join $work figures.log]
    run [list {*}$make run RUN_SCRIPT=[file join $root flow final_report.tcl] \
        RUN_LOG_NAME_STEM=7_figures] $figures_log
    set seconds [expr {[clock seconds] - $start}]

    set reports [file join $work reports sky130hd arundo_ctrl base]
    if {[catch {
        set figures [read_figures [read_file $figures_log] {
            setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns antenna_violations unrouted_nets
        }]
        set route_drc [count_drc [file join $reports 5_route_drc.rpt]]
        set final_drc [count_drc [file join $reports 6_final_drc.rpt]]
    } message]} {
        puts stderr "flow: $message"
        exit 1
    }
    foreach name {antenna_violations unrouted_nets} {
        if {![string is digit -strict [dict get $figures $name]]} {
            puts stderr "flow: $name is not a count"
            exit 1
        }
    }

    dict with figures {
        puts "flow: $seconds s; slow setup $setup_slow_ns, hold $hold_slow_ns;\
            fast setup $setup_fast_ns, hold $hold_fast_ns (ns)"
        puts "flow: DRC $route_drc after routing, $final_drc on the final block;\
            antenna $antenna_violations, unrouted $unrouted_nets"
        puts [format "slack_slow_ns = %.4f" [smallest [list $setup_slow_ns $hold_slow_ns]]]
        puts [format "slack_fast_ns = %.4f" [smallest [list $setup_fast_ns $hold_fast_ns]]]
        puts "violations = [expr {[largest [list $route_drc $final_drc]] + $antenna_violations + $unrouted_nets}]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main
}
