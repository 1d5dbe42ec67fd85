v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 -400 0 0 {name=p100 lab=iref}
C {devices/opin.sym} -200 -360 0 0 {name=p101 lab=ibuf}
C {devices/opin.sym} -200 -440 0 0 {name=p104 lab=iptat}
C {devices/iopin.sym} -200 -320 0 0 {name=p102 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p103 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
L=8
W=4
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=pg}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=pg}
N 20 30 20 50 {lab=ng}
C {devices/lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=ng}
N 20 0 100 0 {lab=vdd}
C {devices/lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two units, J = 2} -70 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MP2
L=8
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 360 -30 360 -50 {lab=vdd}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 320 0 300 0 {lab=pg}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=pg}
N 360 30 360 50 {lab=pg}
C {devices/lab_pin.sym} 360 50 0 1 {name=l7 sig_type=std_logic lab=pg}
N 360 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {lvt unit, headroom at 1.62 V} 270 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN1
L=4
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 230 20 210 {lab=ng}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=ng}
N -20 260 -40 260 {lab=ng}
C {devices/lab_pin.sym} -40 260 0 0 {name=l10 sig_type=std_logic lab=ng}
N 20 290 20 310 {lab=vss}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 sig_type=std_logic lab=vss}
N 20 260 100 260 {lab=vss}
C {devices/lab_pin.sym} 100 260 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion at 0.37 uA} -70 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 260 0 0 {name=MN2C
L=0.5
W=32
nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 360 230 360 210 {lab=pg}
C {devices/lab_pin.sym} 360 210 0 1 {name=l13 sig_type=std_logic lab=pg}
N 320 260 300 260 {lab=nc}
C {devices/lab_pin.sym} 300 260 0 0 {name=l14 sig_type=std_logic lab=nc}
N 360 290 360 310 {lab=nx}
C {devices/lab_pin.sym} 360 310 0 1 {name=l15 sig_type=std_logic lab=nx}
N 360 260 440 260 {lab=vss}
C {devices/lab_pin.sym} 440 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode, MN2 drain off the supply} 270 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MN2
L=4
W=64
nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 360 490 360 470 {lab=nx}
C {devices/lab_pin.sym} 360 470 0 1 {name=l17 sig_type=std_logic lab=nx}
N 320 520 300 520 {lab=ng}
C {devices/lab_pin.sym} 300 520 0 0 {name=l18 sig_type=std_logic lab=ng}
N 360 550 360 570 {lab=nr}
C {devices/lab_pin.sym} 360 570 0 1 {name=l19 sig_type=std_logic lab=nr}
N 360 520 440 520 {lab=vss}
C {devices/lab_pin.sym} 440 520 0 1 {name=l20 sig_type=std_logic lab=vss}
T {eight times MN1} 270 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 780 0 0 {name=RP
W=0.35
L=489
model=res_high_po
spiceprefix=X
mult=1}
N 340 750 340 730 {lab=nr}
C {devices/lab_pin.sym} 340 730 0 1 {name=l21 sig_type=std_logic lab=nr}
N 340 810 340 830 {lab=vss}
C {devices/lab_pin.sym} 340 830 0 1 {name=l22 sig_type=std_logic lab=vss}
N 320 780 300 780 {lab=vss}
C {devices/lab_pin.sym} 300 780 0 0 {name=l23 sig_type=std_logic lab=vss}
T {PTAT, 0.19 uA} 270 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 0 0 0 {name=MP3
L=8
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 700 -30 700 -50 {lab=vdd}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 660 0 640 0 {lab=pg}
C {devices/lab_pin.sym} 640 0 0 0 {name=l25 sig_type=std_logic lab=pg}
N 700 30 700 50 {lab=na}
C {devices/lab_pin.sym} 700 50 0 1 {name=l26 sig_type=std_logic lab=na}
N 700 0 780 0 {lab=vdd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {unit, biases Q1} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 260 0 0 {name=MA
L=1
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 700 230 700 210 {lab=na}
C {devices/lab_pin.sym} 700 210 0 1 {name=l28 sig_type=std_logic lab=na}
N 660 260 640 260 {lab=na}
C {devices/lab_pin.sym} 640 260 0 0 {name=l29 sig_type=std_logic lab=na}
N 700 290 700 310 {lab=qe}
C {devices/lab_pin.sym} 700 310 0 1 {name=l30 sig_type=std_logic lab=qe}
N 700 260 780 260 {lab=vss}
C {devices/lab_pin.sym} 780 260 0 1 {name=l31 sig_type=std_logic lab=vss}
T {weak inversion above Q1} 610 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 680 520 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
N 700 490 700 470 {lab=qe}
C {devices/lab_pin.sym} 700 470 0 1 {name=l32 sig_type=std_logic lab=qe}
N 660 520 640 520 {lab=vss}
C {devices/lab_pin.sym} 640 520 0 0 {name=l33 sig_type=std_logic lab=vss}
N 700 550 700 570 {lab=vss}
C {devices/lab_pin.sym} 700 570 0 1 {name=l34 sig_type=std_logic lab=vss}
T {vertical pnp} 610 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 260 0 0 {name=MB
L=1
W=16
nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1040 230 1040 210 {lab=ps}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l35 sig_type=std_logic lab=ps}
N 1000 260 980 260 {lab=na}
C {devices/lab_pin.sym} 980 260 0 0 {name=l36 sig_type=std_logic lab=na}
N 1040 290 1040 310 {lab=nc}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l37 sig_type=std_logic lab=nc}
N 1040 260 1120 260 {lab=vss}
C {devices/lab_pin.sym} 1120 260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {MA density at twice the current} 950 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 520 0 0 {name=RC
W=0.35
L=1842
model=res_high_po
spiceprefix=X
mult=1}
N 1020 490 1020 470 {lab=nc}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l39 sig_type=std_logic lab=nc}
N 1020 550 1020 570 {lab=vss}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1000 520 980 520 {lab=vss}
C {devices/lab_pin.sym} 980 520 0 0 {name=l41 sig_type=std_logic lab=vss}
T {VBE/RC, slope against RP} 950 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MP4
L=8
W=4
nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1040 -30 1040 -50 {lab=vdd}
C {devices/lab_pin.sym} 1040 -50 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 1000 0 980 0 {lab=ps}
C {devices/lab_pin.sym} 980 0 0 0 {name=l43 sig_type=std_logic lab=ps}
N 1040 30 1040 50 {lab=ps}
C {devices/lab_pin.sym} 1040 50 0 1 {name=l44 sig_type=std_logic lab=ps}
N 1040 0 1120 0 {lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {lvt, room for MB when cold} 950 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MP6
L=8
W=4
nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1380 -30 1380 -50 {lab=vdd}
C {devices/lab_pin.sym} 1380 -50 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 1340 0 1320 0 {lab=ps}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l47 sig_type=std_logic lab=ps}
N 1380 30 1380 50 {lab=nd}
C {devices/lab_pin.sym} 1380 50 0 1 {name=l48 sig_type=std_logic lab=nd}
N 1380 0 1460 0 {lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {VBE/R share, three units: VB falls 0.84 mV/K} 1290 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MP7
L=8
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1720 -30 1720 -50 {lab=vdd}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1680 0 1660 0 {lab=pg}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l51 sig_type=std_logic lab=pg}
N 1720 30 1720 50 {lab=nd}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l52 sig_type=std_logic lab=nd}
N 1720 0 1800 0 {lab=vdd}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {PTAT share, one unit} 1630 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MN6
L=16
W=2
nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1380 230 1380 210 {lab=nd}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l54 sig_type=std_logic lab=nd}
N 1340 260 1320 260 {lab=nd}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l55 sig_type=std_logic lab=nd}
N 1380 290 1380 310 {lab=vss}
C {devices/lab_pin.sym} 1380 310 0 1 {name=l56 sig_type=std_logic lab=vss}
N 1380 260 1460 260 {lab=vss}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l57 sig_type=std_logic lab=vss}
T {three units for the sum} 1290 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 260 0 0 {name=MN7
L=16
W=2
nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1720 230 1720 210 {lab=ibuf}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l58 sig_type=std_logic lab=ibuf}
N 1680 260 1660 260 {lab=nd}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l59 sig_type=std_logic lab=nd}
N 1720 290 1720 310 {lab=vss}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l60 sig_type=std_logic lab=vss}
N 1720 260 1800 260 {lab=vss}
C {devices/lab_pin.sym} 1800 260 0 1 {name=l61 sig_type=std_logic lab=vss}
T {four units, 1 uA} 1630 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 260 0 0 {name=MN8C
L=0.5
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2060 230 2060 210 {lab=iref}
C {devices/lab_pin.sym} 2060 210 0 1 {name=l62 sig_type=std_logic lab=iref}
N 2020 260 2000 260 {lab=nd}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l63 sig_type=std_logic lab=nd}
N 2060 290 2060 310 {lab=nq}
C {devices/lab_pin.sym} 2060 310 0 1 {name=l64 sig_type=std_logic lab=nq}
N 2060 260 2140 260 {lab=vss}
C {devices/lab_pin.sym} 2140 260 0 1 {name=l65 sig_type=std_logic lab=vss}
T {cascode, supply rejection} 1970 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 520 0 0 {name=MN8
L=16
W=2
nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2060 490 2060 470 {lab=nq}
C {devices/lab_pin.sym} 2060 470 0 1 {name=l66 sig_type=std_logic lab=nq}
N 2020 520 2000 520 {lab=nd}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l67 sig_type=std_logic lab=nd}
N 2060 550 2060 570 {lab=vss}
C {devices/lab_pin.sym} 2060 570 0 1 {name=l68 sig_type=std_logic lab=vss}
N 2060 520 2140 520 {lab=vss}
C {devices/lab_pin.sym} 2140 520 0 1 {name=l69 sig_type=std_logic lab=vss}
T {four units, 0.95 uA} 1970 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 0 0 0 {name=MS2A
L=20
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2400 -30 2400 -50 {lab=vdd}
C {devices/lab_pin.sym} 2400 -50 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 2360 0 2340 0 {lab=vss}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l71 sig_type=std_logic lab=vss}
N 2400 30 2400 50 {lab=su1}
C {devices/lab_pin.sym} 2400 50 0 1 {name=l72 sig_type=std_logic lab=su1}
N 2400 0 2480 0 {lab=vdd}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {six in series, under 0.13 uA} 2310 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 260 0 0 {name=MS2B
L=20
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2400 230 2400 210 {lab=su1}
C {devices/lab_pin.sym} 2400 210 0 1 {name=l74 sig_type=std_logic lab=su1}
N 2360 260 2340 260 {lab=vss}
C {devices/lab_pin.sym} 2340 260 0 0 {name=l75 sig_type=std_logic lab=vss}
N 2400 290 2400 310 {lab=su2}
C {devices/lab_pin.sym} 2400 310 0 1 {name=l76 sig_type=std_logic lab=su2}
N 2400 260 2480 260 {lab=vdd}
C {devices/lab_pin.sym} 2480 260 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 520 0 0 {name=MS2C
L=20
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2400 490 2400 470 {lab=su2}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l78 sig_type=std_logic lab=su2}
N 2360 520 2340 520 {lab=vss}
C {devices/lab_pin.sym} 2340 520 0 0 {name=l79 sig_type=std_logic lab=vss}
N 2400 550 2400 570 {lab=su3}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l80 sig_type=std_logic lab=su3}
N 2400 520 2480 520 {lab=vdd}
C {devices/lab_pin.sym} 2480 520 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 780 0 0 {name=MS2D
L=20
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2400 750 2400 730 {lab=su3}
C {devices/lab_pin.sym} 2400 730 0 1 {name=l82 sig_type=std_logic lab=su3}
N 2360 780 2340 780 {lab=vss}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l83 sig_type=std_logic lab=vss}
N 2400 810 2400 830 {lab=su4}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l84 sig_type=std_logic lab=su4}
N 2400 780 2480 780 {lab=vdd}
C {devices/lab_pin.sym} 2480 780 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 1040 0 0 {name=MS2E
L=20
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2400 1010 2400 990 {lab=su4}
C {devices/lab_pin.sym} 2400 990 0 1 {name=l86 sig_type=std_logic lab=su4}
N 2360 1040 2340 1040 {lab=vss}
C {devices/lab_pin.sym} 2340 1040 0 0 {name=l87 sig_type=std_logic lab=vss}
N 2400 1070 2400 1090 {lab=su5}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l88 sig_type=std_logic lab=su5}
N 2400 1040 2480 1040 {lab=vdd}
C {devices/lab_pin.sym} 2480 1040 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 1300 0 0 {name=MS2F
L=20
W=0.42
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2400 1270 2400 1250 {lab=su5}
C {devices/lab_pin.sym} 2400 1250 0 1 {name=l90 sig_type=std_logic lab=su5}
N 2360 1300 2340 1300 {lab=vss}
C {devices/lab_pin.sym} 2340 1300 0 0 {name=l91 sig_type=std_logic lab=vss}
N 2400 1330 2400 1350 {lab=su}
C {devices/lab_pin.sym} 2400 1350 0 1 {name=l92 sig_type=std_logic lab=su}
N 2400 1300 2480 1300 {lab=vdd}
C {devices/lab_pin.sym} 2480 1300 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 0 {name=MS1
L=1
W=1
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2740 -30 2740 -50 {lab=pg}
C {devices/lab_pin.sym} 2740 -50 0 1 {name=l94 sig_type=std_logic lab=pg}
N 2700 0 2680 0 {lab=su}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l95 sig_type=std_logic lab=su}
N 2740 30 2740 50 {lab=vss}
C {devices/lab_pin.sym} 2740 50 0 1 {name=l96 sig_type=std_logic lab=vss}
N 2740 0 2820 0 {lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l97 sig_type=std_logic lab=vss}
T {off once running} 2650 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1300 0 0 {name=MS3
L=4
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2740 1270 2740 1250 {lab=su}
C {devices/lab_pin.sym} 2740 1250 0 1 {name=l98 sig_type=std_logic lab=su}
N 2700 1300 2680 1300 {lab=ng}
C {devices/lab_pin.sym} 2680 1300 0 0 {name=l99 sig_type=std_logic lab=ng}
N 2740 1330 2740 1350 {lab=vss}
C {devices/lab_pin.sym} 2740 1350 0 1 {name=l100 sig_type=std_logic lab=vss}
N 2740 1300 2820 1300 {lab=vss}
C {devices/lab_pin.sym} 2820 1300 0 1 {name=l101 sig_type=std_logic lab=vss}
T {outruns the pull-up} 2650 1360 0 0 0.2 0.2 {}
T {beta multiplier} -40 -170 0 0 0.3 0.3 {}
T {vbe over r} 640 -170 0 0 0.3 0.3 {}
T {sum and outputs} 1320 -170 0 0 0.3 0.3 {}
T {start-up} 2340 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 520 0 0 {name=MN9C
L=0.5
W=8
nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1380 490 1380 470 {lab=iptat}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l102 sig_type=std_logic lab=iptat}
N 1340 520 1320 520 {lab=nc}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l103 sig_type=std_logic lab=nc}
N 1380 550 1380 570 {lab=nptat}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l104 sig_type=std_logic lab=nptat}
N 1380 520 1460 520 {lab=vss}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l105 sig_type=std_logic lab=vss}
T {cascode: the sink reads 1% more at 1.98 V than at 1.62 V, not 5%} 1290 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MN9
L=4
W=4
nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1380 750 1380 730 {lab=nptat}
C {devices/lab_pin.sym} 1380 730 0 1 {name=l106 sig_type=std_logic lab=nptat}
N 1340 780 1320 780 {lab=ng_filt}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l107 sig_type=std_logic lab=ng_filt}
N 1380 810 1380 830 {lab=vss}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l108 sig_type=std_logic lab=vss}
N 1380 780 1460 780 {lab=vss}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l109 sig_type=std_logic lab=vss}
T {one finger of MN1: one ptat unit, 0.19 uA} 1290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 520 0 0 {name=RF9
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
N 1700 490 1700 470 {lab=ng}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l110 sig_type=std_logic lab=ng}
N 1700 550 1700 570 {lab=ng_filt}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l111 sig_type=std_logic lab=ng_filt}
N 1680 520 1660 520 {lab=vss}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l112 sig_type=std_logic lab=vss}
T {0.1 us filter: without it the start-up kick (9 uA) reached the tap and lifted vg to 2.7 V} 1630 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 780 0 0 {name=CF9 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 1700 750 1700 730 {lab=ng_filt}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l113 sig_type=std_logic lab=ng_filt}
N 1700 810 1700 830 {lab=vss}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l114 sig_type=std_logic lab=vss}
T {ptat output} 1320 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CK
W=6
L=6
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 3000 -30 3000 -60 {lab=su}
C {devices/lab_pin.sym} 3000 -60 0 1 {name=l_CK_c0 sig_type=std_logic lab=su}
N 3000 30 3000 60 {lab=vdd}
C {devices/lab_pin.sym} 3000 60 0 1 {name=l_CK_c1 sig_type=std_logic lab=vdd}
T {about 80 fF: the supply ramp kicks su, so the reference starts during a 1 us ramp; MS3 discharges it once ng rises} 2940 75 0 0 0.2 0.2 {}
