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

test switch-time-early-window {a final window under 300 ns past the edge fails} -body {
    rf_measure::switch_time {1e-9 0.4 2e-9 0.4} 0 100e-9 200e-9
} -returnCodes error -match glob -result {*under 300 ns}

test crossing-rise-fall {rise and fall find their own edges} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1.8 1.8 0 0}
    list [rf_measure::crossing $times $values 0.9 rise] [rf_measure::crossing $times $values 0.9 fall]
} -result {1.5 3.5}

test crossing-missing {no edge after the given time fails} -body {
    rf_measure::crossing {0 1 2} {0 1.8 1.8} 0.9 rise 1.5
} -returnCodes error -match glob -result {no rise*}

test compression-known {1 dB is found between 10 and 15 dBm, where the drop goes from 0.6 to 2.0 dB} -body {
    lassign [rf_measure::compression_point {0 5 10 15} {-0.5 -0.6 -1.1 -2.5}] p1db reached
    list [format %.2f $p1db] $reached
} -result {11.43 1}

test compression-order {the drop is taken from the first step, so a gain that rises is no compression} -body {
    lassign [rf_measure::compression_point {0 5 10 15} {-2.5 -1.1 -0.6 -0.5}] p1db reached
    list $p1db $reached
} -result {15 0}

test compression-garbled {unequal lists fail} -body {
    rf_measure::compression_point {0 5 10} {-0.5 -0.6}
} -returnCodes error -match glob -result {need equal*}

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
