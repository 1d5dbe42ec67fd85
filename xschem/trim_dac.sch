v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p100 lab=iref}
C {devices/ipin.sym} -200 -360 0 0 {name=p101 lab=trim0}
C {devices/ipin.sym} -200 -320 0 0 {name=p102 lab=trim1}
C {devices/ipin.sym} -200 -280 0 0 {name=p103 lab=trim2}
C {devices/ipin.sym} -200 -240 0 0 {name=p104 lab=trim3}
C {devices/opin.sym} -200 -200 0 0 {name=p105 lab=vset}
C {devices/iopin.sym} -200 -160 0 0 {name=p106 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI
L=16
W=0.8
nf=1 mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=iref}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=iref}
N 20 30 20 50 {lab=iref}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=iref}
N 20 0 100 0 {lab=vdd}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {20 units, 47 nA each} -70 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPB
L=16
W=0.8
nf=1 mult=37
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 360 -30 360 -50 {lab=vdd}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 320 0 300 0 {lab=iref}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=iref}
N 360 30 360 50 {lab=vset}
C {devices/lab_pin.sym} 360 50 0 1 {name=l7 sig_type=std_logic lab=vset}
N 360 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {base, 37 units} 270 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MPW0
L=16
W=0.8
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 700 -30 700 -50 {lab=vdd}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 660 0 640 0 {lab=iref}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 sig_type=std_logic lab=iref}
N 700 30 700 50 {lab=w0}
C {devices/lab_pin.sym} 700 50 0 1 {name=l11 sig_type=std_logic lab=w0}
N 700 0 780 0 {lab=vdd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1 unit, 0.8/16 for step matching} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 260 0 0 {name=MSW0
L=0.5
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 700 230 700 210 {lab=w0}
C {devices/lab_pin.sym} 700 210 0 1 {name=l13 sig_type=std_logic lab=w0}
N 660 260 640 260 {lab=trim0}
C {devices/lab_pin.sym} 640 260 0 0 {name=l14 sig_type=std_logic lab=trim0}
N 700 290 700 310 {lab=vset}
C {devices/lab_pin.sym} 700 310 0 1 {name=l15 sig_type=std_logic lab=vset}
N 700 260 780 260 {lab=vdd}
C {devices/lab_pin.sym} 780 260 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {on while trim0 is low} 610 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MPW1
L=16
W=0.8
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1040 -30 1040 -50 {lab=vdd}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1000 0 980 0 {lab=iref}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=iref}
N 1040 30 1040 50 {lab=w1}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l19 sig_type=std_logic lab=w1}
N 1040 0 1120 0 {lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {2 units} 950 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 260 0 0 {name=MSW1
L=0.5
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1040 230 1040 210 {lab=w1}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l21 sig_type=std_logic lab=w1}
N 1000 260 980 260 {lab=trim1}
C {devices/lab_pin.sym} 980 260 0 0 {name=l22 sig_type=std_logic lab=trim1}
N 1040 290 1040 310 {lab=vset}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l23 sig_type=std_logic lab=vset}
N 1040 260 1120 260 {lab=vdd}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {on while trim1 is low} 950 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MPW2
L=16
W=0.8
nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1380 -30 1380 -50 {lab=vdd}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1340 0 1320 0 {lab=iref}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l26 sig_type=std_logic lab=iref}
N 1380 30 1380 50 {lab=w2}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l27 sig_type=std_logic lab=w2}
N 1380 0 1460 0 {lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {4 units} 1290 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MSW2
L=0.5
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1380 230 1380 210 {lab=w2}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l29 sig_type=std_logic lab=w2}
N 1340 260 1320 260 {lab=trim2}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l30 sig_type=std_logic lab=trim2}
N 1380 290 1380 310 {lab=vset}
C {devices/lab_pin.sym} 1380 310 0 1 {name=l31 sig_type=std_logic lab=vset}
N 1380 260 1460 260 {lab=vdd}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {on while trim2 is low} 1290 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPW3
L=16
W=0.8
nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1720 -30 1720 -50 {lab=vdd}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1680 0 1660 0 {lab=iref}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l34 sig_type=std_logic lab=iref}
N 1720 30 1720 50 {lab=w3}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l35 sig_type=std_logic lab=w3}
N 1720 0 1800 0 {lab=vdd}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {8 units} 1630 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=MSW3
L=0.5
W=0.5
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1720 230 1720 210 {lab=w3}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l37 sig_type=std_logic lab=w3}
N 1680 260 1660 260 {lab=trim3}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l38 sig_type=std_logic lab=trim3}
N 1720 290 1720 310 {lab=vset}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l39 sig_type=std_logic lab=vset}
N 1720 260 1800 260 {lab=vdd}
C {devices/lab_pin.sym} 1800 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {on while trim3 is low} 1630 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 520 0 0 {name=RL
W=0.35
L=385
model=res_high_po
spiceprefix=X
mult=1}
N 340 490 340 470 {lab=vset}
C {devices/lab_pin.sym} 340 470 0 1 {name=l41 sig_type=std_logic lab=vset}
N 340 550 340 570 {lab=vss}
C {devices/lab_pin.sym} 340 570 0 1 {name=l42 sig_type=std_logic lab=vss}
N 320 520 300 520 {lab=vss}
C {devices/lab_pin.sym} 300 520 0 0 {name=l43 sig_type=std_logic lab=vss}
T {width of RP and RC, 0.80 V at code 8} 270 580 0 0 0.2 0.2 {}
T {vset falls as the code rises, because a high trim bit opens its switch} -40 -240 0 0 0.3 0.3 {}
T {at code 8 the base and seven units conduct, and one step is 1/44 of vset} -40 -200 0 0 0.3 0.3 {}
