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
    write_data [file join $folder function.dat] 12.0e-6 12.25e-6 \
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

# the compression bench's own plan of steps, read from its post script
proc p1db_plan {} {
    set channel [open [file join $::project_root benches p1db_post.tcl]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^set step (\S+)$} $text - step] || ![regexp -line {^set powers \{([^\}]*)\}$} $text - powers]} {
        error "p1db_post.tcl gives no step or powers"
    }
    return [list $step $powers]
}

proc open_circuit {power} {
    expr {2 * sqrt(2 * 50 * 1e-3 * 10 ** ($power / 10.0))}
}

# source and antenna tones for a gain of -0.5 dB less drop(P), and a device
# voltage of share times the source's amplitude, every 10 ps
proc p1db_files {folder drop share {steps {}}} {
    lassign [p1db_plan] step powers
    if {$steps ne ""} {
        set powers [lrange $powers 0 [expr {$steps - 1}]]
    }
    set data [open [file join $folder p1db.dat] w]
    set devices [open [file join $folder p1db_devices.dat] w]
    set count [llength $powers]
    for {set index 0} {$index <= round($count * $step / 10e-12)} {incr index} {
        set time [expr {$index * 10e-12}]
        set power [lindex $powers [expr {min(int($time / $step), $count - 1)}]]
        set amplitude [open_circuit $power]
        set gain [expr {10 ** ((-0.5 - [{*}$drop $power]) / 20.0)}]
        set phase [expr {2 * $::pi * $::frequency * $time}]
        set source [expr {$amplitude * sin($phase)}]
        set ant [expr {$gain * $amplitude / 2 * sin($phase - 0.4)}]
        puts $data "$time $source $time $ant"
        puts $devices "$time [expr {0.8 + $share * $amplitude * abs(sin($phase))}]"
    }
    close $data
    close $devices
}

# no drop up to 18 dBm, then 0.05 dB times the square of the excess
proc square_drop {power} {
    expr {$power > 18 ? 0.05 * ($power - 18) ** 2 : 0.0}
}
proc small_drop {power} {
    expr {$power > 18 ? 0.01 * ($power - 18) : 0.0}
}

proc p1db_case {drop share {steps {}} {remove {}}} {
    set folder [file join [::tcltest::temporaryDirectory] p1db_[pid]]
    file mkdir $folder
    p1db_files $folder $drop $share $steps
    if {$remove ne ""} {
        file delete [file join $folder $remove]
    }
    set failed [catch {run_post p1db_post.tcl $folder} result]
    file delete -force $folder
    if {$failed} {
        error $result
    }
    return $result
}

# 0.8 dB at 22 dBm and 1.25 dB at 23 dBm put P1dB at 22.44 dBm; a device at
# 0.8 V + 0.25 of the source reaches 1.98 V at 4.72 V, so at 20 log(4.72 / 2) + 10 dBm
test p1db-known {compression point and device voltages of a known signal} -body {
    set figures [p1db_case square_drop 0.25]
    set safe [expr {10 + 20 * log10(4.72 / 2.0)}]
    set at_p1db [expr {0.8 + 0.25 * [open_circuit [dict get $figures p1db_dbm]]}]
    list [dict get $figures p1db_dbm] [dict get $figures device_10dbm_v] \
        [expr {abs([dict get $figures safe_input_dbm] - $safe) < 0.02}] \
        [expr {abs([dict get $figures device_p1db_v] - $at_p1db) < 0.005}] \
        [dict get $figures gain_0_dbm_db]
} -result {22.44 1.300 1 1 -0.5000}

test p1db-uncompressed {a gain that falls under 1 dB by the last step gives no figure} -body {
    p1db_case small_drop 0.25
} -returnCodes error -match glob -result {*gain fell 0.080 dB at most up to 26 dBm*}

test p1db-device-safe {a device voltage that never reaches 1.98 V gives no figure} -body {
    p1db_case square_drop 0.02
} -returnCodes error -match glob -result {*no step up to * dBm reaches 1.98*}

test p1db-short {data that stop before the last step fail} -body {
    p1db_case square_drop 0.25 10
} -returnCodes error -match glob -result {*outside the data*}

test p1db-missing {a missing device file fails} -body {
    p1db_case square_drop 0.25 {} p1db_devices.dat
} -returnCodes error -match glob -result {*no data file*}
