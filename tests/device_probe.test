package require tcltest
namespace import ::tcltest::test
source [file join $::project_root scripts device_probe.tcl]

# a made-up hierarchy: a top cell holding a pump and a driver, the pump's 1.8 V
# inverter on its own ports and a 5 V switch, and a 1.8 V device outside both
set netlist {
.subckt top a b vdd vss
xpump vdd rail vss pump
xdriver a rail out vss driver
xloose b vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends top
.subckt pump vdd out vss
xinv mid vdd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
+ nf=1
xsw out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4
.ends
.subckt driver in vhi out vss
xup out in vhi vhi sky130_fd_pr__pfet_01v8 L=0.15 W=2
xdown out in vss vss sky130_fd_pr__nfet_01v8_hvt L=0.15 W=1
.ends
}

test probe-devices {1.8 V devices of the chosen cells only, with their nodes as ngspice names them} -body {
    set cells [device_probe::subcircuits $netlist]
    lsort [device_probe::devices $cells {xdut n1 n2 vdd 0 top} {pump driver}]
} -result {{xdut.xdriver.xdown xdut.out n1 0 0} {xdut.xdriver.xup xdut.out n1 xdut.rail xdut.rail} {xdut.xpump.xinv xdut.xpump.mid vdd 0 0}}

test probe-none {no chosen cell in the hierarchy gives no device} -body {
    device_probe::devices [device_probe::subcircuits $netlist] {xdut n1 n2 vdd 0 top} {other}
} -result {}

test probe-port-count {an instance with the wrong node count fails} -body {
    device_probe::devices [device_probe::subcircuits $netlist] {xdut n1 n2 0 top} {pump}
} -returnCodes error -match glob -result {*gives top 3 nodes for 4 ports*}

test probe-unclosed {a subcircuit with no .ends fails} -body {
    device_probe::subcircuits ".subckt open a b\nx1 a b c sky130_fd_pr__nfet_01v8\n"
} -returnCodes error -match glob -result {*no .ends*}

test probe-lines {one peak a device over its distinct terminal pairs} -body {
    device_probe::peak_lines {{xa.m1 n1 0 0 0} {xa.m2 n1 n2 n3 n3}}
} -result {{let peak_0 = vecmax(abs(v(n1) - 0))} {print peak_0} {let peak_1 = vecmax(abs(v(n1) - v(n2)))} {let pair = vecmax(abs(v(n1) - v(n3)))} {let peak_1 = (pair gt peak_1) * pair + (pair le peak_1) * peak_1} {let pair = vecmax(abs(v(n2) - v(n3)))} {let peak_1 = (pair gt peak_1) * pair + (pair le peak_1) * peak_1} {print peak_1}}

test probe-worst {the larger peak in both orders} -body {
    set devices {{xa.m1 n1 0 0 0} {xa.m2 n1 n2 n3 n3}}
    list [device_probe::worst $devices "peak_0 = 1.2\npeak_1 = 2.1\n"] [device_probe::worst $devices "peak_0 = 2.1\npeak_1 = 1.2\n"]
} -result {{xa.m2 2.1} {xa.m1 2.1}}

test probe-worst-offset {peaks of a second list numbered on from the first} -body {
    device_probe::worst {{xb.m1 n1 0 0 0}} "peak_0 = 2.5\npeak_1 = 1.1\n" 1
} -result {xb.m1 1.1}

test probe-worst-missing {a log without every peak fails} -body {
    device_probe::worst {{xa.m1 n1 0 0 0} {xa.m2 n1 n2 n3 n3}} "peak_0 = 1.2\n"
} -returnCodes error -match glob -result {*no peak_1*}

test probe-worst-garbled {a peak that is no number fails} -body {
    device_probe::worst {{xa.m1 n1 0 0 0}} "peak_0 = nan(ind)\n"
} -returnCodes error -match glob -result {*no peak_0*}
