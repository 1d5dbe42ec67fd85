# Input P1dB from the stepped-power bench, and the largest device voltage up to it.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]

set frequency 2.45e9
set step 60e-9
set powers {0 4 7 9 10 11 12 13 14 15 16 17 18}

lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) p1db.dat] 4] times source - ant
set gains {}
foreach power $powers {
    set end [expr {($step * ([lsearch $powers $power] + 1))}]
    set from [expr {$end - 20e-9}]
    set input [rf_measure::tone_amplitude $times $source $frequency $from [expr {$end - 1e-9}]]
    set output [rf_measure::tone_amplitude $times $ant $frequency $from [expr {$end - 1e-9}]]
    set input_dbm [expr {10 * log10(($input / 2) ** 2 / 100 / 1e-3)}]
    if {abs($input_dbm - $power) > 0.05} {
        error "step $power dBm drives [format %.2f $input_dbm] dBm"
    }
    lappend gains [expr {20 * log10(2 * $output / $input)}]
    puts [format "gain_%s_dbm_db = %.4f" $power [lindex $gains end]]
}
lassign [rf_measure::compression_point $powers $gains] p1db reached
if {!$reached} {
    puts "note: gain fell less than 1 dB up to [lindex $powers end] dBm, so P1dB is above it"
}
puts [format "p1db_dbm = %.2f" $p1db]

# largest device voltage from the first step up to the end of the step that holds P1dB
set below 0
foreach power $powers {
    if {$power < $p1db} {
        incr below
    }
}
set last [expr {$step * min($below + 1, [llength $powers])}]
lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) p1db_devices.dat] 2] times device
set largest 0
foreach time $times value $device {
    if {$time > $last} {
        break
    }
    set largest [expr {max($largest, $value)}]
}
puts [format "device_peak_v = %.3f" $largest]
