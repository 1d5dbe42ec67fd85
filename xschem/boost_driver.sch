v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1000 -400 0 0 {name=p1 lab=in}
N -1000 -400 -960 -400 {lab=in}
C {devices/lab_pin.sym} -960 -400 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/opin.sym} -1000 -360 0 0 {name=p2 lab=out}
N -1000 -360 -1040 -360 {lab=out}
C {devices/lab_pin.sym} -1040 -360 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/iopin.sym} -1000 -320 0 0 {name=p3 lab=vg}
N -1000 -320 -1040 -320 {lab=vg}
C {devices/lab_pin.sym} -1040 -320 0 0 {name=l3 sig_type=std_logic lab=vg}
C {devices/iopin.sym} -1000 -280 0 0 {name=p4 lab=vdd}
N -1000 -280 -1040 -280 {lab=vdd}
C {devices/lab_pin.sym} -1040 -280 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -1000 -240 0 0 {name=p5 lab=vss}
N -1000 -240 -1040 -240 {lab=vss}
C {devices/lab_pin.sym} -1040 -240 0 0 {name=l5 sig_type=std_logic lab=vss}
T {input side on vdd} -40 -640 0 0 0.3 0.3 {}
T {set rises one rd cd delay after in falls but falls with in at once, so the series arm that turns off always leads the one that turns on.} -40 -600 0 0 0.3 0.3 {}
T {These are 5 V devices too: 1.8 V gates driven by the decode's fast edges overshoot vdd by 10 to 50 mV, past 1.98 V at fast_hot.} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=Mi1p
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -430 20 -450 {lab=vdd}
C {devices/lab_pin.sym} 20 -450 1 0 {name=l6 sig_type=std_logic lab=vdd}
N 20 -370 20 -350 {lab=in_b}
C {devices/lab_pin.sym} 20 -350 3 0 {name=l7 sig_type=std_logic lab=in_b}
N -20 -400 -40 -400 {lab=in}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l8 sig_type=std_logic lab=in}
N 20 -400 100 -400 {lab=vdd}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {2 um, so rd and not this sets the delay at 1.62 V} 70 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=Mi1n
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 20 -30 20 -50 {lab=in_b}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l10 sig_type=std_logic lab=in_b}
N 20 30 20 50 {lab=vss}
C {devices/lab_pin.sym} 20 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N -20 0 -40 0 {lab=in}
C {devices/lab_pin.sym} -40 0 0 0 {name=l12 sig_type=std_logic lab=in}
N 20 0 100 0 {lab=vss}
C {devices/lab_pin.sym} 100 0 0 1 {name=l13 sig_type=std_logic lab=vss}
T {holds in_b low} 70 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rd
W=0.35
L=34
model=res_high_po
spiceprefix=X
mult=1}
N 0 370 0 350 {lab=in_b}
C {devices/lab_pin.sym} 0 350 1 0 {name=l14 sig_type=std_logic lab=in_b}
N 0 430 0 450 {lab=delay}
C {devices/lab_pin.sym} 0 450 3 0 {name=l15 sig_type=std_logic lab=delay}
N -20 400 -40 400 {lab=vss}
C {devices/lab_pin.sym} -40 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {32k, with cd about 2 ns of lag at fast_hot} 15 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=Md
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 -30 420 -50 {lab=delay}
C {devices/lab_pin.sym} 420 -50 1 0 {name=l17 sig_type=std_logic lab=delay}
N 420 30 420 50 {lab=vss}
C {devices/lab_pin.sym} 420 50 3 0 {name=l18 sig_type=std_logic lab=vss}
N 380 0 360 0 {lab=in}
C {devices/lab_pin.sym} 360 0 0 0 {name=l19 sig_type=std_logic lab=in}
N 420 0 500 0 {lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {empties cd as in rises, so every turn-on waits the whole delay} 470 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=Cd model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
N 400 370 400 350 {lab=delay}
C {devices/lab_pin.sym} 400 350 1 0 {name=l21 sig_type=std_logic lab=delay}
N 400 430 400 450 {lab=vss}
C {devices/lab_pin.sym} 400 450 3 0 {name=l22 sig_type=std_logic lab=vss}
T {62 fF, bottom plate on vss} 415 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=Mi2p
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 820 -430 820 -450 {lab=vdd}
C {devices/lab_pin.sym} 820 -450 1 0 {name=l23 sig_type=std_logic lab=vdd}
N 820 -370 820 -350 {lab=in_late}
C {devices/lab_pin.sym} 820 -350 3 0 {name=l24 sig_type=std_logic lab=in_late}
N 780 -400 760 -400 {lab=delay}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l25 sig_type=std_logic lab=delay}
N 820 -400 900 -400 {lab=vdd}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {squares the slow edge} 870 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=Mi2n
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 820 -30 820 -50 {lab=in_late}
C {devices/lab_pin.sym} 820 -50 1 0 {name=l27 sig_type=std_logic lab=in_late}
N 820 30 820 50 {lab=vss}
C {devices/lab_pin.sym} 820 50 3 0 {name=l28 sig_type=std_logic lab=vss}
N 780 0 760 0 {lab=delay}
C {devices/lab_pin.sym} 760 0 0 0 {name=l29 sig_type=std_logic lab=delay}
N 820 0 900 0 {lab=vss}
C {devices/lab_pin.sym} 900 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -400 0 0 {name=Mxp2
L=0.5
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1220 -430 1220 -450 {lab=vdd}
C {devices/lab_pin.sym} 1220 -450 1 0 {name=l31 sig_type=std_logic lab=vdd}
N 1220 -370 1220 -350 {lab=set_mid}
C {devices/lab_pin.sym} 1220 -350 3 0 {name=l32 sig_type=std_logic lab=set_mid}
N 1180 -400 1160 -400 {lab=in_late}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l33 sig_type=std_logic lab=in_late}
N 1220 -400 1300 -400 {lab=vdd}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {nor of in and in_late, 4 um for the stack at 1.62 V} 1270 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=Mxp1
L=0.5
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1220 -30 1220 -50 {lab=set_mid}
C {devices/lab_pin.sym} 1220 -50 1 0 {name=l35 sig_type=std_logic lab=set_mid}
N 1220 30 1220 50 {lab=set}
C {devices/lab_pin.sym} 1220 50 3 0 {name=l36 sig_type=std_logic lab=set}
N 1180 0 1160 0 {lab=in}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l37 sig_type=std_logic lab=in}
N 1220 0 1300 0 {lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=Mxn1
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1620 -30 1620 -50 {lab=set}
C {devices/lab_pin.sym} 1620 -50 1 0 {name=l39 sig_type=std_logic lab=set}
N 1620 30 1620 50 {lab=vss}
C {devices/lab_pin.sym} 1620 50 3 0 {name=l40 sig_type=std_logic lab=vss}
N 1580 0 1560 0 {lab=in}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l41 sig_type=std_logic lab=in}
N 1620 0 1700 0 {lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l42 sig_type=std_logic lab=vss}
T {set falls with in} 1670 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=Mxn2
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2020 -30 2020 -50 {lab=set}
C {devices/lab_pin.sym} 2020 -50 1 0 {name=l43 sig_type=std_logic lab=set}
N 2020 30 2020 50 {lab=vss}
C {devices/lab_pin.sym} 2020 50 3 0 {name=l44 sig_type=std_logic lab=vss}
N 1980 0 1960 0 {lab=in_late}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l45 sig_type=std_logic lab=in_late}
N 2020 0 2100 0 {lab=vss}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l46 sig_type=std_logic lab=vss}
T {level shifter} 2360 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -400 0 0 {name=Mpa
L=0.5
W=0.7
nf=1
mult=1
ad=0.203
as=0.203
pd=1.98
ps=1.98
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2420 -430 2420 -450 {lab=vg}
C {devices/lab_pin.sym} 2420 -450 1 0 {name=l47 sig_type=std_logic lab=vg}
N 2420 -370 2420 -350 {lab=shift}
C {devices/lab_pin.sym} 2420 -350 3 0 {name=l48 sig_type=std_logic lab=shift}
N 2380 -400 2360 -400 {lab=shift_b}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=l49 sig_type=std_logic lab=shift_b}
N 2420 -400 2500 -400 {lab=vg}
C {devices/lab_pin.sym} 2500 -400 0 1 {name=l50 sig_type=std_logic lab=vg}
T {weak, so mna and mnb win at 1.62 V against 2.45 V} 2470 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=Mna
L=0.5
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2420 -30 2420 -50 {lab=shift}
C {devices/lab_pin.sym} 2420 -50 1 0 {name=l51 sig_type=std_logic lab=shift}
N 2420 30 2420 50 {lab=vss}
C {devices/lab_pin.sym} 2420 50 3 0 {name=l52 sig_type=std_logic lab=vss}
N 2380 0 2360 0 {lab=in}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l53 sig_type=std_logic lab=in}
N 2420 0 2500 0 {lab=vss}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l54 sig_type=std_logic lab=vss}
T {gate on the enable, the fast turn-off path} 2470 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -400 0 0 {name=Mpb
L=0.5
W=0.7
nf=1
mult=1
ad=0.203
as=0.203
pd=1.98
ps=1.98
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2820 -430 2820 -450 {lab=vg}
C {devices/lab_pin.sym} 2820 -450 1 0 {name=l55 sig_type=std_logic lab=vg}
N 2820 -370 2820 -350 {lab=shift_b}
C {devices/lab_pin.sym} 2820 -350 3 0 {name=l56 sig_type=std_logic lab=shift_b}
N 2780 -400 2760 -400 {lab=shift}
C {devices/lab_pin.sym} 2760 -400 0 0 {name=l57 sig_type=std_logic lab=shift}
N 2820 -400 2900 -400 {lab=vg}
C {devices/lab_pin.sym} 2900 -400 0 1 {name=l58 sig_type=std_logic lab=vg}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=Mnb
L=0.5
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2820 -30 2820 -50 {lab=shift_b}
C {devices/lab_pin.sym} 2820 -50 1 0 {name=l59 sig_type=std_logic lab=shift_b}
N 2820 30 2820 50 {lab=vss}
C {devices/lab_pin.sym} 2820 50 3 0 {name=l60 sig_type=std_logic lab=vss}
N 2780 0 2760 0 {lab=set}
C {devices/lab_pin.sym} 2760 0 0 0 {name=l61 sig_type=std_logic lab=set}
N 2820 0 2900 0 {lab=vss}
C {devices/lab_pin.sym} 2900 0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {4 um, flips the latch early in the rise of set} 2870 50 0 0 0.2 0.2 {}
T {output stage on vg} 3160 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -400 0 0 {name=Mpp
L=0.5
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3220 -430 3220 -450 {lab=vg}
C {devices/lab_pin.sym} 3220 -450 1 0 {name=l63 sig_type=std_logic lab=vg}
N 3220 -370 3220 -350 {lab=gate_up}
C {devices/lab_pin.sym} 3220 -350 3 0 {name=l64 sig_type=std_logic lab=gate_up}
N 3180 -400 3160 -400 {lab=shift}
C {devices/lab_pin.sym} 3160 -400 0 0 {name=l65 sig_type=std_logic lab=shift}
N 3220 -400 3300 -400 {lab=vg}
C {devices/lab_pin.sym} 3300 -400 0 1 {name=l66 sig_type=std_logic lab=vg}
T {strong, mup is off before mdn turns on} 3270 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=Mpn
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3220 -30 3220 -50 {lab=gate_up}
C {devices/lab_pin.sym} 3220 -50 1 0 {name=l67 sig_type=std_logic lab=gate_up}
N 3220 30 3220 50 {lab=vss}
C {devices/lab_pin.sym} 3220 50 3 0 {name=l68 sig_type=std_logic lab=vss}
N 3180 0 3160 0 {lab=shift}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l69 sig_type=std_logic lab=shift}
N 3220 0 3300 0 {lab=vss}
C {devices/lab_pin.sym} 3300 0 0 1 {name=l70 sig_type=std_logic lab=vss}
T {weak, mup turns on after mdn is off} 3270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 -400 0 0 {name=Mnp
L=0.5
W=0.6
nf=1
mult=1
ad=0.174
as=0.174
pd=1.78
ps=1.78
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 3620 -430 3620 -450 {lab=vg}
C {devices/lab_pin.sym} 3620 -450 1 0 {name=l71 sig_type=std_logic lab=vg}
N 3620 -370 3620 -350 {lab=gate_down}
C {devices/lab_pin.sym} 3620 -350 3 0 {name=l72 sig_type=std_logic lab=gate_down}
N 3580 -400 3560 -400 {lab=shift}
C {devices/lab_pin.sym} 3560 -400 0 0 {name=l73 sig_type=std_logic lab=shift}
N 3620 -400 3700 -400 {lab=vg}
C {devices/lab_pin.sym} 3700 -400 0 1 {name=l74 sig_type=std_logic lab=vg}
T {weak, mdn turns on after mup is off} 3670 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=Mnn
L=0.5
W=1.5
nf=1
mult=1
ad=0.435
as=0.435
pd=3.58
ps=3.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 3620 -30 3620 -50 {lab=gate_down}
C {devices/lab_pin.sym} 3620 -50 1 0 {name=l75 sig_type=std_logic lab=gate_down}
N 3620 30 3620 50 {lab=vss}
C {devices/lab_pin.sym} 3620 50 3 0 {name=l76 sig_type=std_logic lab=vss}
N 3580 0 3560 0 {lab=shift}
C {devices/lab_pin.sym} 3560 0 0 0 {name=l77 sig_type=std_logic lab=shift}
N 3620 0 3700 0 {lab=vss}
C {devices/lab_pin.sym} 3700 0 0 1 {name=l78 sig_type=std_logic lab=vss}
T {mdn off first at turn-on} 3670 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 -400 0 0 {name=Mup
L=0.5
W=40
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 4020 -430 4020 -450 {lab=vg}
C {devices/lab_pin.sym} 4020 -450 1 0 {name=l79 sig_type=std_logic lab=vg}
N 4020 -370 4020 -350 {lab=out}
C {devices/lab_pin.sym} 4020 -350 3 0 {name=l80 sig_type=std_logic lab=out}
N 3980 -400 3960 -400 {lab=gate_up}
C {devices/lab_pin.sym} 3960 -400 0 0 {name=l81 sig_type=std_logic lab=gate_up}
N 4020 -400 4100 -400 {lab=vg}
C {devices/lab_pin.sym} 4100 -400 0 1 {name=l82 sig_type=std_logic lab=vg}
T {250 ohm at slow_cold and vg 2.15 V, its gate takes most of the charge from vg} 4070 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 0 0 0 {name=Mdn
L=0.5
W=22
nf=2
mult=1
ad=3.19
as=6.38
pd=22.58
ps=45.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 4020 -30 4020 -50 {lab=out}
C {devices/lab_pin.sym} 4020 -50 1 0 {name=l83 sig_type=std_logic lab=out}
N 4020 30 4020 50 {lab=vss}
C {devices/lab_pin.sym} 4020 50 3 0 {name=l84 sig_type=std_logic lab=vss}
N 3980 0 3960 0 {lab=gate_down}
C {devices/lab_pin.sym} 3960 0 0 0 {name=l85 sig_type=std_logic lab=gate_down}
N 4020 0 4100 0 {lab=vss}
C {devices/lab_pin.sym} 4100 0 0 1 {name=l86 sig_type=std_logic lab=vss}
T {120 ohm at slow_cold, gate on vg} 4070 50 0 0 0.2 0.2 {}
