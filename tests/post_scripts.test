package require tcltest
namespace import ::tcltest::test

set frequency 2.45e9
set pi [expr {acos(-1)}]

# writes rows of "time value" pairs for each signal, sampled every 5 ps
proc write_data {path from to signals} {
    set channel [open $path w]
    for {set time $from} {$time <= $to} {set time [expr {$time + 5e-12}]} {
        set row {}
        foreach signal $signals {
            lappend row $time [{*}$signal $time]
        }
        puts $channel [join $row]
    }
    close $channel
}

proc tone {amplitude time} {
    expr {$amplitude * sin(2 * $::pi * $::frequency * $time)}
}

# a tone whose amplitude steps to a new final value after edge, with time constant tau
proc settling_tone {edge before final tau time} {
    if {$time < $edge} {
        set amplitude $before
    } else {
        set amplitude [expr {$final - ($final - $before) * exp(-($time - $edge) / $tau)}]
    }
    expr {$amplitude * sin(2 * $::pi * $::frequency * $time)}
}

proc level {edges time} {
    set value 0.0
    foreach {at high} $edges {
        if {$time >= $at} {
            set value $high
        }
    }
    return $value
}

proc run_post {script folder {environment {}}} {
    set environment [dict merge [list SIGNOFF_DIR $folder] $environment]
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set failed [catch {exec tclsh [file join $::project_root benches $script] 2>@1} text]
    dict for {name value} $environment {
        unset ::env($name)
    }
    if {$failed} {
        error $text
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

proc function_case {transmit_db receive_db} {
    set folder [file join [::tcltest::temporaryDirectory] function_[pid]]
    file mkdir $folder
    set transmit [expr {0.1 * 10 ** (-$transmit_db / 20.0)}]
    set receive [expr {0.1 * 10 ** (-$receive_db / 20.0)}]
    write_data [file join $folder function.dat] 8.0e-6 8.25e-6 \
        [list {tone 0.2} [list tone $transmit] {tone 0.2} [list tone $receive]]
    set figures [run_post function_post.tcl $folder]
    file delete -force $folder
    return [list [dict get $figures transmit_loss_db] [dict get $figures receive_loss_db] [dict get $figures worst_loss_db]]
}

test function-worst-receive {receive worse than transmit} -body {
    function_case 1.0 1.5
} -result {1.0000 1.5000 1.5000}

test function-worst-transmit {transmit worse than receive, so the columns are not swapped} -body {
    function_case 1.5 1.0
} -result {1.5000 1.0000 1.5000}

test function-missing {no data file fails} -body {
    set folder [file join [::tcltest::temporaryDirectory] empty_[pid]]
    file mkdir $folder
    catch {run_post function_post.tcl $folder} message
    file delete -force $folder
    set message
} -match glob -result {*no data file*}

# one tswitch run: the output turns on at the edges given, with time constants tau_first and tau_second
proc tswitch_files {folder tau_tx tau_rx} {
    set supply 1.8
    write_data [file join $folder tswitch_tx.dat] 0 1.52e-6 [list \
        [list level [list 20.5e-9 $supply 520.5e-9 0 1020.5e-9 $supply]] \
        [list level [list 520.5e-9 $supply 1020.5e-9 0]] \
        [list tx_output $tau_tx]]
    write_data [file join $folder tswitch_rx.dat] 0 1.52e-6 [list \
        [list level [list 520.5e-9 $supply 1020.5e-9 0]] \
        [list level [list 20.5e-9 $supply 520.5e-9 0 1020.5e-9 $supply]] \
        [list rx_output $tau_rx]]
}

# on from 20.5 ns to 520.5 ns and from 1020.5 ns; off between, from 0.1 to 0.4 V
proc on_off {tau time} {
    foreach {on off} {20.5e-9 520.5e-9 1020.5e-9 1e9} {
        if {$time >= $on && $time < $off} {
            return [settling_tone $on 0.001 0.4 $tau $time]
        }
    }
    return [expr {0.001 * sin(2 * $::pi * $::frequency * $time)}]
}
proc tx_output {tau time} { on_off $tau $time }
proc rx_output {tau time} { on_off $tau $time }

proc tswitch_case {tau_tx tau_rx} {
    set folder [file join [::tcltest::temporaryDirectory] tswitch_[pid]]
    file mkdir $folder
    tswitch_files $folder $tau_tx $tau_rx
    set figures [run_post tswitch_post.tcl $folder {SIGNOFF_VDD 1.8}]
    file delete -force $folder
    return $figures
}

# from 0.001 to 0.4 V, within 0.5 dB once exp(-t / tau) < 0.0224 / 0.399, so t = 2.877 tau
test tswitch-receive-slower {a slower receive path is the worst} -body {
    set figures [tswitch_case 4e-9 8e-9]
    set worst [dict get $figures switch_time_ns]
    list [expr {abs([dict get $figures isolate_to_transmit_ns] - 11.5) < 0.5}] \
        [expr {abs([dict get $figures isolate_to_receive_ns] - 23.0) < 0.5}] \
        [expr {$worst == [dict get $figures isolate_to_receive_ns]}]
} -result {1 1 1}

test tswitch-transmit-slower {a slower transmit path is the worst} -body {
    set figures [tswitch_case 8e-9 4e-9]
    set worst [dict get $figures switch_time_ns]
    list [expr {abs([dict get $figures receive_to_transmit_ns] - 23.0) < 0.5}] \
        [expr {$worst == [dict get $figures receive_to_transmit_ns]}]
} -result {1 1}
