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

In the macro, the bias buffer's own power-up overshoot (VB at 1.50 V 1.5 µs after the ramp
at fast_hot, 0.79 V only at 8 µs, as before the gate rail) raised the regulation threshold
with it, and VG reached 2.84 V and stayed at 2.57 to 2.64 V in the steady window. The
reference started only 0.7 µs after the ramp, and until the buffer had its bias, its second
stage's gate followed VB through the compensation capacitor and kept the output PMOS on. A
capacitor from VDD to bias_ref's start-up node now starts the reference during the ramp, and
the buffer holds its second stage off and VB at 0 V until its bias runs. VB then rose without
overshoot, but at slow_cold only at 6 to 8 µs, and VG entered its window at 14 µs. The
comparator now takes vset, which leads VB by about 3 µs there, through a 0.3 µs filter in
place of 1 µs, and a native NMOS follower precharges VG to 1.2 V in place of a PMOS diode's
0.9 V, so VG enters its window at 9.6 µs at slow_cold and 3.9 µs at fast_hot, where it now
holds 2.33 to 2.34 V (boost bench at every corner, on the netlists of this change).

With the default gmin the boost deck's operating point at slow_cold then found the
reference's zero state, as the function deck had; every macro bench now uses gmin 1e-15 S
(see the note on bench faults). With the follower no operating point of the macro converged
at slow_cold until the benches held the pump off in their operating points (the same note).

Still open: internal stack nodes of gate_boost's 1.8 V logic float while their stack is off,
and the gates' edges kick them. In the macro the boost bench read 35 V at fast_hot at the gate
drive's NAND. Most of that was the trapezoidal rule ringing from step to step after each edge
(gate_a read 1.49, 1.95, 1.68 and 1.87 V in four steps at tt); the bench now integrates with
Gear. Capacitors of 10 to 50 fF on eight such nodes brought it to 2.159 V at fast_hot.

The boost bench at fast_hot with the pump hold (25 December 2026, netlists of commit 8e373e3)
still reads 2.1595 V, now at the timer inverter: its output fast_n dips to -0.18 V at 4.386 µs
as the timer is reset through a 0.42/0.15 µm NMOS, because the reset edge couples through the
inverter's L 2 µm gates faster than its NMOS can hold the output, and the inverter's PMOS and
the fast-mode switch then see 2.16 V from their body at VDD. The rest of the 1.8 V logic is
kicked 20 to 100 mV past a rail at its edges: 58 of the 107 devices of gate_boost and the
drivers read over 2.00 V and 21 over 2.05 V; the next largest, 2.083 V, is at the ring's
NAND. Mending the timer alone would therefore leave the row missed, and no slower reset was
run. 5 V devices for the pump's logic are the fix left.

The switch core's own largest figure, 1.9816 V at fast_hot, is at the RX shunt's gate: as
the decode turns the shunt off, its arm_driver's output g_rxh rises to 2.0017 V at the
decode's edge, and 1.6 mV of that passes R_G to the gate. It is mostly not the driver's own
edge: with a 20 kohm resistor in the driver's input, which slowed its edge to about 5 ns and
kept its PMOS fully on through the decode's edge, a copy of the project still read 1.985 V at
g_rxh and 1.9812 V at the gate. The current comes from another net within 0.5 ns of the
decode's edge; the extracted core's coupling from a gate or body net that switches at that
moment is the likely path, and it was not found.

A third attempt on the gate rail's row, a timer reset through an NMOS of L 4 µm in place of
0.15 µm, removed fast_n's dip in a copy of the project and left 2.0752 V at fast_hot, at the
gate drive's NAND (boost bench, 25 December 2026). It is not in the design, because no CI run
could follow it in the same session; it is the best figure of the row so far.
