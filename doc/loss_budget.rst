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
   * - ss_res_low
     - 1.580
     - 1.674
   * - ff_res_high
     - 1.397
     - 1.474

The receive path at ss_res_low is the worst, at 1.674 dB. It meets the specification's
limit of 1.8 dB by 0.126 dB and exceeds the design target of 1.5 dB on the extracted
core by 0.174 dB. Every other corner is within the target.

Shares at ss_res_low
--------------------

.. list-table::
   :header-rows: 1

   * - Element
     - Receive share (dB)
     - Transmit share (dB)
   * - on series arm's channel
     - 0.297
     - 0.298
   * - off series arm
     - 0.514
     - 0.470
   * - TX shunt arm
     - 0.057 (on)
     - 0.133 (off)
   * - RX shunt arm
     - 0.188 (off)
     - 0.018 (on)
   * - DC blocks
     - 0.376
     - 0.345
   * - C_SH
     - -0.022
     - -0.002
   * - compensation network
     - 0.112
     - 0.110
   * - R_B
     - 0.039
     - 0.039
   * - R_G
     - 0.093
     - 0.091
   * - R_BODY
     - 0.034
     - 0.033
   * - top-level wire loads
     - 0.084
     - 0.084
   * - p-well and deep n-well
     - 0.097
     - 0.097
   * - MIM bottom plates
     - 0.318
     - 0.283
   * - series arms' finger metal
     - 0.140
     - 0.130
   * - drawn wiring
     - 0.179
     - 0.203
   * - sum of the shares
     - 2.506
     - 2.331
   * - total loss
     - 1.674
     - 1.580
   * - loss with every element ideal
     - 0.0001
     - 0.0001

The off series arm takes the largest share, followed by the DC blocks, the MIM bottom
plates and the on channel. The on channel costs 0.30 dB, half of its share in the
schematic budget of commit 0cce059, which predates the forward body bias of the on arms.
The two DC blocks in the path cost about 0.04 dB by their series reactance alone, and
the rest of their share is their cross term with the shunt capacitance at the ports.
C_SH has a small negative share, so a finite C_SH lowers the receive loss slightly.

With every element ideal at once, 0.0001 dB is left, so the list covers the whole loss
of the extracted core. The shares do not add up to the total. Their sum is 0.832 dB
(50%) over the total on the receive path and 0.751 dB (48%) over on the transmit path.

The excess comes from the reactive loads. Mismatch loss goes as the square of the total
reactance, so each load's share alone includes its cross terms with the other loads, and
these are counted once for each load. The shares of the dissipative elements add up
within 0.006 dB.

.. list-table::
   :header-rows: 1

   * - Group made ideal at once
     - Receive (dB)
     - Sum of its shares
     - Transmit (dB)
     - Sum of its shares
   * - dissipative: on channel, on shunt arm, compensation network, R_B, R_G, R_BODY
     - 0.627
     - 0.632
     - 0.585
     - 0.589
   * - reactive: off series and shunt arms, DC blocks, C_SH, wire loads, the four
       groups of extracted capacitors
     - 1.206
     - 1.874
     - 1.113
     - 1.743
   * - extracted capacitors: wells, MIM bottom plates, finger metal, drawn wiring
     - 0.655
     - 0.735
     - 0.627
     - 0.714

The extracted capacitance as a whole costs 0.655 dB on the receive path. Without it the
extracted core loses 1.019 dB, against 1.003 dB for the schematic at the same corner
(``signoff sim signoff/arundo.toml il --corner ss_res_low --schematic``), so the
extracted devices match the schematic within 0.016 dB. The MIM bottom plates and the
drawn wiring are the largest parts of it, and the bottom plates come with the DC blocks
themselves.

Run
---

Every figure above comes from ``make loss-budget`` on commit c2416c0 (2026-12-24), on
the merged extraction of the switch core, with the corners of ``signoff/arundo.toml``.
The schematic figure comes from the ``signoff sim`` run named above on the same commit.
The whole budget takes about 1.5 minutes. Only the il bench was run. Isolation was not
budgeted.
