* a switch core with one transistor an arm, as the finger merge leaves it
.subckt switch_core ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss
X3 ant_i ant sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X0 rx_i gate_rxs ant_i body_rxs sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=165 as=167.9
+ pd=1066 ps=1087.16
X1 tx_i gate_txh sh_b body_txh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
X5 ant_i gate_txs tx_i body_txs sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200
X13 rx gate_rxh vss body_rxh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
X20 gate_txs g_txs vss sky130_fd_pr__res_high_po_1p41 l=12
Cw0 ant ant_i 5.7603e-13
.ends switch_core
.subckt arm_driver in out vhi vss
XMdown out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
.ends arm_driver
