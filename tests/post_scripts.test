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

proc flat {level time} {
    return $level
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

proc function_case {transmit_db receive_db {settle_db 0.0}} {
    set folder [file join [::tcltest::temporaryDirectory] function_[pid]]
    file mkdir $folder
    set transmit [expr {0.1 * 10 ** (-$transmit_db / 20.0)}]
    set receive [expr {0.1 * 10 ** (-$receive_db / 20.0)}]
    function_data [file join $folder function.dat] $transmit $receive $settle_db
    set figures [run_post function_post.tcl $folder]
    file delete -force $folder
    set result [list [dict get $figures transmit_loss_db] [dict get $figures receive_loss_db] [dict get $figures worst_loss_db]]
    if {[dict exists $figures loss_settle_us]} {
        lappend result [dict get $figures loss_settle_us]
    }
    return $result
}

# The function bench's data: the supply ramp to 1.8 V in 1 us, bursts every 2 us from 4 us
# whose extra loss halves from settle_db at 4 us every 2 us, and the tones from 20 us.
proc function_data {path transmit receive settle_db} {
    set channel [open $path w]
    set times {0 0.45e-6 0.9e-6 1e-6}
    foreach start {4e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 18e-6} {
        for {set time $start} {$time <= $start + 60e-9} {set time [expr {$time + 5e-12}]} {
            lappend times $time
        }
    }
    for {set time 20.0e-6} {$time <= 20.25e-6} {set time [expr {$time + 5e-12}]} {
        lappend times $time
    }
    foreach time $times {
        set supply [expr {min($time / 1e-6, 1.0) * 1.8}]
        set burst [expr {int(($time - 4e-6) / 2e-6)}]
        set output $transmit
        if {$time < 20e-6 && $burst >= 0} {
            set output [expr {$transmit * 10 ** (-$settle_db * 0.5 ** $burst / 20.0)}]
        }
        set row {}
        foreach value [list [tone 0.2 $time] [tone $output $time] [tone 0.2 $time] [tone $receive $time] 2.2 1.3 $supply] {
            lappend row $time $value
        }
        puts $channel [join $row]
    }
    close $channel
}

test function-worst-receive {receive worse than transmit} -body {
    function_case 1.0 1.5
} -result {1.0000 1.5000 1.5000 3.10}

test function-worst-transmit {transmit worse than receive, so the columns are not swapped} -body {
    function_case 1.5 1.0
} -result {1.5000 1.0000 1.5000 3.10}

# extra losses of 0.4, 0.2, 0.1 and 0.05 dB, so the fourth burst, 10 us after the supply
# reached 90% at 0.9 us, is the first within 0.1 dB
test function-settle {loss settled from the first burst within 0.1 dB of the final reading} -body {
    lindex [function_case 1.0 1.5 0.4] 3
} -result 9.10

test function-settle-never {a loss still 0.2 dB off at the last burst gives no settling time} -body {
    llength [function_case 1.0 1.5 25.6]
} -result 3

test function-missing {no data file fails} -body {
    set folder [file join [::tcltest::temporaryDirectory] empty_[pid]]
    file mkdir $folder
    catch {run_post function_post.tcl $folder} message
    file delete -force $folder
    set message
} -match glob -result {*no data file*}

# The switching bench's two runs: edges at 20.5 ns and after holds of 420 and
# 500 ns, the enables of each mode, an output that moves towards its mode's
# level with one time constant for turning on and another for turning off, and
# a device voltage that peaks at its own level 10 ns into each mode.
set switch_edges {20.5e-9 440.5e-9 940.5e-9 1360.5e-9}
set switch_stop 1860.5e-9

proc enables {mode} {
    dict get {isolate {0.0 0.0} transmit {1.8 0.0} receive {0.0 1.8}} $mode
}

# The gate rail sits at rail and dips by dip for 20 ns after the second change, and the
# series gates' overlap peaks at overlap 2 ns after every change.
proc switching_file {path modes on_mode tau_on tau_off off_level {stop {}} {peaks {3.0 1.0 1.0 1.0 1.0}} {rail 2.3} {dip 0.0} {overlap 0.2}} {
    if {$stop eq ""} {
        set stop $::switch_stop
    }
    set starts [list 0.0 {*}$::switch_edges]
    set amplitudes [list $off_level]
    foreach mode [lrange $modes 0 end-1] start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set from [lindex $amplitudes end]
        set target [expr {$mode eq $on_mode ? 0.4 : $off_level}]
        set tau [expr {$mode eq $on_mode ? $tau_on : $tau_off}]
        lappend amplitudes [expr {$target + ($from - $target) * exp(-($end - $start) / $tau)}]
    }
    set channel [open $path w]
    set segment 0
    for {set index 0} {$index * 10e-12 <= $stop} {incr index} {
        set time [expr {$index * 10e-12}]
        while {$segment < [llength $::switch_edges] && $time >= [lindex $::switch_edges $segment]} {
            incr segment
        }
        set mode [lindex $modes $segment]
        set start [lindex $starts $segment]
        set from [lindex $amplitudes $segment]
        set target [expr {$mode eq $on_mode ? 0.4 : $off_level}]
        set tau [expr {$mode eq $on_mode ? $tau_on : $tau_off}]
        set amplitude [expr {$target + ($from - $target) * exp(-($time - $start) / $tau)}]
        lassign [enables $mode] tx_en rx_en
        set device [expr {[lindex $peaks $segment] * exp(-((($time - $start - 10e-9) / 3e-9) ** 2))}]
        set vg [expr {$rail - ($segment == 2 && $time - $start < 20e-9 ? $dip : 0.0)}]
        set gates [expr {$segment > 0 ? $overlap * exp(-((($time - $start - 2e-9) / 1e-9) ** 2)) - 0.8 : -0.8}]
        puts $channel "$time $tx_en $time $rx_en $time [expr {$amplitude * sin(2 * $::pi * $::frequency * $time)}] $time $device $time $vg $time $gates"
    }
    close $channel
}

proc tswitch_case {tau_tx tau_rx tau_off off_level {tx_stop {}} {tx_peaks {3.0 1.0 1.0 1.0 1.0}} {rx_peaks {3.0 1.0 1.0 1.0 1.0}} {tx_rail {2.3 0.0 0.2}} {rx_rail {2.3 0.0 0.2}}} {
    set folder [file join [::tcltest::temporaryDirectory] tswitch_[pid]]
    file mkdir $folder
    lassign [list {*}$tau_off [lindex $tau_off 0]] tau_off_tx tau_off_rx
    switching_file [file join $folder tswitch_tx.dat] {isolate transmit receive transmit isolate} transmit \
        $tau_tx $tau_off_tx $off_level $tx_stop $tx_peaks {*}$tx_rail
    switching_file [file join $folder tswitch_rx.dat] {isolate receive transmit receive isolate} receive \
        $tau_rx $tau_off_rx $off_level {} $rx_peaks {*}$rx_rail
    set failed [catch {run_post tswitch_post.tcl $folder {SIGNOFF_VDD 1.8}} figures]
    file delete -force $folder
    if {$failed} {
        error $figures
    }
    return $figures
}

proc near {figures name value {tolerance 0.5}} {
    expr {abs([dict get $figures $name] - $value) < $tolerance}
}

# From 0.002 to 0.4 V an output is within 0.5 dB after 2.879 tau. Turning off
# from 0.4 to 0.002 V it is within 0.5 dB of its own level after 8.12 tau and
# 25 dB under 0.4 V after 2.966 tau, and settles 46.02 dB under.
test tswitch-receive-slower {a slower receive path is the worst, and every turn-off is timed} -body {
    set figures [tswitch_case 4e-9 8e-9 6e-9 0.002]
    list [near $figures isolate_to_transmit_ns 11.5] [near $figures receive_to_transmit_ns 11.5] \
        [near $figures isolate_to_receive_ns 23.0] [near $figures transmit_to_receive_ns 23.0] \
        [expr {[dict get $figures switch_time_ns] == max([dict get $figures isolate_to_receive_ns], [dict get $figures transmit_to_receive_ns])}] \
        [near $figures transmit_to_isolate_ant_off_ns 48.7] [near $figures receive_to_isolate_rx_off_ns 48.7] \
        [near $figures transmit_to_receive_ant_off_25db_ns 17.8] [near $figures receive_to_transmit_rx_off_25db_ns 17.8] \
        [near $figures transmit_to_isolate_ant_off_depth_db 46.02 0.01] [expr {[dict get $figures final_window_db] < 0.01}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test tswitch-transmit-slower {a slower transmit path is the worst} -body {
    set figures [tswitch_case 8e-9 4e-9 6e-9 0.002]
    list [near $figures receive_to_transmit_ns 23.0] [near $figures isolate_to_receive_ns 11.5] \
        [expr {[dict get $figures switch_time_ns] == max([dict get $figures isolate_to_transmit_ns], [dict get $figures receive_to_transmit_ns])}]
} -result {1 1 1}

test tswitch-slow-turn-off {a turn-off slower than every turn-on leaves the row's figure alone} -body {
    set figures [tswitch_case 4e-9 4e-9 12e-9 0.002]
    list [near $figures switch_time_ns 11.5] [near $figures transmit_to_receive_ant_off_ns 97.4]
} -result {1 1}

# the time constants of turning off are those of the tx and the rx run in turn
proc turn_off_case {tau_off} {
    set figures [tswitch_case 4e-9 8e-9 $tau_off 0.002]
    set legs {transmit_to_receive_ant transmit_to_isolate_ant receive_to_transmit_rx receive_to_isolate_rx}
    list [expr {[dict get $figures turn_off_ns] == [::tcl::mathfunc::max {*}[lmap leg $legs {dict get $figures ${leg}_off_ns}]]}] \
        [expr {[dict get $figures turn_off_25db_ns] == [::tcl::mathfunc::max {*}[lmap leg $legs {dict get $figures ${leg}_off_25db_ns}]]}] \
        [near $figures turn_off_ns 73.1] [near $figures turn_off_25db_ns 26.7]
}

test tswitch-turn-off-rx-slower {the slower turn-off of rx is the turn-off figure} -body {
    turn_off_case {6e-9 9e-9}
} -result {1 1 1 1}

test tswitch-turn-off-tx-slower {the slower turn-off of ant is the turn-off figure} -body {
    turn_off_case {9e-9 6e-9}
} -result {1 1 1 1}

test tswitch-shallow {an output that settles 20 dB under its on level gets no 25 dB time} -body {
    set figures [tswitch_case 4e-9 8e-9 6e-9 0.04]
    list [near $figures transmit_to_isolate_ant_off_depth_db 20.0 0.01] \
        [dict exists $figures transmit_to_isolate_ant_off_25db_ns] [dict exists $figures turn_off_25db_ns] \
        [dict exists $figures turn_off_ns] [dict exists $figures switch_time_ns]
} -result {1 0 0 1 1}

# 20 dB under 0.4 V is 0.04 V, which an output falling to 0.002 V with 6 ns reaches
# after 6 ln(0.398 / 0.038) = 14.1 ns
test tswitch-customary {turn-off to 20 dB under the on level, and none where an output stops there} -body {
    set deep [tswitch_case 4e-9 8e-9 6e-9 0.002]
    set shallow [tswitch_case 4e-9 8e-9 6e-9 0.0402]
    list [near $deep turn_off_20db_ns 14.1] [near $deep transmit_to_isolate_ant_off_20db_ns 14.1] \
        [dict exists $shallow turn_off_20db_ns]
} -result {1 1 0}

test tswitch-rail-low {the lowest gate rail over the changes, from either run} -body {
    set tx_lower [tswitch_case 4e-9 8e-9 6e-9 0.002 {} {3.0 1.0 1.0 1.0 1.0} {3.0 1.0 1.0 1.0 1.0} {2.30 0.15 0.2} {2.25 0.0 0.35}]
    set rx_lower [tswitch_case 4e-9 8e-9 6e-9 0.002 {} {3.0 1.0 1.0 1.0 1.0} {3.0 1.0 1.0 1.0 1.0} {2.30 0.0 0.45} {2.25 0.10 0.2}]
    list [dict get $tx_lower vg_switching_min_v] [dict get $tx_lower series_overlap_v] \
        [dict get $rx_lower vg_switching_min_v] [dict get $rx_lower series_overlap_v]
} -result {2.1500 -0.450 2.1500 -0.350}

# run 1 is isolate, transmit, receive, transmit, isolate and run 2 isolate, receive,
# transmit, receive, isolate; both hold transmit to receive and receive to transmit
test tswitch-device-peaks {each change keeps the larger peak of the two runs, and the time before the first change is left out} -body {
    set figures [tswitch_case 4e-9 8e-9 6e-9 0.002 {} {3.0 1.1 1.2 1.3 1.4} {3.0 1.5 1.05 1.7 1.0}]
    lmap name {isolate_to_transmit transmit_to_receive receive_to_transmit transmit_to_isolate isolate_to_receive receive_to_isolate switching} {
        dict get $figures device_${name}_v
    }
} -result {1.100 1.700 1.300 1.400 1.500 1.000 1.700}

test tswitch-device-missing {data without the overlap column fail} -body {
    set folder [file join [::tcltest::temporaryDirectory] tswitch_[pid]]
    file mkdir $folder
    switching_file [file join $folder tswitch_tx.dat] {isolate transmit receive transmit isolate} transmit 4e-9 6e-9 0.002
    switching_file [file join $folder tswitch_rx.dat] {isolate receive transmit receive isolate} receive 4e-9 6e-9 0.002
    set channel [open [file join $folder tswitch_rx.dat]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder tswitch_rx.dat] w]
    puts $channel [join [lmap line $lines {join [lrange $line 0 9]}] \n]
    close $channel
    set failed [catch {run_post tswitch_post.tcl $folder {SIGNOFF_VDD 1.8}} message]
    file delete -force $folder
    list $failed [string match {*has 10 columns, not 12*} $message]
} -result {1 1}

test tswitch-unsettled {an output still moving at the end of its hold gives no figure} -body {
    tswitch_case 4e-9 8e-9 150e-9 0.002
} -returnCodes error -match glob -result {*not settled*}

test tswitch-missing-change {data that stop before the change into isolate fail} -body {
    tswitch_case 4e-9 8e-9 6e-9 0.002 1350e-9
} -returnCodes error -match glob -result {*no transmit_to_isolate_ant edge*}

# the compression bench's own plan of powers and holds, read from its post script
proc p1db_plan {} {
    set channel [open [file join $::project_root benches p1db_post.tcl]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^set steps \{([^\}]*)\}$} $text - steps]} {
        error "p1db_post.tcl gives no steps"
    }
    return $steps
}

proc open_circuit {power} {
    expr {2 * sqrt(2 * 50 * 1e-3 * 10 ** ($power / 10.0))}
}

# Source and antenna tones for a gain of -0.5 dB less drop(P), a device voltage of
# share times the source's amplitude, and tx_i and ant_i at 0.8 V carrying the tone,
# each moving at its own rate in mV per 90 ns through the hold of one power, every 20 ps.
proc p1db_files {folder drop share {count {}} {drift {}}} {
    set steps [p1db_plan]
    if {$count ne ""} {
        set steps [lrange $steps 0 [expr {2 * $count - 1}]]
    }
    lassign [list {*}$drift 0 0 0] drift_power tx_rate ant_rate
    set starts {}
    set start 0.0
    foreach {power hold} $steps {
        lappend starts $start
        set start [expr {$start + $hold}]
    }
    set stop $start
    set data [open [file join $folder p1db.dat] w]
    set devices [open [file join $folder p1db_devices.dat] w]
    set step 0
    for {set index 0} {$index * 20e-12 <= $stop * (1 + 1e-12)} {incr index} {
        set time [expr {$index * 20e-12}]
        while {$step + 1 < [llength $starts] && $time >= [lindex $starts [expr {$step + 1}]]} {
            incr step
        }
        set power [lindex $steps [expr {2 * $step}]]
        set amplitude [open_circuit $power]
        set gain [expr {10 ** ((-0.5 - [{*}$drop $power]) / 20.0)}]
        set moving [expr {($power == $drift_power) * ($time - [lindex $starts $step]) / 90e-9}]
        set phase [expr {2 * $::pi * $::frequency * $time}]
        set source [expr {$amplitude * sin($phase)}]
        set ant [expr {$gain * $amplitude / 2 * sin($phase - 0.4)}]
        set tx_i [expr {0.8 + 1e-3 * $tx_rate * $moving + $amplitude / 2 * sin($phase)}]
        set ant_i [expr {0.8 + 1e-3 * $ant_rate * $moving + $ant}]
        puts $data "$time $source $time $ant $time $tx_i $time $ant_i $time [expr {2.3 - 0.01 * $step}]"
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

proc p1db_case {drop share {count {}} {remove {}} {drift {}}} {
    set folder [file join [::tcltest::temporaryDirectory] p1db_[pid]]
    file mkdir $folder
    p1db_files $folder $drop $share $count $drift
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

# 0.8 dB at 22 dBm and 1.25 dB at 23 dBm put P1dB at 22.44 dBm. A device at 0.8 V
# and 0.28 of the source reaches 1.98 V at 4.214 V, so at 20 log(4.214 / 2) + 10 dBm,
# which the steps of 16 and 17 dBm give to within 0.05 dB.
test p1db-known {compression point and device voltages of a known signal} -body {
    set figures [p1db_case square_drop 0.28]
    set safe [expr {10 + 20 * log10(1.18 / 0.28 / 2.0)}]
    set at_p1db [expr {0.8 + 0.28 * [open_circuit [dict get $figures p1db_dbm]]}]
    list [dict get $figures p1db_dbm] [dict get $figures device_10dbm_v] \
        [expr {abs([dict get $figures safe_input_dbm] - $safe) < 0.05}] \
        [expr {abs([dict get $figures device_p1db_v] - $at_p1db) < 0.005}] \
        [dict get $figures gain_0_dbm_db] [expr {[dict get $figures drift_mv] <= 0.02}] \
        [dict get $figures vg_min_v]
} -result {22.44 1.360 1 1 -0.5000 1 2.2300}

test p1db-uncompressed {a gain that falls under 1 dB by the last step gives no figure} -body {
    p1db_case small_drop 0.28
} -returnCodes error -match glob -result {*gain fell 0.060 dB at most up to 24 dBm*}

test p1db-device-safe {a device voltage that never reaches 1.98 V gives no figure} -body {
    p1db_case square_drop 0.02
} -returnCodes error -match glob -result {*no step up to * dBm reaches 1.98*}

test p1db-short {data that stop before the last step fail} -body {
    p1db_case square_drop 0.28 6
} -returnCodes error -match glob -result {*outside the data*}

# The means over the first and last 10 ns take 24 whole periods each, so their centres
# lie 89.80 ns apart and a ramp of 2.5 mV in 90 ns reads 2.49 mV; the tone left in a
# mean of samples 20 ps apart adds up to 0.02 mV.
test p1db-drift-within {a bias that moves 2.5 mV across the window of 22 dBm still gives P1dB} -body {
    set figures [p1db_case square_drop 0.28 {} {} {22 2.5 -1.0}]
    set close [lmap value [list [dict get $figures drift_tx_i_22_dbm_mv] [dict get $figures drift_ant_i_22_dbm_mv] \
        [dict get $figures drift_tx_i_21_dbm_mv] [dict get $figures drift_mv]] expected {2.49 -1.00 0.00 2.49} {
        expr {abs($value - $expected) <= 0.02}
    }]
    list {*}$close [dict get $figures p1db_dbm]
} -result {1 1 1 1 22.44}

test p1db-drift-past {a bias still moving 12 mV at 24 dBm, past the step that sets P1dB, still gives P1dB} -body {
    set figures [p1db_case square_drop 0.28 {} {} {24 12.0 1.0}]
    list [expr {abs([dict get $figures drift_tx_i_24_dbm_mv] - 12.0) <= 0.05}] \
        [expr {[dict get $figures drift_mv] <= 0.02}] [dict get $figures p1db_dbm]
} -result {1 1 22.44}

test p1db-drift-ant {ant_i moving 12 mV across a window gives no P1dB, with tx_i still} -body {
    p1db_case square_drop 0.28 {} {} {21 1.0 12.0}
} -returnCodes error -match regexp -result {drift_mv = 1[12]\.\d\d\n.*moves 1[12]\.\d\d mV}

test p1db-drift-tx {tx_i falling 12 mV across a window gives no P1dB, with ant_i still} -body {
    set failed [catch {p1db_case square_drop 0.28 {} {} {0 -12.0 1.0}} message]
    list $failed [regexp {drift_mv = 1[12]\.\d\d\n} $message] [regexp {p1db_dbm} $message]
} -result {1 1 0}

test p1db-missing {a missing device file fails} -body {
    p1db_case square_drop 0.28 {} p1db_devices.dat
} -returnCodes error -match glob -result {*no data file*}

# The loss and isolation benches' five tones, each with its own loss, 100 ns every 5 ps.
set band {2.400e9 2.425e9 2.450e9 2.475e9 2.500e9}

proc band_file {path losses rail} {
    set channel [open $path w]
    for {set index 0} {$index * 5e-12 <= 100e-9 * (1 + 1e-12)} {incr index} {
        set time [expr {$index * 5e-12}]
        set source 0.0
        set output 0.0
        foreach tone $::band loss $losses {
            set phase [expr {2 * $::pi * $tone * $time}]
            set source [expr {$source + 0.2 * sin($phase)}]
            set output [expr {$output + 0.1 * 10 ** (-$loss / 20.0) * sin($phase - 0.7)}]
        }
        puts $channel "$time $source $time $output $time $rail"
    }
    close $channel
}

proc il_case {transmit receive {rail 2.2}} {
    set folder [file join [::tcltest::temporaryDirectory] il_[pid]]
    file mkdir $folder
    band_file [file join $folder il_transmit.dat] $transmit 2.2
    band_file [file join $folder il_receive.dat] $receive $rail
    set failed [catch {run_post il_post.tcl $folder} figures]
    file delete -force $folder
    if {$failed} {
        error $figures
    }
    list [dict get $figures tx_loss_db] [dict get $figures rx_loss_db]
}

test il-worst-tone {the worst tone of each mode, wherever it lies in the band} -body {
    il_case {1.2 1.3 1.5 1.1 1.0} {1.0 1.1 1.2 1.3 1.6}
} -result {1.5000 1.6000}

test il-modes-apart {the modes are not swapped} -body {
    il_case {1.0 1.0 1.0 1.0 2.0} {0.5 0.5 0.5 0.5 0.5}
} -result {2.0000 0.5000}

test il-rail-low {a gate rail under its window while the tones run gives no figure} -body {
    il_case {1 1 1 1 1} {1 1 1 1 1} 2.10
} -returnCodes error -match glob -result {*gate rail leaves*}

test il-missing {no receive data fails} -body {
    set folder [file join [::tcltest::temporaryDirectory] il_[pid]]
    file mkdir $folder
    band_file [file join $folder il_transmit.dat] {1 1 1 1 1} 2.2
    set failed [catch {run_post il_post.tcl $folder} message]
    file delete -force $folder
    list $failed [string match {*no data file*} $message]
} -result {1 1}

proc iso_case {isolations {rail 2.2}} {
    set folder [file join [::tcltest::temporaryDirectory] iso_[pid]]
    file mkdir $folder
    band_file [file join $folder iso.dat] $isolations $rail
    set failed [catch {run_post iso_post.tcl $folder} figures]
    file delete -force $folder
    if {$failed} {
        error $figures
    }
    dict get $figures isolation_db
}

test iso-least {the least isolation of the five tones, from either end of the band} -body {
    list [iso_case {30 32 34 36 38}] [iso_case {38 36 34 32 31}]
} -result {30.000 31.000}

test iso-garbled {a line with a word for a number fails} -body {
    set folder [file join [::tcltest::temporaryDirectory] iso_[pid]]
    file mkdir $folder
    band_file [file join $folder iso.dat] {30 30 30 30 30} 2.2
    set channel [open [file join $folder iso.dat] a]
    puts $channel "1.001e-7 0.1 1.001e-7 0.0l2 1.001e-7 2.2"
    close $channel
    set failed [catch {run_post iso_post.tcl $folder} message]
    file delete -force $folder
    list $failed [string match {*is no number*} $message]
} -result {1 1}

test iso-rail-high {a gate rail over its window while the tones run gives no figure} -body {
    iso_case {30 30 30 30 30} 2.45
} -returnCodes error -match glob -result {*gate rail leaves*}
