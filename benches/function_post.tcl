# Tone loss of each mode from the function bench's data, and the worse of the two.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]

set frequency 2.45e9
lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) function.dat] 8] \
    times tx_source - ant - ant_source - rx

# transmit 50 to 90 ns into the tx tone, receive 100 to 140 ns after the mode change
set tx_in [rf_measure::tone_amplitude $times $tx_source $frequency 12.05e-6 12.09e-6]
set tx_out [rf_measure::tone_amplitude $times $ant $frequency 12.05e-6 12.09e-6]
set rx_in [rf_measure::tone_amplitude $times $ant_source $frequency 12.2e-6 12.24e-6]
set rx_out [rf_measure::tone_amplitude $times $rx $frequency 12.2e-6 12.24e-6]

# the source amplitude is open circuit, so a matched load sees half of it
set transmit_loss [expr {-20 * log10(2 * $tx_out / $tx_in)}]
set receive_loss [expr {-20 * log10(2 * $rx_out / $rx_in)}]
puts [format "transmit_loss_db = %.4f" $transmit_loss]
puts [format "receive_loss_db = %.4f" $receive_loss]
puts [format "worst_loss_db = %.4f" [expr {max($transmit_loss, $receive_loss)}]]
