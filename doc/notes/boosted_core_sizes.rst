Switch core sizes for the boosted gates
=======================================

With the gates at 2.15 V, today's compensation branches left the DC-blocked nodes 31.5 mV
off their bias 100 ns after a change, with 65 mV peaks. The boosted TX shunt now swings the
rail in antiphase with the series arms, so their charges largely cancel on tx_i and
ant_i, while rx_i still needs its branch from the RX shunt's gate at VDD. The TX and ant
branches are now 6 µm caps (76 fF) and the RX branch 15 µm (0.46 pF), which leaves 9.3 mV.

The agreement bench read 0.002 to 0.005 dB too little receive loss. An off RX shunt with
every terminal at exactly 0 V sits on a singular point of the device model. Every gate in
the agreement and model fixtures now has 1 Gohm to its other rail, as the core bench had.
