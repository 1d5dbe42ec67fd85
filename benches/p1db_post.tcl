# Input P1dB from the stepped-power bench, and the largest device voltage at
# 10 dBm, up to P1dB and where it first reaches the 1.98 V limit.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]

set frequency 2.45e9
set step 40e-9
set powers {0 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26}
set device_limit 1.98

# gain of each step over its last 20 ns
lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) p1db.dat] 4] times source - ant
rf_measure::check_times $times $source
set gains {}
foreach power $powers {
    set end [expr {$step * ([lsearch $powers $power] + 1)}]
    set from [expr {$end - 20e-9}]
    set input [rf_measure::tone_amplitude $times $source $frequency $from [expr {$end - 1e-9}] 1]
    set output [rf_measure::tone_amplitude $times $ant $frequency $from [expr {$end - 1e-9}] 1]
    set input_dbm [expr {10 * log10(($input / 2) ** 2 / 100 / 1e-3)}]
    if {abs($input_dbm - $power) > 0.05} {
        error "step $power dBm drives [format %.2f $input_dbm] dBm"
    }
    lappend gains [expr {20 * log10(2 * $output / $input)}]
}
set p1db [rf_measure::compression_point $powers $gains]

# largest device voltage of each step
lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) p1db_devices.dat] 2] times device
set peaks [rf_measure::step_peaks $times $device $step [llength $powers]]
set safe [rf_measure::power_reaching $powers $peaks $device_limit]
set at_p1db [rf_measure::largest_up_to $powers $peaks $p1db]

foreach power $powers gain $gains {
    puts [format "gain_%s_dbm_db = %.4f" $power $gain]
}
puts [format "p1db_dbm = %.2f" $p1db]
puts [format "device_10dbm_v = %.3f" [lindex $peaks [lsearch -exact $powers 10]]]
puts [format "device_p1db_v = %.3f" $at_p1db]
puts [format "safe_input_dbm = %.2f" $safe]
