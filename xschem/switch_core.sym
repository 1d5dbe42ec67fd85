v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ant dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=tx dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=rx dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=g_txs dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=g_rxs dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=g_txh dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=g_rxh dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=b_txs dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=b_rxs dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=b_txh dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vb dir=in}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -60 -100 -60 {}
T {ant} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {tx} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {rx} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {g_txs} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {g_rxs} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {g_txh} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {g_rxh} -95 54 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {b_txs} 95 -66 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {b_rxs} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {b_txh} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {vb} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {vdd} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {vss} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
