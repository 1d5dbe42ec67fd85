# Input P1dB from the stepped-power bench, and the largest device voltage at
# 10 dBm, up to P1dB and where it first reaches the 1.98 V limit.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]
source [file join [file dirname [info script]] .. scripts rail_measure.tcl]

set frequency 2.45e9
set steps {0 150e-9 10 150e-9 16 250e-9 17 200e-9 20 800e-9 21 550e-9 22 450e-9 23 800e-9 24 800e-9}
set window 100e-9
set drift_limit_mv 10
set device_limit 1.98

# reading window of each power: the last 100 ns of its hold
set powers {}
set windows {}
set end 0.0
foreach {power hold} $steps {
    set end [expr {$end + $hold}]
    lappend powers $power
    lappend windows [expr {$end - $window - 1e-9}] [expr {$end - 1e-9}]
}

# gain over each window, and the bias drift between its first and last 10 ns
lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) p1db.dat] 10] times source - ant - tx_i - ant_i - rail_data
rf_measure::check_times $times $source
set gains {}
set drifts {}
set rails {}
foreach power $powers {from to} $windows {
    set input [rf_measure::tone_amplitude $times $source $frequency $from $to 1]
    set output [rf_measure::tone_amplitude $times $ant $frequency $from $to 1]
    set input_dbm [expr {10 * log10(($input / 2) ** 2 / 100 / 1e-3)}]
    if {abs($input_dbm - $power) > 0.05} {
        error "step $power dBm drives [format %.2f $input_dbm] dBm"
    }
    set gain [expr {20 * log10(2 * $output / $input)}]
    lappend gains $gain
    puts [format "gain_%s_dbm_db = %.4f" $power $gain]

    set largest 0.0
    foreach node {tx_i ant_i} {
        set values [set $node]
        set first [rf_measure::mean_level $times $values $frequency $from [expr {$from + 10e-9}] 1]
        set last [rf_measure::mean_level $times $values $frequency [expr {$to - 10e-9}] $to 1]
        set drift [expr {1000 * ($last - $first)}]
        puts [format "drift_%s_%s_dbm_mv = %.2f" $node $power $drift]
        set largest [expr {max($largest, abs($drift))}]
    }
    lappend drifts $largest

    set rail [lindex [rail_measure::extremes $times $rail_data $from $to] 0]
    puts [format "vg_%s_dbm_v = %.4f" $power $rail]
    lappend rails $rail
}
set p1db [rf_measure::compression_point $powers $gains]

# Only the windows up to the first step past P1dB set a figure, and past it the bias
# moves longest. A tail of a few mV is allowed: at tt, 20 dBm read after 350 ns with
# 10 mV of drift was 0.025 dB off the reading after 650 ns.
set worst_drift 0.0
set rail_low inf
foreach power $powers drift $drifts rail $rails {
    set worst_drift [expr {max($worst_drift, $drift)}]
    set rail_low [expr {min($rail_low, $rail)}]
    if {$power >= $p1db} {
        break
    }
}
puts [format "drift_mv = %.2f" $worst_drift]
puts [format "vg_min_v = %.4f" $rail_low]
if {$worst_drift > $drift_limit_mv} {
    error [format "the bias of tx_i or ant_i moves %.2f mV across a reading window, over %s mV, so the readings are not settled" $worst_drift $drift_limit_mv]
}

# largest device voltage of each reading window
lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) p1db_devices.dat] 2] times device
set peaks [lmap {from to} $windows {rf_measure::largest_in $times $device $from $to}]
set safe [rf_measure::power_reaching $powers $peaks $device_limit]
set at_p1db [rf_measure::largest_up_to $powers $peaks $p1db]

puts [format "p1db_dbm = %.2f" $p1db]
puts [format "device_10dbm_v = %.3f" [lindex $peaks [lsearch -exact $powers 10]]]
puts [format "device_p1db_v = %.3f" $at_p1db]
puts [format "safe_input_dbm = %.2f" $safe]
