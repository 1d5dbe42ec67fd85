Loss and isolation of the switch core with its wires
=====================================================

The switch core was first drawn for a capacitance-only sign-off. With Magic's resistance
extraction (``parasitics = "rc"``) the core bench on commit 347e23e gave 1.70 dB in
transmit, 1.80 dB in receive and 19.5 dB of isolation at slow_cold, against 1.32 dB and
38 dB with capacitance only. The RX shunt's sources reached the vss label through 27.5 ohm
of the 1 µm substrate ring, because the label sat on the ring's far corner, and the ant_i
spine ran 110 µm down to a row of DC-block units at the bottom edge. Only the wire
resistance shows such faults, so the core's own configuration now extracts with
resistance, and the layout fault ``vss_pin_on_ring`` puts the label back on the ring.

Cause of each share
-------------------

The slow_cold deck and netlist that ``signoff sim signoff/arundo_core.toml core --corner
slow_cold`` wrote were run again in ngspice (with ``set ngbehavior=hsa``, as signoff runs
it), with the wire resistors of one net set to 1 µΩ, or one group of wiring capacitors
removed with every wire resistor at 1 µΩ.

.. list-table::
   :header-rows: 1

   * - Change at slow_cold
     - Commit 347e23e, loss (dB)
     - Isolation (dB)
     - Commit 0833caa, loss (dB)
     - Isolation (dB)
   * - none
     - 1.804
     - 19.5
     - 1.441
     - 33.9
   * - vss wires ideal
     - 1.741
     - 33.0
     -
     -
   * - ant_i wires ideal
     - 1.612
     - 19.5
     -
     -
   * - every RF net's wires ideal
     - 1.320
     - 37.8
     - 1.207
     - 40.8
   * - and the ant_i, tx_i and rx_i capacitance to vss removed
     - 1.251
     -
     - 1.061
     -
   * - and the capacitance across the series arms removed
     - 1.187
     -
     - 1.164
     -

Magic's resistance extraction also carries each finger's diffusion and contact
resistance (120 ohm per square of n+ and 185 ohm per contact in the kit's Magic
technology file). Taken as one contact a finger these give about 70 ohm a finger, so the
140 fingers of a series arm would put about 0.5 ohm at each of its ends and the 60 fingers
of a shunt about 1.2 ohm, of the 0.77 and 1.7 ohm that the reduced netlist gives those
terminals. Counting every contact cut of a 5 µm finger gives about 16 ohm instead, which
would leave most of those terminals' resistance in straps and vias. The share was not
separated by a solve of the extraction.

Fix
---

The core was drawn again (layout/switch_core.tcl). Each DC block lies right under the arm
terminal that it feeds, with its MIM bottom plate on the inner node, so ant_i, tx_i and
rx_i drop straight onto the plates on metal 2 and 3. The ant and tx pins sit on metal 4 and
5 bars under their blocks. The rx pin sits on the via stack at the RX shunt's drains, and
the vss pin on a stacked strap at the RX shunt's sources beside it. C_SH returns to that
strap along the bottom edge. The DC blocks have six units in place of seven.

The sizes were then chosen again on the wired extraction. Each row below is
``signoff sim signoff/arundo_core.toml core`` on a scratch copy of the redrawn layout
(before commit 0833caa) with ``SERIES_NF`` and ``SHUNT_NF`` set and the arm centres held.

.. list-table::
   :header-rows: 1

   * - Series, shunt fingers (rows)
     - slow_cold loss (dB)
     - slow_cold isolation (dB)
     - hot crossing loss (dB)
   * - 200, 60 (1)
     - 1.540
     - 31.1
     - 1.842
   * - 170, 60 (1)
     - 1.477
     - 32.4
     - 1.789
   * - 160, 60 (1)
     - 1.461
     - 32.9
     -
   * - 140, 60 (1), in the product
     - 1.441
     - 33.9
     - 1.782
   * - 140, 60 (2)
     - 1.447
     - 34.7
     -
   * - 120, 60 (2)
     - 1.446
     - 35.9
     -
   * - 160, 72 (2)
     - 1.503
     - 34.2
     -

The loss is flat from 120 to 160 fingers at slow_cold and rises above it, and the hot
crossing favours 140. Two shunt rows gain 0.7 dB of isolation but move the shunts' gate
resistors onto their neighbours in the resistor band, so the product keeps one row.

At the hot corners the macro still lost too much: ``signoff sim signoff/arundo.toml il``
on commit 8390057 gave 1.93 dB antenna to RX at the hot crossing (ss, 1.62 V, 85 C, res
and cap low) and 1.84 dB at slow_hot. The core bench with VB set by hand at the hot
crossing gave 1.816, 1.678 and 1.607 dB at 0.81, 0.76 and 0.72 V, so the loss falls about
3.5 dB per volt of VB there. The bias reference's mirror now takes three units of its
VBE/R current to one of its PTAT current (two to two before), so the trimmed VB falls
about 0.84 mV/K (the trim bench at tt reads 0.855 V at -40 C and 0.750 V at 85 C). With
that change il gave 1.767 dB at the hot crossing and 1.666 dB at slow_cold on a scratch
copy of commit 8390057, and 1.672 dB at slow_hot on commit 82f50d9, where function gave
1.781 dB at the hot crossing.

Not reached
-----------

The plan aims the core alone at 1.10 dB and 35 dB at slow_cold. The redrawn core gives
1.44 dB and 33.9 dB there. The rest sits in the inner nodes' capacitance to the substrate
(mostly the MIM bottom plates, about 0.15 dB), the metal across each series arm's fingers
(about 0.1 dB) and the fingers' own diffusion and contact resistance. Stacking a
cap_mim_m3_2 over each unit would halve the bottom plates' area, and was not tried.
