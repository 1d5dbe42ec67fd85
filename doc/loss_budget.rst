Loss and isolation budget
=========================

The budget splits the macro's worst insertion loss and its least isolation into the share
of each element of the switch core and the top level. Every element is made ideal in
turn in a copy of the benches and their netlists. Its loss share is the loss of the
unchanged copy less the loss with that element ideal, and its isolation share is the
isolation with that element ideal less the isolation of the unchanged copy. The product's
own files are never patched. ``make loss-budget`` runs ``scripts/loss_budget.tcl``, which
writes each copy under ``build/loss_budget`` with a configuration of its own, runs it with
``signoff sim``, one run at a time, and writes the tables to
``build/loss_budget/budget.txt``.

The script first runs il and iso at every corner of ``signoff/arundo.toml``, which
simulates the switch core as its reduced netlist
(``build/extracted/switch_core_reduced.spice``). The loss is budgeted at the corner and
path with the largest loss, and both paths are budgeted at that corner, each with the arms
in the states of its own mode. The isolation (TX to RX in transmit) is budgeted at the
corner with the least isolation, with the arms in their transmit states. The unchanged
copy must give the product's loss on both paths and its isolation within 0.0001 dB, or
the script stops.

Only the arm elements (the on series arm's channel, the off series arm and the two
shunts) take a different ideal form in each mode. A copy without them is the same netlist
in both modes, so one il run gives its share on both paths, and the same copy also runs
iso. A copy with an arm element is written once for each mode, and only its transmit copy
runs iso. The budget holds 38 copies and 61 runs.

Patching the reduced netlist
----------------------------

The reduced netlist keeps Magic's device names (X0, X23 and so on), so each element is
found by its nets, and the schematic (``build/xschem/switch_core.spice``) gives the nets
of each instance. The reduce script names the nodes of a wired RF net NET__TERMINAL and
NET__centre, and the part of a node name before the double underscore is taken as its net.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Schematic instance
     - Lines of the reduced netlist
   * - arm (XMtxs, XMrxs, XMtxh, XMrxh)
     - The one transistor with the arm's gate net (gate_txs and so on), whose drain and
       source must lie on the schematic's nets. They sit on the arm's own terminal nodes
       (tx_i__Mtxs and ant_i__Mtxs for XMtxs).
   * - MIM (XCdc_ant, XCsh, XCcomp_tx, ...)
     - Every MIM unit between the two nets. The number of units must equal the
       schematic's m.
   * - resistor (XRb_ant, XRg_txh, ...)
     - The chain of segments from one net to the other, followed through nodes that touch
       exactly two segment ends and no other device but capacitors.
   * - lumped wire
     - Rw_<net>_<terminal> (Rw_vss_Mrxh), which must be in the netlist exactly once and
       end on its terminal's node (vss__Mrxh).

An element that is not found, or found more than once, stops the script. So does a lumped
wire that no group of the budget holds, which a redrawn layout with a new terminal would
bring. A net left with capacitors only after a patch has no DC path, so those capacitors
are taken out too.

signoff takes a project netlist as a cell's extraction only while it matches the
schematic, and a copy without an arm no longer does. Each copy's configuration therefore
lists the patched netlist as switch_core's schematic, with no layout, and the other cells'
schematics as in the product. The unchanged copy confirms that signoff then simulates it
exactly as it simulates the product.

Ideal elements
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Element
     - Ideal form
   * - on series arm's channel
     - Drain and source terminals joined by 1 mohm. The device stays, so its gate and body
       capacitances still load the path through R_G and R_BODY, and are booked there. Its
       terminal wires stay too.
   * - off series arm
     - Taken out.
   * - TX shunt arm, RX shunt arm
     - Channel joined by 1 mohm when the arm is on, taken out when it is off.
   * - DC blocks
     - The six units of each block replaced by one 1 F capacitor between the same
       terminal nodes, which shorts the signal and leaves the bias as it was.
   * - C_SH
     - Its five units replaced by a 1 F capacitor.
   * - compensation network
     - Its four MIMs and resistor chains taken out.
   * - R_B, R_G, R_BODY
     - Each segment a plain resistor of its nominal value (325 ohm per square) with an AC
       resistance of 1e15 ohm (ngspice's ``ac`` parameter). These resistors carry only
       leakage, so the operating point is unchanged, and in the AC analysis the resistor
       and its poly capacitance to the substrate are gone.
   * - top-level wire loads
     - Every capacitor of the wire-load subcircuit taken out.
   * - a group of extracted capacitance
     - Every capacitor of the group taken out.
   * - a group of lumped wires
     - Every wire of the group set to 1 µohm, the reduce script's own short.

The 1 mohm join is used instead of a 0 V source because an RX shunt joined to vss would
leave the bench's other mode with a node at exactly 0 V, whose loss in dB is no number.

The reduced netlist sums the extracted capacitors between each pair of nodes. The five
groups below hold all 398 of them.

.. list-table::
   :header-rows: 1
   :widths: 25 45 12 18

   * - Group
     - Nets
     - Capacitors
     - Total (fF)
   * - p-well and deep n-well
     - any deep n-well net (well_*_dw)
     - 43
     - 502
   * - RF nets to substrate
     - ant, ant_i, tx, tx_i, rx and rx_i to vss
     - 6
     - 373
   * - across the MIM groups
     - ant to ant_i, tx to tx_i, rx to rx_i and sh_b to vss
     - 4
     - 1939
   * - across the series arms
     - ant_i to tx_i and ant_i to rx_i
     - 2
     - 135
   * - other drawn capacitance
     - every other pair
     - 343
     - 537
   * - all
     -
     - 398
     - 3487

The DC blocks' bottom plates lie on ant_i, tx_i and rx_i, so RF nets to substrate holds
them together with the straps of those nets. This group is the drawn shunt capacitance
of the architecture's budget. The 501 to 503 fF across each DC block and the 433 fF across C_SH lie in
parallel with the MIM units.

The lumped wires fall in six groups. Both series arms' wires and all three DC blocks'
wires are made ideal together, so that one copy serves both paths. The wires of the off
side lie in series with the off arm's capacitance and move the loss little. Rw_vss_port
is in both shunts' returns.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Wires
   * - series path wires
     - Rw_ant_port, Rw_tx_port, Rw_rx_port, Rw_ant_i_Mtxs, Rw_ant_i_Mrxs, Rw_tx_i_Mtxs,
       Rw_rx_i_Mrxs
   * - DC blocks' wires
     - Rw_ant_Cdc_ant, Rw_ant_i_Cdc_ant, Rw_tx_Cdc_tx, Rw_tx_i_Cdc_tx, Rw_rx_Cdc_rx,
       Rw_rx_i_Cdc_rx
   * - TX shunt's drain wire
     - Rw_tx_i_Mtxh
   * - TX shunt's ground return
     - Rw_sh_b_Mtxh, Rw_sh_b_Csh, Rw_vss_Csh, Rw_vss_port
   * - RX shunt's drain wire
     - Rw_rx_Mrxh
   * - RX shunt's ground return
     - Rw_vss_Mrxh, Rw_vss_port

Wire resistance
---------------

The script adds up the lumped wires along each path. Every RF net of the reduced netlist
has at most three terminals, so its star gives the solved resistance between any two of
them exactly.

.. list-table::
   :header-rows: 1
   :widths: 75 25

   * - Path
     - Resistance (ohm)
   * - TX path, tx pin to ant pin, port and arm terminal wires
     - 1.555
   * - TX path, DC blocks' wires
     - 0.237
   * - RX path, ant pin to rx pin, port and arm terminal wires
     - 1.584
   * - RX path, DC blocks' wires
     - 0.698
   * - TX shunt's drain to the tx_i centre
     - 1.598
   * - TX shunt's source to C_SH
     - 3.611
   * - C_SH to the vss pin
     - 1.559
   * - RX shunt's drain to the rx centre
     - 1.732
   * - RX shunt's source to the vss pin
     - 1.725

An arm's terminal wire includes its fingers' own diffusion and contact resistance, which
the layout's straps cannot remove. Its size, between about 0.1 and 0.5 ohm at a series
arm's end, was not separated by a solve (Loss and isolation of the switch core with its
wires, section Cause of each share). The TX series arm's two terminal wires make 1.51 ohm of the
TX path's wire, and the RX shunt's source wire makes 1.67 ohm of its path to the vss pin.
Magic's wire resistors carry no temperature coefficient, so at 85 C, where both budget
corners lie, the wires of the drawn metal are about a fifth higher than these values and
their shares read low by about as much.

Worst corners
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - TX to antenna (dB)
     - Antenna to RX (dB)
     - Isolation TX to RX (dB)
   * - tt
     - 1.3489
     - 1.4494
     - 34.366
   * - slow_cold
     - 1.5532
     - 1.6655
     - 34.299
   * - fast_hot
     - 1.3386
     - 1.4373
     - 34.086
   * - slow_hot
     - 1.5513
     - 1.6722
     - 32.865
   * - hot_crossing
     - 1.6430
     - 1.7673
     - 32.995
   * - ss_res_low
     - 1.6449
     - 1.7635
     - 33.635
   * - ff_res_high
     - 1.5071
     - 1.6070
     - 35.103

The receive path at hot_crossing (ss, 1.62 V, 85 C, res and cap low) has the largest
loss, 1.7673 dB, which meets the specification's limit of 1.8 dB by 0.0327 dB. The least
isolation is 32.865 dB at slow_hot (ss, 1.62 V, 85 C, res and cap high), above the limit
of 25 dB and the stretch of 30 dB.

Loss shares at hot_crossing
---------------------------

.. list-table::
   :header-rows: 1

   * - Element
     - Receive share (dB)
     - Transmit share (dB)
   * - on series arm's channel
     - 0.3986
     - 0.4031
   * - off series arm
     - 0.3624
     - 0.3303
   * - TX shunt arm
     - 0.0245 (on)
     - 0.1304 (off)
   * - RX shunt arm
     - 0.1898 (off)
     - 0.0099 (on)
   * - DC blocks
     - 0.3727
     - 0.3525
   * - C_SH
     - -0.0101
     - -0.0022
   * - compensation network
     - 0.1103
     - 0.1069
   * - R_B
     - 0.0398
     - 0.0392
   * - R_G
     - 0.0959
     - 0.0930
   * - R_BODY
     - 0.0355
     - 0.0334
   * - top-level wire loads
     - 0.0779
     - 0.0768
   * - p-well and deep n-well
     - 0.0689
     - 0.0666
   * - RF nets to substrate
     - 0.3099
     - 0.2752
   * - across the MIM groups
     - -0.0285
     - -0.0236
   * - across the series arms
     - 0.1043
     - 0.0921
   * - other drawn capacitance
     - 0.1076
     - 0.1313
   * - series path wires
     - 0.1376
     - 0.1338
   * - DC blocks' wires
     - 0.0535
     - 0.0205
   * - TX shunt's drain wire
     - 0.0032
     - 0.0007
   * - TX shunt's ground return
     - 0.0102
     - 0.0028
   * - RX shunt's drain wire
     - 0.0014
     - 0.0047
   * - RX shunt's ground return
     - 0.0014
     - 0.0049
   * - sum of the shares
     - 2.4668
     - 2.2823
   * - total loss
     - 1.7673
     - 1.6430
   * - loss with every element ideal
     - 0.0001
     - 0.0001

The on channel, the DC blocks, the off series arm and the RF nets' capacitance to the
substrate take the largest shares, 0.31 to 0.40 dB each on the receive path. The lumped
wires cost 0.2079 dB on the receive path and 0.1674 dB on the transmit path when made
ideal together, and nearly all of it lies in the series path. The shunts' drain wires and
ground returns cost at most 0.0102 dB of loss, but they set the isolation (below).

With every element ideal at once, 0.0001 dB is left, so the list covers the whole loss.
The shares do not add up to the total. Their sum is 0.6995 dB over the total on the
receive path and 0.6393 dB over on the transmit path. The excess comes from the reactive
loads. Mismatch loss goes as the square of the total reactance, so each load's share
alone includes its cross terms with the other loads, and these are counted once for each
load. The dissipative shares add up within 0.004 dB, and the wires' within 0.001 dB.

Two DC blocks of about 9.6 pF (six units at cap low) have 13.5 ohm of reactance together
at 2.45 GHz, which by calculation costs about 0.08 dB between 50 ohm ports. The rest of
their share is their cross term with the shunt capacitance at the ports. C_SH has a small
negative share, so a finite C_SH lowers the loss slightly. The capacitance across the MIM
groups has one too, because its 1.9 pF of metal adds to the blocks' own capacitance.

.. list-table::
   :header-rows: 1

   * - Group made ideal at once
     - Receive (dB)
     - Sum of its shares
     - Transmit (dB)
     - Sum of its shares
   * - dissipative: on channel, on shunt arm, compensation network, R_B, R_G, R_BODY,
       every lumped wire
     - 0.9122
     - 0.9119
     - 0.8496
     - 0.8529
   * - reactive: off series and shunt arms, DC blocks, C_SH, wire loads, the five groups
       of extracted capacitance
     - 1.0019
     - 1.5549
     - 0.9205
     - 1.4294
   * - extracted capacitance, all five groups
     - 0.5154
     - 0.5622
     - 0.4901
     - 0.5416
   * - every lumped wire
     - 0.2079
     - 0.2073
     - 0.1674
     - 0.1674
   * - series path wires and DC blocks' wires
     - 0.1917
     - 0.1911
     - 0.1545
     - 0.1543

Isolation shares at slow_hot
----------------------------

.. list-table::
   :header-rows: 1

   * - Element made ideal, transmit states
     - Isolation (dB)
     - Share (dB)
   * - on series arm's channel
     - 32.456
     - -0.409
   * - off series arm
     - 42.965
     - 10.100
   * - TX shunt arm (off)
     - 32.761
     - -0.104
   * - RX shunt arm (on)
     - 38.358
     - 5.493
   * - DC blocks
     - 32.383
     - -0.482
   * - C_SH
     - 32.866
     - 0.001
   * - compensation network
     - 32.877
     - 0.012
   * - R_B
     - 32.815
     - -0.050
   * - R_G
     - 32.771
     - -0.094
   * - R_BODY
     - 32.810
     - -0.055
   * - top-level wire loads
     - 32.811
     - -0.054
   * - p-well and deep n-well
     - 32.549
     - -0.316
   * - RF nets to substrate
     - 32.544
     - -0.321
   * - across the MIM groups
     - 32.883
     - 0.018
   * - across the series arms
     - 35.027
     - 2.162
   * - other drawn capacitance
     - 33.371
     - 0.506
   * - series path wires
     - 32.675
     - -0.190
   * - DC blocks' wires
     - 32.869
     - 0.004
   * - TX shunt's drain wire
     - 32.865
     - 0.000
   * - TX shunt's ground return
     - 32.955
     - 0.090
   * - RX shunt's drain wire
     - 35.046
     - 2.181
   * - RX shunt's ground return
     - 35.084
     - 2.219
   * - RX shunt arm with its drain wire and ground return
     - 108.580
     - 75.715
   * - the same and the off series arm
     - 118.790
     - 85.925
   * - nothing ideal
     - 32.865
     -

The RX shunt and its wires set the isolation. Its channel lies in series with its drain
wire and its return to the vss pin, so making any one of the three ideal gains only 2.2 to
5.5 dB while the other two remain, and making all three ideal gives 108.6 dB. The off RX series arm taken out alone gains 10.1 dB, because the 68 fF of finger
metal from ant_i to rx_i and the other drawn coupling still join the two sides. That
finger metal alone is worth 2.2 dB. The on channel, the DC blocks, the RF nets'
capacitance to the substrate and the wells lower the isolation by 0.3 to 0.5 dB when made
ideal, so their shares are negative. An ideal on path puts more signal on ant_i, and the
capacitance to the substrate on the rx side shunts part of the leakage.

Against the architecture's budget
---------------------------------

The architecture sets a share for the wires, the drawn capacitance, the core alone and
the whole macro (arundo-switch architecture, sections Phase 4 and Budgets).

.. list-table::
   :header-rows: 1
   :widths: 34 14 30 22

   * - Share
     - Architecture
     - This budget
     - Over by
   * - wire resistance in the series path (ohm)
     - at most 1.3
     - 1.79 TX, 2.28 RX
     - 0.49 TX, 0.98 RX
   * - loss of the series path's wires (dB)
     - at most 0.12
     - 0.1545 TX, 0.1917 RX
     - 0.0345 TX, 0.0717 RX
   * - wire from a shunt's source to its vss pin (ohm)
     - at most 0.5
     - 1.725 RX, 5.169 TX through C_SH
     - 1.225 RX, 4.669 TX
   * - loss from drawn shunt capacitance on ant, ant_i, tx, tx_i, rx and rx_i (dB)
     - at most 0.2
     - 0.2752 TX, 0.3099 RX
     - 0.0752 TX, 0.1099 RX
   * - core alone at slow_cold, loss (dB)
     - at most 1.10
     - 1.4407
     - 0.3407
   * - core alone at slow_cold, isolation (dB)
     - at least 35
     - 33.9
     - 1.1 short
   * - whole macro at its worst corner, loss (dB)
     - at most 1.6
     - 1.7673 (hot_crossing, RX)
     - 0.1673
   * - whole macro, isolation with wire resistance (dB)
     - at least 35
     - 32.865 (slow_hot)
     - 2.135 short

Every row misses the architecture's share. The architecture states its loss shares for the
core alone at slow_cold, and this budget takes them from the whole macro at hot_crossing,
where the on arm has its highest loss, so the dB rows compare a harder corner. The wire
resistances do not depend on the corner, and the arms' terminal wires are a large part of
them (Wire resistance, above).

Run
---

Every figure above comes from ``make loss-budget`` on commit 0768d8f, which ran the 14
corner runs and the 61 copy runs in 329 s, one ``signoff sim`` at a time. The capacitance
and wire tables are from the reduced netlist of the same build. The core alone at
slow_cold is from ``signoff sim signoff/arundo_core.toml core --corner slow_cold`` on the
same commit, on Magic's full resistance extraction. Only il and iso were budgeted, each at
its one worst corner. The function bench, whose tone loss runs the same circuit from
power-up, was not budgeted, nor were the other corners.
