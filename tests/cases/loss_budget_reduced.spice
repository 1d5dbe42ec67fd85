* part of the reduced switch_core, fingers merged and RF wires as lumped stars, Magic's names kept
.subckt switch_core ant tx rx g_txs g_rxs g_txh g_rxh b_txs b_rxs b_txh vb vdd vss
X23 tx__Cdc_tx tx_i__Cdc_tx sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X45 tx__Cdc_tx tx_i__Cdc_tx sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X47 sh_b__Csh vss__Csh sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X89 rx__Cdc_rx rx_i__Cdc_rx sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X126 rx__Cdc_rx rx_i__Cdc_rx sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X167 ant__Cdc_ant ant_i__Cdc_ant sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X325 ant__Cdc_ant ant_i__Cdc_ant sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X173 net_n4_485_46_6 ant_i vss__centre sky130_fd_pr__res_high_po_1p41 l=17.6
X488 net_n4_485_46_6 net_n2_595_27 vss__centre sky130_fd_pr__res_high_po_1p41 l=17.6
X292 vb net_n2_595_27 vss__centre sky130_fd_pr__res_high_po_1p41 l=17.6
X483 net_n78_705_46_6 tx_i vss__centre sky130_fd_pr__res_high_po_1p41 l=17.6
X406 vb net_n78_705_46_6 vss__centre sky130_fd_pr__res_high_po_1p41 l=17.6
X208 g_txs gate_txs vss__centre sky130_fd_pr__res_high_po_1p41 l=12
X15 net_88_495_43_34 body_rxh vss__centre sky130_fd_pr__res_high_po_1p41 l=14.34
X340 vss__centre net_88_495_43_34 vss__centre sky130_fd_pr__res_high_po_1p41 l=14.34
X148 net_n34_005_43_29 well_n50_265_2_775_dw vss__centre sky130_fd_pr__res_high_po_0p35 l=14.29
X32 vdd net_n34_005_43_29 vss__centre sky130_fd_pr__res_high_po_0p35 l=14.29
Rw_ant_port ant ant__centre 0.0248923
Rw_ant_Cdc_ant ant__Cdc_ant ant__centre 0.0248923
Rw_ant_i_Mtxs ant_i__Mtxs ant_i 0.772204
Rw_ant_i_Mrxs ant_i__Mrxs ant_i 0.771704
Rw_ant_i_Cdc_ant ant_i__Cdc_ant ant_i 0.153948
Rw_tx_port tx tx__centre 0.024835
Rw_tx_Cdc_tx tx__Cdc_tx tx__centre 0.024835
Rw_tx_i_Mtxs tx_i__Mtxs tx_i 0.73313
Rw_tx_i_Mtxh tx_i__Mtxh tx_i 1.59751
Rw_tx_i_Cdc_tx tx_i__Cdc_tx tx_i 0.0334111
Rw_rx_port rx rx__centre 0.38562
Rw_rx_Mrxh rx__Mrxh rx__centre 1.73235
Rw_rx_Cdc_rx rx__Cdc_rx rx__centre 0.11703
Rw_rx_i_Mrxs rx_i__Mrxs rx_i 0.40228
Rw_rx_i_Cdc_rx rx_i__Cdc_rx rx_i 0.40228
Rw_sh_b_Mtxh sh_b__Mtxh sh_b 1.80534
Rw_sh_b_Csh sh_b__Csh sh_b 1.80534
Rw_vss_port vss vss__centre 0.0502534
Rw_vss_Mrxh vss__Mrxh vss__centre 1.67494
Rw_vss_Csh vss__Csh vss__centre 1.50834
X0 ant_i__Mrxs gate_rxs rx_i__Mrxs body_rxs sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=140 ad=118.4 as=115.5
+ pd=767.36 ps=746.2
X1 tx_i__Mtxh gate_txh sh_b__Mtxh body_txh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=49.5 as=50.95 pd=319.8 ps=330.38
X4 tx_i__Mtxs gate_txs ant_i__Mtxs body_txs sky130_fd_pr__nfet_01v8 w=700 l=0.15 nf=140 ad=115.5 as=118.4 pd=746.2 ps=767.36
X11 rx__Mrxh gate_rxh vss__Mrxh body_rxh sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=49.5 as=50.95 pd=319.8 ps=330.38
C0 ant__centre ant_i 5.0106e-13
C9 ant__centre vss 1.30335e-14
C26 ant_i vss 1.0571e-13
C27 ant_i rx_i 6.78e-14
C28 ant_i tx_i 6.76e-14
C30 body_txs well_n50_265_2_775_dw 6.78e-14
C31 vss well_n50_265_2_775_dw 6.94e-14
C40 net_n4_485_46_6 vss 1.07e-15
C41 net_n2_595_27 vss 8.79e-16
C50 sh_b vss 4.326e-13
C51 tx_i vss 9.95e-14
C52 rx__centre vss 4.18e-14
.ends switch_core
