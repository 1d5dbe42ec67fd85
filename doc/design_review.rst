Design review
=============

The plan was reviewed against the specification before any device was drawn, and a
second review of the plan followed. Each finding below names the failing case, its
severity, what was done and the run that covers it. Figures are from the benches named
in the last column, on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The series arm's threshold is about 0.67 V at 5/0.15, not 0.47 V. A bias that
       rose with temperature left 0 to 0.09 V of overdrive at 1.62 V, 2.4 to 4.3 dB of
       loss and a P1dB near 5 dBm.
     - fatal
     - VB is held nearly flat (the trimmed set voltage rises 0.26 to 0.32 mV/K).
       Series arms are 1000 um. The RX shunt sits on the rx pin with its source at 0 V.
     - il, iso and p1db at slow_cold; every bench at the crossings (make crossings)
   * - 2
     - A body driver fed from VB with a pfet_01v8 pull-up gives 31 kohm at 27 C and
       620 kohm at -40 C, so the on arm keeps about 0.1 V of body effect for tens of us.
     - fatal
     - The pull-up is a pfet_01v8_lvt, W 50 um, L 0.5 um: 1.1 kohm at 0.8 V, ss,
       -40 C, against the R_BODY/5 limit of 2 kohm.
     - tswitch at slow_cold
   * - 3
     - A deep n-well tied straight to vdd is an AC ground, so the body follows only
       75% of the swing and the on arm compresses early.
     - serious
     - Each deep n-well is fed through about 100 kohm of res_high_po. The well
       junctions enter through the extracted core as capacitance (row 11).
     - p1db at every corner
   * - 4
     - RF benches at code 8 see VB up to 12% off, and a tight VB guard would reject
       valid runs.
     - serious
     - Every bench runs the trim search at 27 C and 1.62 V first, prints the code, VB
       and I_REF, and gives no figure when VB is outside 0.5 to 1.1 V or I_REF is under
       half its nominal 0.95 uA.
     - every bench
   * - 5
     - The buffer's input stage ran out of headroom at the ends of the trim range.
     - serious
     - An nfet_01v8_lvt pair in weak inversion keeps 79 mV on its tail at 0.55 V,
       ss, -40 C. Phase margin stays above 70 degrees from 0.55 to 1.07 V at the
       input ends.
     - pm at every corner; block runs at the input ends
   * - 6
     - A mode change raises two bodies (about 0.8 pC), which would dip a 10 pF VB by
       80 mV.
     - serious
     - Body drivers take their high level from VBODY, 40 pF fed from VB through
       20 kohm. tswitch prints the VBODY dip and takes its final value after the
       envelope has settled.
     - tswitch
   * - 7
     - A base plus binary-weighted current corrects only -16% to +28% around code 8.
     - serious
     - The DAC's output falls with the code: 37 base units and weights of 1, 2, 4 and
       8 give a step of 2.26% and correct VB 15.3% low or 18.8% high.
     - trim_range and bias_trim_mismatch
   * - 8
     - A 1000 um arm has about 1.75 pF of gate, so 10 kohm of R_G gives 20 ns of time
       constant.
     - serious
     - R_G is 3 kohm on the series arms.
     - tswitch at slow_cold
   * - 9
     - A tone through the whole start-up needs about 8 x 10^5 steps.
     - minor
     - The function bench starts its tones at 8 us, after the bias has settled, and
       limits its steps to 1 ns before then.
     - CI time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Settled in isolate at the slow corner, rx_en rises. The RX arm's turn-on charge
       kicks the DC-blocked nodes and recovers only through R_B and C_DC, so the loss
       is still well above final at 50 ns. With the plan's 50 kohm the receive loss was
       3.4 dB against 1.6 dB final at 50 ns (312 ns to settle), and 5 kohm still took
       63 ns. The tswitch bench ran only transmit to receive, where the kicks cancel.
     - serious
     - Charge compensation: each shunt gate drive, the complement of its series gate
       drive, returns the charge through 0.4 pF and 20 kohm into tx_i, rx_i and ant_i.
       R_B is 20 kohm and C_DC 12 pF. Settling from isolate is 18 ns at slow_cold at
       block level. tswitch now runs isolate to transmit, isolate to receive, receive
       to transmit and transmit to receive, and reports the worst.
     - tswitch at every corner
   * - 2
     - On a slow ramp a reference stuck near zero current holds VB at, say, 0.2 V,
       which is its own final value, so the start-up row passes on a dead part.
     - serious
     - Each ramp is measured against the live trimmed VB of that corner from the trim
       search, and gives no figure unless VB and I_REF pass the guard at the end of
       the ramp. An always-on 30 to 120 nA pull-up in bias_ref makes the zero-current
       state no DC solution.
     - startup at every corner
   * - 3
     - The corners pair ss with high resistors and ff with low ones, but in strong
       inversion a beta multiplier's I*R goes as 1/(beta*R), so ss with low resistors
       could push the untrimmed VB 28% high.
     - serious
     - The reference runs in weak inversion, where its PTAT current times a resistor of
       the same kind and width is independent of beta and sheet resistance. At block
       level the untrimmed set voltage at ss with res low and ff with res high is
       within 0.5% of nominal. The two crossings are corners of the project's own
       configuration, with their own trim rows.
     - trim_range_crossings and bias_trim_crossings

Review of the changed plan
--------------------------

The plan was changed by the charge compensation, R_B of 20 kohm and C_DC of 12 pF, the
reference's weak-inversion core with a V_BE current, the DAC whose VB falls as the code
rises, the inverting arm drivers and the crossing corners. It was reviewed again from the
specification and the changed plan alone, with single-device and switch-core runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The changed plan did not give the weights of the PTAT and V_BE currents. Summed
       one to one, 0.11 uA of PTAT against 0.36 uA of V_BE/R would make VB fall 1.0 to
       1.3 mV/K, so VB would reach 0.87 V at slow_cold and the loss 2.8 dB.
     - serious
     - The circuit weights the PTAT share up, and the trimmed VB rises 0.29 mV/K (4.6%
       from -40 to 85 C on the whole macro). The plan's text was wrong, not the circuit.
     - trim (bias_drift), il and function at slow_cold
   * - 2
     - The well-diode fix made with altermod is lost on reset, and a bench that steps a
       parameter with alterparam and reset would hang in its operating point.
     - serious
     - No bench resets: the trim search, the mode changes and the power steps all use
       alter or source waveforms. Every bench has a time limit in the configuration,
       and the own tests run ngspice under timeout.
     - every bench; tests/trim_search.test
   * - 3
     - A loop broken at inm with no DC closure would rail the buffer's output.
     - serious
     - The pm bench closes the loop at DC through 1 GH and injects through 1 F, so the
       operating point is the closed loop's.
     - pm
   * - 4
     - The decode logic is combinational, so a flow with no clock checks no path for
       slack.
     - minor
     - The flow script is not built yet. It must time the paths from tx_en and rx_en
       to the four enables with a virtual clock or a max delay, as its pending row
       states.
     - logic_slack_slow and logic_slack_fast (pending)
   * - 5
     - Above 20 MHz each compensation branch is a 20 kohm shunt, which with R_B costs
       0.054 dB, not 0.02 dB.
     - minor
     - Booked in the loss budget. The measured losses include it.
     - il
   * - 6
     - R_BODY times the body's 1.7 to 2.0 pF is 17 to 20 ns, past the 8 ns budget.
     - minor
     - No change. The switching row is met with 19.7 ns at slow_cold.
     - tswitch
   * - 7
     - The largest DAC step is at code 15 (2.70%), not 2.6%.
     - minor
     - No change. The search takes the nearest code, so the error after trim is at most
       half a step plus mismatch. Over 60 mismatch samples the trimmed VB lies within
       0.791 to 0.808 V.
     - bias_trim_mismatch

Review of the first cut
-----------------------

The first cut, with every block as transistors and every transistor row met on the
schematic, was read for what drawing the switch core would break. Its findings are
numbered on from the reviews of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - Loss was 1.50 dB antenna to RX at ss_res_low on the schematic, with 0.15 to
       0.2 V of overdrive at 1.62 V. The first drawing then gave 2.02 dB at slow_cold
       on the extracted core alone, because the MIM bottom plates, the series arms'
       finger metal and the wells add about 0.6 dB.
     - serious
     - A loss budget of the worst corner, one element made ideal at a time
       (doc/loss_budget.rst). Forward body bias of the on arms from body_bias, reviewed
       below. The core alone gives 1.23, 1.32 and 1.23 dB at tt, slow_cold and
       fast_hot on its extraction, and the whole macro 1.72 dB at slow_hot (CI run of
       commit dc28df2).
     - core, il and function on the extracted core at every corner; make loss-budget
   * - 11
     - The kit's Magic rules extract no well diode, so the eight diodes in switch_core
       would stand in LVS as devices of the schematic only.
     - fatal
     - The diodes left the schematic, and the extraction gives the wells as linear
       capacitance. doc/notes/well_junctions.rst compares runs with and without them
       and says what the linear capacitance leaves out.
     - lvs on the core; il and p1db on the extraction
   * - 12
     - The benches' altermod on the diodes by instance path would void every run on
       an extracted, renamed netlist.
     - fatal
     - The workaround left with the diodes. Benches probe only nets that the core's
       top cell labels (ant_i, tx_i, rx_i, sh_b, gate_* and body_*).
     - every bench on the extraction
   * - 13
     - Magic's generator clamps a MIM side to 30 um, so 30 x 33 um units came out 9%
       small.
     - serious
     - Units of 30 x 30 um, seven to a DC block (12.7 pF) and five for C_SH.
     - lvs on the core
   * - 14
     - Magic extracts one MOS per finger, 520 in the core, which would add about 15
       minutes a corner to p1db and 11 to tswitch.
     - serious
     - The macro simulates the project's own extraction, Magic's netlist with each
       arm's fingers merged into one device by scripts/merge_fingers.tcl and every
       extracted capacitor kept. On the core bench the merged netlist reads 0.03 to
       0.05 dB more loss than the per-finger one.
     - CI time, in the README's table of benches
   * - 15
     - p1db printed 18 dBm, the top of its sweep, where the gain had moved under
       1 dB.
     - serious
     - The sweep runs to 26 dBm and gives no figure unless the gain has dropped 1 dB.
       It prints the largest device voltage at 10 dBm and at P1dB, and the input
       power where it first reaches 1.98 V.
     - p1db at every corner

Review of the forward body bias
-------------------------------

The change of the plan that gives the on arms forward body bias from body_bias was
reviewed from the specification and the changed plan alone, with single-device and
simplified switch-core runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With forward bias the loss peaks at 85 C and 1.62 V, which none of the
       configuration's corners held. The bias falls to about 0.30 V there, and the
       simplified core lost 1.03 to 1.06 dB at ss against 0.76 dB at slow_cold.
     - serious
     - ss at 1.62 V and 85 C is a corner of the configuration (slow_hot), and the
       crossings add the same with res and cap low. A trimmed VB that falls about
       1 mV/K would balance the two ends and was not taken, because the worst corner of
       the configuration at 27 C would not gain from it.
     - il, iso and function at slow_hot; make crossings
   * - 2
     - With 320 kohm and 40 pF, vbody settled 27 us after the supply at slow_cold, past
       the 20 us start-up row and after the function bench's first tone.
     - serious
     - R_UP is 160 kohm and C_BODY 20 pF. The start-up bench waits for vb within 3%
       and vbody within 10 mV (8.3 us at slow_cold), and the function bench starts its
       tones at 12 us. At a mode change vbody now dips 60 to 141 mV, and the switching
       row holds with 18.1 ns at slow_hot (CI run of commit dc28df2).
     - startup and function at every corner
   * - 3
     - The forward-biased junctions' current returns to vb through R_B, so the RF nodes
       sit 3.5 to 15.6 mV above vb, which the trim does not see.
     - minor
     - The trim bench prints the largest offset of ant_i, tx_i and rx_i from vb
       (rf_node_offset_mv). The trim measures the pin, as production must.
     - trim, make mismatch
   * - 4
     - The plan put a hot arm's junction current at 5 uA for 0.5 V of forward bias; the
       kit gives 73 uA, and 1.7 uA at 0.35 V.
     - minor
     - The plan's figure was wrong. The forward bias is held by the diode, which falls
       to 0.23 V at fast_hot (CI run of commit dc28df2), so the arms draw well under
       R_UP's current there.
     - trim and idd at fast_hot

Review of the drawn core
------------------------

The core drawn for a capacitance-only sign-off was simulated with Magic's resistance
extraction in the core bench and, at the trim code that the search picks, in the whole
macro. Its findings keep their numbers from the review of the plan's later phases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 16
     - With its wire resistance the first drawn core lost 1.80 dB at slow_cold in the
       core bench and gave 19.5 dB of isolation (1.32 dB and 38 dB with capacitance
       only). The RX shunt's sources reached the vss label through 27.5 ohm of the
       substrate ring, and the series path carried about 5 ohm of straps.
     - fatal
     - The core configuration extracts with resistance (``parasitics = "rc"``). The
       core was drawn again as an RF layout with the vss pin on a stacked strap at
       the RX shunt's sources, each DC block under the terminal that it feeds and
       140 series fingers, and the trimmed VB now falls about 0.84 mV/K
       (doc/notes/wired_core_loss.rst). The plan's own targets for the core alone
       (1.10 dB, 35 dB at slow_cold) and for the series wire (1.3 ohm) and the shunt
       returns (0.5 ohm) are not reached (doc/loss_budget.rst). The layout fault
       ``vss_pin_on_ring`` puts the label back on the ring.
     - core and core_isolation at every corner of the core configuration; il, iso and
       function at every corner with the hot crossing; make loss-budget
   * - 21
     - An agreement row could compare Magic's extraction with itself, because the
       reduced netlist and Magic's both define switch_core and one ngspice run keeps
       one definition.
     - serious
     - benches/agreement.tcl writes a copy of the reduced netlist with its subcircuit
       renamed and simulates both cores in one run. The fault
       ``reduced_wires_dropped`` removes the reduced netlist's lumped wire resistors
       and fails the loss agreement row.
     - reduced_loss_agreement and reduced_isolation_agreement at every corner of the
       core configuration, with their fault

Review of the benches
---------------------

The benches were read for figures that could be wrong, and their failing cases were run
in a scratch copy. These findings keep their numbers too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 22
     - tswitch timed only the four changes that turn a path on. No change into isolate
       was driven, the outputs that turn off were never timed, and at slow_hot the ant
       output after a change to receive still moved 0.08 dB over its final window.
     - serious
     - Two runs drive every change among transmit, receive and isolate, each mode held
       1 µs, and every change is judged against the settled last 100 ns before the
       next one. The row's figure stays the worst output that turns on. Each output
       that turns off prints its time to within 0.5 dB of its own final level, held by
       the project's own row switch_off_time (at most 50 ns), and its time to 25 dB
       under its on level where it gets that deep. The ant output misses that row at
       four corners (243.5 ns at slow_cold, CI run of commit aa0dc1d), and it stands in
       signoff/pending (doc/notes/turn_off_settling.rst).
     - switching_time and switch_off_time at every corner
   * - 23
     - p1db read each power 20 to 39 ns into a 40 ns step, while the RF nodes' bias
       moves with a time constant near 250 ns under rectification. Held 1 µs at 22 dBm
       the gain drop grew from 0.69 to 0.93 dB.
     - serious
     - Each power is held 150 to 800 ns, the longest after the jump from 17 to 20 dBm,
       and read over the last 100 ns of its hold. The bench prints the drift of tx_i
       and ant_i over each window and gives no P1dB when either moves more than 3 mV.
     - p1db at every corner
   * - 24
     - function and idd checked the bias only at their operating points, then ran a
       transient from a 0 V supply ramp, where a reference left in its zero state would
       have passed idd.
     - serious
     - After the transient both benches require VB within 3% of the corner's trimmed
       value and the reference current above half its nominal over the measurement
       window, and print no figure otherwise.
     - function and idd at every corner
   * - 25
     - With a 14 dBm tone at tx during a change from receive to transmit, the TX shunt
       saw 2.10 V drain to source at tt and 1.62 V, against about 1.45 V in steady
       transmit with the same tone.
     - serious
     - tswitch prints the largest device voltage over every change at its own tone
       (-10 dBm available). The largest input power allowed while the mode changes is
       not derived yet, and the datasheet states the safe input power for a standing
       mode only.
     - tswitch at every corner (device voltages printed, not judged)

Review of the wired core
------------------------

The changed plan (the redrawn core with its wire resistances, the falling VB, the reduced
netlist and the repaired benches) was reviewed from the specification and the plan alone,
with a switch-core deck built from the plan's numbers and single-device runs. The
reviewer's deck lost more than the product (1.23 dB on the schematic at slow_cold), so
its findings rest on differences between its runs. Each finding was then checked on the
product where it could be.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 26
     - The plan's budget table gave R_B as about 125 kohm, so the RF nodes would settle
       with a time constant near 1.4 µs, and holds of 150 to 550 ns would read the
       gain long before the bias settled (in the reviewer's deck, 1.46 dB of
       compression at 20 dBm and slow_cold after 6 µs, none after 0.5 µs).
     - medium
     - The product's R_B is 20 kohm (res_high_po, 1.41 x 88 µm), and the plan's table
       was out of date. On the product, 22 dBm held 5 µs at tt read -2.354 dB from
       2.2 µs on and -2.349 dB 0.3 µs after the step. At fast_hot tx_i still rose from
       0.90 to 1.00 V over the 5 µs, but the gain moved only from -2.665 to -2.697 dB.
       The bench holds each power 150 to 800 ns and gives no figure when tx_i or
       ant_i moves over 10 mV across a window up to the first step past P1dB.
     - p1db at every corner; the 5 µs holds were run outside CI on the decks that
       signoff wrote at tt and at fast_hot (commits 7e29459 and 829eb2e), with the
       drive replaced by 0 dBm for 300 ns and then 22 dBm
   * - 27
     - With ngspice's default tolerances the nodes behind R_B drifted 25 to 45 mV over
       6 µs at 0 dBm in the reviewer's deck, and gave a false 0.24 dB of compression at
       18 dBm.
     - medium
     - Not seen on the product. The 5 µs hold at 22 dBm and tt with reltol 1e-3 and
       1e-4 settled to -2.354 and -2.358 dB, with tx_i at 0.7795 and 0.7782 V, both
       flat from 2.4 µs on. The bench keeps reltol 1e-3.
     - the same runs outside CI
   * - 28
     - Receive loss at the hot crossing is 1.77 dB on the reduced netlist, while the
       agreement row allows the reduced netlist 0.05 dB from Magic's extraction. A
       trimmed VB 1.5% high would add 0.02 to 0.05 dB.
     - medium
     - The agreement bench runs at the hot crossing too. In the CI run of commit
       941ab98 the reduced netlist lost 0.007 to 0.024 dB more than Magic's extraction
       at every corner of the core configuration (1.797 against 1.782 dB ant to rx at
       the hot crossing), so the macro's figure errs on the safe side. The benches run
       at the code that the trim search picks for the part under test, so the trim
       error of the nominal part is in the figure. Loss over mismatch samples is not
       run.
     - reduced_loss_agreement at the hot crossing; il at the hot crossing
   * - 29
     - The plan puts about 70 ohm of diffusion and contacts in each finger. Counting
       every contact cut of a 5 µm finger in the kit's Magic technology file gives
       about 16 ohm, which would leave most of each shunt's 1.6 to 1.8 ohm in straps
       and vias that layout can shorten. Meeting the 0.5 ohm return would give back
       about 1.9 dB of isolation.
     - medium
     - The 70 ohm figure was taken from the technology file's sheet and contact values,
       not separated in a solve of the extraction, so it stands unconfirmed. A solve
       with each finger's contacts shorted would settle it and was not run. The shunt
       returns stay over their 0.5 ohm share (doc/loss_budget.rst), and isolation is
       32.9 dB at worst against the 25 dB limit and the 30 dB stretch.
     - iso and core_isolation at every corner; make loss-budget
   * - 30
     - The plan recorded only the core-alone miss of its new budgets. Receive loss is
       1.67 to 1.77 dB against 1.6 dB, isolation 32.9 to 34.4 dB against 35 dB, the
       series wire 1.79 ohm against 1.3 ohm and the shunt returns 1.7 to 1.8 ohm
       against 0.5 ohm.
     - low
     - Every missed share is listed with its figure in doc/loss_budget.rst. None is a
       limit of the specification, and every row is met.
     - make loss-budget
   * - 31
     - The compression and switching benches at seven corners could fill most of a
       30 minute CI on two cores.
     - medium
     - The CI run of commit aa0dc1d took 24 minutes 27 seconds on eight cores. The
       switching bench took 9 to 11 minutes a corner and the compression bench 7 to 9,
       so on two cores CI would take over an hour. The CI time is recorded in the
       README with the run that measured it.
     - CI wall time
   * - 32
     - The off TX shunt sees the whole swing at tx_i, so 1.98 V is reached near 16 dBm,
       and a P1dB of 20 dBm cannot be used.
     - low
     - The datasheet states the safe input power from the compression bench (16.20 to
       16.37 dBm at 1.62 V in the CI run of commit aa0dc1d) apart from P1dB, which is a
       compression figure only.
     - p1db at every corner (safe_input_dbm printed)
   * - 33
     - The plan states neither the temperature of the benches' trim nor the DAC's range
       against the wider untrimmed spread that the falling VB brings.
     - low
     - Every bench trims at 27 C and 1.62 V at its own process corner, then moves to
       its corner's temperature and supply, so the falling VB reaches the hot and cold
       corners. The trim rows hold the untrimmed spread inside the range at every
       corner, and the drift row reports the temperature slope.
     - trim_range and bias_drift at every corner

Review of the vbody reservoir
-----------------------------

C_BODY was doubled to 40 pF and R_UP lowered, because the whole macro's receive loss read
100 ns after a mode change failed at ss_res_low (doc/notes/receive_after_mode_change.rst).
The change with R_UP at 80 kohm was reviewed from the specification and the changed plan
alone, with single-device and body-bias runs that used ideal sources for VB and the logic.
The product had already moved to R_UP of 0.35 x 118 µm when the report came in.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 34
     - The res_high_po of 0.35 x 86 µm is about 96 kohm in the kit, not 80 kohm, so
       R_UP·C_BODY was 3.9 µs and not 3.2 µs.
     - medium
     - The values were labelled from the sheet resistance alone. An operating point
       of the kit's model at tt gives 115.6 kohm for the product's 0.35 x 118 µm, and
       168 kohm for the earlier 0.35 x 172 µm, so the time constant is now 4.6 µs
       against 3.4 µs before. Start-up holds at 13.8 µs at slow_cold.
     - startup at every corner
   * - 35
     - Magic's generator clamps cap_mim_m3_1 to 30 µm a side, so C_BODY drawn as eight
       units of 50 x 50 µm would be 14.6 pF, and the receive loss after a mode change
       would fail again.
     - high once drawn
     - The top level is not drawn yet. When it is, C_BODY is drawn as units of at most
       30 µm a side (22 units), as the plan's later phase says for every capacitor.
       The SPICE top level's m=8 on the kit's capacitor was checked to take effect:
       the vbody dip fell from 56 to 89 mV to 24 to 53 mV.
     - tswitch (vbody_dip_mv) at every corner; the drawn top level's own configuration
   * - 36
     - The doubled diode current raises the forward-biased junctions' current, which
       lifts the RF nodes above VB where the trim does not see it: 8 to 10 mV at ss
       and 13 to 15 mV at a slow pfet corner in the reviewer's deck.
     - medium
     - On the product the trim bench's RF node offset is at most 2.5 mV (hot_crossing)
       over the configuration's corners in the CI run of commit aa0dc1d. The slow pfet
       corner is not among them and was not run.
     - trim (rf_node_offset_mv) at every corner
   * - 37
     - The bias buffer must sink R_UP's current through the diode, 10 to 12 µA at
       fast_hot with 80 kohm against 6 µA before, and the plan gives no sink limit.
     - low
     - Shown on the product: with 80 kohm the function bench at fast_hot found VB 4.6%
       over its trimmed value and gave no figure. R_UP is now 115.6 kohm, and VB stays
       within 0.14% there.
     - function at fast_hot
   * - 38
     - At the hot crossing the change moves the RX arm's on-resistance by 0.03 to
       0.06 ohm, worth 0.003 to 0.008 dB where the receive loss has 0.03 dB of margin.
     - low
     - The CI run of commit aa0dc1d gives 1.77 dB ant to rx at hot_crossing on il and
       function, within the limit.
     - il and function at hot_crossing

Review of the landed wired core and of the gate rail plan
---------------------------------------------------------

The landed wired core was run again from a clean clone and read as netlists and
waveforms, with an independent S-parameter deck on Magic's full extraction and
independent large-signal decks. The plan's phases 7 and 8 were then read for faults
between the parts, with single-device runs of the kit's models. Findings 39 to 49 are
that review's. Findings 50 to 58 come from a reviewer who had only the specification,
the plan and the gate rail's design page (doc/gate_boost.rst), and who worked the cases
with short decks of single devices and small circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 39
     - The worst loss was 1.767 dB at hot_crossing and the tone loss 1.788 dB at
       ss_res_low, against 1.8 dB, with 0.40 dB in the on series arm's channel.
     - serious
     - The series arms and the TX shunt are driven from the pumped rail VG. The series
       arms are 100 fingers of 5 µm with R_G of about 9.1 kohm, and the DC blocks have
       eight units.
     - il and function at every corner; core at the core configuration's corners
   * - 40
     - The ant output crept for 243 ns at slow_cold after a change from transmit, while
       VBODY refilled.
     - minor
     - The boosted TX shunt holds tx_i firmly, so the off level no longer follows VBODY.
       The switching bench also gives the time to 20 dB under the on level.
     - tswitch (turn_off_ns, turn_off_20db_ns) at every corner
   * - 41
     - A tone at tx reached ant only 19.3 dB down in isolate at slow_cold.
     - serious
     - The boosted TX shunt gives about 30 dB from ant to tx in receive on the core
       alone. Power-down's own isolation rows come with the power-down mode.
     - core (isolation antenna to TX in agreement); the power-down rows when built
   * - 42
     - A change from receive to transmit with 14 dBm at tx put 2.01 to 2.07 V across the
       TX shunt.
     - serious
     - Not changed here. The rating for switching under power comes with the power-down
       work, whose bench times every change.
     - pending in signoff/pending
   * - 43
     - The crossing, mismatch, loss-budget and S-parameter records described an earlier
       design.
     - minor
     - make sparams now includes hot_crossing. The records are rerun on the boosted design
       where their pages say so.
     - make crossings, make mismatch, make loss-budget, make sparams
   * - 44
     - AC analyses cannot see VG, because no node rises above VDD at the operating point.
     - fatal
     - il and iso run five tones across the band in transient with VG laid at 2.15 V
       through a switch until 40 ns (an .ic at first, dropped when the operating point
       failed at slow_cold) and the pump running, and give no figure when VG leaves 2.145
       to 2.40 V while the tones are read. p1db and tswitch lay VG the same way. The
       function bench starts from 0 V, because its row is the whole circuit from
       power-up, and prints VG and VBODY in its windows. The core bench and the model
       keep AC with their gate sources at 2.15 V.
     - il, iso, p1db, tswitch, function, core, model
   * - 45
     - A 2.0 V window edge missed the 1.5 dB aim, and 4 pC on 20 pF dipped VG 0.2 V.
     - serious
     - C_VG is 40 pF. The resized core's compensation draws about 0.36 pC, so a change
       draws about 2.6 pC besides the drivers' 0.2 pC.
     - boost (vg_steady_low, vg_after_change)
   * - 46
     - In power-down the TX shunt loses its drive.
     - serious
     - Belongs to the power-down mode, which is not built yet.
     - pending in signoff/pending
   * - 47
     - Both series gates crossing VG/2 together at fast_hot join tx to rx.
     - minor
     - boost_driver delays every turn-on by an RC of about 2 ns and lets every turn-off
       through at once. The lag is 1.9 ns at fast_hot with VG at 2.40 V in the driver's
       own runs. tswitch prints the lower of the two series gates over ant_i at every
       change.
     - tswitch (series_overlap_v)
   * - 48
     - A two-bit SP3T mode passes through a third throw.
     - minor
     - Belongs to the SP3T variant.
     - the SP3T's logic bench, when built
   * - 49
     - The function bench read its tones at 12 µs, before VBODY had settled at
       slow_cold.
     - serious
     - The tones run from 20 µs, and transmit bursts every 2 µs from 4 µs give the time
       from power-up to the loss within 0.1 dB of its settled value.
     - function (loss_settle_us) at every corner
   * - 50
     - Before the reference has started, the comparator has no bias, and a pump that
       runs then climbs towards twice VDD (3.3 V at ff, 85 C, 1.98 V in the reviewer's
       deck), which overstresses the on arms.
     - serious
     - The boost bench judges VG over the whole power-up (vg_steady_high) and every
       device of gate_boost, the drivers and the core.
     - boost at every corner
   * - 51
     - In power-down, a TX shunt held on VG with its body at 0 V would see 2.15 to 2.40 V
       from gate to body, and the threshold would fall with the reference off.
     - serious
     - Belongs to the power-down mode. Its boosted bodies should go to the held VB
       instead of 0 V there.
     - the power-down rows, when built
   * - 52
     - The stress row judged only gate_boost and the drivers, while an arm's gate can
       reach VG before VBODY rises at power-up.
     - serious
     - The boost bench also judges every device of the switch core over power-up, steady
       transmit and every change (core_device_voltage).
     - boost at every corner
   * - 53
     - 4 pC on 35.4 pF of C_VG at the low capacitor corner dips VG to 2.037 V.
     - serious
     - The resized core draws about 2.6 pC a change, and the drivers 0.2 pC.
     - boost (vg_after_change) at every corner
   * - 54
     - The pump's strength spreads about five times over the corners, so its overshoot
       depends on a loop delay that the plan did not budget.
     - serious
     - gate_boost has a fast start-up mode and a weak regulating mode. Its maximum in
       regulation is judged at every corner.
     - boost (vg_steady_high, vg_ripple)
   * - 55
     - The PTAT term comes from the untrimmed reference.
     - serious
     - Not changed. The term is a ratio of resistors of one kind times a PTAT voltage, so
       process moves it little; mismatch of it was not run.
     - not covered; stated in doc/gate_boost.rst
   * - 56
     - At the DC operating point a ring oscillator draws tens of µA.
     - serious
     - idd already averages the supply current over 5 µs windows of a transient.
     - idd at tt
   * - 57
     - An .ic start hides a rail that regulates below its window.
     - minor
     - The benches that lay VG at 2.15 V give no figure when VG leaves its window, and the boost bench
       judges the rail from power-up at every corner.
     - il, iso, boost
   * - 58
     - The longest runs have no CPU estimate.
     - minor
     - The run times of the CI run are given in the README.
     - CI wall time

Review of the bias start-up hold and the gate rail's reference
---------------------------------------------------------------

The change that holds VB at 0 V until the buffer has its bias, starts the reference during
the supply ramp, refers the gate rail to vset and precharges VG through a native follower was
reviewed from the specification and the changed design page of the gate rail, with hand
estimates and no simulation. Findings 59 to 69 are that review's, and finding 70 came
from a later run of the phase-margin bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 59
     - After the supply is removed for a few µs and returns, VG still holds about 2.2 V on
       its 40 pF (the divider discharges it in about 240 µs), while the hold keeps VB at
       0 V until the bias returns, so an on arm driven from VG sees about 2.2 V from gate
       to channel for 1.5 to 6 µs. A dip that stops the reference does the same.
     - critical
     - Open. The drivers must turn the VG arms off while the hold is active, or VG must be
       discharged or bounded by VB. This belongs with the power-down mode, which has to
       sequence VG against VB anyway.
     - not covered; no bench removes and restores the supply
   * - 60
     - Nothing bounds VG - VB during power-up. The precharge brings VG within 0.15 to
       0.3 V of VDD while VB is held at 0 V, and the boost bench reads VG only from 12 µs
       and powers up in transmit only.
     - serious
     - Open. The largest VG - VB and VG's maximum before 12 µs should become printed
       figures, with power-up in every mode.
     - boost (core_device_voltage judges every core device over the whole run)
   * - 61
     - A held VB conflicts with a power-down that turns the reference off: VG decays
       slowly while VB falls, and the hold's pull-down then sinks body_bias's pull-up
       current, 12 to 15 µA.
     - serious
     - Open. The power-down mode must key the hold to its enable and sequence VG first.
     - not covered; power-down is not built
   * - 62
     - The ring's starved-stage source nodes float once the enable falls, and one read
       2.34 V across a ring NMOS in the block testbench at fast_hot.
     - serious
     - Open. The macro ties the enable to VDD, so no macro bench toggles it; power-down
       will, and those nodes need a keeper or 5 V devices.
     - not covered
   * - 63
     - boost_device_voltage is still 2.159 V at fast_hot after the stack capacitors.
     - serious
     - Open, in signoff/pending. A slower timer reset took it to 2.0752 V in a copy of the
       project (not adopted); 5 V devices for the gate drive's NANDs and the timer
       inverter are the fix left.
     - boost (boost_device_voltage)
   * - 64
     - The boost bench's 2 ns largest step under Gear integration may miss or damp short
       peaks.
     - minor
     - Open. A step sweep at fast_hot should show that the peaks converge.
     - not covered
   * - 65
     - The reference's live state is found only with gmin at 1e-15 S in the operating
       point at slow_cold, and the start-up kicks carry almost nothing on a 100 µs ramp.
     - serious
     - The transient power-up starts the reference at slow_cold with the default gmin
       (boost bench before the fixture's change, vg_ready 10.03 µs), and the startup bench
       judges a 100 µs ramp at every corner. A dip and restart is not run.
     - startup, boost
   * - 66
     - Referring VG to vset multiplies the buffer's offset by 2.09, about 12 mV at 3 sigma
       against 90 to 105 mV of margin to the window.
     - minor
     - None needed.
     - not covered; no mismatch run of the boost bench
   * - 67
     - The device probe covers gate_boost, the drivers and the switch core, but not
       bias_buffer, bias_ref, trim_dac or body_bias, whose new devices stay inside the
       rails by hand estimate.
     - minor
     - Open.
     - not covered
   * - 68
     - vg_ready has 0.3 µs of margin at slow_cold, and the crossings record predates the
       gate rail.
     - minor
     - Open until make crossings is run on this design.
     - boost at every corner of the configuration
   * - 69
     - The design pages still described VB as the rail's reference and the precharge as
       VDD - 0.3 V.
     - minor
     - Corrected in the gate rail's design page and the README.
     - not applicable
   * - 70
     - The margin was read only with the tester's 100 pF probe, which damps the output
       pole. With vbias_test unloaded fast_hot gave 53.2 degrees.
     - minor
     - Nulling resistor 43 kohm, 61.2 degrees.
     - pm, both loads, every corner
