Bench faults met while building the benches
===========================================

The buffer's output was probed as xdut.xopen.vb, but vb is a port of arundo_switch_open
joined in arundo_switch, so its name is xdut.vb; ngspice reported no such vector and the
idd bench gave no bias figure until the path was changed.

The trim command bench wrote its deck from a Tcl string in which trim_table[9] was taken as
a Tcl command, so the bench exited before ngspice ran; the brackets are now escaped.

The first trim bench took its untrimmed figure from an operating point before the well
diodes were mended, and one mismatch sample hung in ngspice's transient operating point
for 5 minutes. The untrimmed value is now the code 8 entry of the search's own table.

The own tests restored the environment with array unset env, which in Tcl 8.6 cuts the
link between the env array and the process environment, so later child processes saw
stale values. Each test now sets and unsets only its own names.

In the bias blocks' testbench, currents read through sense sources drifted under
trapezoidal integration while the node voltages had settled; that testbench uses gear.

The first transient loss bench silenced its tx tones for the receive run with alter
@vs_tx$tone[sin] inside a foreach loop. ngspice did not expand the variable inside the
device parameter, left all five tx tones on, and their leak through the off TX arm into
rx read as 0.2 dB less receive loss than the AC analysis (1.246 against 1.447 dB at tt).
With one alter line a source the two agree within 0.003 dB.

With gate_boost in the macro, the function bench's operating point at ss, 1.62 V, -40 C
landed the reference in its zero state (VB 0.19 V), so the bench gave no figure, while il
and iso at the same corner found the live state. Stepping the temperature in 25 C steps,
stepping the supply and a .nodeset of the reference's nodes all left it there. With gmin at
1e-15 S in place of 1e-12 S across every junction the live state is found (VB 0.8497 V),
and the function bench used that gmin. After the gate rail's filter was shortened, the boost
deck's operating point at the same corner found the zero state too (trim search at 27 C live,
iref 0 at -40 C), so the gmin of 1e-15 S moved into the fixture that every macro bench
includes.

With the boosted gates the compression point moved up to about 23 dBm at fast_hot, so the
24 dBm hold, then 400 ns, set the figure, and its bias still drifted 11 mV across its
reading window: p1db gave no figure. 24 dBm is now held 800 ns like 23 dBm.

When the gate rail's PMOS diode was replaced by a native follower, Newton, gmin stepping and
source stepping all failed at ss, 1.62 V, -40 C, and ngspice's transient fallback returned
the function deck's state at the supply's time-0 value of 0 V, so the deck read the corner's
supply as 0 V and gave no figure. In the loss deck the fallback left VB at 0.771 V in place of
0.850 V, which still printed a figure, and in the boost deck it found the reference's zero
state. Cause: with the pump's enable on, the operating point holds the ring oscillator at the
unstable balance of its five stages; with the pump's enable held off the same decks converged
at every point of a temperature sweep from 27 to -40 C, and the follower was not the cause.
A 5 V PMOS diode beside the follower made some decks converge and not others. Fix: the macro
benches' fixture ties the pump's inverted enable to VDD through a 1 ohm switch that opens at
1 ns, so every operating point, and the start of every transient, has the pump off. VB and
the reference current are the same either way (0.84973 V and 0.9229 µA at that corner on
the loss bench).

With the pump held off, the loss, isolation, compression and switching benches still started
VG at 2.15 V by an .ic. In the clean-clone run of commit 76eae74 the isolation bench's
transient operating point at slow_cold failed, ngspice's transient fallback dropped the .ic,
and the bench read VG at 1.21 V and gave no figure; the loss bench at the same corner
converged only by true gmin stepping. Cause: VG held above VDD in the operating point leaves
the doubler's flying plates, refill gates and output well to fA of junction leakage (in the
plain operating point they sit at 0.58, 0.24 and 0.83 V on leakage alone), and under reltol
1e-4 the gmin steps ran out of their 100 Newton iterations. An .ic on the well as well, and
itl1 at 1000 with the .ic, each left one of those decks on the fallback. Fix: the benches
take their operating point with VG where the supply leaves it, a 100 ohm switch lays 2.15 V
on VG from 10 ps to 40 ns, the tones are read over 60 to 100 ns, and itl1 is 1000; at
slow_cold, hot_crossing and fast_hot every operating point then converged by dynamic gmin
stepping. The same run's trim bench timed out at fast_hot after 12 minutes: its 61 µs of
code steps run with the pump, and a mismatch sample took up to 670 s with eight runs on eight
cores. Its time-out is now 30 minutes, as are those of il and iso.
