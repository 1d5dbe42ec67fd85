v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ant}
N -400 -200 -440 -200 {lab=ant}
C {devices/lab_pin.sym} -440 -200 0 0 {name=l1 sig_type=std_logic lab=ant}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=tx}
N -400 -160 -440 -160 {lab=tx}
C {devices/lab_pin.sym} -440 -160 0 0 {name=l2 sig_type=std_logic lab=tx}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=rx}
N -400 -120 -440 -120 {lab=rx}
C {devices/lab_pin.sym} -440 -120 0 0 {name=l3 sig_type=std_logic lab=rx}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=g_txs}
N -400 -80 -360 -80 {lab=g_txs}
C {devices/lab_pin.sym} -360 -80 0 1 {name=l4 sig_type=std_logic lab=g_txs}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=g_rxs}
N -400 -40 -360 -40 {lab=g_rxs}
C {devices/lab_pin.sym} -360 -40 0 1 {name=l5 sig_type=std_logic lab=g_rxs}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=g_txh}
N -400 0 -360 0 {lab=g_txh}
C {devices/lab_pin.sym} -360 0 0 1 {name=l6 sig_type=std_logic lab=g_txh}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=g_rxh}
N -400 40 -360 40 {lab=g_rxh}
C {devices/lab_pin.sym} -360 40 0 1 {name=l7 sig_type=std_logic lab=g_rxh}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=b_txs}
N -400 80 -360 80 {lab=b_txs}
C {devices/lab_pin.sym} -360 80 0 1 {name=l8 sig_type=std_logic lab=b_txs}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=b_rxs}
N -400 120 -360 120 {lab=b_rxs}
C {devices/lab_pin.sym} -360 120 0 1 {name=l9 sig_type=std_logic lab=b_rxs}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=b_txh}
N -400 160 -360 160 {lab=b_txh}
C {devices/lab_pin.sym} -360 160 0 1 {name=l10 sig_type=std_logic lab=b_txh}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=vb}
N -400 200 -360 200 {lab=vb}
C {devices/lab_pin.sym} -360 200 0 1 {name=l11 sig_type=std_logic lab=vb}
C {devices/iopin.sym} -400 240 0 0 {name=p12 lab=vdd}
N -400 240 -440 240 {lab=vdd}
C {devices/lab_pin.sym} -440 240 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p13 lab=vss}
N -400 280 -440 280 {lab=vss}
C {devices/lab_pin.sym} -440 280 0 0 {name=l13 sig_type=std_logic lab=vss}
T {series tx arm} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 400 0 0 {name=Rg_txs
W=1.41
L=36
model=res_high_po
spiceprefix=X
mult=1}
N 60 370 60 350 {lab=g_txs}
C {devices/lab_pin.sym} 60 350 1 0 {name=l14 sig_type=std_logic lab=g_txs}
N 60 430 60 450 {lab=gate_txs}
C {devices/lab_pin.sym} 60 450 3 0 {name=l15 sig_type=std_logic lab=gate_txs}
N 40 400 20 400 {lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {9k, R_G C_gg 7 ns at res high} 75 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=Mtxs
L=0.15
W=500
nf=100
mult=1
ad=72.5
as=73.95
pd=529
ps=539.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 370 280 350 {lab=tx_i}
C {devices/lab_pin.sym} 280 350 1 0 {name=l17 sig_type=std_logic lab=tx_i}
N 280 430 280 450 {lab=ant_i}
C {devices/lab_pin.sym} 280 450 3 0 {name=l18 sig_type=std_logic lab=ant_i}
N 240 400 220 400 {lab=gate_txs}
C {devices/lab_pin.sym} 220 400 0 0 {name=l19 sig_type=std_logic lab=gate_txs}
N 280 400 360 400 {lab=body_txs}
C {devices/lab_pin.sym} 360 400 0 1 {name=l20 sig_type=std_logic lab=body_txs}
T {100 x 5 um, least loss with the gate at 2.15 V} 330 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 640 0 0 {name=Rbody_txs
W=1.41
L=43
model=res_high_po
spiceprefix=X
mult=1}
N 260 610 260 590 {lab=b_txs}
C {devices/lab_pin.sym} 260 590 1 0 {name=l21 sig_type=std_logic lab=b_txs}
N 260 670 260 690 {lab=body_txs}
C {devices/lab_pin.sym} 260 690 3 0 {name=l22 sig_type=std_logic lab=body_txs}
N 240 640 220 640 {lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l23 sig_type=std_logic lab=vss}
T {10k, body floats at RF} 275 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 640 0 0 {name=Rdnw_txs
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
N 560 610 560 590 {lab=vdd}
C {devices/lab_pin.sym} 560 590 1 0 {name=l24 sig_type=std_logic lab=vdd}
N 560 670 560 690 {lab=dnw_txs}
C {devices/lab_pin.sym} 560 690 3 0 {name=l25 sig_type=std_logic lab=dnw_txs}
N 540 640 520 640 {lab=vss}
C {devices/lab_pin.sym} 520 640 0 0 {name=l26 sig_type=std_logic lab=vss}
T {100k, well floats at RF} 575 700 0 0 0.2 0.2 {}
T {series rx arm} 1400 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 400 0 0 {name=Rg_rxs
W=1.41
L=36
model=res_high_po
spiceprefix=X
mult=1}
N 1460 370 1460 350 {lab=g_rxs}
C {devices/lab_pin.sym} 1460 350 1 0 {name=l27 sig_type=std_logic lab=g_rxs}
N 1460 430 1460 450 {lab=gate_rxs}
C {devices/lab_pin.sym} 1460 450 3 0 {name=l28 sig_type=std_logic lab=gate_rxs}
N 1440 400 1420 400 {lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {9k, R_G C_gg 7 ns at res high} 1475 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 400 0 0 {name=Mrxs
L=0.15
W=500
nf=100
mult=1
ad=72.5
as=73.95
pd=529
ps=539.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1680 370 1680 350 {lab=rx_i}
C {devices/lab_pin.sym} 1680 350 1 0 {name=l30 sig_type=std_logic lab=rx_i}
N 1680 430 1680 450 {lab=ant_i}
C {devices/lab_pin.sym} 1680 450 3 0 {name=l31 sig_type=std_logic lab=ant_i}
N 1640 400 1620 400 {lab=gate_rxs}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l32 sig_type=std_logic lab=gate_rxs}
N 1680 400 1760 400 {lab=body_rxs}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l33 sig_type=std_logic lab=body_rxs}
T {100 x 5 um, least loss with the gate at 2.15 V} 1730 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1660 640 0 0 {name=Rbody_rxs
W=1.41
L=43
model=res_high_po
spiceprefix=X
mult=1}
N 1660 610 1660 590 {lab=b_rxs}
C {devices/lab_pin.sym} 1660 590 1 0 {name=l34 sig_type=std_logic lab=b_rxs}
N 1660 670 1660 690 {lab=body_rxs}
C {devices/lab_pin.sym} 1660 690 3 0 {name=l35 sig_type=std_logic lab=body_rxs}
N 1640 640 1620 640 {lab=vss}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l36 sig_type=std_logic lab=vss}
T {10k, body floats at RF} 1675 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 640 0 0 {name=Rdnw_rxs
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
N 1960 610 1960 590 {lab=vdd}
C {devices/lab_pin.sym} 1960 590 1 0 {name=l37 sig_type=std_logic lab=vdd}
N 1960 670 1960 690 {lab=dnw_rxs}
C {devices/lab_pin.sym} 1960 690 3 0 {name=l38 sig_type=std_logic lab=dnw_rxs}
N 1940 640 1920 640 {lab=vss}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l39 sig_type=std_logic lab=vss}
T {100k, well floats at RF} 1975 700 0 0 0.2 0.2 {}
T {shunt tx arm} 2800 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2860 400 0 0 {name=Rg_txh
W=1.41
L=43
model=res_high_po
spiceprefix=X
mult=1}
N 2860 370 2860 350 {lab=g_txh}
C {devices/lab_pin.sym} 2860 350 1 0 {name=l40 sig_type=std_logic lab=g_txh}
N 2860 430 2860 450 {lab=gate_txh}
C {devices/lab_pin.sym} 2860 450 3 0 {name=l41 sig_type=std_logic lab=gate_txh}
N 2840 400 2820 400 {lab=vss}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l42 sig_type=std_logic lab=vss}
T {10k, 20x gate reactance, gate swings vg} 2875 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3060 400 0 0 {name=Mtxh
L=0.15
W=300
nf=60
mult=1
ad=43.5
as=44.95
pd=317.4
ps=327.98
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3080 370 3080 350 {lab=tx_i}
C {devices/lab_pin.sym} 3080 350 1 0 {name=l43 sig_type=std_logic lab=tx_i}
N 3080 430 3080 450 {lab=sh_b}
C {devices/lab_pin.sym} 3080 450 3 0 {name=l44 sig_type=std_logic lab=sh_b}
N 3040 400 3020 400 {lab=gate_txh}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l45 sig_type=std_logic lab=gate_txh}
N 3080 400 3160 400 {lab=body_txh}
C {devices/lab_pin.sym} 3160 400 0 1 {name=l46 sig_type=std_logic lab=body_txh}
T {60 x 5 um, small off load on tx_i} 3130 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3060 640 0 0 {name=Rbody_txh
W=1.41
L=43
model=res_high_po
spiceprefix=X
mult=1}
N 3060 610 3060 590 {lab=b_txh}
C {devices/lab_pin.sym} 3060 590 1 0 {name=l47 sig_type=std_logic lab=b_txh}
N 3060 670 3060 690 {lab=body_txh}
C {devices/lab_pin.sym} 3060 690 3 0 {name=l48 sig_type=std_logic lab=body_txh}
N 3040 640 3020 640 {lab=vss}
C {devices/lab_pin.sym} 3020 640 0 0 {name=l49 sig_type=std_logic lab=vss}
T {10k, body floats at RF} 3075 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3360 640 0 0 {name=Rdnw_txh
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
N 3360 610 3360 590 {lab=vdd}
C {devices/lab_pin.sym} 3360 590 1 0 {name=l50 sig_type=std_logic lab=vdd}
N 3360 670 3360 690 {lab=dnw_txh}
C {devices/lab_pin.sym} 3360 690 3 0 {name=l51 sig_type=std_logic lab=dnw_txh}
N 3340 640 3320 640 {lab=vss}
C {devices/lab_pin.sym} 3320 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {100k, well floats at RF} 3375 700 0 0 0.2 0.2 {}
T {shunt rx arm} 4200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4260 400 0 0 {name=Rg_rxh
W=1.41
L=43
model=res_high_po
spiceprefix=X
mult=1}
N 4260 370 4260 350 {lab=g_rxh}
C {devices/lab_pin.sym} 4260 350 1 0 {name=l53 sig_type=std_logic lab=g_rxh}
N 4260 430 4260 450 {lab=gate_rxh}
C {devices/lab_pin.sym} 4260 450 3 0 {name=l54 sig_type=std_logic lab=gate_rxh}
N 4240 400 4220 400 {lab=vss}
C {devices/lab_pin.sym} 4220 400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {10k, 20x gate reactance} 4275 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4460 400 0 0 {name=Mrxh
L=0.15
W=300
nf=60
mult=1
ad=43.5
as=44.95
pd=317.4
ps=327.98
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 4480 370 4480 350 {lab=rx}
C {devices/lab_pin.sym} 4480 350 1 0 {name=l56 sig_type=std_logic lab=rx}
N 4480 430 4480 450 {lab=vss}
C {devices/lab_pin.sym} 4480 450 3 0 {name=l57 sig_type=std_logic lab=vss}
N 4440 400 4420 400 {lab=gate_rxh}
C {devices/lab_pin.sym} 4420 400 0 0 {name=l58 sig_type=std_logic lab=gate_rxh}
N 4480 400 4560 400 {lab=body_rxh}
C {devices/lab_pin.sym} 4560 400 0 1 {name=l59 sig_type=std_logic lab=body_rxh}
T {60 x 5 um, source at 0 V sees full vdd} 4530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4460 640 0 0 {name=Rbody_rxh
W=1.41
L=43
model=res_high_po
spiceprefix=X
mult=1}
N 4460 610 4460 590 {lab=vss}
C {devices/lab_pin.sym} 4460 590 1 0 {name=l60 sig_type=std_logic lab=vss}
N 4460 670 4460 690 {lab=body_rxh}
C {devices/lab_pin.sym} 4460 690 3 0 {name=l61 sig_type=std_logic lab=body_rxh}
N 4440 640 4420 640 {lab=vss}
C {devices/lab_pin.sym} 4420 640 0 0 {name=l62 sig_type=std_logic lab=vss}
T {10k to vss, body not switched} 4475 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4760 640 0 0 {name=Rdnw_rxh
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
N 4760 610 4760 590 {lab=vdd}
C {devices/lab_pin.sym} 4760 590 1 0 {name=l63 sig_type=std_logic lab=vdd}
N 4760 670 4760 690 {lab=dnw_rxh}
C {devices/lab_pin.sym} 4760 690 3 0 {name=l64 sig_type=std_logic lab=dnw_rxh}
N 4740 640 4720 640 {lab=vss}
C {devices/lab_pin.sym} 4720 640 0 0 {name=l65 sig_type=std_logic lab=vss}
T {100k, well floats at RF} 4775 700 0 0 0.2 0.2 {}
T {dc blocks and bias feed} 0 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1200 0 0 {name=Cdc_ant model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
N 60 1170 60 1150 {lab=ant}
C {devices/lab_pin.sym} 60 1150 1 0 {name=l66 sig_type=std_logic lab=ant}
N 60 1230 60 1250 {lab=ant_i}
C {devices/lab_pin.sym} 60 1250 3 0 {name=l67 sig_type=std_logic lab=ant_i}
T {8 x 1.82 pF, bottom plate on the inner node} 75 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1200 0 0 {name=Cdc_tx model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
N 360 1170 360 1150 {lab=tx}
C {devices/lab_pin.sym} 360 1150 1 0 {name=l68 sig_type=std_logic lab=tx}
N 360 1230 360 1250 {lab=tx_i}
C {devices/lab_pin.sym} 360 1250 3 0 {name=l69 sig_type=std_logic lab=tx_i}
T {8 x 1.82 pF, bottom plate inside} 375 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1200 0 0 {name=Cdc_rx model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
N 660 1170 660 1150 {lab=rx}
C {devices/lab_pin.sym} 660 1150 1 0 {name=l70 sig_type=std_logic lab=rx}
N 660 1230 660 1250 {lab=rx_i}
C {devices/lab_pin.sym} 660 1250 3 0 {name=l71 sig_type=std_logic lab=rx_i}
T {8 x 1.82 pF, bottom plate inside} 675 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1200 0 0 {name=Csh model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
N 960 1170 960 1150 {lab=sh_b}
C {devices/lab_pin.sym} 960 1150 1 0 {name=l72 sig_type=std_logic lab=sh_b}
N 960 1230 960 1250 {lab=vss}
C {devices/lab_pin.sym} 960 1250 3 0 {name=l73 sig_type=std_logic lab=vss}
T {5 x 1.82 pF, tx shunt to ground} 975 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=Rb_ant
W=1.41
L=88
model=res_high_po
spiceprefix=X
mult=1}
N 1400 1170 1400 1150 {lab=vb}
C {devices/lab_pin.sym} 1400 1150 1 0 {name=l74 sig_type=std_logic lab=vb}
N 1400 1230 1400 1250 {lab=ant_i}
C {devices/lab_pin.sym} 1400 1250 3 0 {name=l75 sig_type=std_logic lab=ant_i}
N 1380 1200 1360 1200 {lab=vss}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {20k, sets dc level only} 1415 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=Rb_tx
W=1.41
L=88
model=res_high_po
spiceprefix=X
mult=1}
N 1700 1170 1700 1150 {lab=vb}
C {devices/lab_pin.sym} 1700 1150 1 0 {name=l77 sig_type=std_logic lab=vb}
N 1700 1230 1700 1250 {lab=tx_i}
C {devices/lab_pin.sym} 1700 1250 3 0 {name=l78 sig_type=std_logic lab=tx_i}
N 1680 1200 1660 1200 {lab=vss}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l79 sig_type=std_logic lab=vss}
T {20k} 1715 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=Rb_rx
W=1.41
L=88
model=res_high_po
spiceprefix=X
mult=1}
N 2000 1170 2000 1150 {lab=vb}
C {devices/lab_pin.sym} 2000 1150 1 0 {name=l80 sig_type=std_logic lab=vb}
N 2000 1230 2000 1250 {lab=rx_i}
C {devices/lab_pin.sym} 2000 1250 3 0 {name=l81 sig_type=std_logic lab=rx_i}
N 1980 1200 1960 1200 {lab=vss}
C {devices/lab_pin.sym} 1960 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {20k} 2015 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 1200 0 0 {name=Rb_sh
W=1.41
L=88
model=res_high_po
spiceprefix=X
mult=1}
N 2300 1170 2300 1150 {lab=vb}
C {devices/lab_pin.sym} 2300 1150 1 0 {name=l83 sig_type=std_logic lab=vb}
N 2300 1230 2300 1250 {lab=sh_b}
C {devices/lab_pin.sym} 2300 1250 3 0 {name=l84 sig_type=std_logic lab=sh_b}
N 2280 1200 2260 1200 {lab=vss}
C {devices/lab_pin.sym} 2260 1200 0 0 {name=l85 sig_type=std_logic lab=vss}
T {20k} 2315 1260 0 0 0.2 0.2 {}
T {charge compensation} 0 1540 0 0 0.2 0.2 {}
T {Each shunt gate falls as its series gate rises, so these branches take back the charge that an arm injects into its dc-blocked nodes at turn-on. The tx shunt and both series arms swing vg in antiphase, so their charges nearly cancel on tx_i and ant_i, and only rx_i needs a full branch, from the rx shunt gate at vdd. The small branches stay equal, because their charges on ant_i cancel each other.} 0 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 1700 0 0 {name=Rcomp_tx
W=1.41
L=87
model=res_high_po
spiceprefix=X
mult=1}
N 60 1670 60 1650 {lab=g_txh}
C {devices/lab_pin.sym} 60 1650 1 0 {name=l86 sig_type=std_logic lab=g_txh}
N 60 1730 60 1750 {lab=comp_tx}
C {devices/lab_pin.sym} 60 1750 3 0 {name=l87 sig_type=std_logic lab=comp_tx}
N 40 1700 20 1700 {lab=vss}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l88 sig_type=std_logic lab=vss}
T {20k} 75 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=Ccomp_tx model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 300 1670 300 1650 {lab=tx_i}
C {devices/lab_pin.sym} 300 1650 1 0 {name=l89 sig_type=std_logic lab=tx_i}
N 300 1730 300 1750 {lab=comp_tx}
C {devices/lab_pin.sym} 300 1750 3 0 {name=l90 sig_type=std_logic lab=comp_tx}
T {0.08 pF} 315 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1700 0 0 {name=Rcomp_txa
W=1.41
L=87
model=res_high_po
spiceprefix=X
mult=1}
N 620 1670 620 1650 {lab=g_txh}
C {devices/lab_pin.sym} 620 1650 1 0 {name=l91 sig_type=std_logic lab=g_txh}
N 620 1730 620 1750 {lab=comp_txa}
C {devices/lab_pin.sym} 620 1750 3 0 {name=l92 sig_type=std_logic lab=comp_txa}
N 600 1700 580 1700 {lab=vss}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l93 sig_type=std_logic lab=vss}
T {20k} 635 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 1700 0 0 {name=Ccomp_txa model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 860 1670 860 1650 {lab=ant_i}
C {devices/lab_pin.sym} 860 1650 1 0 {name=l94 sig_type=std_logic lab=ant_i}
N 860 1730 860 1750 {lab=comp_txa}
C {devices/lab_pin.sym} 860 1750 3 0 {name=l95 sig_type=std_logic lab=comp_txa}
T {0.08 pF} 875 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 1700 0 0 {name=Rcomp_rx
W=1.41
L=87
model=res_high_po
spiceprefix=X
mult=1}
N 1180 1670 1180 1650 {lab=g_rxh}
C {devices/lab_pin.sym} 1180 1650 1 0 {name=l96 sig_type=std_logic lab=g_rxh}
N 1180 1730 1180 1750 {lab=comp_rx}
C {devices/lab_pin.sym} 1180 1750 3 0 {name=l97 sig_type=std_logic lab=comp_rx}
N 1160 1700 1140 1700 {lab=vss}
C {devices/lab_pin.sym} 1140 1700 0 0 {name=l98 sig_type=std_logic lab=vss}
T {20k} 1195 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1700 0 0 {name=Ccomp_rx model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
N 1420 1670 1420 1650 {lab=rx_i}
C {devices/lab_pin.sym} 1420 1650 1 0 {name=l99 sig_type=std_logic lab=rx_i}
N 1420 1730 1420 1750 {lab=comp_rx}
C {devices/lab_pin.sym} 1420 1750 3 0 {name=l100 sig_type=std_logic lab=comp_rx}
T {0.46 pF, half the rx series arm charge at 2.15 V} 1435 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 1700 0 0 {name=Rcomp_rxa
W=1.41
L=87
model=res_high_po
spiceprefix=X
mult=1}
N 1740 1670 1740 1650 {lab=g_rxh}
C {devices/lab_pin.sym} 1740 1650 1 0 {name=l101 sig_type=std_logic lab=g_rxh}
N 1740 1730 1740 1750 {lab=comp_rxa}
C {devices/lab_pin.sym} 1740 1750 3 0 {name=l102 sig_type=std_logic lab=comp_rxa}
N 1720 1700 1700 1700 {lab=vss}
C {devices/lab_pin.sym} 1700 1700 0 0 {name=l103 sig_type=std_logic lab=vss}
T {20k} 1755 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1700 0 0 {name=Ccomp_rxa model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 1980 1670 1980 1650 {lab=ant_i}
C {devices/lab_pin.sym} 1980 1650 1 0 {name=l104 sig_type=std_logic lab=ant_i}
N 1980 1730 1980 1750 {lab=comp_rxa}
C {devices/lab_pin.sym} 1980 1750 3 0 {name=l105 sig_type=std_logic lab=comp_rxa}
T {0.08 pF} 1995 1760 0 0 0.2 0.2 {}
