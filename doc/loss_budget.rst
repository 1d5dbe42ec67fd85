Insertion loss budget
=====================

The loss budget splits the insertion loss of the worst corner into the share of each
element of the switch core and the top level. One element at a time is made ideal in a
copy of the il bench and its netlists, and its share is the loss of the unchanged copy
less the loss with that element ideal. The product's own files are never patched.
``make loss-budget`` runs ``scripts/loss_budget.tcl``, which writes each copy under
``build/loss_budget`` with a configuration of its own, runs it with ``signoff sim`` and
writes the table to ``build/loss_budget/budget.txt``.

The script first runs il at every corner of the configuration and budgets the corner
and path with the largest loss. Both paths are budgeted at that corner, each with the
arms in the states of its own mode. The unchanged copy must give the product's figure
within 0.0001 dB, or the script stops.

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
     - The three port capacitors replaced by 1 F ideal capacitors, which short the
       signal and leave the bias as it was.
   * - C_SH
     - A 1 F ideal capacitor.
   * - compensation network
     - Its four branches taken out. They carry no DC.
   * - R_B, R_G, R_BODY
     - A plain resistor of the nominal value (325 ohm per square) with an AC
       resistance of 1e15 ohm (ngspice's ``ac`` parameter). These resistors carry only
       leakage, so the operating point is unchanged, and in the AC analysis the
       resistor and its poly capacitance to the substrate are gone.
   * - top-level wire loads
     - Every capacitor of the wire-load subcircuit taken out.
   * - p-well and deep n-well, drawn wiring
     - Not budgeted yet. The schematic has neither, so these rows wait for the
       extracted core.

The 1 mohm join is used instead of a 0 V source because an RX shunt joined to vss would
leave the bench's other mode with a node at exactly 0 V, whose loss in dB is no number.

Worst corner
------------

.. list-table::
   :header-rows: 1

   * - Corner
     - TX to antenna (dB)
     - Antenna to RX (dB)
   * - tt
     - 0.749
     - 0.793
   * - slow_cold
     - 1.146
     - 1.222
   * - fast_hot
     - 0.717
     - 0.757
   * - ss_res_low
     - 1.268
     - 1.347
   * - ff_res_high
     - 0.917
     - 0.968

The receive path at ss_res_low is the worst, at 1.347 dB against the specification's
limit of 1.8 dB.

Shares at ss_res_low
--------------------

.. list-table::
   :header-rows: 1

   * - Element
     - Receive share (dB)
     - Transmit share (dB)
   * - on series arm's channel
     - 0.626
     - 0.633
   * - off series arm
     - 0.384
     - 0.326
   * - TX shunt arm
     - 0.060 (on)
     - 0.090 (off)
   * - RX shunt arm
     - 0.122 (off)
     - 0.012 (on)
   * - DC blocks
     - 0.214
     - 0.203
   * - C_SH
     - -0.007
     - -0.001
   * - compensation network
     - 0.050
     - 0.050
   * - R_B
     - 0.035
     - 0.034
   * - R_G
     - 0.107
     - 0.108
   * - R_BODY
     - 0.040
     - 0.041
   * - top-level wire loads
     - 0.053
     - 0.052
   * - p-well and deep n-well
     - not run
     - not run
   * - drawn wiring
     - not run
     - not run
   * - sum of the shares
     - 1.684
     - 1.548
   * - total loss
     - 1.347
     - 1.268
   * - loss with every element ideal
     - 0.0001
     - 0.0001

The on channel takes nearly half of the loss, and the off series arm's capacitance is the
next largest share. R_G costs about 0.11 dB, because the on arm's 1.75 pF of gate capacitance
still reaches the driver through 3 kohm. C_SH has a small negative share, so a finite
C_SH lowers the receive loss slightly.

With every element ideal at once, 0.0001 dB is left, so the list covers the whole
loss of the schematic. The shares do not add up to the total. Their sum is 0.337 dB
(25%) over the total on the receive path and 0.280 dB (22%) over on the transmit path.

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
     - 0.906
     - 0.918
     - 0.864
     - 0.878
   * - reactive: off series and shunt arms, DC blocks, C_SH, wire loads
     - 0.565
     - 0.766
     - 0.482
     - 0.670

The two groups together still exceed the total by 0.12 dB on the receive path, for the
same reason. At ss_res_low the schematic leaves 0.15 dB to the design target of 1.5 dB
on the extracted core, which the wells and the drawn wiring must fit in. Linear well
capacitors of 120 aF/um2 take about 0.07 dB of it, as the note on well junctions shows.

Run
---

Every figure above comes from ``make loss-budget`` on commit 59cdba8 (2026-12-24), on the
schematic, with the corners of ``signoff/arundo.toml``, and a run on commit d12d25b in a
fresh clone gave the same figures. The whole run takes about one minute. Only the il
bench was run. Isolation was not budgeted.
