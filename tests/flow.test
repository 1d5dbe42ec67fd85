package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts flow.tcl]

set names {setup_slow_ns hold_slow_ns antenna_violations}

# lines as the report session prints them between OpenROAD's own
set session {read_liberty -corner slow sky130_fd_sc_hd__ss_100C_1v60.lib
setup_slow_ns = 2.1027
hold_slow_ns = -0.0350
[INFO ANT-0002] Found 3 net violations.
antenna_violations = 3
[INFO DRT-0164] Number of unique instances = 18.}

# two records in the form of the router's check_drc
set drc_two {violation type: Short
	srcs: net:net6 net:shunt_tx_n
	bbox = (13.0250, 22.8650) - (13.1950, 23.0350) on Layer li1
violation type: Min Area
	srcs: net:shunt_tx_n
	bbox = (14.4050, 23.2050) - (14.5750, 23.3750) on Layer met1
}

proc count_text {text} {
    set path [file join [::tcltest::temporaryDirectory] drc_[pid].rpt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    try {
        count_drc $path
    } finally {
        file delete $path
    }
}

test figures-known {each figure is read under its own name, sign kept} -body {
    read_figures $session $names
} -result {setup_slow_ns 2.1027 hold_slow_ns -0.0350 antenna_violations 3}

test figures-missing {a figure that the session did not print fails} -body {
    read_figures [string map {"hold_slow_ns = -0.0350" ""} $session] $names
} -returnCodes error -result {hold_slow_ns: 0 lines, one expected}

test figures-twice {a figure printed twice fails} -body {
    read_figures "$session\nsetup_slow_ns = 1.0" $names
} -returnCodes error -result {setup_slow_ns: 2 lines, one expected}

test figures-garbled {a value that is no finite number fails} -body {
    lmap value {INF 1e+30 nan 2.1ns {} -} {
        catch {read_figures [string map [list 2.1027 $value] $session] $names}
    }
} -result {1 1 1 1 1 1}

test drc-known {each violation record counts once} -body {
    count_text $drc_two
} -result 2

test drc-empty {an empty report has no violation} -body {
    count_text ""
} -result 0

test drc-missing {a missing report fails} -body {
    count_drc [file join [::tcltest::temporaryDirectory] no_such_drc.rpt]
} -returnCodes error -match glob -result {no DRC report *}

test drc-garbled {a report without whole records fails} -body {
    lmap text [list "Segmentation fault\n" [string range $drc_two 0 60]] {
        catch {count_text $text}
    }
} -result {1 1}

test worst-slack {the smaller slack is kept in either order} -body {
    list [smallest {2.1027 -0.0350}] [smallest {-0.0350 2.1027}] [smallest {0.3 1.2}] [smallest {1.2 0.3}]
} -result {-0.0350 -0.0350 0.3 0.3}

test worst-drc {the larger DRC count is kept in either order} -body {
    list [largest {0 4}] [largest {4 0}]
} -result {4 4}

test worst-empty {no value to compare fails} -body {
    smallest {}
} -returnCodes error -result {no value to compare}
