Slow switching from isolate
===========================

With R_B at 50 kohm and C_DC at 8 pF, an arm that turns on from isolate dumps its gate
and channel charge into the DC-blocked nodes, which recover only through R_B·C_DC. At
slow_cold the receive loss was 3.4 dB at 50 ns against 1.6 dB final, and settling took
312 ns. Lowering R_B to 5 kohm still took 63 ns and cost 0.02 dB more.

Each shunt gate drive is the complement of its series gate drive, so 0.4 pF and 20 kohm
from g_txh to tx_i and ant_i, and from g_rxh to rx_i and ant_i, take back the charge as
the series arm turns on. R_B is now 20 kohm and C_DC 12 pF. Settling from isolate is
18 ns at slow_cold in the block testbench.
