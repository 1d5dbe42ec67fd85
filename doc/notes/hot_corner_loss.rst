Loss at the hot, slow corner
============================

With forward body bias the on arm's loss no longer peaks at slow_cold. The diode's drop
falls with temperature, to about 0.34 V at ss and 85 C, while the trimmed VB rises about
0.3 mV/K, so the hot, slow arm has the least overdrive of any corner. In the CI run of
commit dc28df2 the receive loss is 1.72 dB at slow_hot (ss, 1.62 V, 85 C, res and cap
high), against 1.45 dB at slow_cold. At the crossing with res and cap low (``make
crossings`` on commit 4aeaaae) it is 1.813 dB on il and 1.851 dB on function, over the
1.8 dB limit. The function figure is higher because its receive tone follows the vbody
dip of the mode change.

slow_hot is now a corner of the configuration, where every row holds. The crossing with
low passives is not mended and stands in signoff/pending. Raising the forward bias at 85 C
does not help: a source resistor that added 0.1 V moved the loss by under 0.01 dB, because
the hot junctions then take the diode's current. The levers left are a trimmed VB that
falls about 1 mV/K, worth about 0.15 dB at 85 C on the core bench and costing about 0.1 dB
at -40 C, and a larger R_G on the series arms (its share is 0.07 dB at slow_hot), which slows
switching.

Three attempts at the crossing are recorded. The first is the source resistor above. The
other two were run on a scratch copy of commit f578540 with the crossing added to the
configuration as a corner (slow_hot_res_low), by ``signoff sim signoff/arundo.toml BENCH
--corner slow_hot_res_low`` on the extracted core. None of them is in the product.

.. list-table::
   :header-rows: 1

   * - Change
     - il, ant to rx (dB)
     - function (dB)
     - tswitch at slow_hot (ns)
   * - none
     - 1.813
     - 1.851 (make crossings)
     - 17.6
   * - series R_G 24 µm long in place of 12 µm, schematic and extraction
     - 1.775
     - 1.825
     - 25.0
   * - the same, and C_BODY 40 pF in place of 20 pF
     -
     - 1.809
     -

Doubling R_G meets the insertion loss row at the crossing and costs 7.4 ns of switching
time. The function figure falls with the larger reservoir, because its receive tone is
taken while vbody recovers from the mode change, but it stays 0.009 dB over the limit. The
two changes together would also cost 0.01 mm2 of MIM area and a redrawn core. The lever
not yet tried is a trimmed VB that falls with temperature, which the core bench puts at
about 0.15 dB at 85 C, so the crossing stays in signoff/pending with 1.809 dB as its best
figure.

Fourth attempt
--------------

The crossing was made a corner of the configuration (hot_crossing), and the core was
redrawn with its wires (doc/notes/wired_core_loss.rst). On that core ``signoff sim
signoff/arundo.toml il --corner hot_crossing`` on commit 8390057 gave 1.933 dB ant to rx.
The core bench with VB set by hand at the hot crossing lost about 3.5 dB per volt of VB,
so the bias reference's output mirror now takes three units of its V_BE/R current to one
of its PTAT current, and the trimmed VB falls about 0.84 mV/K (0.750 V at 85 C at tt).
``signoff sim signoff/arundo.toml function --corner hot_crossing`` on commit 82f50d9 gave
1.781 dB, and il on a scratch copy of commit 8390057 with the same change gave 1.767 dB,
so the crossing is met and left signoff/pending. R_G and C_BODY are unchanged.
