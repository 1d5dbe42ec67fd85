Gate rail pump
==============

The first rings of gate_boost stalled or ran at partial swing. A two-stage ring with fast
squarers sat near its DC point, and a starve switch at the output shared charge with the
starve node. The ring is now a NAND and four NMOS-starved stages, each switched on its
rail side, with its own bias diode so the long starve gates no longer kick the shared bias.

The doubler's refill stopped at 1.4 V, because cross-coupled refill gates sat near VG and
body effect turned them off. An unloaded auxiliary pair now drives the refill gates, and
the output switches' gates are driven from 0 V, so each flying capacitor empties fully.

Regulation chattered, stopped late and drew 7 µA in a Schmitt trigger on the slow second
stage. Hysteresis now comes from a few nA injected into the mirror diode while pumping,
a current-limited third stage drives the ring, and a stop forces both plates low so no
pulse in flight reaches VG. The divider's tap lagged VG by about 0.3 µs through the poly's
own capacitance until MIM compensation was added across both resistors.

The PTAT sink first moved VG 80 mV/V with the supply through DIBL, and is now cascoded
(about 30 mV/V). bias_ref's start-up kick passed through the sink and lifted VG to 2.72 V,
which a 0.1 µs filter at the sink's gate and a 1 µs filter on VB at the comparator mended
in the block testbench. At hot_crossing a 40 MHz fast mode with slow plate-sense edges
delivered nothing and latched on, so it has fewer units and a faster sense inverter.

A kit pd2nw diode used to precharge VG gave a reverse current quantised in steps of about
8 µA in ngspice, so the block's average supply current came out negative. A 5 V PMOS diode
from VDD precharges VG instead.

Still open: in the block testbench at fast_hot, charge injection lifts weak internal nodes
0.1 to 0.36 V past the rails, 2.34 V across a 1.8 V NMOS as en falls. In the macro, the
bias buffer's own power-up overshoot (VB at 1.50 V 1.5 µs after the ramp at fast_hot,
0.79 V only at 8 µs, as before the gate rail) raises the regulation threshold with it, and
VG reaches 2.84 V. The block testbench's VB had no such overshoot.
