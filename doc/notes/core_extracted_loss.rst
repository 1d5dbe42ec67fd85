Insertion loss of the extracted switch core
===========================================

The drawn switch core passes DRC and LVS, but its insertion loss on the extraction exceeds
the 1.8 dB limit at slow_cold. Every figure below comes from the core bench
(`signoff run signoff/arundo_core.toml` and `signoff sim signoff/arundo_core.toml core
--corner X --schematic`) on commit a92183e, run on 24 December 2026, with 200 series and
60 shunt fingers.

+-----------+------------------+-------------------+
| Corner    | Schematic (dB)   | Extraction (dB)   |
+===========+==================+===================+
| tt        | 0.72             | 1.28              |
+-----------+------------------+-------------------+
| slow_cold | 1.39             | 2.02              |
+-----------+------------------+-------------------+
| fast_hot  | 0.67             | 1.24              |
+-----------+------------------+-------------------+

Receive is the worse mode at every corner (1.87 dB in transmit at slow_cold). The
extracted transistors alone, with every wiring capacitor removed from the extracted
netlist, give 1.36 dB at slow_cold, so the devices match the schematic and the loss comes
from the extracted capacitance. The slow_cold deck and netlist that signoff wrote were run
again in ngspice with one group of capacitors removed at a time:

+-------------------------------------------------------------+------------+-----------+
| Capacitance removed                                         | Size       | Loss (dB) |
+=============================================================+============+===========+
| none                                                        |            | 2.01      |
+-------------------------------------------------------------+------------+-----------+
| ant, tx and rx to vss (MIM bottom plates, rx shunt fingers) | 103-131 fF | 1.72      |
+-------------------------------------------------------------+------------+-----------+
| ant_i to tx_i and ant_i to rx_i (series arm finger metal)   | 91-97 fF   | 1.84      |
+-------------------------------------------------------------+------------+-----------+
| p-well to deep n-well and deep n-well to substrate          | 35-118 fF  | 1.93      |
+-------------------------------------------------------------+------------+-----------+
| all wiring capacitance                                      | 4.0 pF     | 1.36      |
+-------------------------------------------------------------+------------+-----------+

The bottom plate of a 30 x 30 um MIM unit sees the substrate, and seven units make about
105 fF on each port, which the kit's MIM model does not contain. This is a property of the
DC blocks, not of their placement. Fewer units do not help: with the units and their bottom
plate capacitance scaled down together in the extracted netlist, 6, 5 and 4 units gave
2.01, 2.04 and 2.09 dB against 2.01 dB with seven.

The finger metal of a series arm couples source to drain, which adds to the off arm's
capacitance at ant_i. The fingers' metal 1 and their contacts to metal 1 cover only the
outer 30% of each source and drain stripe (the generator's viasrc +30 and viadrn -30), so
source and drain metal 1 never face each other. A first drawing with metal 1 over the whole
stripe, run the same day and not committed, had 207 fF per arm and 2.27 dB at slow_cold.
What remains is mostly the local interconnect of the stripes, which the generator draws
over the whole finger. Note that the shortened metal 1 leaves part of each finger's current
in the local interconnect, a resistance that the capacitance-only extraction does not show.

The RF wiring is kept wide for its resistance, which this extraction does not include: the
arms' source and drain bars are metal 2 doubled by metal 3, and the ant_i spine is metal 4
doubled by metal 5. Against the drawing of commit c9433dc, which had neither and narrower
channels between the DC block units, this costs
0.04 dB in the figure above (1.98 dB then), but the same core bench on an "rc" extraction
of each drawing (`signoff sim` with a copy of signoff/arundo_core.toml that sets
parasitics = "rc") gave 2.45 dB against 2.70 dB at slow_cold. With metal 1 over
the whole finger stripes the "rc" extraction gave 2.69 dB, so the shortened finger metal
is the better choice with resistance too.

Wider series arms do not help either. With SERIES_NF=240 given to both the schematic
generator and the layout script, an earlier drawing gave 2.01 dB at slow_cold against
1.98 dB with 200 fingers, because the off arm's capacitance grows with the on arm's width.

The limit could therefore only be met by a change of the design.

Fix
---

The on arms now get forward body bias. Their body drivers take their high level from
vbody, which body_bias holds one source-gate voltage of a weak-inversion pfet_01v8_lvt
diode above vb (in the CI run of commit dc28df2, 0.57 V at slow_cold, 0.46 V at ss_res_low,
0.34 V at slow_hot and 0.23 V at fast_hot). The bias is largest where the cold, slow arm has least overdrive, and falls where
hot junctions would conduct. A copy of the core bench with the body level as a source
(0 to 0.6 V above vb), run on the drawing of commit 5421e05 and not committed, gave 1.98,
1.48, 1.39, 1.32 and 1.27 dB at slow_cold for 0, 0.3, 0.4, 0.5 and 0.6 V, and moved tt and fast_hot by under 0.05 dB. With body_bias itself in
the core bench, the CI run of commit dc28df2 (24 December 2026) gave 1.23, 1.32 and 1.23 dB
at tt, slow_cold and fast_hot on the extraction.

The capacitance-only extraction is what the sign-off simulates. The "rc" figures above show
that the wiring's resistance would add about 0.4 dB more at slow_cold, which no row holds.
