v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=in dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=out dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=vg dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 4 -120 -10 -100 -10 {}
T {in} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {out} -95 4 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {vg} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {vdd} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}
T {@symname} -50 -70 0 0 0.25 0.25 {}
T {@name} -50 45 0 0 0.2 0.2 {}
