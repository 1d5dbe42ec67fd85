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
settles to within 0.5 mV of its final value in 10.4 to 16.1 µs, the longest at ff with
res high, where R_T is largest. After the supply ramp, VB is ready within 8.3 µs at every
corner on the startup bench (CI run of commit dc28df2). The wait of 100 µs covers both
with a wide margin.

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

``make trim`` on commit 68309f8 ran ``signoff sim signoff/arundo.toml trim --corner
slow_hot,ss_res_low,ff_res_high,tt,slow_cold,fast_hot --samples 20 -j 2``, which is the
nominal part and 20 fixed-seed mismatch samples at each corner, with the switch core
extracted and the rest schematic. The untrimmed spread lay inside the trim range at every
corner. slow_cold and slow_hot trim as the same part, because at the trim condition both
are ss with res and cap high.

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
     - 0.776 (20)
     - 0.826 (3)
     - 0.695 (3)
     - 0.918 (20)
     - 13.1%
   * - slow_cold
     - 0.771 (20)
     - 0.823 (3)
     - 0.692 (3)
     - 0.911 (20)
     - 13.5%
   * - fast_hot
     - 0.782 (20)
     - 0.829 (3)
     - 0.697 (3)
     - 0.924 (20)
     - 12.9%
   * - slow_hot
     - 0.771 (20)
     - 0.823 (3)
     - 0.692 (3)
     - 0.911 (20)
     - 13.5%
   * - ss_res_low
     - 0.775 (20)
     - 0.823 (3)
     - 0.692 (3)
     - 0.916 (20)
     - 13.5%
   * - ff_res_high
     - 0.778 (20)
     - 0.829 (3)
     - 0.697 (3)
     - 0.919 (20)
     - 12.9%

After trim, the re-measured readings of the 126 parts lay within 0.791 to 0.810 V (-1.1%
to +1.3% of 0.80 V) on codes 6 to 10, and the simulated bias within 0.7911 to 0.8100 V.
The expected trimmed accuracy is therefore about ±1.3%, against the ±3% that the
specification allows.

In 123 of the 126 parts the code kept was the code nearest 0.80 V in a search of all 16
codes. In the other three (sample 2 at slow_cold and slow_hot, and sample 10 at
ff_res_high) two neighbouring codes read equally far from 0.80 V. The code kept lies
0.13 mV farther from 0.80 V than its neighbour in the first part, which is the same part
at both slow corners, and 0.31 mV farther in the second.

.. figure:: trim_staircase.png

   vbias_test at every code at 27 C and 1.62 V for the nominal part at tt, slow_cold and
   fast_hot, from ``signoff sim signoff/arundo.toml p1db trim --corner
   tt,slow_cold,fast_hot --samples 0 -j 2`` in ``make plots`` on commit 5e31117.
