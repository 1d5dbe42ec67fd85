# Tone loss of each mode from the function bench's data, and the worse of the two.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]
source [file join [file dirname [info script]] .. scripts rail_measure.tcl]

set frequency 2.45e9
lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) function.dat] 14] \
    times tx_source - ant - ant_source - rx - rail - vbody - supply

# transmit 50 to 90 ns into the tx tone, receive 100 to 140 ns after the mode change
set tx_in [rf_measure::tone_amplitude $times $tx_source $frequency 20.05e-6 20.09e-6]
set tx_out [rf_measure::tone_amplitude $times $ant $frequency 20.05e-6 20.09e-6]
set rx_in [rf_measure::tone_amplitude $times $ant_source $frequency 20.2e-6 20.24e-6]
set rx_out [rf_measure::tone_amplitude $times $rx $frequency 20.2e-6 20.24e-6]

# the source amplitude is open circuit, so a matched load sees half of it
set transmit_loss [expr {-20 * log10(2 * $tx_out / $tx_in)}]
set receive_loss [expr {-20 * log10(2 * $rx_out / $rx_in)}]
puts [format "transmit_loss_db = %.4f" $transmit_loss]
puts [format "receive_loss_db = %.4f" $receive_loss]
foreach {mode from to} {transmit 20.05e-6 20.09e-6 receive 20.2e-6 20.24e-6} {
    lassign [rail_measure::extremes $times $rail $from $to] low high
    lassign [rail_measure::extremes $times $vbody $from $to] body_low body_high
    puts [format "%s window: vg %.4f to %.4f V, vbody %.4f to %.4f V" $mode $low $high $body_low $body_high]
}
# Transmit loss of each burst after power-up against the settled reading; the loss has
# settled from the first burst after which every reading stays within 0.1 dB.
set powered [rail_measure::rising_through $times $supply [expr {0.9 * [lindex $supply end]}]]
set settled ""
foreach start {4e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 18e-6} {
    set from [expr {$start + 10e-9}]
    set to [expr {$start + 50e-9}]
    set burst_in [rf_measure::tone_amplitude $times $tx_source $frequency $from $to]
    set burst_out [rf_measure::tone_amplitude $times $ant $frequency $from $to]
    set loss [expr {-20 * log10(2 * $burst_out / $burst_in)}]
    puts [format "transmit loss %.0f us after power-up: %.4f dB" [expr {($start - $powered) * 1e6}] $loss]
    if {abs($loss - $transmit_loss) > 0.1} {
        set settled ""
    } elseif {$settled eq ""} {
        set settled $start
    }
}
if {$settled eq ""} {
    puts "the transmit loss is not within 0.1 dB of its settled value by the last burst"
} else {
    puts [format "loss_settle_us = %.2f" [expr {($settled - $powered) * 1e6}]]
}
puts [format "worst_loss_db = %.4f" [expr {max($transmit_loss, $receive_loss)}]]
