v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -200 -400 0 0 {name=p100 lab=vbody}
C {devices/iopin.sym} -200 -360 0 0 {name=p101 lab=vb}
C {devices/iopin.sym} -200 -320 0 0 {name=p102 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RUP
W=0.35
L=118
model=res_high_po
spiceprefix=X
mult=1}
N 0 -30 0 -50 {lab=vdd}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 0 30 0 50 {lab=vbody}
C {devices/lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=vbody}
N -20 0 -40 0 {lab=vss}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 115k: at L 86 the buffer could not sink the diode current at ff, 1.98 V, 85 C} -70 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 0 0 0 {name=MPD
L=1
W=100
nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 360 -30 360 -50 {lab=vbody}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l4 sig_type=std_logic lab=vbody}
N 320 0 300 0 {lab=vb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=vb}
N 360 30 360 50 {lab=vb}
C {devices/lab_pin.sym} 360 50 0 1 {name=l6 sig_type=std_logic lab=vb}
N 360 0 440 0 {lab=vbody}
C {devices/lab_pin.sym} 440 0 0 1 {name=l7 sig_type=std_logic lab=vbody}
T {weak inversion, 0.57 V at slow_cold, 0.23 V at fast_hot} 270 60 0 0 0.2 0.2 {}
T {vbody sits one source-gate voltage of the lvt diode above vb} -40 -200 0 0 0.3 0.3 {}
T {the drop falls as the die warms, so the on arms get the most forward bias where their loss is highest} -40 -160 0 0 0.3 0.3 {}
