Settling of an output that turns off
====================================

The switching bench times each output that turns off to within 0.5 dB of its own final
level, and the project holds that time to 50 ns as its own row, switch_off_time. In the CI
run of commit aa0dc1d the rx output met it at every corner: it fell 25 dB under its on
level within 4 to 13 ns of the control edge and settled within 24 ns. The ant output, with
the tone at tx, missed it at four corners after a change from transmit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transmit to receive, time (ns)
     - Depth under the on level (dB)
     - Transmit to isolate, time (ns)
     - Depth under the on level (dB)
   * - tt
     - 19.4
     - 26.2
     - 18.6
     - 21.7
   * - slow_cold
     - 243.5
     - 23.5
     - 197.8
     - 19.3
   * - fast_hot
     - 12.0
     - 26.7
     - 12.0
     - 22.1
   * - slow_hot
     - 36.5
     - 23.5
     - 32.5
     - 19.3
   * - hot_crossing
     - 27.6
     - 23.4
     - 23.9
     - 19.2
   * - ss_res_low
     - 61.8
     - 23.5
     - 32.5
     - 19.3
   * - ff_res_high
     - 90.4
     - 24.1
     - 74.5
     - 19.7

In receive and isolate the ant output is the tone that leaks from tx through the off TX
series arm, while the TX shunt grounds tx_i, so its level follows the TX shunt's
on-resistance. That shunt's body is one of the two that the mode change raises to vbody,
and vbody recovers from its dip through R_UP over microseconds. The level then creeps by
tenths of a dB, and a band of 0.5 dB around a level 19 to 24 dB down is reached late. The
time is longest at slow_cold, where the dip is largest (53 mV) and the shunt's resistance
depends most on its forward bias. This explanation rests on those figures and was not
confirmed by a run with vbody held.

No fix has been tried. A deeper off level, from a stronger TX shunt or a second shunt at
ant_i in receive, would shrink the creep in absolute terms, and a faster vbody recovery
would shorten it. The row stands in signoff/pending with its figures.

With the TX shunt driven to the gate rail, tx_i is held firmly and the ant output no longer
follows VBODY's refill. In the driver's own switching runs, with a stand-in rail at 2.15 and
2.40 V in a copy of the switching bench, every output that turns off settled within 0.5 dB
of its final level within 12.5 to 23.1 ns (slow_cold 23.1 ns, against 243 ns before), so
the own turn-off row left the pending list. In the clean-clone CI run of commit 56081cc, with
the rail pumped on chip from 2.15 V, the switching bench gives 14.1 to 25.1 ns at the seven
corners (23.1 ns at slow_cold, 25.1 ns at ff_res_high), and the row is met.
