Gate rail
=========

The series arms and the TX shunt are driven from VG, a rail of about 2.25 V that gate_boost pumps up from VDD. At 1.62 V supply an on arm's gate sat only 0.82 V above the RF node bias VB, and the channel of the on series arm held 0.40 dB of the loss at hot_crossing. With VG the on arms keep about 1.4 V of gate-source voltage at every supply. The RX shunt keeps its arm_driver on VDD, because its source sits at 0 V and already sees the full supply.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - gate_boost
     - oscillator at VDD levels with an enable, cross-coupled doubler of 5 V devices, regulation that runs the oscillator only while VG is under its threshold
   * - boost_driver
     - level shifter from the decode's VDD levels to VG, 5 V output stage; one for each series arm and one for the TX shunt
   * - bias_ref
     - a sink output iptat, a mirror of the PTAT unit, for the regulation
   * - top level
     - C_VG, 22 MIM units of 30 x 30 µm (about 40 pF)

The regulation compares a tap of a res_high_po divider from VG with vset, the trim DAC's output that the bias buffer copies onto VB. In steady state vset and VB differ only by the buffer's offset; at power-up vset is there about 3 µs before VB at slow_cold, because VB waits for the buffer to slew through its compensation capacitor. A PTAT current from bias_ref is sunk from the tap, so the threshold is vset (1 + R1/R2) + I_PTAT R1. vset (and VB) falls about 0.84 mV/K after trim and the PTAT term rises, so the threshold stays near 2.25 V from -40 to 85 C. vset alone as the reference would spread VG by 14% over temperature, more than the window allows.

The divider is res_high_po (3110 and 2853 µm of 0.35 µm), with MIM capacitors across both resistors so that each pump pulse reaches the tap at once, and one PTAT unit (0.19 µA) is sunk from the tap, which gives VG of about 2.09 vset + 0.6 V. The comparator has a PMOS input pair, so it works with vset at 0 V during start-up, about 2.4 mV of hysteresis at the tap from a few nA injected into its mirror while pumping, and a current-limited third stage. vset reaches it through a 0.3 µs RC filter against the pump's kicks. The oscillator is a NAND and four NMOS-starved stages, 6.5 to 17 MHz over the corners. A timer adds eight units of ring current after about 0.6 µs of uninterrupted pumping (17.8 to 52 MHz), for start-up and large load steps. The doubler has 0.15 pF flying capacitors and 5 V devices on every node above VDD. Its output switches' gates are driven from 0 V, an unloaded auxiliary pair drives the refill gates, and a native 5 V NMOS follower (nfet_05v0_nvt, gate and drain on VDD) precharges VG to 0.15 to 0.4 V under VDD during the supply ramp (1.2 V at slow_cold, against 0.9 V from a 5 V PMOS diode) and leaks tens of pA once VG is above VDD. Capacitors of 10 to 50 fF sit on the internal stack nodes of the gate drive's NANDs, the phase gates' PMOS stacks, the ring's NAND and the run gate, which float while their stack is off.

bias_ref's output iptat is one finger of MN1 with an lvt cascode, its gate filtered from ng by a 0.1 µs RC. A capacitor of about 80 fF from VDD to bias_ref's start-up node kicks it with the supply ramp, so the reference starts during a 1 µs ramp rather than 0.7 µs after it at fast_hot. The trim bench reads 0.80005 V at code 7 at tt.

bias_buffer holds VB at 0 V while it has no bias. Before, with no tail current its second stage's gate followed its output through the compensation capacitor, the output PMOS stayed on, and VB rose with the supply to 1.55 V at fast_hot and came down to 0.8 V only about 8 µs later; VG's threshold rose with it and VG reached 2.84 V (see the note on the gate rail pump). A copy of the bias diode (twice its width) now senses the bias against a 0.06 to 0.24 µA pull-up; while it sinks nothing, one device pulls the second stage's gate to VDD and another pulls VB to 0 V. In regulation both are off and the sensing branch draws the pull-up's current.

boost_driver is made of 5 V devices only. Its turn-on waits for an RC of 32 kohm and 62 fF (about 2 ns at fast_hot), while its turn-off passes at once through a NOR of the enable and its delayed copy, so the series arm that turns off always leads. A cross-coupled level shifter on VG drives two pre-drivers that keep the output pair (Mup 40 µm, Mdn 22 µm at L 0.5 µm) from conducting together.

The pin en of gate_boost stops the oscillator and its bias. The top level ties it to vdd until the macro has a power-down mode.

Budget
------

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - Reason
   * - VG in regulation
     - 2.15 to 2.40 V at every corner
     - loss at hot_crossing falls as 1.403 + 0.0665 / (VG - 1.437) dB, so 2.15 V gives 1.50 dB with today's sizes
   * - VG 100 ns after a mode change
     - at least 2.05 V
     - a change into receive draws about 4 pC from VG, 0.1 V on 40 pF
   * - ripple in regulation, tt
     - at most 20 mV peak to peak
     - the ripple reaches the on arm's gate through R_G and modulates its resistance
   * - VG in its window after power-up
     - at most 10 µs from the supply at 90%
     - the function bench reads its tones after the bias has settled
   * - gate_boost supply current in regulation, tt
     - at most 5 µA
     - the macro's static current budget is 30 µA, of which 23 µA were spent
   * - series drivers
     - rising edge at least 1 ns after the falling edge at fast_hot
     - both series gates crossing VG/2 together join tx to rx through about 1 kohm
   * - driver output resistance
     - at most 150 ohm pull-down, 300 ohm pull-up
     - small beside R_G (3 kohm series, 10 kohm shunt)
   * - 1.8 V devices
     - at most 1.98 V across every terminal pair, power-up and mode changes included
     - 5 V devices (g5v0d10v5) wherever a node above VDD reaches a terminal pair

Area
----

gate_boost and the boost drivers are not drawn yet, so their area is an estimate from the netlists' device sizes. gate_boost holds 1530 µm² of MIM plate, 6263 µm of 0.35 µm res_high_po strip (about 5300 µm² folded at a 0.85 µm pitch) and 238 µm² of gate, about 850 µm² of device with its diffusion and wells. With half as much again for routing, gate_boost takes about 0.012 mm². C_VG is 22 MIM units of 30 x 30 µm, 19 800 µm² of plate and about 0.021 mm² with its spacing, and each boost_driver about 600 µm², mostly the 5 V devices' well spacing. The rail thus adds about 0.035 mm² beside the switch core's 0.049 mm².

Measurement
-----------

An AC analysis linearises about the DC operating point, where C_VG and the flying capacitors are open and VG cannot rise above VDD. The loss and isolation benches therefore run a transient with the pump running, with five tones 25 MHz apart from 2.40 to 2.50 GHz read by Fourier over 60 to 100 ns. A 100 ohm switch lays 2.15 V on VG from 10 ps to 40 ns, so that C_VG, the on gates behind R_G and the compensation branches are charged to the window's low edge before the pump takes over. An .ic of 2.15 V on VG did the same at first, but holding VG above VDD in the operating point leaves the doubler's flying plates, refill gates and output well to fA of junction leakage, and at slow_cold that operating point failed and ngspice's transient fallback dropped the .ic (the isolation bench read VG at 1.21 V). The switch costs some accuracy: the on gates rise by up to 0.95 V after the operating point, and their charge shifts the RF nodes' bias, which recovers only over microseconds behind R_B; with the switch released at 40 ns the loss bench reads 0.002 to 0.004 dB more loss than with the .ic at slow_cold, hot_crossing and fast_hot (signoff sim of il on both decks, 25 December 2026), so its figures err on the safe side. The transient's operating point also needs up to 1000 Newton iterations a gmin step (itl1) at slow_cold. On today's design without the pump this reads within 0.003 dB of the AC loss and 0.1 dB of the AC isolation. Every macro bench holds the pump off in its operating point and for the first nanosecond of its transient, because with the pump enabled the operating point lands on the ring's unstable balance and did not converge at slow_cold (Bench faults met while building the benches). The compression and switching benches lay VG the same way and print VG in every window that sets a figure. The function bench starts from a supply ramp at 0 V with every capacitor empty, because its row is the whole circuit from power-up, and prints VG in its tone windows. The boost bench runs the macro from a supply ramp through 2 µs of steady transmit and the six changes among transmit, receive and isolate, and reads the rail's window, ripple, level after each change and its time to the window. The same run gives the largest voltage across any terminal pair of every 1.8 V device in gate_boost and the drivers, found from the simulated netlist so that any device of those cells is judged.

Block results
-------------

These figures come from block testbenches of gate_boost with bias_ref, a VB source and C_VG, and of boost_driver with the decode, the extracted core and ideal VB and VBODY. The testbenches are not part of the project. The macro's own figures are in the README and come from the boost, tswitch and idd benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - VG in regulation
     - 2.255 to 2.311 V over the seven corners
   * - ripple, tt
     - 10.4 mV peak to peak (11 to 15 mV at the other corners)
   * - 4.9 pC drawn at once, hot_crossing and slow_cold
     - dip to 2.140 and 2.141 V, back above 2.15 V after 179 and 298 ns
   * - supply current in regulation, tt
     - 4.15 µA
   * - largest 1.8 V device voltage of gate_boost, fast_hot
     - 2.34 V across an NMOS of the ring as en falls
   * - boost_driver lag of the turn-on, fast_hot
     - 1.91 ns with VG at 2.40 V (2.18 ns at 2.15 V)
   * - boost_driver output resistance, slow_cold
     - 253 ohm pull-up and 121 ohm pull-down with VG at 2.15 V
   * - boost_driver charge from VG besides the gate's
     - at most 0.222 pC (fast_hot, 2.40 V)
   * - boost_driver input capacitance
     - 19.3 to 22.1 fF
