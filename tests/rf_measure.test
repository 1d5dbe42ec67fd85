package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts rf_measure.tcl]

set frequency 2.45e9
set pi [expr {acos(-1)}]

# uneven steps, a small offset and a second harmonic to reject
proc tone {from to amplitude_of {harmonic 0.0}} {
    set times {}
    set values {}
    set time $from
    set step 0
    while {$time <= $to} {
        lappend times $time
        set amplitude [{*}$amplitude_of $time]
        lappend values [expr {0.05 + $amplitude * sin(2 * $::pi * $::frequency * $time + 0.3) + $harmonic * sin(4 * $::pi * $::frequency * $time)}]
        set time [expr {$time + (($step % 3) + 1) * 4e-12}]
        incr step
    }
    return [list $times $values]
}

proc steady {amplitude time} { return $amplitude }

# amplitude 0.2 before 100 ns, then 0.1 rising to 0.4 with a 10 ns time constant
proc turn_on {time} {
    if {$time < 100e-9} { return 0.2 }
    return [expr {0.4 - 0.3 * exp(-($time - 100e-9) / 10e-9)}]
}

test amplitude-known {a 0.3 V tone reads 0.3 V, harmonic and offset aside} -body {
    lassign [tone 0 10e-9 {steady 0.3} 0.1] times values
    format %.4f [rf_measure::tone_amplitude $times $values $frequency 1e-9 9e-9]
} -result 0.3000

test amplitude-factor {amplitudes of 0.1 and 0.2 V differ by 6.02 dB} -body {
    lassign [tone 0 10e-9 {steady 0.1}] times small
    lassign [tone 0 10e-9 {steady 0.2}] times large
    format %.2f [expr {20 * log10([rf_measure::tone_amplitude $times $large $frequency 1e-9 9e-9] / [rf_measure::tone_amplitude $times $small $frequency 1e-9 9e-9])}]
} -result 6.02

test amplitude-outside {a window past the data fails} -body {
    lassign [tone 0 10e-9 {steady 0.3}] times values
    rf_measure::tone_amplitude $times $values $frequency 5e-9 20e-9
} -returnCodes error -match glob -result {*outside the data}

test amplitude-sparse {an undersampled tone fails} -body {
    rf_measure::tone_amplitude {0 1e-9 2e-9 3e-9} {0 1 0 1} $frequency 0 3e-9
} -returnCodes error -match glob -result {*undersampled}

test switch-time-known {10 ns time constant from 0.1 to 0.4 V gives 25.9 ns to 0.5 dB} -body {
    lassign [tone 0 600e-9 turn_on] times values
    set envelope [rf_measure::envelope $times $values $frequency 0 590e-9]
    set time [rf_measure::switch_time $envelope 100e-9 480e-9 580e-9]
    # exact crossing is 10 ns * ln(0.3 / (0.4 * (1 - 10^(-0.5/20)))), plus up to one period
    expr {$time > 25.8e-9 && $time < 26.4e-9}
} -result 1

test switch-time-unsettled {an envelope still moving in the final window fails} -body {
    set envelope {}
    for {set index 1} {$index <= 1000} {incr index} {
        lappend envelope [expr {$index * 1e-9}] [expr {0.4 - 0.3 * exp(-$index / 200.0)}]
    }
    rf_measure::switch_time $envelope 0 400e-9 500e-9
} -returnCodes error -match glob -result {*not settled}

test final-level-ripple {a flat envelope with 0.1 dB of ripple from one period to the next has settled} -body {
    set envelope {}
    for {set index 1} {$index <= 100} {incr index} {
        lappend envelope [expr {$index * 1e-9}] [expr {$index % 2 ? 0.4 : 0.4 * 10 ** (0.1 / 20)}]
    }
    lassign [rf_measure::final_level $envelope 0 100e-9] mean drift
    list [format %.4f $mean] [expr {$drift < 0.001}]
} -result {0.4023 1}

test final-level-ramp {an envelope that rises 0.1 dB across the window has not settled} -body {
    set envelope {}
    for {set index 1} {$index <= 100} {incr index} {
        lappend envelope [expr {$index * 1e-9}] [expr {0.4 * 10 ** (0.1 * $index / 100 / 20)}]
    }
    rf_measure::final_level $envelope 0 100e-9
} -returnCodes error -match glob -result {*moves 0.050 dB*}

test final-level-fall {an envelope that falls 0.1 dB across the window has not settled either} -body {
    set envelope {}
    for {set index 1} {$index <= 100} {incr index} {
        lappend envelope [expr {$index * 1e-9}] [expr {0.4 * 10 ** (-0.1 * $index / 100 / 20)}]
    }
    rf_measure::final_level $envelope 0 100e-9
} -returnCodes error -match glob -result {*moves 0.050 dB*}

test switch-time-early-window {a final window under 300 ns past the edge fails} -body {
    rf_measure::switch_time {1e-9 0.4 2e-9 0.4} 0 100e-9 200e-9
} -returnCodes error -match glob -result {*under 300 ns}

test time-under-known {an envelope falling from 0.4 V with a 10 ns time constant is under 0.04 V after 23.0 ns} -body {
    set envelope {}
    for {set index 1} {$index <= 200} {incr index} {
        lappend envelope [expr {$index * 1e-9}] [expr {0.4 * exp(-($index - 50) / 10.0)}]
    }
    # under 0.04 V from 50 ns + 10 ns * ln(10), so the last nanosecond over it is 73 ns
    format %.1f [expr {1e9 * [rf_measure::time_under $envelope 50e-9 0.04 200e-9]}]
} -result 23.0

test time-under-never {an envelope that stays over the level gives no time} -body {
    rf_measure::time_under {1e-9 0.4 2e-9 0.3 3e-9 0.2} 0 0.1 3e-9
} -returnCodes error -match glob -result {*still over*}

# enables of isolate, then transmit at 10 ns, receive at 30 ns with rx_en 1 ns late,
# isolate at 50 ns and receive at 70 ns
proc enable_levels {} {
    set times {}
    set tx_en {}
    set rx_en {}
    for {set index 0} {$index <= 900} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        lappend tx_en [expr {$time >= 10e-9 && $time < 30e-9 ? 1.8 : 0.0}]
        lappend rx_en [expr {($time >= 31e-9 && $time < 50e-9) || $time >= 70e-9 ? 1.8 : 0.0}]
    }
    return [list $times $tx_en $rx_en]
}

test mode-changes-known {each change is found once, with its modes, and a late enable joins its change} -body {
    lassign [enable_levels] times tx_en rx_en
    lmap value [rf_measure::mode_changes $times $tx_en $rx_en 1.8] {
        expr {[string is double -strict $value] ? [format %.2f [expr {$value * 1e9}]] : $value}
    }
} -result {9.95 isolate transmit 29.95 transmit receive 49.95 receive isolate 69.95 isolate receive}

test mode-changes-apart {enables that move further apart than the gather time pass through isolate} -body {
    lassign [enable_levels] times tx_en rx_en
    lmap {time from to} [rf_measure::mode_changes $times $tx_en $rx_en 1.8 0.5e-9] {list $from $to}
} -result {{isolate transmit} {transmit isolate} {isolate receive} {receive isolate} {isolate receive}}

test crossing-rise-fall {rise and fall find their own edges} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1.8 1.8 0 0}
    list [rf_measure::crossing $times $values 0.9 rise] [rf_measure::crossing $times $values 0.9 fall]
} -result {1.5 3.5}

test crossing-missing {no edge after the given time fails} -body {
    rf_measure::crossing {0 1 2} {0 1.8 1.8} 0.9 rise 1.5
} -returnCodes error -match glob -result {no rise*}

test compression-known {1 dB is found between 10 and 15 dBm, where the drop goes from 0.6 to 2.0 dB} -body {
    format %.2f [rf_measure::compression_point {0 5 10 15} {-0.5 -0.6 -1.1 -2.5}]
} -result 11.43

test compression-first {the first step past 1 dB is taken, not a deeper one after it} -body {
    format %.2f [rf_measure::compression_point {0 5 10 15} {-0.5 -1.0 -2.5 -1.5}]
} -result 6.67

test compression-order {the drop is taken from the first step, so a gain that rises is no compression} -body {
    rf_measure::compression_point {0 5 10 15} {-2.5 -1.1 -0.6 -0.5}
} -returnCodes error -match glob -result {gain fell 0.000 dB at most up to 15 dBm*}

test compression-short {a sweep that falls 0.9 dB gives no figure} -body {
    rf_measure::compression_point {0 5 10 15} {-0.5 -0.6 -1.0 -1.4}
} -returnCodes error -match glob -result {gain fell 0.900 dB*}

test compression-garbled {unequal lists fail} -body {
    rf_measure::compression_point {0 5 10} {-0.5 -0.6}
} -returnCodes error -match glob -result {need equal*}

test compression-falling-powers {powers out of order fail} -body {
    rf_measure::compression_point {0 10 5} {-0.5 -0.6 -2.0}
} -returnCodes error -match glob -result {powers must rise*}

# two steps of 10 s, each with one high point
proc two_steps {first second} {
    set times {}
    set values {}
    for {set time 0} {$time <= 20} {incr time} {
        lappend times $time
        set value 0.1
        if {$time == 3} { set value $first }
        if {$time == 17} { set value $second }
        lappend values $value
    }
    return [list $times $values]
}

test peaks-first-larger {each step keeps its own peak, the larger first} -body {
    rf_measure::step_peaks {*}[two_steps 2.0 1.5] 10 2
} -result {2.0 1.5}

test peaks-second-larger {each step keeps its own peak, the larger second} -body {
    rf_measure::step_peaks {*}[two_steps 1.5 2.0] 10 2
} -result {1.5 2.0}

test peaks-short {data that end inside the last step fail} -body {
    rf_measure::step_peaks {0 5 10 15} {1 2 3 4} 10 2
} -returnCodes error -match glob -result {data end at 15*}

# a level that grows as the amplitude, 1.1 V at 10 dBm, reaches 1.98 V at 10 + 20 log(1.98 / 1.1) dBm
test reaching-known {1.98 V is reached at 15.105 dBm, between the 14 and 16 dBm steps} -body {
    set powers {10 14 16 20}
    set levels [lmap power $powers {expr {1.1 * 10 ** (($power - 10) / 20.0)}}]
    format %.3f [rf_measure::power_reaching $powers $levels 1.98]
} -result 15.105

test reaching-first {the first step past the limit is taken, where a later one falls back} -body {
    format %.3f [rf_measure::power_reaching {10 12 14 16} {1.0 2.5 1.5 3.0} 2.0]
} -result 11.513

test reaching-never {a level that never reaches the limit gives no figure} -body {
    rf_measure::power_reaching {10 12 14} {1.0 1.5 1.9} 1.98
} -returnCodes error -match glob -result {no step up to 14 dBm reaches 1.98}

test reaching-below-sweep {a limit reached at the first step gives no figure} -body {
    rf_measure::power_reaching {10 12 14} {2.0 2.5 3.0} 1.98
} -returnCodes error -match glob -result {the first step*}

test reaching-garbled {a level that is no number fails} -body {
    rf_measure::power_reaching {10 12 14} {1.0 x 3.0} 1.98
} -returnCodes error -match glob -result {'x' is no number}

test largest-interpolated {at 15 dBm between 1.0 V at 14 and 4.0 V at 16 dBm the level is 2.0 V} -body {
    format %.3f [rf_measure::largest_up_to {10 14 16} {0.5 1.0 4.0} 15]
} -result 2.000

test largest-earlier {a larger level on an earlier step is kept} -body {
    format %.3f [rf_measure::largest_up_to {10 14 16} {3.0 1.0 4.0} 15]
} -result 3.000

test largest-later {a larger level past the power is not taken} -body {
    format %.3f [rf_measure::largest_up_to {10 14 16} {1.0 3.0 9.0} 14]
} -result 3.000

test largest-outside {a power past the sweep fails} -body {
    rf_measure::largest_up_to {10 14 16} {1.0 3.0 9.0} 17
} -returnCodes error -match glob -result {*outside the sweep}

test columns-garbled {a word that is no number fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] garbled.dat]
    set channel [open $path w]
    puts $channel "0 0.1\n1e-9 nan(x)"
    close $channel
} -body {
    rf_measure::read_columns $path 2
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*is no number}

test columns-missing {a missing file fails} -body {
    rf_measure::read_columns /nonexistent/data.dat 2
} -returnCodes error -match glob -result {no data file*}
