Reference start-up
==================

Three start-up faults were met in bias_ref and trim_dac. At ff with res high the
start-up gate rested at 0.41 V, because its pull-down was too weak against the always-on
pull-up; the pull-down was made four times wider and the pull-up stack six devices long.
MB left saturation at slow_cold, because its PMOS diode needed 0.88 V; the mirrors are now
pfet_01v8_lvt. Start-up took 17 us, because the reference current slewed the DAC's large
gate capacitance; a smaller DAC unit in stronger inversion and iref raised to 0.95 uA
brought it under 5.5 us.
