=============
arundo-switch
=============

arundo-switch is a 2.4 GHz single-pole double-throw transmit/receive switch, built as a
SKY130 hard macro. One antenna serves the transmitter and the low-noise amplifier of a
Bluetooth or Zigbee radio. Two 500 µm nfet_01v8 series arms join ant to tx or rx, and two
300 µm shunt arms ground the side that is not in use. Every arm sits in its own deep
n-well, and its gate and body float on res_high_po resistors so that both follow the RF
swing. MIM capacitors block DC at the three RF ports, and a trimmed bias generator holds
the RF nodes behind them at 0.80 V.

The series arms and the TX shunt are driven from an on-chip rail of about 2.25 V, pumped
from the supply, so an on arm keeps about 1.4 V of gate-source voltage at the lowest
supply. The body of an off arm is held at 0 V, so its junctions are reverse biased by the
RF node bias. The body of an on arm is driven one diode drop above that bias, and the arm
runs with forward body bias and a lower on-resistance. A mode decode of kit standard cells
drives the gates through level-shifting drivers and the bodies through CMOS drivers.

Modes
=====

.. list-table::
   :header-rows: 1

   * - tx_en
     - rx_en
     - Mode
     - Path
     - Grounded by a shunt arm
   * - 1
     - 0
     - transmit
     - tx to ant
     - rx
   * - 0
     - 1
     - receive
     - ant to rx
     - tx (through 10 pF)
   * - 0
     - 0
     - isolate
     - none
     - tx and rx
   * - 1
     - 1
     - isolate
     - none
     - tx and rx

No input state and no change of state joins tx to rx. The decode releases one series arm
before it turns the other on.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Type
     - Function
   * - ant
     - RF
     - antenna, 50 ohm, DC blocked on chip
   * - tx
     - RF input
     - from the power amplifier, 50 ohm, DC blocked on chip
   * - rx
     - RF output
     - to the low-noise amplifier, 50 ohm. The RX shunt arm sits on the pin itself and
       holds it at 0 V in transmit and isolate, so the amplifier's input must be AC
       coupled or tolerate 0 V
   * - tx_en, rx_en
     - digital input
     - mode request, CMOS levels of vdd, active high
   * - trim[3:0]
     - digital input
     - bias trim code, CMOS levels, trim0 is the least significant bit. The macro stores
       no code, so the code found at trim must be driven from every power-up on
   * - vbias_test
     - analog output
     - the RF node bias VB through 20 kohm, for the trim procedure only
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - the only substrate connection of the macro

Absolute maximum ratings
========================

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Rating
     - Basis
   * - vdd to vss
     - 1.98 V
     - the top of the supply range and of the kit's 1.8 V devices' simulated range
   * - tx_en, rx_en, trim[3:0]
     - vss to vdd
     - CMOS inputs of kit standard cells
   * - Available input power at tx or ant, 50 ohm, transmit mode
     - 16.2 dBm
     - the largest voltage across any terminal pair of the off arms and the on arm's gate
       reaches 1.98 V at 16.23 dBm (slow_cold) to 16.42 dBm (ss_res_low)
   * - Junction temperature
     - -40 to 85 C
     - the simulated range

Above 16.2 dBm the switch still works up to its P1dB of 22 dBm, but the device voltage
reaches 3.4 to 3.8 V at P1dB. The kit's ageing and breakdown at such voltages were not
assessed, so no rating is given above 16.2 dBm. The rating holds while the mode stands
still. The device voltages during a mode change were simulated only with a -10 dBm tone,
so no rating is given for switching under power. The macro contains no ESD protection, and
the pads of the chip must provide it.

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Note
   * - vdd
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Source and load impedance at ant, tx, rx
     - 50 ohm
     -
   * - Control inputs
     - 0 V or vdd
     - edges of 1 ns were simulated, through 1 kohm
   * - trim[3:0]
     - the code of the trim procedure
     - code 8 untrimmed

Electrical characteristics
==========================

The figures below are the minimum, typical (tt) and maximum over the seven corners of the
sign-off, from ``signoff run signoff/arundo.toml`` in the clean-clone CI run of commit
3871fc0 (26 December 2026). The loss, isolation, compression and switching benches lay the gate rail
VG at 2.15 V, the low edge of its window, and let the pump regulate from there;
the tone loss, power-up and gate rail rows run the whole macro from a supply ramp. The
corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - vdd (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.80
     - 27
   * - slow_cold
     - ss
     - high
     - 1.62
     - -40
   * - fast_hot
     - ff
     - low
     - 1.98
     - 85
   * - slow_hot
     - ss
     - high
     - 1.62
     - 85
   * - hot_crossing
     - ss
     - low
     - 1.62
     - 85
   * - ss_res_low
     - ss
     - low
     - 1.62
     - 27
   * - ff_res_high
     - ff
     - high
     - 1.62
     - 27

In every run the whole macro is simulated, with the switch core as the reduced netlist of
its drawn layout's resistance and capacitance extraction, the other blocks as their
schematics and the decode as the kit's transistors. The corner of each extreme is given in parentheses. signoff words such a figure "on the schematic",
because not every block is drawn. RF ports are driven and loaded through 50 ohm, and
every bench first trims VB at 27 C and 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 32 22 10 10 10 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - Insertion loss, tx to ant (dB)
     - transmit, 2.4 to 2.5 GHz, worst in band, DC blocks included, VG at 2.15 V
     - 1.05 (ff_res_high)
     - 1.13
     - 1.23 (hot_crossing)
     - at most 1.8
   * - Insertion loss, ant to rx (dB)
     - receive, as above
     - 1.14 (ff_res_high)
     - 1.22
     - 1.33 (hot_crossing)
     - at most 1.8
   * - Tone loss of the whole macro from power-up (dB)
     - supply ramp of 1 µs, -10 dBm at 2.45 GHz in transmit from 20 µs, then receive read 100 ns after the change
     - 1.11 (ff_res_high)
     - 1.19
     - 1.32 (hot_crossing)
     - at most 1.8
   * - Power-up to the transmit loss within 0.1 dB of its settled value (µs)
     - supply at 90% to the first of 60 ns bursts every 2 µs that stays within 0.1 dB of the reading at 20 µs
     - 3.1 (fast_hot)
     - 3.1
     - 7.1 (slow_cold)
     - 
   * - Gate rail VG in steady transmit (V)
     - 2 µs of steady transmit from 11 µs after the supply reached 90%
     - 2.211 (slow_cold)
     - 2.282 to 2.296
     - 2.340 (fast_hot)
     - 2.15 to 2.40 (own rows)
   * - Gate rail VG 100 ns after a mode change (V)
     - lowest of the six changes among the three modes
     - 2.167 (slow_cold)
     - 2.217
     - 2.254 (fast_hot)
     - at least 2.05 (own row)
   * - Supply at 90% to VG in its window for good (µs)
     - 1 µs supply ramp, transmit
     - 3.94 (fast_hot)
     - 5.52
     - 9.70 (slow_cold)
     - at most 10 (own row)
   * - Isolation, tx to rx (dB)
     - transmit, 2.4 to 2.5 GHz, worst in band, VG at 2.15 V
     - 35.0 (slow_hot)
     - 36.6
     - 37.2 (ff_res_high)
     - at least 25
   * - Input P1dB, tx to ant (dBm)
     - transmit, 2.45 GHz, vdd 1.62 V, each power held until the bias has settled
     - 22.3 (tt)
     - 22.3
     - 22.9 (hot_crossing)
     - at least 10
   * - Largest device voltage at 10 dBm (V)
     - transmit, 2.45 GHz, vdd 1.62 V, VG held at 2.15 V, the low edge of its window. In
       regulation the on series arm's gate-to-channel voltage is higher by VG - 2.15 V
     - 1.36 (ff_res_high)
     - 1.37
     - 1.42 (hot_crossing)
     - 
   * - Switching time, output turning on (ns)
     - control edge to output within 0.5 dB of final, worst of every change among the three modes, -10 dBm tone
     - 12.0 (fast_hot)
     - 14.1
     - 19.0 (slow_cold)
     - at most 50
   * - Switching time, output turning off (ns)
     - as above, to within 0.5 dB of the output's own final level
     - 14.1 (fast_hot)
     - 18.2
     - 25.1 (ff_res_high)
     - at most 50 (own row)
   * - Turn-off time to 20 dB under the on level (ns)
     - control edge to the output 20 dB under its on level, worst change
     - 8.0 (fast_hot)
     - 10.4
     - 14.9 (slow_cold)
     - 
   * - RF node bias after trim (V)
     - 27 C, 1.62 V, nominal part
     - 0.796 (hot_crossing)
     - 0.800
     - 0.804 (fast_hot)
     - 0.776 to 0.824
   * - RF node bias after trim (V)
     - 27 C, 1.62 V, 20 mismatch samples at each of tt, slow_cold and fast_hot
     - 0.791
     - 
     - 0.809
     - 0.776 to 0.824
   * - Untrimmed bias, margin inside the trim range (%)
     - as above, margin of 0.80 V to the nearer end of the range
     - 11.2 (slow_cold)
     - 
     - 
     - at least 0
   * - Drift of the trimmed bias (% of 0.80 V)
     - -40 to 85 C
     - -13.3 (hot_crossing)
     - -13.1
     - -12.9 (slow_cold)
     - reported
   * - Bias buffer phase margin (degrees)
     - loop broken at the buffer's inverting input, vbias_test unloaded (its wire load
       alone), worst of transmit, receive and isolate
     - 61.2 (fast_hot)
     - 80.6
     - 106.4 (slow_cold)
     - at least 55
   * - Bias buffer phase margin with the trim probe (degrees)
     - as above with the trim procedure's 100 pF probe on vbias_test
     - 66.6 (fast_hot)
     - 81.1
     - 104.4 (slow_cold)
     - at least 55
   * - Bias ready after power-up (µs)
     - supply ramps of 1 µs and 100 µs, from vdd at 90% to VB within 3% and vbody within 10 mV, the worse ramp
     - 5.4 (fast_hot)
     - 8.4
     - 15.7 (slow_cold)
     - at most 20
   * - Static supply current (µA)
     - tt, transmit and receive, gate rail in regulation
     - 27.2 (receive)
     - 
     - 27.6 (transmit)
     - at most 60
   * - Series arm on-resistance (ohm)
     - at the arm's DC levels with the gate at 2.15 V, 2.45 GHz
     - 1.58 (slow_cold)
     - 1.87
     - 2.44 (slow_hot)
     - 
   * - Series arm off capacitance (fF)
     - drain to source, gate and body floating, 2.45 GHz
     - 129 (ff_res_high)
     - 140
     - 150 (slow_hot)
     - 
   * - Branch model against transistors (dB)
     - model insertion loss, worst over 2.4 to 2.5 GHz and both modes
     - 0.0043 (ff_res_high)
     - 0.0058
     - 0.0080 (slow_hot)
     - at most 0.3

The gate rail's ripple reaches the on arms' gates through R_G and modulates their
resistance. The core bench at tt (``signoff sim signoff/arundo_core.toml core --corner tt``
on commit 8e373e3, with its gate source at 2.15 and 2.25 V in a copy of the deck) gives a
receive loss of 1.1200 and 1.1058 dB at 2.44 GHz, a sensitivity of -0.14 dB/V, and a phase
of -11.488 and -11.458 degrees, 0.30 degrees/V. The boost bench at tt (``signoff sim
signoff/arundo.toml boost`` on the netlists of commit 8e373e3 with the fixture's pump hold)
reads a ripple of 16.4 mV peak to peak in regulation. The ripple is set by the regulation's
bursts, not by the oscillator's 6.5 to 17 MHz: a Fourier transform of VG over 11 to 13 µs of
that run has its largest line, 3.8 mV, at about 1 MHz (0.5 MHz resolution). That line
modulates the loss by 0.53 mdB and the phase by 20 µrad, sidebands of 3.1e-5 and 1.0e-5 of
the carrier, so the spur lies about 88 dBc under the carrier at about 1 MHz offset; if all
16.4 mV were one sine the bound would be 81 dBc. The clean-clone CI run of commit 3871fc0
reads 14.44 mV at tt and 10.6 to 23.8 mV at the other corners (23.8 mV at slow_cold), whose
sensitivity was not run.

The trimmed bias falls with temperature by about 0.84 mV/K, from about 0.855 V at -40 C to
0.750 V at 85 C at tt, by design: the lower bias at 85 C gives the hot on arms more
overdrive where their loss is highest. The arm figures come from the model bench, which
reads them from the reduced core's transistors. The shunt arms' figures at the same
conditions are 2.6 to 4.1 ohm and 77 to 90 fF for the TX shunt, and 2.4 to 3.5 ohm and 99
to 123 fF for the RX shunt.

With the TX shunt driven from the gate rail, tx_i is held firmly in receive and isolate, and
every output that turns off settles within 0.5 dB of its own final level within 14.1 to
25.1 ns, 23.9 to 35.6 dB under its on level. Before the gate rail the ant output crept by
tenths of a dB behind VBODY's refill and took 243 ns at slow_cold (see the note Settling of an
output that turns off). The customary turn-off time, from the control edge to the output 20 dB under its
on level, is 8.0 to 14.9 ns. The switching bench starts VG at 2.15 V, and its lowest
reading of VG over a change is 1.977 to 2.011 V (slow_hot lowest); in the boost bench, which
starts from power-up with VG in regulation, VG is at least 2.16 V 100 ns after every change. The two series gates
stand together at most 0.15 V above ant_i (fast_hot), under their threshold, so tx is not
joined to rx.

The switch core in these figures is the project's reduced netlist of its drawn layout with
the wire resistance of every RF path. Against Magic's full resistance extraction the
reduced netlist loses 0.001 to 0.015 dB more, so the figures err on the safe side. The core
alone on Magic's extraction, with its gates, bodies and bias driven at the levels of the
bias blocks and its boosted gates at 2.15 V, loses at most 1.249 dB (ant to rx at
hot_crossing) and isolates at least 34.99 dB, in the same CI run (arundo_core.toml).

``make crossings`` on commit 4aeaaae, with the capacitance-only core and the earlier
temperature slope of the bias, met every row at ff at 1.62 V and 85 C and at ss and ff at
1.98 V and -40 C. Those crossings were not run again on the present design. The crossing at
ss, 1.62 V and 85 C with res and cap low is now the hot_crossing corner of the table.

Typical characteristics
=======================

.. figure:: sparameters.png

   Insertion loss and isolation from 0.1 to 6 GHz at tt, slow_cold and fast_hot, from the
   branch model's Touchstone files of ``make sparams`` on commit aa0dc1d.

.. figure:: compression.png

   Gain tx to ant against available input power at 2.45 GHz and 1.62 V in transmit, with
   P1dB marked, at tt, slow_cold and fast_hot, from ``signoff sim signoff/arundo.toml
   p1db trim --corner tt,slow_cold,fast_hot --samples 0 -j 3`` in ``make plots`` on commit
   fa5592f (switch core reduced from its wired extraction). Each point is read after the
   power has been held until the bias settled.

.. figure:: switching.png

   Output envelope of the slowest mode change that turns an output on at tt (receive to
   transmit, 8.0 ns) against the 0.5 dB window, from ``signoff sim signoff/arundo.toml
   tswitch --corner tt -j 1`` in ``make plots`` on commit fa5592f (switch core reduced from
   its wired extraction).

Mode decode
===========

The decode is combinational, so the macro has no clock. Its four outputs are active low,
because the arm drivers invert. Each series enable falls only after the other has risen,
through a cross-coupled pair of NAND gates, so the released series arm starts to turn off
before the other one turns on. The decode's cells are sky130_fd_sc_hd at 4x drive, since
they drive the inputs of the arm drivers (0.17 to 0.28 pF).

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Check
     - Result
     - Limit
   * - Logic testbench, failed checks of 2880 (RTL and gate netlist at tt, ss and ff)
     - 0
     - at most 0
   * - Unknown outputs after power-up
     - 0
     - at most 0
   * - Worst slack, slow corner, 5% derate (ns)
     - 1.156
     - at least 0
   * - Worst slack, fast corner, 5% derate (ns)
     - 0.308
     - at least 0
   * - Routing, DRC and antenna violations
     - 0
     - at most 0

The figures are from the same run as the electrical characteristics. The flow times
tx_en and rx_en to the four enables against a 5 ns virtual clock, which is the decode's
share of the 50 ns switching limit.

Trim procedure
==============

The bias VB of the RF nodes is trimmed once for every part on the tester, at 27 C with
vdd at 1.62 V. VB leaves the macro through R_T (20 kohm) at vbias_test, and the 4-bit
code is applied on trim[3:0]. The macro stores no code, so the system must drive the code
found here on the trim pins from every power-up on. VB falls as the code rises, by about
2.3% of its code 8 level for each step, and code 8 is the untrimmed default.

Test conditions
---------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - Temperature
     - 27 C
   * - vdd
     - 1.62 V
   * - tx_en, rx_en
     - both low (isolate mode)
   * - ant, tx, rx
     - 50 ohm to vss
   * - trim[3:0]
     - driven to vss or vdd
   * - Meter on vbias_test
     - DC voltmeter read to 1 mV, input resistance at least 1 Gohm, at most 100 pF of
       probe and cable
   * - Settling wait
     - 100 µs after vdd is applied and after every change of code

The meter must draw no current from vbias_test, because R_T sits in series with it. A
10 Mohm input would read about 1.6 mV low. With the 100 pF probe, a full-scale code step
settles to within 0.5 mV of its final value in 10.5 to 16.2 µs on the nominal part, the
longest at ff with res high, where R_T is largest. After the supply ramp, VB and vbody are
ready within 15.7 µs at every corner on the startup bench. Both figures are from the
clean-clone CI run of commit 3871fc0. The wait of 100 µs covers both with a wide margin.

Procedure
---------

The code is picked from the untrimmed reading with the design table of trim_dac. The
trim_dac schematic feeds its load from a base mirror of 37 units and from branches of 1,
2, 4 and 8 units, each of which conducts while its trim bit is low. At code N the load
therefore carries 52 - N units, 44 of them at code 8, and the level at code N is expected
at V8 (52 - N) / 44, where V8 is the reading at code 8.

1. Apply code 8, wait and read V8.
2. Apply code 15 and code 0, wait and read each. 0.80 V must lie between the two
   readings, or the part cannot be trimmed and is rejected.
3. Apply the code whose expected level lies nearest 0.80 V (the lower code on a tie),
   wait and read.
4. If the reading is above 0.800 V, apply the next higher code, and if it is below, the
   next lower code. Keep the new code when its reading is nearer 0.80 V than the old one,
   and repeat from it. Stop when the reading is not nearer, when the reading is 0.800 V,
   at either end of the range, or after two such steps.
5. Apply the kept code, wait and read again. The part passes when this reading lies
   within 0.776 to 0.824 V. The code is logged for the system to apply.

Step 4 corrects an error of the table, such as a DAC step that is off by mismatch. At a
resolution of 1 mV, two neighbouring codes can read equally far from 0.80 V, and the
procedure then keeps the code that it holds.

scripts/trim.tcl carries out these steps on one simulated part, and ``make trim`` runs it
at every corner of the sign-off configuration.

Results
-------

The clean-clone CI run of commit 3871fc0, with the gate rail, ran the same trim bench on the
nominal part at every corner and on 20 mismatch samples at each of tt, slow_cold and
fast_hot: the trimmed bias read 0.796 to 0.804 V on the nominal parts and 0.791 to 0.809 V
on the samples, and the untrimmed bias lay at least 11.2% inside the trim range. ``make
trim`` itself was not run again on that design; the figures that follow are from before the
gate rail.

``make trim`` on commit aa0dc1d ran ``signoff sim signoff/arundo.toml trim --corner
slow_hot,hot_crossing,ss_res_low,ff_res_high,tt,slow_cold,fast_hot --samples 20 -j 3``,
which is the nominal part and 20 fixed-seed mismatch samples at each corner, with the
switch core reduced from its wired extraction and the rest schematic. The untrimmed spread
lay inside the trim range at every corner. slow_cold and slow_hot trim as the same part,
because at the trim condition both are ss with res and cap high, and so do hot_crossing
and ss_res_low.

.. list-table:: Untrimmed spread, readings at 27 C and 1.62 V (sample in parentheses, 0 is nominal)
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - Code 8, lowest (V)
     - Code 8, highest (V)
     - Code 15, highest (V)
     - Code 0, lowest (V)
     - Least margin of 0.80 V to the range
   * - tt
     - 0.753 (17)
     - 0.818 (16)
     - 0.689 (16)
     - 0.889 (17)
     - 11.1%
   * - slow_cold
     - 0.748 (17)
     - 0.815 (16)
     - 0.687 (16)
     - 0.883 (17)
     - 10.4%
   * - fast_hot
     - 0.758 (17)
     - 0.819 (16)
     - 0.691 (16)
     - 0.895 (17)
     - 11.9%
   * - slow_hot
     - 0.748 (17)
     - 0.815 (16)
     - 0.687 (16)
     - 0.883 (17)
     - 10.4%
   * - hot_crossing
     - 0.751 (17)
     - 0.812 (16)
     - 0.684 (16)
     - 0.887 (17)
     - 10.9%
   * - ss_res_low
     - 0.751 (17)
     - 0.812 (16)
     - 0.684 (16)
     - 0.887 (17)
     - 10.9%
   * - ff_res_high
     - 0.755 (17)
     - 0.823 (16)
     - 0.694 (16)
     - 0.891 (17)
     - 11.4%

After trim, the re-measured readings of the 147 parts lay within 0.792 to 0.809 V (-1.0%
to +1.1% of 0.80 V) on codes 5 to 9, and the simulated bias within 0.7917 to 0.8092 V.
The expected trimmed accuracy is therefore about ±1.2%, against the ±3% that the
specification allows.

In 145 of the 147 parts the code kept was the code nearest 0.80 V in a search of all 16
codes. In the other two (sample 19 at slow_cold and at slow_hot, the same part) the two
neighbouring codes read equally far from 0.80 V at the meter's resolution.

.. figure:: trim_staircase.png

   vbias_test at every code at 27 C and 1.62 V for the nominal part at tt, slow_cold and
   fast_hot, from ``signoff sim signoff/arundo.toml p1db trim --corner
   tt,slow_cold,fast_hot --samples 0 -j 3`` in ``make plots`` on commit fa5592f.

Branch model and S-parameters
=============================

model/switch_arm.va is a small-signal model of one arm about its bias point, in
Verilog-A for OpenVAF. The channel is a resistance r_ch with a capacitance c_ch across it.
The gate meets the channel's ends through c_gd and c_gs, and both junctions and the gate's
body capacitance meet at an inner body node that reaches the body pin through r_body. The
model bench fits these parameters at each corner to the extracted transistors at 2.45 GHz
and at the arm's own DC levels, so the model holds for small signals only. It carries no
compression and no switching.

``make sparams`` writes the macro's three-port S-parameters from 0.1 to 6 GHz at every
corner into build/sparams, one file for each mode (CORNER_MODE.s3p, for example
tt_transmit.s3p). Port 1 is ant, port 2 tx and port 3 rx, all 50 ohm, in the Touchstone
format ``# Hz S RI R 50``. The files contain the switch core with the arms as their model
and every passive as its extraction, with its gates, bodies and VB driven at the DC levels of each mode.
The bench that writes them also compares the model's loss with the extraction's over the
whole sweep. On commit aa0dc1d, at the six corners that the bench covers (hot_crossing is
not among them), the largest difference was 0.069 dB (ff_res_high) to 0.115 dB
(slow_cold), against 0.011 dB within the band. ``make sparams`` on commit 5200f9b, the
design with the gate rail and its series gates at 2.15 V, covers all seven corners,
hot_crossing among them: the largest difference over the sweep is 0.062 dB (ff_res_high)
to 0.106 dB (slow_hot), against 0.008 dB within the band. Its Touchstone files were not
drawn into the plot above, which still shows the design before the gate rail.

Layout
======

.. figure:: switch_core.png

   The switch core as drawn by layout/switch_core.tcl, 49 329 µm2, rendered by
   doc/render_layout.py.

Only the switch core is drawn. It has no DRC error and matches its schematic in LVS in
the same run as the electrical characteristics. The decode has been routed by the stock
OpenROAD flow as a block of its own, but it is not placed in the macro yet, nor are the
bias blocks and arm drivers drawn.
