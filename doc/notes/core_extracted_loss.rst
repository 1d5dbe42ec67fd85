Insertion loss of the extracted switch core
===========================================

The drawn switch core passes DRC and LVS, but its insertion loss on the extraction exceeds
the 1.8 dB limit at slow_cold. Every figure below comes from the core bench
(`signoff run signoff/arundo_core.toml` and `signoff sim signoff/arundo_core.toml core
--corner X --schematic`) on commit c9433dc, run on 24 December 2026, with 200 series and
60 shunt fingers.

+-----------+------------------+-------------------+
| Corner    | Schematic (dB)   | Extraction (dB)   |
+===========+==================+===================+
| tt        | 0.72             | 1.24              |
+-----------+------------------+-------------------+
| slow_cold | 1.39             | 1.98              |
+-----------+------------------+-------------------+
| fast_hot  | 0.67             | 1.20              |
+-----------+------------------+-------------------+

Receive is the worse mode at every corner (1.84 dB in transmit at slow_cold). The
extracted transistors alone, with every wiring capacitor removed from the extracted
netlist, give 1.36 dB at slow_cold, so the devices match the schematic and the loss comes
from the extracted capacitance. The slow_cold deck and netlist that signoff wrote were run
again in ngspice with one group of capacitors removed at a time:

+-------------------------------------------------------------+------------+-----------+
| Capacitance removed                                         | Size       | Loss (dB) |
+=============================================================+============+===========+
| none                                                        |            | 1.97      |
+-------------------------------------------------------------+------------+-----------+
| ant, tx and rx to vss (MIM bottom plates, rx shunt fingers) | 103-129 fF | 1.70      |
+-------------------------------------------------------------+------------+-----------+
| ant_i to tx_i and ant_i to rx_i (series arm finger metal)   | 86-89 fF   | 1.82      |
+-------------------------------------------------------------+------------+-----------+
| p-well to deep n-well and deep n-well to substrate          | 35-118 fF  | 1.89      |
+-------------------------------------------------------------+------------+-----------+
| all wiring capacitance                                      | 3.9 pF     | 1.36      |
+-------------------------------------------------------------+------------+-----------+

The bottom plate of a 30 x 30 um MIM unit sees the substrate, and seven units make about
105 fF on each port, which the kit's MIM model does not contain. This is a property of the
DC blocks, not of their placement. Fewer units do not help: with the units and their bottom
plate capacitance scaled down together in the extracted netlist, 6, 5 and 4 units gave
1.98, 2.00 and 2.06 dB against 1.97 dB with seven.

The finger metal of a series arm couples source to drain, which adds to the off arm's
capacitance at ant_i. The fingers' metal 1 and their contacts to metal 1 cover only the
outer 30% of each source and drain stripe (the generator's viasrc +30 and viadrn -30), so
source and drain metal 1 never face each other. A first drawing with metal 1 over the whole
stripe, run the same day and not committed, had 207 fF per arm and 2.27 dB at slow_cold.
What remains is mostly the local interconnect of the stripes, which the generator draws
over the whole finger. Note that the shortened metal 1 leaves part of each finger's current
in the local interconnect, a resistance that the capacitance-only extraction does not show.

Wider series arms do not help either. With SERIES_NF=240 given to both the schematic
generator and the layout script, the extraction gave 2.01 dB at slow_cold the same day,
because the off arm's capacitance grows with the on arm's width.

The limit can therefore only be met by a change of the design, for example forward body
bias of the on arm or a smaller off capacitance at the ports, and the row stays open until
then.
