# arundo-switch

arundo-switch is a 2.4 GHz series-shunt single-pole double-throw transmit/receive switch, built as a SKY130 hard macro. It lets one antenna serve the transmitter and the low-noise amplifier of a Bluetooth or Zigbee radio. Two 1000 µm nfet_01v8 series arms join the antenna to tx or rx, and two 300 µm shunt arms ground the unused side. Every arm sits in its own deep n-well, and its gate and body float behind res_high_po resistors. The body of an on arm is driven to the RF node bias, so its threshold carries no body effect, and the body of an off arm is driven to 0 V. A trimmed bias generator (beta-multiplier reference, 4-bit mirror DAC, two-stage Miller buffer) holds the RF nodes behind the MIM DC blocks at 0.80 V.

```
     tx_en rx_en                         trim[3:0]
       |     |                               |
  +----v-----v---+    +-----------+   +------v-----+   +-------------+
  | arundo_ctrl  |    | bias_ref  |-->| trim_dac   |-->| bias_buffer |--+-- VB --/\/\ R_T -- vbias_test
  | (kit cells)  |    | start-up  |-->|------------|-->| (ibias)     |  |
  +------+-------+    +-----------+   +------------+   +-------------+  +--/\/\ R_RES --+-- VBODY (C_BODY)
         | arm enables (active low)                                                      |
  +------v--------------------------------------------------------------+                |
  | arm_driver x4 gate (0 or VDD)   arm_driver x3 body (0 or VBODY) <----+----------------+
  +------+--------------------------------------------------------------+
         | through R_G and R_BODY inside switch_core
  tx o--||--tx_i--[series TX]--ant_i--[series RX]--rx_i--||--+--o rx
      C_DC   |                   |                     C_DC  |
        [shunt TX]             C_DC                      [shunt RX] (source 0 V)
             |                   o ant                       |
           C_SH                                             vss
             |          ant_i, tx_i, rx_i and the TX shunt's bottom are fed from VB through R_B
            vss
```

## Results

Every figure below comes from the schematic (the leaf netlists with the kit's models, junction areas and the top level's wire-load estimates), in the CI run of `signoff run signoff/arundo.toml` on commit 263485e, which ended in SIGNOFF OPEN. None comes from an extracted layout or from the model, which are not built yet. The columns ss_res_low and ff_res_high are the crossings of passives against transistors (ss with res and cap low, ff with res and cap high, 1.62 V, 27 C).

| Row | Limit | tt | slow_cold | fast_hot | ss_res_low | ff_res_high | Bench |
|---|---|---|---|---|---|---|---|
| whole macro from power-up, worst tone loss | at most 1.8 dB | 0.92 | 1.44 | 0.85 | 1.57 | 1.06 | function |
| insertion loss TX to antenna, 2.4 to 2.5 GHz (dB) | at most 1.8 dB | 0.87 | 1.29 | 0.81 | 1.42 | 1.01 | il |
| insertion loss antenna to RX, 2.4 to 2.5 GHz (dB) | at most 1.8 dB | 0.92 | 1.36 | 0.86 | 1.50 | 1.06 | il |
| isolation TX to RX, transmit (dB) | at least 25 dB (30 stretch) | 40.3 | 40.3 | 39.4 | 39.1 | 41.3 | iso |
| input P1dB at 2.45 GHz, 1.62 V (dBm) | at least 10 dBm | above 18 | above 18 | above 18 | above 18 | above 18 | p1db |
| switching time, worst of four mode changes (ns) | at most 50 ns | 9.5 | 19.7 | 8.3 | 16.4 | 14.0 | tswitch |
| bias after trim, 27 C, 1.62 V (V) | 0.776 to 0.824 V | 0.798 | 0.794 | 0.803 | 0.797 | 0.801 | trim |
| buffer phase margin (degrees) | at least 55 | 75.9 | 80.4 | 73.1 | 75.7 | 75.4 | pm |
| start-up, worst of a 1 us and a 100 us ramp (us) | at most 20 us | 4.4 | 5.6 | 4.5 | 4.3 | 5.2 | startup |
| static supply current, worst mode (uA) | at most 60 uA at tt | 23.0 | | | | | idd |

| Trim row | Limit | Result |
|---|---|---|
| bias after trim, 20 mismatch samples at each of tt, slow_cold and fast_hot | 0.776 to 0.824 V | 0.791 to 0.808 V |
| untrimmed bias inside the trim range, least margin | at least 0% | 12.7% (slow_cold, sample 13); 16.2% and 15.7% at the crossings |
| drift of the trimmed bias from -40 to 85 C | reported | +4.1% to +5.0% of 0.80 V (about 0.3 mV/K) |

Outside CI, every row was met at the four crossings of supply and temperature (ss and ff at 1.62 V and 85 C, and at 1.98 V and -40 C), with insertion loss at most 1.28 dB and isolation at least 37.0 dB, in `make crossings` on commit 2590835 (doc/crossings.rst). Over 200 mismatch samples at each of tt, slow_cold and fast_hot, the trimmed bias lay within 0.791 to 0.809 V and the untrimmed bias at least 10.2% inside the trim range, in `make mismatch` on commit c8c6a4e (doc/mismatch.rst).

P1dB was not reached: the gain moved by less than 0.3 dB from 0 to 18 dBm, the highest step, at every corner. Up to 18 dBm the off RX series arm sees 2.25 V drain to source and the off TX shunt 2.4 to 2.7 V, over the 1.8 V rating of nfet_01v8. At a mode change VBODY dips 26 to 31 mV. The design review and its results are in doc/design_review.rst, and each design failure met on the way has a note in doc/notes.

## Use

| Command | What it does |
|---|---|
| `make` | builds the leaf netlists from the xschem schematics and the decode logic from its SystemVerilog (Yosys to sky130_fd_sc_hd, then a SPICE subcircuit of kit cells), and runs the function bench at the typical corner |
| `make loss-budget` | runs il at every corner and splits the worst loss into the share of each element of the extracted switch core and the top level, one element made ideal at a time (doc/loss_budget.rst) |
| `make check` | runs the project's own tests (`tclsh tests/run.tcl`) and then `signoff run signoff/arundo.toml` |
| `make layout` | draws the switch core with the kit's Magic device generators into build/layout (switch_core.mag with its generated cells, and a GDS copy) |
| `make crossings` | runs every bench once at the four crossings of supply and temperature that the configuration leaves out, and writes doc/crossings.rst; `JOBS` (default 2) bounds the parallel runs |
| `make mismatch` | runs the trim bench over 200 fixed-seed mismatch samples at tt, slow_cold and fast_hot, and writes doc/mismatch.rst; `SAMPLES` and `MISMATCH_CORNERS` make a reduced run, which the page marks as such |

The project needs the `signoff` command, the sign-off tool of these machines, together with ngspice, xschem, Yosys, Tcl and the sky130A PDK under `$PDK_ROOT`. A run is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. While rows or parts stand in `signoff/pending` it ends in `SIGNOFF OPEN`.

## Ports

| Port | Direction | Function |
|---|---|---|
| ant | RF | antenna, 50 ohm, DC blocked on chip |
| tx | RF in | from the power amplifier, 50 ohm, DC blocked |
| rx | RF out | to the low-noise amplifier, 50 ohm; grounded by the RX shunt in transmit and isolate modes, so the amplifier's input must be AC coupled or tolerate 0 V |
| tx_en, rx_en | input | mode request, CMOS levels of vdd |
| trim[3:0] | input | bias trim code, CMOS levels; code 8 is the untrimmed default, and VB falls as the code rises |
| vbias_test | analog out | VB through 20 kohm, for the trim procedure |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

| tx_en | rx_en | Mode | Series TX | Series RX | Shunt TX | Shunt RX |
|---|---|---|---|---|---|---|
| 1 | 0 | transmit | on | off | off | on |
| 0 | 1 | receive | off | on | on | off |
| 0 | 0 | isolate | off | off | on | on |
| 1 | 1 | isolate | off | off | on | on |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols; they are typed out from device tables by the scripts in xschem/generators, which are committed beside them |
| layout/ | the switch core's layout script (Magic Tcl) |
| spice/ | the top level (arundo_switch, and arundo_switch_open with the buffer's loop open) and the wire-load estimates |
| rtl/ | the mode decode, arundo_ctrl.sv |
| scripts/ | the logic synthesis script, the netlist-to-SPICE generator and the tone measurements |
| benches/ | one ngspice deck or command for each bench, and the trim search that every bench runs first |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the project's own tests of its measurement and record code, and the planted faults in tests/faults |
| doc/ | the design review table, a note on each design failure, and the crossing and mismatch records that `make crossings` and `make mismatch` write |

## Verification

Every bench runs the whole macro, with the decode logic as the kit's transistors and the bias made by its own blocks. Before its own analysis each bench tries every trim code at 27 C and 1.62 V, keeps the code nearest to 0.80 V on vbias_test, prints the code, VB and I_REF, and returns to its corner. It gives no figure when VB lies outside 0.5 to 1.1 V or I_REF is under half its nominal 0.95 µA. RF ports are driven and loaded through 50 ohm, and control pins through 1 kohm with 1 ns edges.

| Bench | Kind | Figures |
|---|---|---|
| function | transient from a 1 µs supply ramp; -10 dBm tone at tx from 8.0 µs, mode change to receive at 8.1 µs with the tone at ant | worst_loss_db |
| il | AC, 2.4 to 2.5 GHz, each mode | tx_loss_db, rx_loss_db |
| iso | AC, 2.4 to 2.5 GHz, transmit | isolation_db |
| p1db | transient at 2.45 GHz in 40 ns steps of available power (0 dBm, then 10 to 26 dBm by 1 dB), time steps of at most 2 ps, about 361 000 points. Gain is taken over the last 20 ns of each step and P1dB is interpolated between steps, with no figure unless the gain has dropped 1 dB. The largest device voltage is given over the 10 dBm step and up to P1dB, with the input power where it first reaches 1.98 V | p1db_dbm, device_10dbm_v, device_p1db_v, safe_input_dbm |
| tswitch | transient with the tone on; isolate to transmit, receive to transmit, isolate to receive, transmit to receive; final value from 395 to 495 ns after each edge, which must move under 0.05 dB | switch_time_ns |
| trim | Tcl command: all codes in one ngspice process, range, picked code, drift from -40 to 85 C | vbias_v, range_margin_pct, drift_pct |
| pm | AC, loop broken at the buffer's inverting input | phase_margin_deg |
| startup | transients from 1 µs and 100 µs supply ramps, time from the supply at 90% to VB within 3% of the corner's live trimmed value | bias_ready_us |
| idd | transient, transmit then receive | idd_ua |

The crossings of supply and temperature (ss and ff at 1.62 V and 85 C, and at 1.98 V and -40 C) are outside CI. `make crossings` runs every bench there once through a configuration, written under build/, that includes signoff/arundo.toml and adds those corners. The longer mismatch sweep of the trim bench is `make mismatch`. Both pages name the commit and the date of the run that wrote them.

The planted circuit fault dac_load_length (tests/faults/dac_load_length.patch) types trim_dac's load resistor 285 um long in place of 385 um. The set voltage then falls further than the trim code can correct, and `signoff run` requires the bias_trim row to fail with it at every corner.

Insertion loss and isolation are specified on extracted transistors. The macro's benches still simulate the switch core's schematic, and the layout stands in `signoff/pending` until they move to the extraction.

## Switch core layout

The switch core is drawn by layout/switch_core.tcl (doc/switch_core.png, rendered by doc/render_layout.py). Each arm sits in its own deep n-well with a p-well tap ring (the body) and an n-well ring (its dnw net), and the TX and RX arms, buses and DC blocks are mirrored about the ant spine. The MIM units lie in a grid below the arms, the gate, body, bias and compensation resistors in a band above them, and a substrate ring carries vss, the only substrate tap. Every port and the nets that the benches probe (ant_i, tx_i, rx_i, sh_b, gate_* and body_*) are labelled on metal in the top cell. The series and shunt finger counts are set at the top of the script, or by SERIES_NF and SHUNT_NF as for the schematic generator.

signoff/arundo_core.toml checks the core alone with the core bench (benches/core.sp), which drives it at the levels of the arm drivers and the bias buffer through their source impedances. The figures below come from `signoff run signoff/arundo_core.toml` and `signoff sim signoff/arundo_core.toml core --corner X --schematic` on commit a92183e (24 December 2026), which ended in SIGNOFF OPEN with drc, lvs, pex and the layout fault passing.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core insertion loss, extraction (dB) | at most 1.8 dB | 1.28 | 2.02 | 1.24 |
| core insertion loss, schematic (dB) | | 0.72 | 1.39 | 0.67 |

| Layout figure | Value |
|---|---|
| switch_core.area_um2 | 48 735 |
| switch_core.wiring_fF | 4 004 |

The extracted loss exceeds the limit at slow_cold. The reasons are given in doc/notes/core_extracted_loss.rst.
