=============
arundo-switch
=============

arundo-switch is a 2.4 GHz single-pole double-throw transmit/receive switch, built as a
SKY130 hard macro. One antenna serves the transmitter and the low-noise amplifier of a
Bluetooth or Zigbee radio. Two 1000 µm nfet_01v8 series arms join ant to tx or rx, and two
300 µm shunt arms ground the side that is not in use. Every arm sits in its own deep
n-well, and its gate and body float on res_high_po resistors so that both follow the RF
swing. MIM capacitors block DC at the three RF ports, and a trimmed bias generator holds
the RF nodes behind them at 0.80 V.

The body of an off arm is held at 0 V, so its junctions are reverse biased by the RF node
bias. The body of an on arm is driven one diode drop above that bias, and the arm runs with
forward body bias and a lower on-resistance. A mode decode of kit standard cells drives the
gates and bodies through complementary CMOS drivers.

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
     - 16.7 dBm
     - the largest voltage across any terminal pair of the off arms and the on arm's gate
       reaches 1.98 V at 16.68 dBm (fast_hot) to 16.93 dBm (ss_res_low)
   * - Junction temperature
     - -40 to 85 C
     - the simulated range

Above 16.7 dBm the switch still works up to its P1dB of 22 dBm, but the device voltage
reaches 3.4 to 3.8 V at P1dB. The kit's ageing and breakdown at such voltages were not
assessed, so no rating is given above 16.7 dBm. The macro contains no ESD protection, and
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

The figures below are the minimum, typical (tt) and maximum over the six corners of the
sign-off, all from ``signoff run signoff/arundo.toml`` in ``make check`` on commit 1d9f0be.
The CI runs of commits 21fa0ea and 4fdf6ea gave the same figures. The corners are listed below.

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

In every run the whole macro is simulated, with the switch core as the extraction of its
drawn layout (capacitance only), the other blocks as their schematics and the decode as
the kit's transistors. The corner of each extreme is given in parentheses. signoff words such a figure "on the schematic",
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
     - transmit, 2.4 to 2.5 GHz, worst in band, DC blocks included
     - 1.32 (fast_hot)
     - 1.32
     - 1.61 (slow_hot)
     - at most 1.8
   * - Insertion loss, ant to rx (dB)
     - receive, as above
     - 1.38 (fast_hot)
     - 1.39
     - 1.72 (slow_hot)
     - at most 1.8
   * - Tone loss of the whole macro from power-up (dB)
     - supply ramp of 1 µs, -10 dBm at 2.45 GHz in transmit, then receive
     - 1.36 (fast_hot)
     - 1.38
     - 1.76 (slow_hot)
     - at most 1.8
   * - Isolation, tx to rx (dB)
     - transmit, 2.4 to 2.5 GHz, worst in band
     - 35.4 (slow_hot)
     - 38.2
     - 39.1 (ff_res_high)
     - at least 25
   * - Input P1dB, tx to ant (dBm)
     - transmit, 2.45 GHz, vdd 1.62 V
     - 22.0 (ff_res_high)
     - 22.4
     - 23.0 (ss_res_low)
     - at least 10
   * - Largest device voltage at 10 dBm (V)
     - as above
     - 1.29 (slow_cold)
     - 1.32
     - 1.35 (fast_hot)
     -
   * - Switching time (ns)
     - control edge to output within 0.5 dB of final, worst of four mode changes,
       -10 dBm tone
     - 7.0 (fast_hot)
     - 9.5
     - 17.6 (slow_hot)
     - at most 50
   * - RF node bias after trim (V)
     - 27 C, 1.62 V, nominal part
     - 0.794 (slow_cold)
     - 0.799
     - 0.803 (fast_hot)
     - 0.776 to 0.824
   * - RF node bias after trim (V)
     - 27 C, 1.62 V, 20 mismatch samples at each of tt, slow_cold and fast_hot
     - 0.791
     - 
     - 0.809
     - 0.776 to 0.824
   * - Untrimmed bias, margin inside the trim range (%)
     - as above, margin of 0.80 V to the nearer end of the range
     - 11.4 (fast_hot)
     -
     - 
     - at least 0
   * - Drift of the trimmed bias (% of 0.80 V)
     - -40 to 85 C
     - 4.1 (ss_res_low)
     - 4.6
     - 5.1 (ff_res_high)
     - reported
   * - Bias buffer phase margin (degrees)
     - loop broken at the buffer's inverting input, real load
     - 65.4 (fast_hot)
     - 70.7
     - 79.4 (slow_cold)
     - at least 55
   * - Bias ready after power-up (µs)
     - supply ramps of 1 µs and 100 µs, from vdd at 90% to VB within 3%
     - 5.1 (tt)
     - 5.1
     - 8.3 (slow_cold)
     - at most 20
   * - Static supply current (µA)
     - tt, transmit and receive
     - 22.97
     - 22.97
     - 22.97
     - at most 60
   * - Series arm on-resistance (ohm)
     - at the arm's DC levels, 2.45 GHz
     - 1.52 (fast_hot)
     - 1.66
     - 4.50 (slow_hot)
     -
   * - Series arm off capacitance (fF)
     - drain to source, gate and body floating, 2.45 GHz
     - 257 (ff_res_high)
     - 277
     - 296 (slow_hot)
     -
   * - Branch model against transistors (dB)
     - model insertion loss, worst over 2.4 to 2.5 GHz and both modes
     - 0.0095 (ff_res_high)
     - 0.011
     - 0.016 (ss_res_low)
     - at most 0.3

The drift of the trimmed bias rises with temperature by about 0.3 mV/K. The arm figures
come from the model bench, which reads them from the extracted transistors. The shunt
arms' figures at the same conditions are 5.1 to 14.4 ohm and 78 to 90 fF for the TX shunt,
and 2.4 to 3.5 ohm and 99 to 123 fF for the RX shunt.

At one crossing outside the six corners the receive loss exceeds its limit. At ss with res
and cap low, 85 C and 1.62 V, ``make crossings`` on commit 4aeaaae gave 1.813 dB ant to rx
on the insertion loss bench and 1.851 dB on the whole macro's tone, against 1.8 dB. Every
other row was met at that crossing, at ff at 1.62 V and 85 C, and at ss and ff at 1.98 V and
-40 C.

The switch core's extraction carries no wire resistance. An extraction with it, run
outside the sign-off, gave about 0.4 dB more loss at slow_cold, so the loss in silicon
can be expected above the figures of the table.

Typical characteristics
=======================

.. figure:: sparameters.png

   Insertion loss and isolation from 0.1 to 6 GHz at tt, slow_cold and fast_hot, from the
   branch model's Touchstone files of ``make sparams`` on commit 1d9f0be.

.. figure:: compression.png

   Gain tx to ant against available input power at 2.45 GHz and 1.62 V in transmit, with
   P1dB marked, at tt, slow_cold and fast_hot, from ``signoff sim signoff/arundo.toml
   p1db trim --corner tt,slow_cold,fast_hot --samples 0 -j 2`` in ``make plots`` on commit
   1d9f0be (switch core extracted).

.. figure:: switching.png

   Output envelope of the slowest mode change at tt (isolate to transmit, 9.5 ns) against
   the 0.5 dB window, from ``signoff sim signoff/arundo.toml tswitch --corner tt -j 1`` in
   ``make plots`` on commit 1d9f0be (switch core extracted).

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
settles to within 0.5 mV of its final value in 10.4 to 16.1 µs (``make trim`` on commit
1d9f0be), the longest at ff with res high, where R_T is largest. After the supply ramp, VB
is ready within 8.3 µs at every corner on the startup bench (``make check`` on the same
commit). The wait of 100 µs covers both with a wide margin.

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

``make trim`` on commit 1d9f0be ran ``signoff sim signoff/arundo.toml trim --corner
slow_hot,ss_res_low,ff_res_high,tt,slow_cold,fast_hot --samples 20 -j 3``, which is the
nominal part and 20 fixed-seed mismatch samples at each corner, with the switch core
extracted and the rest schematic. The untrimmed spread lay inside the trim range at every
corner. slow_cold and slow_hot trim as the same part, because at the trim condition both
are ss with res and cap high. The mismatch samples are the draws of the sign-off's trim
rows, whose least margin for a single part was 11.4% (fast_hot, sample 15).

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
     - 0.767 (10)
     - 0.839 (15)
     - 0.707 (15)
     - 0.906 (10)
     - 11.6%
   * - slow_cold
     - 0.760 (10)
     - 0.836 (15)
     - 0.705 (15)
     - 0.898 (10)
     - 11.9%
   * - fast_hot
     - 0.774 (10)
     - 0.841 (15)
     - 0.709 (15)
     - 0.914 (10)
     - 11.4%
   * - slow_hot
     - 0.760 (10)
     - 0.836 (15)
     - 0.705 (15)
     - 0.898 (10)
     - 11.9%
   * - ss_res_low
     - 0.766 (10)
     - 0.835 (15)
     - 0.704 (15)
     - 0.905 (10)
     - 12.0%
   * - ff_res_high
     - 0.768 (10)
     - 0.842 (15)
     - 0.710 (15)
     - 0.907 (10)
     - 11.3%

After trim, the re-measured readings of the 126 parts lay within 0.791 to 0.809 V (-1.1%
to +1.1% of 0.80 V) on codes 6 to 10, and the simulated bias within 0.7910 to 0.8095 V.
The expected trimmed accuracy is therefore about ±1.2%, against the ±3% that the
specification allows.

In 122 of the 126 parts the code kept was the code nearest 0.80 V in a search of all 16
codes. In the other four (sample 5 at tt, sample 10 at fast_hot, sample 20 at ss_res_low
and sample 12 at ff_res_high) the two neighbouring codes read 0.791 and 0.809 V, equally
far from 0.80 V at the meter's resolution. The code kept lies 0.00 to 0.93 mV farther from
0.80 V than its neighbour.

.. figure:: trim_staircase.png

   vbias_test at every code at 27 C and 1.62 V for the nominal part at tt, slow_cold and
   fast_hot, from ``signoff sim signoff/arundo.toml p1db trim --corner
   tt,slow_cold,fast_hot --samples 0 -j 2`` in ``make plots`` on commit 1d9f0be.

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
whole sweep. On commit 1d9f0be the largest difference was 0.095 dB (ff_res_high) to
0.141 dB (slow_cold), against 0.016 dB within the band.

Layout
======

.. figure:: switch_core.png

   The switch core as drawn by layout/switch_core.tcl, 48 735 µm2, rendered by
   doc/render_layout.py.

Only the switch core is drawn. It has no DRC error and matches its schematic in LVS in
the same run as the electrical characteristics. The decode has been routed by the stock
OpenROAD flow as a block of its own, but it is not placed in the macro yet, nor are the
bias blocks and arm drivers drawn.
