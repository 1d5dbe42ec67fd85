Insertion loss budget
=====================

The loss budget splits the insertion loss of the worst corner into the share of each
element of the extracted switch core and the top level. One element at a time is made
ideal in a copy of the il bench and its netlists, and its share is the loss of the
unchanged copy less the loss with that element ideal. The product's own files are never
patched. ``make loss-budget`` runs ``scripts/loss_budget.tcl``, which writes each copy
under ``build/loss_budget`` with a configuration of its own, runs it with ``signoff sim``
and writes the table to ``build/loss_budget/budget.txt``.

The script first runs il at every corner of ``signoff/arundo.toml``, which simulates the
switch core on its merged extraction (``build/extracted/switch_core_merged.spice``), and
budgets the corner and path with the largest loss. Both paths are budgeted at that
corner, each with the arms in the states of its own mode. The unchanged copy must give
the product's figure within 0.0001 dB, or the script stops.

Patching the extraction
-----------------------

Every copy patches the merged extraction. Magic names its devices X0, X12 and so on, so
each element is found by its nets, and the schematic (``build/xschem/switch_core.spice``)
gives the nets of each instance.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Schematic instance
     - Lines of the extraction
   * - arm (XMtxs, XMrxs, XMtxh, XMrxh)
     - The one transistor with the arm's gate net (gate_txs, gate_rxs, gate_txh,
       gate_rxh), whose drain and source must be the schematic's.
   * - MIM (XCdc_ant, XCsh, XCcomp_tx, ...)
     - Every MIM unit between the two nets (ant_i and ant for XCdc_ant). The number of
       units must equal the schematic's m.
   * - resistor (XRb_ant, XRg_txh, ...)
     - The chain of segments from one net to the other. Magic splits a long resistor
       into segments joined by nets of its own, and the chain is followed through
       nets that touch exactly two segment ends and no other device but capacitors.

An element that is not found, or found more than once, stops the script. A net left
with capacitors only after a patch has no DC path, so those capacitors are taken out
too. This happens only when the compensation network is taken out.

signoff accepts an extracted netlist (``extracted = "path"`` on the cell) only while it
matches the schematic and holds at least half of Magic's capacitance. It refused a copy
with the off series arm taken out (device count) and the copy without drawn wiring
(1153 fF against 4004 fF), and accepted the copy without the wells, with the same
figure as the route below. Each copy's configuration therefore lists the patched
extraction as switch_core's schematic, with no layout, and the other cells'
schematics as in the product. signoff then simulates that netlist exactly as it
simulates the product's extraction, which the unchanged copy confirms.

Ideal elements
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Element
     - Ideal form
   * - on series arm's channel
     - Drain and source joined by 1 mohm. The device stays, so its gate and body
       capacitances still load the path through R_G and R_BODY, and are booked there.
   * - off series arm
     - Taken out.
   * - TX shunt arm, RX shunt arm
     - Channel joined by 1 mohm when the arm is on, taken out when it is off.
   * - DC blocks
     - The 21 port MIM units replaced by three 1 F ideal capacitors, which short the
       signal and leave the bias as it was.
   * - C_SH
     - Its 5 units replaced by a 1 F ideal capacitor.
   * - compensation network
     - Its four MIMs and resistor chains taken out, with the 132 capacitors of their
       own nets (159 fF, of which 80 fF couple to tx_i, rx_i, ant_i and sh_b).
   * - R_B, R_G, R_BODY
     - Each segment a plain resistor of its nominal value (325 ohm per square) with an
       AC resistance of 1e15 ohm (ngspice's ``ac`` parameter). These resistors carry
       only leakage, so the operating point is unchanged, and in the AC analysis the
       resistor and its poly capacitance to the substrate are gone.
   * - top-level wire loads
     - Every capacitor of the wire-load subcircuit taken out.
   * - p-well and deep n-well
     - Every capacitor on a deep n-well net (well_*_dw) taken out, which includes the
       p-well to deep n-well and the deep n-well to substrate capacitors.
   * - MIM bottom plates
     - The capacitors from ant, tx and rx to vss taken out.
   * - series arms' finger metal
     - The capacitors from ant_i to tx_i and from ant_i to rx_i taken out.
   * - drawn wiring
     - Every other extracted capacitor taken out.

The 1 mohm join is used instead of a 0 V source because an RX shunt joined to vss would
leave the bench's other mode with a node at exactly 0 V, whose loss in dB is no number.

The four groups of extracted capacitors hold all 401 capacitors of the extraction.

.. list-table::
   :header-rows: 1

   * - Group
     - Capacitors
     - Total (fF)
   * - p-well and deep n-well
     - 43
     - 620
   * - MIM bottom plates
     - 3
     - 345
   * - series arms' finger metal
     - 2
     - 188
   * - drawn wiring
     - 353
     - 2851
   * - all
     - 401
     - 4004

Drawn wiring includes the 576 to 587 fF from each DC block's top plate net to its bottom
plate net, which lies in parallel with the block.

Worst corner
------------

.. list-table::
   :header-rows: 1

   * - Corner
     - TX to antenna (dB)
     - Antenna to RX (dB)
   * - tt
     - 1.324
     - 1.386
   * - slow_cold
     - 1.380
     - 1.451
   * - fast_hot
     - 1.315
     - 1.377
   * - slow_hot
     - 1.611
     - 1.723
   * - ss_res_low
     - 1.580
     - 1.674
   * - ff_res_high
     - 1.397
     - 1.474

The receive path at slow_hot (ss, 1.62 V, 85 C) is the worst, at 1.723 dB. It meets the
specification's limit of 1.8 dB by 0.077 dB and exceeds the design target of 1.5 dB on
the extracted core by 0.223 dB, as does ss_res_low at 1.674 dB. At 85 C the forward body
bias of the on arm has fallen to about 0.3 V and the trimmed VB has risen about 17 mV, so
the hot, slow arm has the least overdrive of any corner. The other corners are within the
target.

Shares at slow_hot
------------------

.. list-table::
   :header-rows: 1

   * - Element
     - Receive share (dB)
     - Transmit share (dB)
   * - on series arm's channel
     - 0.425
     - 0.425
   * - off series arm
     - 0.523
     - 0.468
   * - TX shunt arm
     - 0.074 (on)
     - 0.128 (off)
   * - RX shunt arm
     - 0.188 (off)
     - 0.021 (on)
   * - DC blocks
     - 0.292
     - 0.267
   * - C_SH
     - -0.017
     - -0.002
   * - compensation network
     - 0.114
     - 0.112
   * - R_B
     - 0.046
     - 0.046
   * - R_G
     - 0.072
     - 0.069
   * - R_BODY
     - 0.030
     - 0.029
   * - top-level wire loads
     - 0.080
     - 0.080
   * - p-well and deep n-well
     - 0.094
     - 0.095
   * - MIM bottom plates
     - 0.305
     - 0.272
   * - series arms' finger metal
     - 0.146
     - 0.131
   * - drawn wiring
     - 0.183
     - 0.205
   * - sum of the shares
     - 2.555
     - 2.346
   * - total loss
     - 1.723
     - 1.611
   * - loss with every element ideal
     - 0.0001
     - 0.0001

The off series arm takes the largest share, followed by the on channel, the MIM bottom
plates and the DC blocks. The two DC blocks in the path cost about 0.04 dB by their series
reactance alone, and the rest of their share is their cross term with the shunt
capacitance at the ports. C_SH has a small negative share, so a finite C_SH lowers the
receive loss slightly.

With every element ideal at once, 0.0001 dB is left, so the list covers the whole loss
of the extracted core. The shares do not add up to the total. Their sum is 0.832 dB over
the total on the receive path and 0.735 dB over on the transmit path.

The excess comes from the reactive loads. Mismatch loss goes as the square of the total
reactance, so each load's share alone includes its cross terms with the other loads, and
these are counted once for each load. The shares of the dissipative elements add up
within 0.015 dB.

.. list-table::
   :header-rows: 1

   * - Group made ideal at once
     - Receive (dB)
     - Sum of its shares
     - Transmit (dB)
     - Sum of its shares
   * - dissipative: on channel, on shunt arm, compensation network, R_B, R_G, R_BODY
     - 0.747
     - 0.762
     - 0.691
     - 0.703
   * - reactive: off series and shunt arms, DC blocks, C_SH, wire loads, the four
       groups of extracted capacitors
     - 1.161
     - 1.794
     - 1.051
     - 1.643
   * - extracted capacitors: wells, MIM bottom plates, finger metal, drawn wiring
     - 0.647
     - 0.727
     - 0.612
     - 0.702

The extracted capacitance as a whole costs 0.647 dB on the receive path. The MIM bottom
plates and the drawn wiring are the largest parts of it, and the bottom plates come with
the DC blocks themselves. At ss_res_low, in the run of commit c2416c0, the extracted core
without its extracted capacitance lost 1.019 dB against 1.003 dB for the schematic
(``signoff sim signoff/arundo.toml il --corner ss_res_low --schematic``), so the
extracted devices match the schematic within 0.016 dB.

Run
---

Every figure above comes from ``make loss-budget`` on commit 986fb16 (2026-12-24), on
the merged extraction of the switch core, with the corners of ``signoff/arundo.toml``,
except the comparison with the schematic, which is from commit c2416c0 as stated. The
whole budget takes about 1.3 minutes. Only the il bench was run. Isolation was not
budgeted.
