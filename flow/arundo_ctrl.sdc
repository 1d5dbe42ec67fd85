# The specification allows 50 ns for a mode change and the arms' gate and body settling
# takes 35 ns of it. The decode and its arm drivers get 5 ns of the 15 ns left. The
# drivers keep 1 ns of that as output delay, so the decode must settle in 4 ns.
create_clock -name mode -period 5.0
set_input_delay 0.0 -clock mode [get_ports {tx_en rx_en}]
set_output_delay -max 1.0 -clock mode [all_outputs]
set_output_delay -min 0.0 -clock mode [all_outputs]

# control pins are driven with 1 ns edges
set_input_transition 1.0 [all_inputs]

# arm_driver inputs, about 170 fF each with their Miller charge at tt
set_load 0.35 [get_ports {series_tx_n series_rx_n shunt_tx_n}]
set_load 0.18 [get_ports shunt_rx_n]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
