Compression bench stopped at a crossing
=======================================

At ff with res and cap high, 1.62 V, the compression bench stopped during its 15 dBm step
with a time step too small at the on TX arm's body, which swings from -0.5 to 2.2 V with
the tone. Gear integration stopped at the same place. The circuit was not at fault: with
steps of at most 2 ps and reltol = 1e-4, abstol = 1e-13 and vntol = 1e-7 the same run
finished, and the gain moved by less than 0.3 dB up to 18 dBm. The bench now runs with
those settings, which take it from about 80 s to about 180 s a corner.

The sweep was later carried on to 26 dBm, so that P1dB is a measured compression point at
every corner. To keep the run short, the steps were cut from 60 ns to 40 ns and the steps
at 4, 7 and 9 dBm were dropped. A run has about 361 000 time points and takes 2.5 to
2.8 minutes a corner on one thread. On the steps that both sweeps have (0 dBm and 10 to
18 dBm), the gains of the 40 ns sweep agree with those of the 60 ns sweep within
0.045 dB at every corner.

.. list-table::
   :header-rows: 1

   * - Corner (1.62 V)
     - Largest gain difference (dB)
     - Time points
     - P1dB (dBm)
   * - tt
     - 0.038
     - 360 152
     - 22.22
   * - slow_cold
     - 0.024
     - 360 788
     - 22.52
   * - fast_hot
     - 0.045
     - 360 461
     - 22.09
   * - ss_res_low
     - 0.045
     - 360 428
     - 22.87
   * - ff_res_high
     - 0.031
     - 360 203
     - 21.79

These are ``signoff sim signoff/arundo.toml p1db --corner CORNER`` on the schematic, with
the bench of commit d4ea83c against that of commit ef6b4a9, run on 2026-12-24.
