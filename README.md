# arundo-switch

arundo-switch is a 2.4 GHz series-shunt single-pole double-throw transmit/receive switch, built as a SKY130 hard macro. It lets one antenna serve the transmitter and the low-noise amplifier of a Bluetooth or Zigbee radio. Two 500 µm nfet_01v8 series arms join the antenna to tx or rx, and two 300 µm shunt arms ground the unused side. Every arm sits in its own deep n-well, and its gate and body float behind res_high_po resistors. A trimmed bias generator (beta-multiplier reference, 4-bit mirror DAC, two-stage Miller buffer) holds the RF nodes behind the MIM DC blocks at 0.80 V.

The series arms and the TX shunt are driven from VG, a rail of about 2.25 V that the charge pump gate_boost makes from the supply, through level-shifting drivers of 5 V devices (boost_driver). An on arm therefore keeps about 1.4 V of gate-source voltage at 1.62 V supply, where it had 0.82 V with its gate at VDD. The RX shunt's source sits at 0 V, so it keeps its driver on VDD. The regulation compares a divider of VG with vset, the set point that the bias buffer copies onto VB, and a PTAT current from the reference cancels its fall with temperature (doc/gate_boost.rst).

The body of an off arm is driven to 0 V, so its junctions are reverse biased by the RF node bias. The body of an on arm is driven to VBODY, one source-gate voltage of a weak-inversion pfet_01v8_lvt diode above that bias, so the on arm runs with forward body bias and a lower threshold.

```
     tx_en rx_en                         trim[3:0]
       |     |                               |
  +----v-----v---+    +-----------+   +------v-----+   +-------------+
  | arundo_ctrl  |    | bias_ref  |-->| trim_dac   |-->| bias_buffer |--+-- VB --/\/\ R_T -- vbias_test
  | (kit cells)  |    | start-up  |-->|------------|-->| (ibias)     |  |
  +------+-------+    +-----+-----+   +------------+   +-------------+  +--[body_bias]--+-- VBODY (C_BODY)
         |                  | iptat                                     |               |
         |            +-----v------+                                    |               |
         |            | gate_boost |<-----------------------------------+               |
         |            +-----+------+-- VG (C_VG)                                        |
         | arm enables      |                                                           |
  +------v------------------v-------------------------------------------+               |
  | boost_driver x3 gate (0 or VG)   arm_driver rx shunt gate (0 or VDD) |               |
  | arm_driver x3 body (0 or VBODY) <------------------------------------+---------------+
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

The figures below come from the clean-clone `.ci/run` of commit 3871fc0 (a fresh clone with an empty home, 26 December 2026), which ended in SIGNOFF PASS for arundo_core.toml and SIGNOFF OPEN for arundo.toml, whose only failed rows are the two device-voltage rows that stand in signoff/pending, after 106 minutes 35 seconds on this machine's eight cores. Its four planted faults were caught. The locked row's figure, phase_margin_deg, is the lower of the two phase margins. The switch core is the reduced netlist of its drawn layout's resistance and capacitance extraction, and every other block is its schematic, with the kit's models, junction areas and the top level's wire-load estimates. slow_hot is ss at 1.62 V and 85 C with res and cap high, and hot_crossing the same with res and cap low. ss_res_low and ff_res_high cross passives against transistors (1.62 V, 27 C). The loss, isolation, compression and switching benches lay the gate rail at 2.15 V, the low edge of its window, through a switch until 40 ns and let the pump regulate from there; they read 0.002 to 0.004 dB more loss than the earlier start by an .ic (doc/gate_boost.rst). The function and boost benches start the whole macro from a supply ramp.

| Row | Limit | tt | slow_cold | fast_hot | slow_hot | hot_crossing | ss_res_low | ff_res_high | Bench | Netlist | Run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| whole macro from power-up, worst tone loss (dB) | at most 1.8 (design target 1.55) | 1.19 | 1.18 | 1.23 | 1.25 | 1.32 | 1.28 | 1.11 | function | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| power-up to the transmit loss within 0.1 dB of its reading at 20 µs (µs, in steps of 2 µs) | reported | 3.1 | 7.1 | 3.1 | 5.1 | 5.1 | 5.1 | 5.1 | function | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| insertion loss TX to antenna, 2.4 to 2.5 GHz (dB) | at most 1.8 (design target 1.5) | 1.13 | 1.10 | 1.17 | 1.17 | 1.23 | 1.20 | 1.05 | il | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| insertion loss antenna to RX, 2.4 to 2.5 GHz (dB) | at most 1.8 (design target 1.5) | 1.22 | 1.20 | 1.26 | 1.27 | 1.33 | 1.30 | 1.14 | il | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| isolation TX to RX, transmit (dB) | at least 25 (30 stretch) | 36.6 | 36.4 | 36.4 | 35.0 | 35.1 | 35.7 | 37.2 | iso | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| input P1dB at 2.45 GHz, 1.62 V (dBm) | at least 10 | 22.3 | 22.5 | 22.8 | 22.8 | 22.9 | 22.8 | 22.3 | p1db | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| control edge to an output within 0.5 dB of its final level, turning on (ns) | at most 50 | 14.1 | 19.0 | 12.0 | 18.2 | 15.3 | 15.3 | 16.1 | tswitch | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| the same, an output turning off (ns) | at most 50 (own row) | 18.2 | 23.1 | 14.1 | 22.7 | 17.4 | 16.9 | 25.1 | tswitch | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| VG, lowest over 2 µs of steady transmit from 11 µs after power-up (V) | at least 2.15 (own row) | 2.2815 | 2.2112 | 2.3252 | 2.2205 | 2.2366 | 2.2483 | 2.2632 | boost | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| VG, highest over the same window (V) | at most 2.40 (own row) | 2.2959 | 2.2350 | 2.3395 | 2.2385 | 2.2483 | 2.2589 | 2.2812 | boost | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| VG ripple peak to peak in that window (mV) | at most 20 at tt (own row) | 14.44 | 23.84 | 14.31 | 17.93 | 11.70 | 10.58 | 17.98 | boost | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| VG 100 ns after a mode change, lowest of six (V) | at least 2.05 (own row) | 2.2169 | 2.1673 | 2.2542 | 2.1714 | 2.1688 | 2.1804 | 2.2082 | boost | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| supply at 90% to VG in its window for good (µs) | at most 10 (own row) | 5.519 | 9.703 | 3.942 | 7.769 | 5.628 | 6.070 | 7.075 | boost | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| largest voltage across a 1.8 V device of gate_boost and the drivers (V) | at most 1.98 (own row, judged at fast_hot) | 1.9582 | 1.7609 | 2.1618 | 1.7410 | 1.7818 | 1.7809 | 1.7445 | boost | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| largest voltage across a switch core device, no RF (V) | at most 1.98 (own row) | 1.8019 | 1.6224 | 1.9816 | 1.6223 | 1.6229 | 1.6230 | 1.6216 | boost | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| supply ramp to VB within 3% and vbody within 10 mV (µs) | at most 20 | 8.4 | 15.7 | 5.4 | 10.7 | 7.3 | 8.2 | 10.6 | startup | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| bias buffer phase margin, vbias_test unloaded, worst of the three modes (degrees) | at least 55 | 80.6 | 106.4 | 61.2 | 78.7 | 76.8 | 87.9 | 81.8 | pm | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| the same with the trim procedure's 100 pF probe on vbias_test (degrees) | at least 55 | 81.1 | 104.4 | 66.6 | 79.1 | 77.9 | 87.6 | 82.1 | pm | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| model loss against transistors, worst over the band and both modes (dB) | at most 0.3 | 0.0058 | 0.0071 | 0.0051 | 0.0080 | 0.0080 | 0.0074 | 0.0043 | model | switch core reduced from its extraction, and the branch model in its place | clean-clone CI run of commit 3871fc0 |

The rows boost_device_voltage and core_device_voltage are missed at fast_hot and stand in signoff/pending. At 1.98 V and fast devices the 1.8 V logic of gate_boost and the drivers is kicked 20 to 100 mV past its rails at its edges, and the timer inverter's output fast_n dips to -0.19 V when the timer is reset (2.1618 V from the body to the gate of the fast-mode switch, whose gate is fast_n). As the RX shunt turns off, its arm_driver's output rises to 2.0016 V at the decode's edge, and 1.6 mV of that reaches the shunt's gate through R_G (1.9816 V); a slower driver input did not change it, so the current comes from another net, most likely by coupling in the extracted core, and the path is not found yet. The switching bench reads the same kick as its device_switching_v of 1.983 V at fast_hot. At the other corners the core's devices see at most the supply (1.62 to 1.80 V) and gate_boost's at most 1.958 V (tt). The loss, isolation and function rows are met everywhere with wide margin: the worst loss is 1.33 dB at hot_crossing, against 1.77 dB before the gate rail.

The same CI run gives the device voltages of the compression bench, each read over the last 100 ns of a held power. The largest voltage across any terminal pair of the off arms and the on arm's gate is 1.36 to 1.42 V at 10 dBm with VG held at 2.15 V, the low edge of its window, and 3.41 to 3.79 V up to P1dB, and it first reaches 1.98 V, the top of the supply range, at 16.23 to 16.42 dBm of available input power. In regulation the on series arm's gate-to-channel voltage is higher by VG - 2.15 V. Over the mode changes of the switching bench, with its -10 dBm tone, the largest device voltage is 1.62 to 1.983 V, the gate drive itself.

| Logic row | Limit | Result | Bench | Netlist | Run |
|---|---|---|---|---|---|
| failed checks of the self-checking testbench (RTL, and gate netlist at tt, ss and ff) | at most 0 | 0 of 2880 | logic | RTL, and the Yosys gate netlist with Liberty delays | clean-clone CI run of commit 3871fc0 |
| unknown outputs after power-up | at most 0 | 0 | logic | RTL, and the Yosys gate netlist with Liberty delays | clean-clone CI run of commit 3871fc0 |
| worst slack at the slow corner, 5% derate (ns) | at least 0 | 1.156 | flow | routed block with its extracted parasitics | clean-clone CI run of commit 3871fc0 |
| worst slack at the fast corner, 5% derate (ns) | at least 0 | 0.308 | flow | routed block with its extracted parasitics | clean-clone CI run of commit 3871fc0 |
| routing, DRC and antenna violations | at most 0 | 0 | flow | routed block | clean-clone CI run of commit 3871fc0 |

| Trim row | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| bias after trim, nominal part at each corner (CI) | 0.776 to 0.824 V | 0.796 (hot_crossing) to 0.804 V (fast_hot) | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| bias after trim, 20 mismatch samples at each of tt, slow_cold and fast_hot (CI) | 0.776 to 0.824 V | 0.791 to 0.809 V | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| untrimmed bias inside the trim range, least margin (CI, 20 samples) | at least 0% | 11.2% (slow_cold, sample 20); 14.9% and 16.0% at ss_res_low and ff_res_high | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |
| drift of the trimmed bias from -40 to 85 C | reported | -12.9% to -13.3% of 0.80 V (about -0.84 mV/K) | switch core reduced from its extraction with wire resistance, the rest schematic | clean-clone CI run of commit 3871fc0 |

Outside CI, `make mismatch` on commit 2218b0c ran the trim bench over 200 samples at each of tt, slow_cold and fast_hot (doc/mismatch.rst), with the capacitance-only core and the reference's earlier temperature slope. Every sample met its rows: the trimmed bias lay within 0.790 to 0.809 V, and the untrimmed bias at least 9.1% inside the trim range. It was not run again on the present design. `make trim` on commit aa0dc1d ran the production trim procedure on the nominal part and 20 samples at every corner of the configuration in about 5 minutes with three runs in parallel. The untrimmed spread lay inside the trim range with at least 10.4% of margin, and the 147 trimmed parts read 0.792 to 0.809 V (doc/datasheet.rst). None of these records, nor `make crossings` and `make loss-budget`, was run again on the design with the gate rail. `make crossings` on commit 4aeaaae ran every bench at ss with res and cap low at 1.62 V and 85 C, ff at 1.62 V and 85 C, and ss and ff at 1.98 V and -40 C (doc/crossings.rst), on the capacitance-only core. The first of them is now the hot_crossing corner of the configuration, where every row holds. The other three were not run again on the wired core or with the falling VB.

The plan aims the whole macro at 1.6 dB at its worst corner and the core alone at 1.10 dB and 35 dB of isolation at slow_cold, with wire resistance. With the gate rail the macro gives 1.33 dB antenna to RX at hot_crossing and the core alone 1.11 dB and 36.1 dB at slow_cold (its gate sources at 2.15 V), so the macro's aim is met and the core's is missed by 0.01 dB. doc/loss_budget.rst splits the worst loss and the least isolation into the share of each element, on the core before the gate rail, and doc/notes/wired_core_loss.rst records how the core was drawn again.

## Plots

`make plots` ran on commit fa5592f (scripts/plots.tcl runs the benches, doc/plots.py draws), with the Touchstone files of `make sparams` on commit aa0dc1d, whose model and netlists are the same. Its figures come from the switch core reduced from its wired extraction and the rest schematic, except the S-parameters, which come from the branch model. The compression, switching, trim and S-parameter plots show the design before the gate rail (gates at VDD, 140-finger series arms); `make plots` was not run again on the present design, so those plots are older than every figure in the tables; `make sparams` ran on commit 5200f9b at all seven corners (doc/datasheet.rst), but its files were not drawn. The layout picture was rendered again by doc/render_layout.py from the layout of `make layout` on commit 56081cc.

| Plot | Contents | Run |
|---|---|---|
| doc/compression.png | gain TX to antenna against available input power at 2.45 GHz and 1.62 V in transmit mode, P1dB marked, at tt, slow_cold and fast_hot | `signoff sim signoff/arundo.toml p1db trim --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/plots/corners` |
| doc/switching.png | output envelope of the slowest mode change that turns an output on at tt (receive to transmit, 8.0 ns) against the 0.5 dB window | `signoff sim signoff/arundo.toml tswitch --corner tt -j 1 --out build/plots/tswitch` |
| doc/trim_staircase.png | vbias_test at every trim code at 27 C and 1.62 V, with 0.80 V and the 0.776 to 0.824 V band, at tt, slow_cold and fast_hot | the trim runs of the first command above |
| doc/sparameters.png | insertion loss (TX to antenna in transmit, antenna to RX in receive) and isolation (TX to RX in transmit) from 0.1 to 6 GHz at tt, slow_cold and fast_hot | the Touchstone files of `make sparams` |
| doc/switch_core.png | the switch core's layout | doc/render_layout.py on the layout of `make layout` |

## Use

| Command | What it does |
|---|---|
| `make` | builds the leaf netlists from the xschem schematics, the decode logic from its SystemVerilog (Yosys to sky130_fd_sc_hd, then a SPICE subcircuit of kit cells) and the switch core's layout and extraction, and runs the function bench at the typical corner |
| `make layout` | draws the switch core with the kit's Magic device generators into build/layout (switch_core.mag with its generated cells, and a GDS copy) |
| `make extract` | extracts the drawn core with its wire resistance (`signoff extract`) and reduces it to the netlist that the macro's benches simulate (scripts/reduce_core.tcl), build/extracted/switch_core_reduced.spice, printing the wire resistance of every RF path |
| `make model` | compiles the switch arm's Verilog-A branch model (model/switch_arm.va) with OpenVAF into build/model |
| `make check` | runs the project's own tests (`tclsh tests/run.tcl`), then `signoff run signoff/arundo_core.toml` and `signoff run signoff/arundo.toml` |
| `make flow` | takes the decode logic through the stock OpenROAD flow into build/flow (scripts/flow.tcl) and prints its slack at the slow and fast corners and the routed block's violations, as the flow bench does; `FLOW_CORES` (default 2) sets the flow's cores |
| `make logic-bench` | runs the logic bench outside signoff and leaves its logs in build/logic/bench |
| `make loss-budget` | runs il and iso at every corner and splits the worst loss and the least isolation into the share of each element of the reduced switch core and the top level, its wires included, one element made ideal at a time (doc/loss_budget.rst) |
| `make crossings` | runs every bench once at four crossings of supply, temperature and passives that the configuration leaves out, and writes doc/crossings.rst; `JOBS` (default 2) bounds the parallel runs |
| `make sparams` | runs the model bench at every corner of the configuration and writes the macro's three-port S-parameters from 0.1 to 6 GHz for transmit, receive and isolate modes into build/sparams (Touchstone, ports 1 ant, 2 tx, 3 rx), with the model's error against the extracted core over the band and over the sweep in summary.txt |
| `make trim` | runs the production trim procedure (scripts/trim.tcl) through `signoff sim` at every corner of the configuration, on the nominal part and `TRIM_SAMPLES` (default 20, and 0 or at least 2, as `signoff sim` takes) mismatch samples each. It prints the untrimmed spread against the trim range at each corner, then the trimmed readings, keeps the report in build/trim/report.txt, and fails when the spread leaves the trim range, a trimmed bias misses the specification's limit or a run fails |
| `make plots` | draws the datasheet's plots in doc/ (doc/plots.py) from its own runs of the p1db and trim benches at tt, slow_cold and fast_hot and of the tswitch bench at tt, and from the Touchstone files of `make sparams`, which must be run first; without them it draws the rest and fails. It renders the layout picture again too |
| `make mismatch` | runs the trim bench over 200 fixed-seed mismatch samples at tt, slow_cold and fast_hot, and writes doc/mismatch.rst; `SAMPLES` and `MISMATCH_CORNERS` make a reduced run, which the page marks as such |

The project needs the `signoff` command, the sign-off tool of these machines, together with ngspice, xschem, Magic, Yosys, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Tcl and the sky130A PDK under `$PDK_ROOT`. `make plots` installs matplotlib from PyPI with pip into a virtual environment under build/venv on its first run, and needs `$PYTHON_EXE` with the klayout module for the layout picture. A run is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. It ends in `SIGNOFF OPEN` while a row that failed stands in `signoff/pending`.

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
| xschem/ | leaf schematics and symbols, edited in xschem; `make netlists` writes their SPICE into build/xschem |
| layout/ | the switch core's layout script (Magic Tcl) |
| model/ | the Verilog-A branch model of one switch arm |
| spice/ | the top level (arundo_switch, and arundo_switch_open with the buffer's loop open) and the wire-load estimates of the undrawn top level |
| rtl/ | the mode decode, arundo_ctrl.sv |
| flow/ | the decode's OpenROAD flow configuration for sky130hd (config.mk and the SDC) and the OpenROAD session that reads the final database |
| scripts/ | the production trim procedure and its corner run, the logic synthesis script, the netlist-to-SPICE generator, the flow script of the decode, the finger merge and reduction of the extraction, the tone measurements, and the scripts of the loss budget, crossing and mismatch records |
| benches/ | one ngspice deck or command for each bench, and the trim search that every macro bench runs first |
| signoff/ | the two configurations (the macro, and the switch core alone), the locked limits and the pending list |
| tests/ | the project's own tests of its measurement and record code, and the planted faults in tests/faults |
| doc/ | the datasheet and its plots with doc/plots.py, the design review table, the loss budget, the crossing and mismatch records, the layout pictures of the switch core and the routed decode (rendered by doc/render_layout.py and doc/render_flow.py) and a note on each design failure |

## Switch core layout

The switch core is drawn by layout/switch_core.tcl with the kit's own device generators, as an RF layout whose wires are part of the circuit. Each arm sits in its own deep n-well with a p-well tap ring (the body) and an n-well ring (its dnw net). The two series arms (100 fingers of 5 µm each, in two rows) stand either side of ant_i, each with its source and drain straps on metal 2 doubled by metal 3 and fed from the middle of the array. The shunts (60 fingers in one row) stand outside them. The gate, body, bias and compensation resistors lie in a band above the arms, and a substrate ring carries the substrate tap.

Each DC block is eight MIM units of 30 x 30 µm lying directly under the arm terminal that it feeds. Its bottom plate (metal 3) is on the inner node (ant_i, tx_i, rx_i), so the arms' straps drop onto it, and its top plate (metal 4) is on the port. The ant and tx pins are metal 5 on metal 4 bars under their blocks, at the core's bottom edge. The rx pin sits on the via stack at the RX shunt's drains, and the vss pin on a stacked strap at the RX shunt's sources beside it, so the integrator's ground reaches that shunt directly. C_SH (five units) returns to the same strap along the bottom edge. Every net that the benches probe (ant_i, tx_i, rx_i, sh_b, gate_* and body_*) is labelled on metal in the top cell. The finger counts are set at the top of the script, or by SERIES_NF and SHUNT_NF, and must match the schematic's.

doc/notes/wired_core_loss.rst records why the core was drawn again and how the finger counts were chosen on the wired extraction.

![switch core layout](doc/switch_core.png)

signoff/arundo_core.toml checks the core alone: drc, lvs and pex on the drawn core, and the core bench (benches/core.sp) on Magic's resistance and capacitance extraction (`parasitics = "rc"`), which carries every wire. The bench drives the gates, bodies and bias at the levels of the arm drivers, body_bias and the bias buffer through their source impedances, with 50 ohm RF ports, and gives the loss of both paths and the isolation TX to RX in transmit. In the clean-clone `.ci/run` of commit 56081cc (a fresh clone with an empty home, 25 December 2026) it ended in SIGNOFF PASS with the figures below, and its three planted faults were caught.

| Figure (switch core alone, Magic's extraction with wire resistance, gate sources at 2.15 V, CI run of commit 56081cc) | Limit | tt | slow_cold | fast_hot | hot_crossing |
|---|---|---|---|---|---|
| core insertion loss TX to antenna, transmit (dB) | | 1.041 | 1.011 | 1.098 | 1.142 |
| core insertion loss antenna to RX, receive (dB) | at most 1.8 (worst of both) | 1.136 | 1.106 | 1.195 | 1.249 |
| core isolation TX to RX, transmit (dB) | at least 25 | 36.47 | 36.11 | 36.33 | 34.99 |

| Layout figure | Value |
|---|---|
| switch_core.area_um2 | 58 609 (0.059 mm2) |
| switch_core.wiring_fF | 3 891 |

## Branch model

model/switch_arm.va describes one arm about its bias point for small signals. The channel is a resistance r_ch with a capacitance c_ch across it, the gate meets the channel's ends through c_gd and c_gs, and the drain junction, the source junction and the gate's body capacitance meet at an inner body node that reaches the body pin through r_body. An on arm is mostly its r_ch, and an off arm is its capacitances with the loss of r_body and of the gate and body resistors around it. OpenVAF compiles the model (`make model`), and ngspice loads it with pre_osdi.

The model bench (benches/model.tcl, scripts/model_fit.tcl) takes its parameters at the corner of the run. It simulates the extracted core in transmit, receive and isolate modes, with its gates and bodies driven as in the core bench and VB at 0.80 V, and reads every arm's DC levels. Each arm's transistor, as the extraction gives it, is then driven alone from each of its four pins at 2.45 GHz at those levels. The fit takes r_body from the body pin's admittance, removes the body star from the other pin pairs and reads the channel and the gate capacitances from what is left, so the model is exact at 2.45 GHz. The same core netlist with each transistor replaced by its model gives the model's loss, which is compared with the extraction's across 2.4 to 2.5 GHz in both modes (il_error_db). The bench prints each arm's on-resistance and off capacitance (drain to source with the gate and body floating).

`make sparams` runs the model bench at every corner with SPARAMS_DIR set, and the bench then also writes the three-port S-parameters of each mode from 0.1 to 6 GHz and compares the model's loss with the extraction's over that sweep.

## Decode logic

The mode decode (rtl/arundo_ctrl.sv) is combinational, so the macro has no clock. The flow bench takes it through the stock OpenROAD flow for sky130hd, from the SystemVerilog to a routed and filled block in build/flow, at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The SDC (flow/arundo_ctrl.sdc) times tx_en and rx_en to the four arm enables against a 5 ns virtual clock. The specification allows 50 ns for a mode change and the arms' gate and body settling is budgeted at 35 ns. Of the 15 ns left, the decode and its arm drivers get 5 ns, and 1 ns of that is output delay kept for the drivers. The inputs have 1 ns transitions, each enable drives 0.35 pF (two arm_driver inputs) or 0.18 pF (shunt_rx_n, one input), and a 5% derate applies early and late at both corners.

After the flow, one OpenROAD session reads the final database with the flow's own extracted parasitics, sets the derate again, and fails if a port is untimed. It gives the worst setup and hold slack at each corner, the antenna violations, the unrouted nets and a DRC check of the final block. The script also counts the router's own DRC report. slack_slow_ns and slack_fast_ns are the smaller of the setup and hold slack at each corner, and violations is the larger of the two DRC counts plus the antenna violations and unrouted nets.

| Figure | Limit | Result | Parts |
|---|---|---|---|
| slack_slow_ns (ns) | at least 0 | 1.156 | setup 1.743, hold 1.156 |
| slack_fast_ns (ns) | at least 0 | 0.308 | setup 3.023, hold 0.308 |
| violations | at most 0 | 0 | DRC 0 after routing and 0 on the final block, antenna 0, unrouted 0 |

The figures come from the flow bench in the CI run of commit aa0dc1d, which took 56 s. The routed block holds four gates and six buffers, 119 µm2 with its tap cells, in a 50 x 50 µm die. OpenSTA reports one combinational loop, the interlock of the two series enables, which it breaks for timing. The flow sizes the gates and adds port buffers, so its netlist is not the one that the macro's SPICE benches simulate. Those benches use the project's own Yosys netlist (`make logic`, build/logic/arundo_ctrl.v) as the kit's transistors. The flow's KLayout DRC (`make drc`) was not run, nor its LVS, which fails as installed. The routed block is not yet placed in the macro. The picture below is the block of the same run without its fill and tap cells, rendered by doc/render_flow.py.

![routed decode without its fill and tap cells](doc/arundo_ctrl.png)

## Verification

Every macro bench runs the whole macro, with the decode logic as the kit's transistors, the bias made by its own blocks and the switch core as its extraction. Before its own analysis each bench other than trim tries every trim code at 27 C and 1.62 V, keeps the code nearest to 0.80 V on vbias_test, prints the code, VB and I_REF, and returns to its corner. It gives no figure when VB lies outside 0.5 to 1.1 V or I_REF is under half its nominal 0.95 µA. RF ports are driven and loaded through 50 ohm, and control pins through 1 kohm with 1 ns edges.

The switch core that the macro simulates is a reduction of Magic's resistance extraction of the drawn core, written by `make extract` (scripts/reduce_core.tcl). Magic's own netlist holds about 13 000 wire resistors and one transistor per finger, and an operating point of the macro on it takes over a minute. In the reduced netlist each arm's fingers are merged into one device as scripts/merge_fingers.tcl merges them, and each net is one node. Every extracted capacitor is kept, summed between each pair of nets, and the substrate capacitors stay on the vss port, where Magic places them.

The wiring of the RF nets (ant, ant_i, tx, tx_i, rx, rx_i, sh_b and vss) is kept as a star of lumped resistors on each net. The terminals of a net are its port label, the drain or source fingers of each arm on it, and each MIM group between two RF nets. The bias resistors and the compensation caps, which carry little RF current, sit at the star's centre. An ngspice operating point of Magic's wire resistors alone, with the pieces of each terminal joined by 1 µΩ, gives the resistance between every pair of terminals. The star is fitted to these (exactly for three terminals, by least squares in relative error for more, and split evenly for two). Nets are found by the schematic's instances and the layout's labels, so the script follows a redrawn layout. It leaves the solve and its table of paths in build/extracted/switch_core_reduced_wires.

The paths below come from `make extract` on commit 8e373e3 (the layout of commit a2d8659), run in the work tree on 25 December 2026. A star's arm is the resistance from the net's centre to one terminal. The arms' terminals carry each finger's diffusion and contact resistance as Magic's technology file gives it. Its sheet and contact values, taken as one contact a finger, give about 70 ohm a finger, 0.5 ohm at each end of a series arm and 1.2 ohm at each end of a shunt, while counting every contact cut of a 5 µm finger gives about 16 ohm. A solve with the fingers' contacts shorted would settle the share and was not run. A series arm's straps are solved from label to label with every finger of the arm shorted.

| Net | Terminal | Star arm (ohm) |
|---|---|---|
| ant | pin, Cdc_ant top plates | 0.025, 0.025 |
| ant_i | TX series arm, RX series arm, Cdc_ant bottom plates | 0.952, 0.951, 0.153 |
| tx | pin, Cdc_tx top plates | 0.025, 0.025 |
| tx_i | TX series arm, TX shunt, Cdc_tx bottom plates | 0.910, 1.611, 0.002 |
| rx | pin, RX shunt's drains, Cdc_rx top plates | 0.386, 1.732, 0.117 |
| rx_i | RX series arm, Cdc_rx bottom plates | 0.482, 0.482 |
| sh_b | TX shunt's sources, Csh top plates | 1.805, 1.805 |
| vss | pin, RX shunt's sources, Csh bottom plates | 0.059, 1.683, 1.560 |

| Straps, fingers shorted | Resistance (ohm) |
|---|---|
| TX series arm, tx_i label to ant_i label | 1.90 |
| RX series arm, rx_i label to ant_i label | 2.26 |
| TX shunt, tx_i label to sh_b label | 4.03 |
| RX shunt, rx label to vss label | 3.90 |

The series path from the ant pin to the tx pin thus holds 2.12 ohm besides the channel, against the 1.3 ohm aimed at, and the RX shunt's sources reach the vss pin through 1.7 ohm, against 0.5 ohm. Only if the fingers carry about 70 ohm each is the metal within those aims (about 0.8 and 0.5 ohm).

The agreement bench (benches/agreement.tcl, in signoff/arundo_core.toml) simulates the reduced netlist, renamed switch_core_reduced, beside Magic's full resistance extraction in one ngspice run, with the core bench's drives in both modes. Its figures are the worst absolute difference over 2.4 to 2.5 GHz in loss (TX to antenna in transmit, antenna to RX in receive) and in isolation (TX to RX in transmit, antenna to TX in receive). The reduction must agree within 0.05 dB of loss and 1 dB of isolation. The figures below are from the CI run of commit 56081cc. The reduced netlist loses 0.001 to 0.015 dB more than Magic's, so the macro's loss figures err on the safe side.

| Figure (dB), CI run of commit 56081cc; full is Magic's extraction with wire resistance, reduced the project's reduction of it | tt, full | tt, reduced | slow_cold, full | slow_cold, reduced | fast_hot, full | fast_hot, reduced | hot_crossing, full | hot_crossing, reduced |
|---|---|---|---|---|---|---|---|---|
| loss TX to antenna, transmit | 1.041 | 1.051 | 1.011 | 1.026 | 1.098 | 1.103 | 1.142 | 1.157 |
| loss antenna to RX, receive | 1.136 | 1.141 | 1.106 | 1.116 | 1.195 | 1.195 | 1.249 | 1.263 |
| isolation TX to RX, transmit | 36.47 | 36.60 | 36.11 | 36.25 | 36.33 | 36.42 | 34.99 | 35.13 |
| isolation antenna to TX, receive | 30.60 | 30.83 | 30.75 | 31.01 | 30.32 | 30.52 | 29.53 | 29.76 |
| loss_difference_db | 0.010 | | 0.015 | | 0.005 | | 0.015 | |
| isolation_difference_db | 0.23 | | 0.26 | | 0.20 | | 0.24 | |

The run times below are wall-clock seconds of one bench at one corner, from the file times of the clean-clone CI run of commit 3871fc0, in which up to eight runs shared the machine's eight cores. That run took 106 minutes 35 seconds, of which the macro's spec check took 93 minutes, against 24 minutes 27 seconds in the CI run of commit aa0dc1d, before the gate rail: with the pump running, the switching, compression and function benches and the trim bench's 61 µs of code steps take several minutes a corner. CI is therefore far over the 30 minutes that the plan allows, and stays open.

| Bench | Kind | Figures | Run time (s) |
|---|---|---|---|
| function | transient from a 1 µs supply ramp with every capacitor empty and the pump running; -10 dBm bursts at tx every 2 µs from 4 µs, a tone at tx from 20.0 µs and a mode change to receive at 20.1 µs with the tone at ant. No figure unless VB stays within 3% of the corner's trimmed value and I_REF above half its nominal while the tones run. VG and VBODY are printed in both windows, and the bursts give the time from the supply at 90% to the transmit loss within 0.1 dB of its reading at 20 µs | worst_loss_db, loss_settle_us | 347 to 465 |
| il | transient in each mode with VG laid at 2.15 V through a switch until 40 ns and the pump running from there, five -10 dBm tones 25 MHz apart from 2.40 to 2.50 GHz read by Fourier over 60 to 100 ns; no figure when VG leaves 2.145 to 2.40 V in that window | tx_loss_db, rx_loss_db | 57 to 72 |
| iso | transient in transmit, the same tones and window as il | isolation_db | 32 to 36 |
| p1db | transient at 2.45 GHz with available power held at 0, 10, 16 and 17 dBm, then 20 to 24 dBm by 1 dB, each 150 to 800 ns so that the bias of tx_i and ant_i settles behind R_B and C_DC, time steps of at most 20 ps. Gain is taken over the last 100 ns of each hold and P1dB is interpolated between holds, with no figure unless the gain has dropped 1 dB. The drift of tx_i and ant_i across each window is printed, and a drift over 10 mV in any window up to the first hold past P1dB gives no figure. The largest device voltage is given over the 10 dBm window and up to P1dB, with the input power where it first reaches 1.98 V | p1db_dbm, device_10dbm_v, device_p1db_v, safe_input_dbm, drift_mv | 658 to 879 |
| tswitch | two transients with a -10 dBm tone, one at tx (isolate, transmit, receive, transmit, isolate) and one at ant (isolate, receive, transmit, receive, isolate), each mode held 1 µs. Every change is judged against the last 100 ns before the next, which must move under 0.05 dB. An output that turns on is timed to within 0.5 dB of that level, and an output that turns off to within 0.5 dB of its own final level and to 25 dB under its on level where it gets that deep. The largest device voltage over each change is printed | switch_time_ns, turn_off_ns, device_switching_v | 951 to 995 |
| trim | Tcl command (scripts/trim.tcl), the production trim of one part in one ngspice process: code 8 and the range ends read to 1 mV, the code picked from the DAC's design table and checked against its neighbours, the re-measured bias, every code's level, the settling after full-scale code steps, the RF nodes' offset from VB and the drift from -40 to 85 C | vbias_v, range_margin_pct, rf_node_offset_mv, drift_pct, trim_code, search_code, settle_us | 179 to 703 for the nominal part, up to 784 for a mismatch sample |
| pm | AC, loop broken at the buffer's inverting input, in transmit, receive and isolate, with vbias_test carrying the trim procedure's 100 pF probe and again its wire load alone; phase_margin_deg is the lowest of the six | phase_margin_deg, phase_margin_unloaded_deg, phase_margin_probe_deg | 9 to 18 |
| startup | transients from 1 µs and 100 µs supply ramps, time from the supply at 90% to VB within 3% of the corner's live trimmed value and vbody within 10 mV of its own | bias_ready_us | 180 to 304 |
| idd | transient from a supply ramp, transmit then receive, with the same check of VB and I_REF over each window as function | idd_ua | 75 |
| boost | Tcl command: transient from a 1 µs supply ramp through 2 µs of steady transmit (12 to 14 µs) and the six changes among transmit, receive and isolate, 0.8 µs apart. It reads VG's entry into 2.15 to 2.40 V for good, its extremes and ripple in the steady window and its level 100 ns after each change, and the largest voltage across any terminal pair of every 1.8 V device of gate_boost and the drivers, and of the switch core, found from the simulated netlist | vg_ready_us, vg_steady_min_v, vg_steady_max_v, vg_ripple_mv, vg_after_change_v, device_v, core_device_v | 92 to 148 |
| model | Tcl command: the extracted core's DC levels and loss in transmit, receive and isolate modes, each arm alone at its levels driven from each pin at 2.45 GHz, the branch model fitted to those admittances, and the model's loss in the same core | ron_ARM_ohm, coff_ARM_ff, transistor and model loss, il_error_db | 2 or less |
| flow | Tcl command: the stock OpenROAD flow at the slow and fast Liberty corners on 2 cores, then one OpenROAD session on the final database | slack_slow_ns, slack_fast_ns, violations | 55 for the whole flow |
| logic | Tcl command: Icarus testbench of the decode on the RTL and on the gate netlist with Liberty delays at tt, ss and ff | failures, unknown_outputs | 1 |
| core | AC on the switch core alone on Magic's resistance and capacitance extraction, both modes (signoff/arundo_core.toml) | loss_db, isolation_db | 4 to 8 |
| agreement | Tcl command: AC on the reduced switch core and Magic's full resistance extraction, both modes (signoff/arundo_core.toml) | loss_difference_db, isolation_difference_db | 7 to 15 |

The logic bench (benches/logic.tcl) simulates the decode in Icarus Verilog 13 with the testbench benches/logic_tb.sv, once on the RTL and once on the synthesised netlist at each of three Liberty corners of sky130_fd_sc_hd (tt at 25 C and 1.80 V, ss at -40 C and 1.60 V, ff at -40 C and 1.95 V). The gate netlist runs on the kit's timing models with an SDF that OpenSTA writes from that Liberty, with each enable loaded by its arm drivers' inputs (0.28 pF, or 0.17 pF on shunt_rx_n, measured in ngspice as charge over swing). The kit's functional models give combinational cells no delay even with UNIT_DELAY, so they would hide a hazard. A gate run in which an output responds with no delay is therefore counted as a failure.

The testbench first holds both requests unknown and then defines them towards each of the four states, together or one 20 ps before the other, and counts every output still unknown or floating 40 ns later in unknown_outputs. It then makes every change from each state to each other state, both inputs at once where both change, and every pair of changes from one state through a second to a third with the second held 5, 20, 80 or 300 ps. These pairs include both orders of two changes closer than a gate delay. Every output is compared with the mode table 40 ns after the last change, and both series enables low together for any nonzero time is counted as tx joined to rx. The figure failures is the sum of failed comparisons, joins and delay checks over the four runs.

| Run | Checks | Failures | Joins | Unknown outputs | Fastest response (ps) |
|---|---|---|---|---|---|
| RTL | 720 | 0 | 0 | 0 | 0 |
| gate netlist, tt | 720 | 0 | 0 | 0 | 96 |
| gate netlist, ss | 720 | 0 | 0 | 0 | 361 |
| gate netlist, ff | 720 | 0 | 0 | 0 | 121 |

These figures are from the logic bench in the clean-clone CI run of commit 56081cc, with the boost drivers as the enables' loads (the fastest responses were 135, 396 and 53 ps in the CI run of commit aa0dc1d, before them). The decode's first netlist joined tx to rx on every change between transmit and receive, because the series enable that turns off rose more slowly than the other one fell. The decode now holds each series enable high until the other one has risen, through a cross-coupled interlock (doc/notes/decode_overlap.rst). In ngspice on the kit's cells and the arm drivers, the released enable crosses half the supply 0.57 ns before the other one at tt, 0.90 ns at ss, 1.62 V, -40 C and 0.44 ns at ff, 1.98 V, 85 C.

The planted faults are patches that `signoff run` applies to a copy of the project. dac_load_length (tests/faults/dac_load_length.patch) types trim_dac's load resistor 285 µm long in place of 385 µm, so the set voltage falls further than the trim code can correct and bias_trim must fail at every corner. rg_rxs_length (tests/faults/rg_rxs_length.patch) draws the RX series arm's gate resistor 63 µm long in place of 36 µm, which LVS of the switch core must report. arm_channel_conductance (tests/faults/arm_channel_conductance.patch) writes the branch model's channel resistance as a conductance, so every off arm conducts in the model and model_agreement must fail at every corner. decode_shunts_swapped (tests/faults/decode_shunts_swapped.patch) gives the decode's two shunt enables each other's term, so the TX shunt grounds the transmitter in transmit mode and logic_bench must fail. reduced_wires_dropped (tests/faults/reduced_wires_dropped.patch) makes the reduce script write every lumped wire resistor at 1 µΩ, so reduced_loss_agreement must fail at every corner. vss_pin_on_ring (tests/faults/vss_pin_on_ring.patch) puts the vss label back on the far corner of the substrate ring, so the RX shunt's sources reach the pin only through the ring's metal and core_isolation must fail. flying_cap_unit (tests/faults/flying_cap_unit.patch) draws gate_boost's two flying capacitors 27 µm a side, the size of a decoupling unit, in place of 8.7 µm, so each pump pulse puts about ten times the charge on C_VG and vg_ripple must fail at tt; `signoff sim signoff/arundo.toml boost --corner tt` on a copy with the patch applied read 40.46 mV against 20 mV. In `signoff run signoff/arundo_core.toml` on the resized core (commit a2d8659) rg_rxs_length was reported by LVS, core_isolation fell to 24.45 to 25.32 dB under vss_pin_on_ring (under 25 dB at three of the four corners) and loss_difference_db rose to 0.221 to 0.231 dB under reduced_wires_dropped. Before the gate rail, in the CI run of commit aa0dc1d, every fault was caught: bias_trim read 0.682 to 0.689 V, LVS reported the resistor's length, model_agreement was 21.9 to 22.6 dB, logic_bench counted 720 failures, core_isolation fell to 23.4 to 24.1 dB and loss_difference_db rose to 0.19 to 0.20 dB.

The design review and its results are in doc/design_review.rst, and each design failure met on the way has a note in doc/notes.
