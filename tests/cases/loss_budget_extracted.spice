* part of the extracted switch_core with its fingers merged, Magic's names kept
.subckt switch_core ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss
X3 ant_i ant sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X76 ant_i ant sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X207 net_n4_485_46_6 ant_i vss sky130_fd_pr__res_high_po_1p41 l=17.6
X599 net_n4_485_46_6 net_n2_595_27 vss sky130_fd_pr__res_high_po_1p41 l=17.6
X359 vb net_n2_595_27 vss sky130_fd_pr__res_high_po_1p41 l=17.6
X594 net_n78_705_46_6 tx_i vss sky130_fd_pr__res_high_po_1p41 l=17.6
X493 vb net_n78_705_46_6 vss sky130_fd_pr__res_high_po_1p41 l=17.6
X560 g_txs gate_txs vss sky130_fd_pr__res_high_po_1p41 l=12
X182 net_n34_005_43_29 well_n57_465_2_775_dw vss sky130_fd_pr__res_high_po_0p35 l=14.29
X143 vdd net_n34_005_43_29 vss sky130_fd_pr__res_high_po_0p35 l=14.29
Cw0 ant ant_i 5.7603e-13
Cw4 ant vss 1.1091e-13
Cw17 ant_i tx_i 9.14259e-14
Cw20 ant_i rx_i 9.66372e-14
Cw22 body_txs well_n57_465_2_775_dw 9.40934e-14
Cw23 vss well_n57_465_2_775_dw 1.1825e-13
Cw30 net_n4_485_46_6 vss 1.07135e-15
Cw31 net_n2_595_27 vss 8.7913e-16
X0 rx_i gate_rxs ant_i body_rxs sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=165 as=167.9
+ pd=1066 ps=1087.16
X1 tx_i gate_txh sh_b body_txh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=49.5 as=50.95 pd=319.8 ps=330.38
X5 ant_i gate_txs tx_i body_txs sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=167.9 as=165 pd=1087.16 ps=1066
X13 rx gate_rxh vss body_rxh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=49.5 as=50.95 pd=319.8 ps=330.38
.ends switch_core
