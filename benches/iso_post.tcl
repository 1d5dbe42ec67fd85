# Isolation of each tone from the iso bench's data, and the least over the band.
source [file join [file dirname [info script]] .. scripts rf_measure.tcl]
source [file join [file dirname [info script]] .. scripts rail_measure.tcl]

lassign [rf_measure::read_columns [file join $env(SIGNOFF_DIR) iso.dat] 6] times source - rx - rail
rf_measure::check_times $times $source
lassign [rail_measure::extremes $times $rail 60e-9 100e-9] low high
puts [format "vg %.4f to %.4f V" $low $high]

# the .ic starts the rail at 2.15 V; a few mV of droop before the pump answers is allowed
if {$low < 2.145 || $high > 2.40} {
    error "the gate rail leaves 2.145 to 2.40 V while the tones are read"
}
set least inf
foreach tone {2.400e9 2.425e9 2.450e9 2.475e9 2.500e9} {
    set input [rf_measure::tone_amplitude $times $source $tone 60e-9 100e-9 1]
    set leak [rf_measure::tone_amplitude $times $rx $tone 60e-9 100e-9 1]
    set isolation [expr {-20 * log10(2 * $leak / $input)}]
    puts [format "%.3f GHz isolation %.3f dB" [expr {$tone / 1e9}] $isolation]
    set least [expr {min($least, $isolation)}]
}
puts [format "isolation_db = %.3f" $least]
