Series enables overlap between transmit and receive
===================================================

The decode makes its series enables with two nand2b_1 cells, and each enable drives the
inputs of two arm drivers (gate and body), about 0.28 pF as charge over swing at tt. The
cell's pull-up is weaker than its pull-down, so the enable that turns its arm off rises
more slowly than the other enable falls. On every change between transmit and receive both
series enables are low for a short time, and tx is joined to rx at the logic's outputs.

The logic bench finds it on the gate netlist with the kit's Liberty delays and not on the
RTL. `signoff sim signoff/arundo.toml logic` on commit ddf9d98 gave 106 failures, every one
a join on a change between transmit and receive, directly or through a stay of up to
300 ps in isolate. The overlap is 0.32 ns with the tt Liberty, 1.75 ns with ss at -40 C and
1.60 V, and 0.32 ns with ff at -40 C and 1.95 V.

The deck below, run from the project's root as `ngspice -b build/overlap.sp` after
`make netlists logic` on the same commit, drives tx_en and rx_en through 1 kohm with 1 ns
edges from transmit to receive and loads the decode with the macro's seven arm drivers, whose body drivers are held at
1.2 V. It
gives an overlap at half the supply of 0.30 ns at tt, 1.8 V, 27 C, 0.94 ns at ss, 1.62 V,
-40 C and 0.30 ns at ff, 1.98 V, 85 C (the library, supply and temperature edited for each
run).

::

    decode overlap into the arm drivers
    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    .include build/logic/arundo_ctrl.spice
    .include build/xschem/arm_driver.spice
    .param supply = 1.8
    .temp 27
    vsup vdd 0 {supply}
    vbody vbody 0 1.2
    vtx tx_drive 0 pwl(0 {supply} 10n {supply} 11n 0)
    vrx rx_drive 0 pwl(0 0 10n 0 11n {supply})
    rtx tx_drive tx_en 1k
    rrx rx_drive rx_en 1k
    xctrl tx_en rx_en series_tx_n series_rx_n shunt_tx_n shunt_rx_n vdd 0 arundo_ctrl
    xgate_txs series_tx_n g_txs vdd 0 arm_driver
    xgate_rxs series_rx_n g_rxs vdd 0 arm_driver
    xgate_txh shunt_tx_n g_txh vdd 0 arm_driver
    xgate_rxh shunt_rx_n g_rxh vdd 0 arm_driver
    xbody_txs series_tx_n b_txs vbody 0 arm_driver
    xbody_rxs series_rx_n b_rxs vbody 0 arm_driver
    xbody_txh shunt_tx_n b_txh vbody 0 arm_driver
    .tran 5p 30n
    .meas tran tx_off when v(series_tx_n)='supply/2' rise=1
    .meas tran rx_on when v(series_rx_n)='supply/2' fall=1
    .meas tran overlap_ns param='1e9 * (tx_off - rx_on)'
    .end

An interlock written in the RTL, with each series enable gated by the other
(series_tx_n = ~(transmit & series_rx_n)), was tried on a scratch copy. Yosys broke the
loop and synthesised the same four cells, because the interlock is redundant in steady
state. A break-before-make decode therefore needs a structure that synthesis keeps, such
as instantiated kit cells or a delayed turn-on. The row logic_bench stood pending until
the decode was changed.

The fix is an interlock. Each series enable is now a NAND of its request and the other
series enable, so an enable can fall only once the other one has risen past the gate's
threshold. Flattened before mapping, the loop is logically redundant and Yosys removed it,
so the interlock is a module of its own (arundo_ctrl_interlock, with keep_hierarchy) that
scripts/synth_ctrl.tcl maps alone and flattens afterwards. With x1 cells the request
(nor2b_1, which also drives the shunt enables) rose so slowly into its arm drivers that
tswitch grew from 18.1 ns to 27.0 ns at slow_hot. The decode is now two nor2b_4 cells for
the requests and two cross-coupled nand2_4 cells. The deck above gives a gap of 0.57 ns at
tt, 0.90 ns at ss, 1.62 V, -40 C and 0.44 ns at ff, 1.98 V, 85 C between the released
enable crossing half the supply and the other one doing so, tswitch gives 17.6 ns at
slow_hot (`signoff sim signoff/arundo.toml tswitch --corner slow_hot`), and the logic bench
counts no failure in its 2880 checks. The stock OpenROAD flow keeps the loop and OpenSTA
breaks it at one arc, which it reports as one combinational loop.

The kit's functional cell models (FUNCTIONAL with UNIT_DELAY) give no delay to
combinational cells, because UNIT_DELAY reaches only the flip-flops. A gate-level run on
them passes with no join while hiding this overlap, so the bench simulates the timing
models with an SDF from OpenSTA and counts a failure when no output responds later than its
input.
