Buffer phase margin without the trim probe
==========================================

The phase-margin bench read the buffer's loop with the fixture's 100 pF probe on
vbias_test. Behind R_T that probe loads VB with about 20 kohm near the 0.3 MHz crossover and
damps the output pole, but it is present only on the tester. With vbias_test carrying its
20 fF wire load alone, as in a system, the margin at fast_hot was 53.2 degrees in isolate and
53.4 in transmit, against 59.5 with the probe and the specification's 55.

At fast_hot body_bias drives 8.7 uA into VB through R_UP, so the output PMOS M7 keeps only
5.7 uA of the 14.6 uA that M8 sinks. Its 1/gm of 11.4 kohm then nearly cancelled the 16.6
kohm nulling resistor, the compensation zero moved to about 8 MHz, and the output pole
(M7's gm over C_VB and C_BODY behind the body_bias diode) sat near the crossover.

Each change below was tried in a copy of the pm bench's decks at all seven corners. The
figures are the lowest unloaded margin at fast_hot, where every variant had its minimum.

.. list-table::
   :header-rows: 1

   * - Change
     - Margin at fast_hot (degrees)
     - Note
   * - none
     - 53.2
     -
   * - Miller capacitor 6 pF, then 8 pF
     - 53.5, 54.8
     - the crossover moves down to where C_BODY loads the output fully
   * - tail 1.5 uA
     - 52.1
     -
   * - output stage 18 uA (M7 and M8 36 fingers)
     - 60.7
     - 4 uA more static current, against 2.4 uA left under the 30 uA target
   * - nulling resistor 1.41 x 140 um, 1.41 x 160 um
     - 57.7, 59.2
     -
   * - nulling resistor 0.69 x 80 um, 0.69 x 90 um, 0.69 x 100 um
     - 59.7, 61.2, 62.8
     - gain margin at least 29.6 dB at every corner for 0.69 x 90 um

The nulling resistor R1 is now 0.69 x 90 um, about 43 kohm (38 kohm at fast_hot), which
keeps the zero near the output pole at every corner. In the pm bench of
``signoff sim signoff/arundo.toml pm`` at all seven corners the lowest margin is now 61.2
degrees unloaded and 66.6 degrees with the probe, both at fast_hot. A 2 pF pad on vbias_test
gives 60.5 degrees there. With the pump held off in a copy of the deck, a 1 mV step at the
inverting input overshoots by 14.3% at fast_hot with vbias_test unloaded, where it overshot
by 18.7% before, and by 7.6% at tt (11.5% before). The resistor changes no operating point,
so the static current stays at 27.6 uA at tt.
