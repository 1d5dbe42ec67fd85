Boost driver delay
==================

A symmetric level-shifting driver left only 0.3 ns between the series gates at fast_hot,
because the gate that turns off must lose its inversion charge above threshold before it
reaches VG/2. The driver now delays every turn-on by an RC of 32 kohm and 62 fF, about
2 ns at fast_hot, and lets every turn-off through at once, through a NOR of the enable and
its delayed copy. A weak 1.8 V pfet tried first as the delay let its output ring to 2.10 V,
and a weak level-shifter pfet as the delay made the pre-drivers conduct through both
devices (0.34 pC a change).

1.8 V devices on the input side went over 1.98 V at fast_hot. A floating NOR midpoint was
kicked to 2.04 V and inverter outputs overshot VDD by 9 to 51 mV with the decode's fast
edges. The whole driver is now 5 V devices, which costs about 2 ns of turn-on at slow_cold.
With 5 V devices at 1.62 V, a slowly falling set kept the level shifter fighting itself
(0.33 pC at slow_cold), until set was taken from the NOR so that it falls with the enable.
