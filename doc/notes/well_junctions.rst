Well junctions
==============

Every arm sits in its own p-well inside a deep n-well, and each deep n-well is fed from
vdd through R_DNW (100 kohm), so it floats at RF. The p-well to deep n-well and deep
n-well to substrate junctions are not devices of the schematic. The kit's Magic rules
extract no p-well to deep n-well diode, and give the deep n-well to substrate diode only
under the photodiode marker, so the extracted core will carry both junctions as linear
capacitors of about 120 aF/um2 of well area. Up to commit 73fb61c the schematic held the
eight junctions as the kit's diodes (pw2dn and ps2dn, with the drawn area and perimeter).
This note compares the core with and without them, and shows what a linear capacitance
leaves out.

Runs
----

Every run is on the schematic at 1.62 V, made on 2026-12-24. The loss runs are ``signoff
sim signoff/arundo.toml il --corner CORNER`` and the compression runs ``signoff sim
signoff/arundo.toml p1db --corner slow_cold``. The copies under build/ ran the same
benches through a configuration of their own, which differs from signoff/arundo.toml in
the switch core's netlist and, with the diodes, in the trim search.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Core
     - Source
   * - with diodes
     - Commit 73fb61c, its core and its benches. Its DC blocks are 6 MIM units of
       30 x 33 um, which the kit's generator would draw 9% small. The new compression
       bench (benches/p1db.sp, benches/p1db_post.tcl and scripts/rf_measure.tcl of
       commit d4ea83c) was also run on this tree.
   * - with diodes, new blocks
     - The core of commit ef6b4a9 with the eight diodes of 73fb61c added, in a copy
       under build/, and the trim search of 73fb61c. This separates the diodes from the
       change of the DC blocks.
   * - linear wells
     - The core of commit ef6b4a9 with a linear capacitor of 120 aF/um2 of drawn
       area for each junction (101 fF and 164 fF on a series arm, 35 fF and 75 fF on a
       shunt arm), in a copy under build/, with the benches of commit d4ea83c.
   * - without
     - Commit ef6b4a9 with the compression bench of commit d4ea83c, and with the old
       compression bench for a like-for-like comparison.

Insertion loss
--------------

.. list-table::
   :header-rows: 1

   * - Core
     - slow_cold TX (dB)
     - slow_cold RX (dB)
     - ss_res_low TX (dB)
     - ss_res_low RX (dB)
   * - with diodes
     - 1.288
     - 1.360
     - 1.423
     - 1.500
   * - with diodes, new blocks
     - 1.274
     - 1.345
     - 1.405
     - 1.480
   * - linear wells
     - 1.217
     - 1.289
     - 1.341
     - 1.417
   * - without
     - 1.146
     - 1.222
     - 1.268
     - 1.347

The diodes cost 0.12 to 0.14 dB, and the change of the DC blocks 0.014 to 0.020 dB. Linear
capacitors of 120 aF/um2 cost about 0.07 dB, so the extracted core should lose about
1.42 dB at ss_res_low before its drawn wiring is added. The difference comes from the
size of the capacitance. At its bias a series arm's p-well junction has 311 fF in the
kit's diode model at slow_cold, three times the 101 fF of the linear estimate.

Junction capacitance against bias
---------------------------------

The AC analysis takes each diode at its operating point, so the loss runs above are
linear too. What changes with bias is the point itself. The capacitances below are the
kit's diode models at 2.45 GHz, measured one junction at a time with ``signoff sim`` on
a small deck of the diodes alone. A positive bias is reverse.

.. list-table::
   :header-rows: 1

   * - Bias (V)
     - series p-well, slow_cold (fF)
     - series p-well, tt (fF)
     - series deep n-well, slow_cold (fF)
     - shunt p-well, slow_cold (fF)
   * - -0.4
     - 510
     - 513
     - 333
     - 190
   * - 0
     - 397
     - 365
     - 249
     - 149
   * - 0.82
     - 311
     - 274
     - 193
     - 117
   * - 1.62
     - 272
     - 236
     - 169
     - 103
   * - 1.98
     - 260
     - 225
     - 161
     - 98
   * - 3.0
     - 234
     - 202
     - 146
     - 89
   * - linear estimate
     - 101
     - 101
     - 164
     - 35

The on arm's p-well sits at VB against the deep n-well at vdd (0.82 V of reverse bias at
1.62 V), the off arm's at 0 V (1.62 V), and every deep n-well sits at vdd against the
substrate. A single linear value cannot follow these states, the supply from 1.62 to
1.98 V (4%), or the corners (13% at 0.82 V between slow_cold and tt).

Compression
-----------

The old compression bench, which stops at 18 dBm, sees no compression with or without
the diodes. Its gain moves from -1.251 dB at 0 dBm to -1.256 dB at 18 dBm with them, and
from -1.110 to -1.077 dB without, and the largest device voltage is 2.56 V with them and
2.50 V without. The new bench gives the following at slow_cold.

.. list-table::
   :header-rows: 1

   * - Core
     - Gain at 0 dBm (dB)
     - Gain at 19 dBm (dB)
     - P1dB (dBm)
     - Device voltage at 10 dBm (V)
     - Device voltage at P1dB (V)
     - 1.98 V reached at (dBm)
   * - with diodes
     - -1.253
     - -1.375
     - 22.46
     - 1.394
     - 3.751
     - 15.55
   * - linear wells
     - -1.181
     - -1.232
     - 22.56
     - 1.356
     - 3.649
     - 15.84
   * - without
     - -1.111
     - -1.122
     - 22.52
     - 1.316
     - 3.632
     - 15.97

The wells leave P1dB within 0.1 dB of where it was. With the diodes the gain starts to
fall earlier (0.12 dB down at 19 dBm, against 0.05 dB with linear wells and 0.01 dB
without), and the device voltage at 10 dBm is 0.08 V higher than without wells, so
1.98 V is reached 0.42 dB lower. Linear wells give a third to a half of each of these
changes.

With the diodes the new bench stopped at the start of its 24 dBm step (601 ns, time step
too small at a node of the decode logic), so the post script gave no figure. The figures
in the table were taken from the steps it finished, with the same measurement code. The
run was repeated with the well nodes saved. The on TX arm's deep n-well swings with the
tone around its 1.62 V. At 20 dBm it runs from 0.03 to 3.37 V, so its junction to the
substrate goes from 0 to 3.4 V of reverse bias within each cycle, and its capacitance
from 249 fF to under 146 fF. At 23 dBm the deep n-well falls to -0.26 V, which forward
biases that junction by too little to conduct at -40 C, and the p-well rises 0.12 V above
the deep n-well. A linear
capacitor has neither the swing of capacitance nor the forward conduction, which sets in
from about 0.6 V at -40 C (25 nA at 0.6 V and 2.5 uA at 0.7 V for a series arm's p-well,
and 0.4 uA and 41 uA for its deep n-well) and sooner when warmer (18 uA and 0.66 mA for
the p-well at 27 C). The diodes were run at slow_cold and ss_res_low only, and the
compression bench with diodes at slow_cold only.

Simulating the diodes
---------------------

The kit's pw2dn and ps2dn models carry rs = 900e-12, and under the kit's scale of 1e-6
ngspice then solves any node that they touch wrongly, with no warning. A p-well reverse
biased from 0.8 V through 10 kohm sat at 0.655 V with 29 uA flowing, so the on arm's body
rested near 0.55 V and the receive loss read 10.5 dB at slow_cold. Any run that brings
the diodes back must set rs to zero on each of them before its first operating point
(``altermod`` on the diode model of each instance), and must not reset after that,
because a reset reloads the kit's rs. Every run with diodes in this note did so.
