v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=in}
N -400 -100 -360 -100 {lab=in}
C {devices/lab_pin.sym} -360 -100 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/opin.sym} -400 -60 0 0 {name=p2 lab=out}
N -400 -60 -440 -60 {lab=out}
C {devices/lab_pin.sym} -440 -60 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=vhi}
N -400 -20 -440 -20 {lab=vhi}
C {devices/lab_pin.sym} -440 -20 0 0 {name=l3 sig_type=std_logic lab=vhi}
C {devices/iopin.sym} -400 20 0 0 {name=p4 lab=vss}
N -400 20 -440 20 {lab=vss}
C {devices/lab_pin.sym} -440 20 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=Mup
L=0.5
W=50
nf=10
mult=1
ad=7.25
as=8.7
pd=52.9
ps=63.48
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -190 20 -210 {lab=vhi}
C {devices/lab_pin.sym} 20 -210 1 0 {name=l5 sig_type=std_logic lab=vhi}
N 20 -130 20 -110 {lab=out}
C {devices/lab_pin.sym} 20 -110 3 0 {name=l6 sig_type=std_logic lab=out}
N -20 -160 -40 -160 {lab=in}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l7 sig_type=std_logic lab=in}
N 20 -160 100 -160 {lab=vhi}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l8 sig_type=std_logic lab=vhi}
T {lvt for 1.1k at 0.8 V, ss, -40 C, L 0.5 for low leakage at vdd} 70 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mdown
L=0.15
W=10
nf=2
mult=1
ad=1.45
as=2.9
pd=10.58
ps=21.16
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 130 20 110 {lab=out}
C {devices/lab_pin.sym} 20 110 1 0 {name=l9 sig_type=std_logic lab=out}
N 20 190 20 210 {lab=vss}
C {devices/lab_pin.sym} 20 210 3 0 {name=l10 sig_type=std_logic lab=vss}
N -20 160 -40 160 {lab=in}
C {devices/lab_pin.sym} -40 160 0 0 {name=l11 sig_type=std_logic lab=in}
N 20 160 100 160 {lab=vss}
C {devices/lab_pin.sym} 100 160 0 1 {name=l12 sig_type=std_logic lab=vss}
T {90 ohm, small beside R_G} 70 210 0 0 0.2 0.2 {}
