# Loss of each tone in each mode from the il bench's data, and the worst over the band.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]
source [file join [file dirname [info script]] .. scripts rail_measure.tcl]

set tones {2.400e9 2.425e9 2.450e9 2.475e9 2.500e9}
set from 60e-9
set to 100e-9

# the rail is laid at 2.15 V until 40 ns; a few mV of droop before the pump answers is allowed
set rail_low 2.145
set rail_high 2.40

proc worst_loss {path tones from to} {
    lassign [rf_measure::read_columns $path 6] times source - output - rail
    rf_measure::check_times $times $source
    lassign [rail_measure::extremes $times $rail $from $to] low high
    puts [format "%s vg %.4f to %.4f V" [file rootname [file tail $path]] $low $high]
    if {$low < $::rail_low || $high > $::rail_high} {
        error "the gate rail leaves $::rail_low to $::rail_high V while the tones are read"
    }
    set worst -inf
    foreach tone $tones {
        set input [rf_measure::tone_amplitude $times $source $tone $from $to 1]
        set output_amplitude [rf_measure::tone_amplitude $times $output $tone $from $to 1]
        # the source amplitude is open circuit, so a matched load sees half of it
        set loss [expr {-20 * log10(2 * $output_amplitude / $input)}]
        puts [format "%s %.3f GHz loss %.4f dB" [file rootname [file tail $path]] [expr {$tone / 1e9}] $loss]
        set worst [expr {max($worst, $loss)}]
    }
    return $worst
}

set folder $env(SIGNOFF_DIR)
puts [format "tx_loss_db = %.4f" [worst_loss [file join $folder il_transmit.dat] $tones $from $to]]
puts [format "rx_loss_db = %.4f" [worst_loss [file join $folder il_receive.dat] $tones $from $to]]
