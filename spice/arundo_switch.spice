* arundo-switch top level

.include ../build/logic/arundo_ctrl.spice
.include wire_loads.spice

.subckt arundo_switch ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd vss
xopen ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd vss vb vb arundo_switch_open
.ends arundo_switch

* the macro with the buffer's feedback left open, for the loop-gain bench
.subckt arundo_switch_open ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test vdd vss vb fb

* mode decode
xctrl tx_en rx_en series_tx_n series_rx_n shunt_tx_n shunt_rx_n vdd vss arundo_ctrl

* gate drivers; the series arms and the tx shunt swing to the pumped rail, the rx shunt's
* source sits at 0 V and already sees the whole supply
xgate_txs series_tx_n g_txs vg vdd vss boost_driver
xgate_rxs series_rx_n g_rxs vg vdd vss boost_driver
xgate_txh shunt_tx_n g_txh vg vdd vss boost_driver
xgate_rxh shunt_rx_n g_rxh vdd vss arm_driver

* gate rail, about 2.25 V; a change into receive draws about 4 pC, 0.1 V on 40 pF; its
* threshold follows vset, which leads VB at power-up by the buffer's slew
xboost vdd iptat vset vg vdd vss gate_boost
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* body drivers, high level from the vbody reservoir
xbody_txs series_tx_n b_txs vbody vss arm_driver
xbody_rxs series_rx_n b_rxs vbody vss arm_driver
xbody_txh shunt_tx_n b_txh vbody vss arm_driver

xcore ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss switch_core

* bias path
xref iref ibuf iptat vdd vss bias_ref
xdac iref trim0 trim1 trim2 trim3 vset vdd vss trim_dac
xbuf ibuf vset fb vb vdd vss bias_buffer

* vb decoupling, 10 pF
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2

* vbody: forward body bias of the on arms, 0.23 to 0.57 V above vb, and its 40 pF reservoir
* a mode change raises two bodies from 0 V to vbody; 40 pF halves the dip of 20 pF, which the
* loss read 100 ns after a change to receive needs at ss
xbody_bias vbody vb vdd vss body_bias
xcbody vbody vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=8

* r_t 20 kohm; near the buffer's crossover a 100 pF probe on vbias_test still loads VB with
* about 20 kohm and damps the buffer's output pole
xrt vb vbias_test vss sky130_fd_pr__res_high_po w=0.69 l=41.3

xwires ant tx rx tx_en rx_en trim0 trim1 trim2 trim3 vbias_test
+ series_tx_n series_rx_n shunt_tx_n shunt_rx_n
+ vb vbody iref ibuf vset vg iptat vss wire_loads
.ends arundo_switch_open
