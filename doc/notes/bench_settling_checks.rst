Settling checks of the compression and switching benches
========================================================

The compression bench first gave no figure when tx_i or ant_i moved more than 3 mV across
a reading window. ``signoff sim signoff/arundo.toml p1db`` at slow_hot, slow_cold and
fast_hot (commits 7e29459 and 829eb2e) read 3.24, 3.91 and 5.53 mV, so the bench failed at
three of four corners. The bias does not settle within any practical hold. At fast_hot,
22 dBm held 5 µs raised tx_i from 0.90 to 1.00 V, while the gain moved only from -2.665 to
-2.697 dB, and at tt the gain 0.3 µs after the step was 0.005 dB from its settled value.
The limit is now 10 mV, which at tt corresponds to about 0.025 dB of gain (20 dBm read after
350 ns against 650 ns). It is judged only on the windows up to the first power past P1dB,
and 20 and 23 dBm are held 800 ns.

The switching bench first judged a final window settled when its single-period envelope
values lay within 0.05 dB of each other. In the CI run of commit 941ab98 it gave no figure
at slow_cold: the envelope spread 0.051 dB, while the means of the window's two halves
differed by 0.003 dB. The spread was the ripple that the 20 ps time grid puts on each
period's amplitude. The window is now judged by the change between the means of its
halves, with the same 0.05 dB limit, which still fails an envelope that rises or falls
0.1 dB across the window (tests final-level-ramp and final-level-fall).

The plot script still read six columns from the switching bench's data after the bench
gained a column of device voltage, so ``make plots`` on commit aa0dc1d stopped at the
switching plot. It now reads eight, and a file of six columns fails its test.
