# Switching time of every edge that turns a path on, from control edge to the
# output's envelope within 0.5 dB of its settled value.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]

set frequency 2.45e9
set supply $env(SIGNOFF_VDD)

# file, control pin that rises, the edge's nominal time, and its name
set edges {
    tswitch_tx.dat tx_en 20e-9 isolate_to_transmit
    tswitch_tx.dat tx_en 1020e-9 receive_to_transmit
    tswitch_rx.dat rx_en 20e-9 isolate_to_receive
    tswitch_rx.dat rx_en 1020e-9 transmit_to_receive
}

set worst -inf
foreach {file pin nominal name} $edges {
    lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) $file] 6] times tx_en - rx_en - output
    set control [expr {$pin eq "tx_en" ? $tx_en : $rx_en}]
    set edge [rf_measure::crossing $times $control [expr {$supply / 2}] rise [expr {$nominal - 5e-9}]]
    if {$edge > $nominal + 5e-9} {
        error "$name: the control edge came at $edge, not near $nominal"
    }
    set envelope [rf_measure::envelope $times $output $frequency [expr {$nominal - 10e-9}] [expr {$nominal + 500e-9}]]
    set time [rf_measure::switch_time $envelope $edge [expr {$edge + 395e-9}] [expr {$edge + 495e-9}]]
    puts [format "%s_ns = %.2f" $name [expr {$time * 1e9}]]
    set worst [expr {max($worst, $time)}]
}
puts [format "switch_time_ns = %.2f" [expr {$worst * 1e9}]]
