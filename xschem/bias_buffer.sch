v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -760 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -300 -730 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -700 0 0 {name=p3 lab=inm}
C {devices/opin.sym} -300 -670 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -300 -640 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -610 0 0 {name=p6 lab=vss}
T {bias} 20 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=M0
W=4
L=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -630 120 -660 {lab=vdd}
C {devices/lab_pin.sym} 120 -660 0 1 {name=l_M0_S sig_type=std_logic lab=vdd}
N 80 -600 40 -600 {lab=ibias}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l_M0_G sig_type=std_logic lab=ibias}
N 120 -570 120 -540 {lab=ibias}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l_M0_D sig_type=std_logic lab=ibias}
N 120 -600 160 -600 {lab=vdd}
C {devices/lab_pin.sym} 160 -600 0 1 {name=l_M0_B sig_type=std_logic lab=vdd}
T {two 2/4 fingers at 1 uA, lvt holds
ibias 0.78 V below vdd at ss -40 C} 40 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -380 0 0 {name=M1
W=2
L=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 -410 120 -440 {lab=vdd}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l_M1_S sig_type=std_logic lab=vdd}
N 80 -380 40 -380 {lab=ibias}
C {devices/lab_pin.sym} 40 -380 0 0 {name=l_M1_G sig_type=std_logic lab=ibias}
N 120 -350 120 -320 {lab=nb}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l_M1_D sig_type=std_logic lab=nb}
N 120 -380 160 -380 {lab=vdd}
C {devices/lab_pin.sym} 160 -380 0 1 {name=l_M1_B sig_type=std_logic lab=vdd}
T {one finger of M0, 0.5 uA} 40 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=M2
W=2
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 120 -190 120 -220 {lab=nb}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l_M2_D sig_type=std_logic lab=nb}
N 80 -160 40 -160 {lab=nb}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l_M2_G sig_type=std_logic lab=nb}
N 120 -130 120 -100 {lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l_M2_S sig_type=std_logic lab=vss}
N 120 -160 160 -160 {lab=vss}
C {devices/lab_pin.sym} 160 -160 0 1 {name=l_M2_B sig_type=std_logic lab=vss}
T {unit finger 2/2 at 0.5 uA} 40 -85 0 0 0.2 0.2 {}
T {input pair and mirror load} 460 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=M5
W=8
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 -630 520 -660 {lab=vdd}
C {devices/lab_pin.sym} 520 -660 0 1 {name=l_M5_S sig_type=std_logic lab=vdd}
N 480 -600 440 -600 {lab=d1}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l_M5_G sig_type=std_logic lab=d1}
N 520 -570 520 -540 {lab=d1}
C {devices/lab_pin.sym} 520 -540 0 1 {name=l_M5_D sig_type=std_logic lab=d1}
N 520 -600 560 -600 {lab=vdd}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l_M5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -600 0 0 {name=M6
W=8
L=1
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 870 -630 870 -660 {lab=vdd}
C {devices/lab_pin.sym} 870 -660 0 1 {name=l_M6_S sig_type=std_logic lab=vdd}
N 830 -600 790 -600 {lab=d1}
C {devices/lab_pin.sym} 790 -600 0 0 {name=l_M6_G sig_type=std_logic lab=d1}
N 870 -570 870 -540 {lab=x}
C {devices/lab_pin.sym} 870 -540 0 1 {name=l_M6_D sig_type=std_logic lab=x}
N 870 -600 910 -600 {lab=vdd}
C {devices/lab_pin.sym} 910 -600 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
T {1 uA each, M7 is 14 of these fingers
so it matches M8 at balance} 790 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -380 0 0 {name=M3
W=20
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 520 -410 520 -440 {lab=d1}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l_M3_D sig_type=std_logic lab=d1}
N 480 -380 440 -380 {lab=inm}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l_M3_G sig_type=std_logic lab=inm}
N 520 -350 520 -320 {lab=tail}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l_M3_S sig_type=std_logic lab=tail}
N 520 -380 560 -380 {lab=vss}
C {devices/lab_pin.sym} 560 -380 0 1 {name=l_M3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 -380 0 0 {name=M4
W=20
L=1
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 870 -410 870 -440 {lab=x}
C {devices/lab_pin.sym} 870 -440 0 1 {name=l_M4_D sig_type=std_logic lab=x}
N 830 -380 790 -380 {lab=inp}
C {devices/lab_pin.sym} 790 -380 0 0 {name=l_M4_G sig_type=std_logic lab=inp}
N 870 -350 870 -320 {lab=tail}
C {devices/lab_pin.sym} 870 -320 0 1 {name=l_M4_S sig_type=std_logic lab=tail}
N 870 -380 910 -380 {lab=vss}
C {devices/lab_pin.sym} 910 -380 0 1 {name=l_M4_B sig_type=std_logic lab=vss}
T {lvt pair in weak inversion, the tail keeps
80 mV at an input of 0.55 V at ss -40 C} 790 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -160 0 0 {name=M9
W=8
L=2
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 700 -190 700 -220 {lab=tail}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l_M9_D sig_type=std_logic lab=tail}
N 660 -160 620 -160 {lab=nb}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l_M9_G sig_type=std_logic lab=nb}
N 700 -130 700 -100 {lab=vss}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l_M9_S sig_type=std_logic lab=vss}
N 700 -160 740 -160 {lab=vss}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l_M9_B sig_type=std_logic lab=vss}
T {four unit fingers, 2 uA tail} 620 -85 0 0 0.2 0.2 {}
T {output stage and compensation} 1160 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -600 0 0 {name=M7
W=112
L=1
nf=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1520 -630 1520 -660 {lab=vdd}
C {devices/lab_pin.sym} 1520 -660 0 1 {name=l_M7_S sig_type=std_logic lab=vdd}
N 1480 -600 1440 -600 {lab=x}
C {devices/lab_pin.sym} 1440 -600 0 0 {name=l_M7_G sig_type=std_logic lab=x}
N 1520 -570 1520 -540 {lab=out}
C {devices/lab_pin.sym} 1520 -540 0 1 {name=l_M7_D sig_type=std_logic lab=out}
N 1520 -600 1560 -600 {lab=vdd}
C {devices/lab_pin.sym} 1560 -600 0 1 {name=l_M7_B sig_type=std_logic lab=vdd}
T {sources M8's 14 uA less body_bias's current
into VB: 13 uA at slow_cold, 6 uA at fast_hot} 1440 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=M8
W=56
L=2
nf=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -190 1520 -220 {lab=out}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l_M8_D sig_type=std_logic lab=out}
N 1480 -160 1440 -160 {lab=nb}
C {devices/lab_pin.sym} 1440 -160 0 0 {name=l_M8_G sig_type=std_logic lab=nb}
N 1520 -130 1520 -100 {lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l_M8_S sig_type=std_logic lab=vss}
N 1520 -160 1560 -160 {lab=vss}
C {devices/lab_pin.sym} 1560 -160 0 1 {name=l_M8_B sig_type=std_logic lab=vss}
T {28 unit fingers, 14 uA} 1440 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -440 0 0 {name=R1
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1
}
N 1200 -470 1200 -500 {lab=x}
C {devices/lab_pin.sym} 1200 -500 0 1 {name=l_R1_P sig_type=std_logic lab=x}
N 1200 -410 1200 -380 {lab=zc}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l_R1_M sig_type=std_logic lab=zc}
N 1180 -440 1140 -440 {lab=vss}
C {devices/lab_pin.sym} 1140 -440 0 0 {name=l_R1_B sig_type=std_logic lab=vss}
T {about 43 kohm, zero near the output pole; it must
stay well above 1/gm of M7, 11 kohm at fast_hot} 1310 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -250 0 0 {name=C1
W=45
L=45
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1200 -280 1200 -310 {lab=zc}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l_C1_c0 sig_type=std_logic lab=zc}
N 1200 -220 1200 -190 {lab=out}
C {devices/lab_pin.sym} 1200 -190 0 1 {name=l_C1_c1 sig_type=std_logic lab=out}
T {about 4 pF, unity gain
near 0.4 MHz at tt} 1310 -260 0 0 0.2 0.2 {}
T {start-up hold: while the buffer has no bias, x is pulled to vdd and out to vss, so VB cannot follow the supply ramp} 1800 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -600 0 0 {name=M10
W=2
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=2
model=nfet_01v8
spiceprefix=X
}
N 1920 -630 1920 -660 {lab=nbar}
C {devices/lab_pin.sym} 1920 -660 0 1 {name=l_M10_D sig_type=std_logic lab=nbar}
N 1880 -600 1840 -600 {lab=nb}
C {devices/lab_pin.sym} 1840 -600 0 0 {name=l_M10_G sig_type=std_logic lab=nb}
N 1920 -570 1920 -540 {lab=vss}
C {devices/lab_pin.sym} 1920 -540 0 1 {name=l_M10_S sig_type=std_logic lab=vss}
N 1920 -600 1960 -600 {lab=vss}
C {devices/lab_pin.sym} 1960 -600 0 1 {name=l_M10_B sig_type=std_logic lab=vss}
T {copy of M2 twice, sinks 1 uA once the bias runs} 1840 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -600 0 0 {name=M11A
W=0.42
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 2220 -630 2220 -660 {lab=vdd}
C {devices/lab_pin.sym} 2220 -660 0 1 {name=l_M11A_S sig_type=std_logic lab=vdd}
N 2180 -600 2140 -600 {lab=vss}
C {devices/lab_pin.sym} 2140 -600 0 0 {name=l_M11A_G sig_type=std_logic lab=vss}
N 2220 -570 2220 -540 {lab=nbar1}
C {devices/lab_pin.sym} 2220 -540 0 1 {name=l_M11A_D sig_type=std_logic lab=nbar1}
N 2220 -600 2260 -600 {lab=vdd}
C {devices/lab_pin.sym} 2260 -600 0 1 {name=l_M11A_B sig_type=std_logic lab=vdd}
T {weak pull-up,} 2140 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -400 0 0 {name=M11B
W=0.42
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 2220 -430 2220 -460 {lab=nbar1}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l_M11B_S sig_type=std_logic lab=nbar1}
N 2180 -400 2140 -400 {lab=vss}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l_M11B_G sig_type=std_logic lab=vss}
N 2220 -370 2220 -340 {lab=nbar2}
C {devices/lab_pin.sym} 2220 -340 0 1 {name=l_M11B_D sig_type=std_logic lab=nbar2}
N 2220 -400 2260 -400 {lab=vdd}
C {devices/lab_pin.sym} 2260 -400 0 1 {name=l_M11B_B sig_type=std_logic lab=vdd}
T {0.06 to 0.24 uA over the corners} 2140 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -200 0 0 {name=M11C
W=0.42
L=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 2220 -230 2220 -260 {lab=nbar2}
C {devices/lab_pin.sym} 2220 -260 0 1 {name=l_M11C_S sig_type=std_logic lab=nbar2}
N 2180 -200 2140 -200 {lab=vss}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l_M11C_G sig_type=std_logic lab=vss}
N 2220 -170 2220 -140 {lab=nbar}
C {devices/lab_pin.sym} 2220 -140 0 1 {name=l_M11C_D sig_type=std_logic lab=nbar}
N 2220 -200 2260 -200 {lab=vdd}
C {devices/lab_pin.sym} 2260 -200 0 1 {name=l_M11C_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -600 0 0 {name=CK
W=4
L=4
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 2500 -630 2500 -660 {lab=nbar}
C {devices/lab_pin.sym} 2500 -660 0 1 {name=l_CK_c0 sig_type=std_logic lab=nbar}
N 2500 -570 2500 -540 {lab=vdd}
C {devices/lab_pin.sym} 2500 -540 0 1 {name=l_CK_c1 sig_type=std_logic lab=vdd}
T {about 35 fF, holds nbar up during a fast ramp} 2440 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=M12
W=0.42
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2520 -330 2520 -360 {lab=gpu}
C {devices/lab_pin.sym} 2520 -360 0 1 {name=l_M12_D sig_type=std_logic lab=gpu}
N 2480 -300 2440 -300 {lab=nbar}
C {devices/lab_pin.sym} 2440 -300 0 0 {name=l_M12_G sig_type=std_logic lab=nbar}
N 2520 -270 2520 -240 {lab=vss}
C {devices/lab_pin.sym} 2520 -240 0 1 {name=l_M12_S sig_type=std_logic lab=vss}
N 2520 -300 2560 -300 {lab=vss}
C {devices/lab_pin.sym} 2560 -300 0 1 {name=l_M12_B sig_type=std_logic lab=vss}
T {inverter} 2440 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=M13
W=0.42
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2520 -130 2520 -160 {lab=vdd}
C {devices/lab_pin.sym} 2520 -160 0 1 {name=l_M13_S sig_type=std_logic lab=vdd}
N 2480 -100 2440 -100 {lab=nbar}
C {devices/lab_pin.sym} 2440 -100 0 0 {name=l_M13_G sig_type=std_logic lab=nbar}
N 2520 -70 2520 -40 {lab=gpu}
C {devices/lab_pin.sym} 2520 -40 0 1 {name=l_M13_D sig_type=std_logic lab=gpu}
N 2520 -100 2560 -100 {lab=vdd}
C {devices/lab_pin.sym} 2560 -100 0 1 {name=l_M13_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -600 0 0 {name=M14
W=2
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 2820 -630 2820 -660 {lab=vdd}
C {devices/lab_pin.sym} 2820 -660 0 1 {name=l_M14_S sig_type=std_logic lab=vdd}
N 2780 -600 2740 -600 {lab=gpu}
C {devices/lab_pin.sym} 2740 -600 0 0 {name=l_M14_G sig_type=std_logic lab=gpu}
N 2820 -570 2820 -540 {lab=x}
C {devices/lab_pin.sym} 2820 -540 0 1 {name=l_M14_D sig_type=std_logic lab=x}
N 2820 -600 2860 -600 {lab=vdd}
C {devices/lab_pin.sym} 2860 -600 0 1 {name=l_M14_B sig_type=std_logic lab=vdd}
T {turns M7 off while unbiased} 2740 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=M15
W=2
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2820 -330 2820 -360 {lab=out}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l_M15_D sig_type=std_logic lab=out}
N 2780 -300 2740 -300 {lab=nbar}
C {devices/lab_pin.sym} 2740 -300 0 0 {name=l_M15_G sig_type=std_logic lab=nbar}
N 2820 -270 2820 -240 {lab=vss}
C {devices/lab_pin.sym} 2820 -240 0 1 {name=l_M15_S sig_type=std_logic lab=vss}
N 2820 -300 2860 -300 {lab=vss}
C {devices/lab_pin.sym} 2860 -300 0 1 {name=l_M15_B sig_type=std_logic lab=vss}
T {holds VB at 0 V while unbiased} 2740 -225 0 0 0.2 0.2 {}
