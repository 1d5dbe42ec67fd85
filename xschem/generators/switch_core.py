#!/usr/bin/env python3
"""Types out switch_core and arm_driver schematics and symbols (xschem)."""
import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

STUB = 20


def mos_geometry(w, nf):
    finger = w / nf
    ad = int((nf + 1) / 2) * finger * 0.29
    as_ = int((nf + 2) / 2) * finger * 0.29
    pd = 2 * int((nf + 1) / 2) * (finger + 0.29)
    ps = 2 * int((nf + 2) / 2) * (finger + 0.29)
    return "ad=%g as=%g pd=%g ps=%g" % (ad, as_, pd, ps)


def fmt(v):
    return ("%.4f" % v).rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def label(self, x, y, dx, dy, net):
        # stub wire from the pin, label at its far end
        x2, y2 = x + dx, y + dy
        self.lines.append("N %s %s %s %s {lab=%s}" % (fmt(x), fmt(y), fmt(x2), fmt(y2), net))
        self.count += 1
        if dx < 0:
            rot, flip = 0, 0
        elif dx > 0:
            rot, flip = 0, 1
        elif dy < 0:
            rot, flip = 1, 0
        else:
            rot, flip = 3, 0
        self.lines.append("C {devices/lab_pin.sym} %s %s %d %d {name=l%d sig_type=std_logic lab=%s}"
                          % (fmt(x2), fmt(y2), rot, flip, self.count, net))

    def note(self, x, y, text):
        self.lines.append("T {%s} %s %s 0 0 0.2 0.2 {}" % (text, fmt(x), fmt(y)))

    def port(self, kind, x, y, net):
        self.count += 1
        self.lines.append("C {devices/%s.sym} %s %s 0 0 {name=p%d lab=%s}" % (kind, fmt(x), fmt(y), self.count, net))
        # ipin text sits left of its pin, opin and iopin text to the right
        step, flip = (40, 1) if kind == "ipin" else (-40, 0)
        self.lines.append("N %s %s %s %s {lab=%s}" % (fmt(x), fmt(y), fmt(x + step), fmt(y), net))
        self.lines.append("C {devices/lab_pin.sym} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (fmt(x + step), fmt(y), flip, self.count, net))

    def mos(self, x, y, kind, name, w, nf, length, d, g, s, b, note):
        self.lines.append("C {sky130_fd_pr/%s.sym} %s %s 0 0 {name=%s\nL=%s\nW=%s\nnf=%d\nmult=1\n%s\n"
                          "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}"
                          % (kind, fmt(x), fmt(y), name, fmt(length), fmt(w), nf,
                             mos_geometry(w, nf).replace(" ", "\n"), kind))
        pmos = kind.startswith("pfet")
        top, bottom = (s, d) if pmos else (d, s)
        self.label(x + 20, y - 30, 0, -STUB, top)
        self.label(x + 20, y + 30, 0, STUB, bottom)
        self.label(x - 20, y, -STUB, 0, g)
        self.label(x + 20, y, STUB * 4, 0, b)
        self.note(x + 70, y + 50, note)

    def res(self, x, y, name, w, length, p, m, b, note):
        self.lines.append("C {sky130_fd_pr/res_high_po.sym} %s %s 0 0 {name=%s\nW=%s\nL=%s\nmodel=res_high_po\n"
                          "spiceprefix=X\nmult=1}" % (fmt(x), fmt(y), name, fmt(w), fmt(length)))
        self.label(x, y - 30, 0, -STUB, p)
        self.label(x, y + 30, 0, STUB, m)
        self.label(x - 20, y, -STUB, 0, b)
        self.note(x + 15, y + 60, note)

    def cap(self, x, y, name, w, length, mf, top, bottom, note):
        self.lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %s %s 0 0 {name=%s model=cap_mim_m3_1 "
                          "W=%s L=%s MF=%d spiceprefix=X}" % (fmt(x), fmt(y), name, fmt(w), fmt(length), mf))
        self.label(x, y - 30, 0, -STUB, top)
        self.label(x, y + 30, 0, STUB, bottom)
        self.note(x + 15, y + 60, note)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER)
            handle.write("T {typed out by xschem/generators/switch_core.py} -400 -900 0 0 0.3 0.3 {}\n")
            handle.write("\n".join(self.lines) + "\n")


def symbol(path, left, right, title):
    pitch = 20
    rows = max(len(left), len(right))
    height = rows * pitch + 20
    top = -height / 2
    lines = ["K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "L 4 -100 %s 100 %s {}" % (fmt(top), fmt(top)),
             "L 4 -100 %s 100 %s {}" % (fmt(-top), fmt(-top)),
             "L 4 -100 %s -100 %s {}" % (fmt(top), fmt(-top)),
             "L 4 100 %s 100 %s {}" % (fmt(top), fmt(-top))]
    pins = []
    for index, (name, direction) in enumerate(left):
        y = top + 20 + index * pitch
        pins.append("B 5 -122.5 %s -117.5 %s {name=%s dir=%s}" % (fmt(y - 2.5), fmt(y + 2.5), name, direction))
        lines.append("L 4 -120 %s -100 %s {}" % (fmt(y), fmt(y)))
        lines.append("T {%s} -95 %s 0 0 0.2 0.2 {}" % (name, fmt(y - 6)))
    for index, (name, direction) in enumerate(right):
        y = top + 20 + index * pitch
        pins.append("B 5 117.5 %s 122.5 %s {name=%s dir=%s}" % (fmt(y - 2.5), fmt(y + 2.5), name, direction))
        lines.append("L 4 100 %s 120 %s {}" % (fmt(y), fmt(y)))
        lines.append("T {%s} 95 %s 0 1 0.2 0.2 {}" % (name, fmt(y - 6)))
    lines.append("T {@symname} -40 %s 0 0 0.25 0.25 {}" % fmt(top - 30))
    lines.append("T {@name} -40 %s 0 0 0.2 0.2 {}" % fmt(-top + 5))
    with open(path, "w") as handle:
        handle.write("v {xschem version=3.4.5 file_version=1.2}\nG {}\n")
        handle.write(lines[0] + "\nV {}\nS {}\nE {}\n")
        # pin boxes first and in port order, since that order is the subcircuit's
        handle.write("\n".join(pins + lines[1:]) + "\n")


# switch core sizes
SERIES_NF = int(os.environ.get("SERIES_NF", 200))
SHUNT_NF = int(os.environ.get("SHUNT_NF", 60))
SERIES_W, SHUNT_W = 5 * SERIES_NF, 5 * SHUNT_NF
TXH_NF = int(os.environ.get("TXH_NF", SHUNT_NF))
RXH_NF = int(os.environ.get("RXH_NF", SHUNT_NF))
RG_SERIES = (1.41, 12)     # about 3 kohm
RG_SHUNT = (1.41, 43)      # about 10 kohm
RBODY = (1.41, float(os.environ.get("RBODY_L", 43)))
RDNW = (0.35, float(os.environ.get("RDNW_L", 100)))
RB = (1.41, float(sys.argv[2]) if len(sys.argv) > 2 else 88)
CDC_MF = int(os.environ.get("CDC_MF", 7))
CSH_MF = int(os.environ.get("CSH_MF", 5))
PULLUP_NF = int(os.environ.get("PULLUP_NF", 10))


def switch_core():
    sheet = Sheet()
    ports = [("iopin", "ant"), ("iopin", "tx"), ("iopin", "rx"),
             ("ipin", "g_txs"), ("ipin", "g_rxs"), ("ipin", "g_txh"), ("ipin", "g_rxh"),
             ("ipin", "b_txs"), ("ipin", "b_rxs"), ("ipin", "b_txh"),
             ("ipin", "vb"), ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.port(kind, -400, -200 + index * 40, net)

    arms = [
        ("txs", "series tx", SERIES_W, SERIES_NF, "tx_i", "ant_i", "g_txs", "b_txs", RG_SERIES,
         "%d x 5 um, Ron 9.3 ohm at slow_cold" % SERIES_NF, "3k, gate within 10 mV in 16 ns"),
        ("rxs", "series rx", SERIES_W, SERIES_NF, "rx_i", "ant_i", "g_rxs", "b_rxs", RG_SERIES,
         "%d x 5 um, Ron 9.3 ohm at slow_cold" % SERIES_NF, "3k, gate within 10 mV in 16 ns"),
        ("txh", "shunt tx", 5 * TXH_NF, TXH_NF, "tx_i", "sh_b", "g_txh", "b_txh", RG_SHUNT,
         "%d x 5 um, small off load on tx_i" % TXH_NF, "10k, 20x gate reactance"),
        ("rxh", "shunt rx", 5 * RXH_NF, RXH_NF, "rx", "vss", "g_rxh", "vss", RG_SHUNT,
         "%d x 5 um, source at 0 V sees full vdd" % RXH_NF, "10k, 20x gate reactance"),
    ]
    # the well junctions are not drawn here: the kit's extraction gives them as linear capacitance
    for column, (tag, title, w, nf, drain, source, gate, body_drive, rg, mos_note, rg_note) in enumerate(arms):
        x0 = column * 1400
        y0 = 400
        sheet.note(x0, y0 - 160, title + " arm")
        sheet.res(x0 + 60, y0, "Rg_" + tag, rg[0], rg[1], gate, "gate_" + tag, "vss", rg_note)
        sheet.mos(x0 + 260, y0, "nfet_01v8", "M" + tag, w, nf, 0.15,
                  drain, "gate_" + tag, source, "body_" + tag, mos_note)
        note = "10k, body floats at RF" if tag != "rxh" else "10k to vss, body not switched"
        sheet.res(x0 + 260, y0 + 240, "Rbody_" + tag, RBODY[0], RBODY[1], body_drive, "body_" + tag, "vss", note)
        sheet.res(x0 + 560, y0 + 240, "Rdnw_" + tag, RDNW[0], RDNW[1], "vdd", "dnw_" + tag, "vss",
                  "100k, well floats at RF")

    y0 = 1200
    sheet.note(0, y0 - 160, "dc blocks and bias feed")
    # bottom plates face the pads and vss, away from the internal nodes
    # units of 30 x 30 um, the largest side that the kit's layout generator draws
    sheet.cap(60, y0, "Cdc_ant", 30, 30, CDC_MF, "ant_i", "ant", "%d x 1.82 pF, 0.1 dB less loss than 8 pF" % CDC_MF)
    sheet.cap(360, y0, "Cdc_tx", 30, 30, CDC_MF, "tx_i", "tx", "%d x 1.82 pF" % CDC_MF)
    sheet.cap(660, y0, "Cdc_rx", 30, 30, CDC_MF, "rx_i", "rx", "%d x 1.82 pF" % CDC_MF)
    sheet.cap(960, y0, "Csh", 30, 30, CSH_MF, "sh_b", "vss", "%d x 1.82 pF, tx shunt to ground" % CSH_MF)
    rb_value = "20k, sets dc level only"
    for index, net in enumerate(["ant_i", "tx_i", "rx_i", "sh_b"]):
        sheet.res(1400 + index * 300, y0, "Rb_" + net.replace("_i", "").replace("sh_b", "sh"),
                  RB[0], RB[1], "vb", net, "vss", rb_value if index == 0 else "20k")
    y0 = 1700
    sheet.note(0, y0 - 160, "charge compensation")
    sheet.note(0, y0 - 130, "Each shunt gate falls as its series gate rises, so these branches take back the charge that an arm "
               "injects into its dc-blocked nodes at turn-on. Without them that charge leaves only through R_B and the bias buffer.")
    for index, (tag, drive, node) in enumerate([("tx", "g_txh", "tx_i"), ("txa", "g_txh", "ant_i"),
                                                 ("rx", "g_rxh", "rx_i"), ("rxa", "g_rxh", "ant_i")]):
        x = index * 560
        sheet.res(x + 60, y0, "Rcomp_" + tag, 1.41, 87, drive, "comp_" + tag, "vss",
                  "20k, 8 ns like the arm" if index == 0 else "20k")
        sheet.cap(x + 300, y0, "Ccomp_" + tag, 14, 14, 1, node, "comp_" + tag,
                  "0.4 pF, half the arm charge" if index == 0 else "0.4 pF")
    sheet.write(OUT + "/switch_core.sch")
    symbol(OUT + "/switch_core.sym",
           [("ant", "inout"), ("tx", "inout"), ("rx", "inout"), ("g_txs", "in"), ("g_rxs", "in"),
            ("g_txh", "in"), ("g_rxh", "in")],
           [("b_txs", "in"), ("b_rxs", "in"), ("b_txh", "in"), ("vb", "in"), ("vdd", "inout"),
            ("vss", "inout")],
           "switch_core")


def arm_driver():
    sheet = Sheet()
    for index, (kind, net) in enumerate([("ipin", "in"), ("opin", "out"), ("iopin", "vhi"), ("iopin", "vss")]):
        sheet.port(kind, -400, -100 + index * 40, net)
    sheet.mos(0, -160, "pfet_01v8_lvt", "Mup", 5 * PULLUP_NF, PULLUP_NF, 0.5, "out", "in", "vhi", "vhi",
              "lvt for 1.1k at 0.8 V, ss, -40 C, L 0.5 for low leakage at vdd")
    sheet.mos(0, 160, "nfet_01v8", "Mdown", 10, 2, 0.15, "out", "in", "vss", "vss",
              "90 ohm, small beside R_G")
    sheet.write(OUT + "/arm_driver.sch")
    symbol(OUT + "/arm_driver.sym", [("in", "in"), ("out", "out")], [("vhi", "inout"), ("vss", "inout")],
           "arm_driver")


switch_core()
arm_driver()
