v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=iref dir=inout}
L 7 -100 -70 -80 -70 {}
T {iref} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=trim0 dir=in}
L 7 -100 -50 -80 -50 {}
T {trim0} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim1 dir=in}
L 7 -100 -30 -80 -30 {}
T {trim1} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim2 dir=in}
L 7 -100 -10 -80 -10 {}
T {trim2} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=trim3 dir=in}
L 7 -100 10 -80 10 {}
T {trim3} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vset dir=out}
L 7 -100 30 -80 30 {}
T {vset} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vdd dir=inout}
L 7 -100 50 -80 50 {}
T {vdd} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vss dir=inout}
L 7 -100 70 -80 70 {}
T {vss} -75 64 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.2 0.2 {}
