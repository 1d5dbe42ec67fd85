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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | builds the leaf netlists from the xschem schematics and the decode logic from its SystemVerilog (Yosys to sky130_fd_sc_hd, then a SPICE subcircuit of kit cells), and runs the function bench at the typical corner |
| `make check` | runs the project's own tests (`tclsh tests/run.tcl`) and then `signoff run signoff/arundo.toml` |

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
| spice/ | the top level (arundo_switch, and arundo_switch_open with the buffer's loop open) and the wire-load estimates |
| rtl/ | the mode decode, arundo_ctrl.sv |
| scripts/ | the logic synthesis script, the netlist-to-SPICE generator and the tone measurements |
| benches/ | one ngspice deck or command for each bench, and the trim search that every bench runs first |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the project's own tests of its measurement code |
| doc/ | the design review table and a note on each design failure |

## Verification

Every bench runs the whole macro, with the decode logic as the kit's transistors and the bias made by its own blocks. Before its own analysis each bench tries every trim code at 27 C and 1.62 V, keeps the code nearest to 0.80 V on vbias_test, prints the code, VB and I_REF, and returns to its corner. It gives no figure when VB lies outside 0.5 to 1.1 V or I_REF is under half its nominal 0.95 µA. RF ports are driven and loaded through 50 ohm, and control pins through 1 kohm with 1 ns edges.

| Bench | Kind | Figures |
|---|---|---|
| function | transient from a 1 µs supply ramp; -10 dBm tone at tx from 8.0 µs, mode change to receive at 8.1 µs with the tone at ant | worst_loss_db |
| il | AC, 2.4 to 2.5 GHz, each mode | tx_loss_db, rx_loss_db |
| iso | AC, 2.4 to 2.5 GHz, transmit | isolation_db |
| p1db | transient at 2.45 GHz, 60 ns steps from 0 to 18 dBm available power; device voltages up to P1dB | p1db_dbm |
| tswitch | transient with the tone on; isolate to transmit, receive to transmit, isolate to receive, transmit to receive; final value from 395 to 495 ns after each edge, which must move under 0.05 dB | switch_time_ns |
| trim | Tcl command: all codes in one ngspice process, range, picked code, drift from -40 to 85 C | vbias_v, range_margin_pct, drift_pct |
| pm | AC, loop broken at the buffer's inverting input | phase_margin_deg |
| startup | transients from 1 µs and 100 µs supply ramps, time from the supply at 90% to VB within 3% of the corner's live trimmed value | bias_ready_us |
| idd | transient, transmit then receive | idd_ua |

Insertion loss and isolation are specified on extracted transistors. The switch core is not drawn yet, so these figures come from the schematic, and the layout stands in `signoff/pending`.
