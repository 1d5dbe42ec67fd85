# types out bias_buffer.sch on standard output
import sys
out = []
def dev(sym, name, x, y, pins, params, note=None, nx=None):
    # pins: dict pin->net, wires out of each pin to a label
    body = "\n".join(f"{k}={v}" for k, v in params)
    out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\n{body}\n}}")
    if sym.startswith(("nfet", "pfet")):
        if sym.startswith("nfet"):
            pos = {"D": (20, -30, 20, -60), "S": (20, 30, 20, 60)}
        else:
            pos = {"S": (20, -30, 20, -60), "D": (20, 30, 20, 60)}
        pos["G"] = (-20, 0, -60, 0)
        pos["B"] = (20, 0, 60, 0)
    elif sym == "res_high_po":
        pos = {"P": (0, -30, 0, -60), "M": (0, 30, 0, 60), "B": (-20, 0, -60, 0)}
    else:
        pos = {"c0": (0, -30, 0, -60), "c1": (0, 30, 0, 60)}
    for pin, net in pins.items():
        a, b, c, d = pos[pin]
        out.append(f"N {x+a} {y+b} {x+c} {y+d} {{lab={net}}}")
        flip = 0 if c < 0 or (c == a == 0 and False) else 1
        out.append(f"C {{devices/lab_pin.sym}} {x+c} {y+d} 0 {flip} {{name=l_{name}_{pin} sig_type=std_logic lab={net}}}")
    if note:
        dx, dy = nx if nx is not None else (-60, 75)
        note = note.replace("\\n", "\n")
        out.append(f"T {{{note}}} {x + dx} {y + dy} 0 0 0.2 0.2 {{}}")

def mos(model, W, L, nf):
    return [("W", W), ("L", L), ("nf", nf),
            ("ad", "\"'int((nf+1)/2) * W/nf * 0.29'\""),
            ("pd", "\"'2*int((nf+1)/2) * (W/nf + 0.29)'\""),
            ("as", "\"'int((nf+2)/2) * W/nf * 0.29'\""),
            ("ps", "\"'2*int((nf+2)/2) * (W/nf + 0.29)'\""),
            ("nrd", "\"'0.29 / W'\""), ("nrs", "\"'0.29 / W'\""),
            ("sa", 0), ("sb", 0), ("sd", 0), ("mult", 1),
            ("model", model), ("spiceprefix", "X")]

hdr = """v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}"""
# ports
ports = [("ipin", "ibias"), ("ipin", "inp"), ("ipin", "inm"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")]
for i, (kind, lab) in enumerate(ports):
    out.append(f"C {{devices/{kind}.sym}} -300 {-760 + 30*i} 0 0 {{name=p{i+1} lab={lab}}}")

out.append("T {bias} 20 -760 0 0 0.3 0.3 {}")
dev("pfet_01v8_lvt", "M0", 100, -600, {"S": "vdd", "G": "ibias", "D": "ibias", "B": "vdd"},
    mos("pfet_01v8_lvt", 4, 4, 2), "two 2/4 fingers at 1 uA, lvt holds\\nibias 0.78 V below vdd at ss -40 C")
dev("pfet_01v8_lvt", "M1", 100, -380, {"S": "vdd", "G": "ibias", "D": "nb", "B": "vdd"},
    mos("pfet_01v8_lvt", 2, 4, 1), "one finger of M0, 0.5 uA")
dev("nfet_01v8", "M2", 100, -160, {"D": "nb", "G": "nb", "S": "vss", "B": "vss"},
    mos("nfet_01v8", 2, 2, 1), "unit finger 2/2 at 0.5 uA")

out.append("T {input pair and mirror load} 460 -760 0 0 0.3 0.3 {}")
dev("pfet_01v8_lvt", "M5", 500, -600, {"S": "vdd", "G": "d1", "D": "d1", "B": "vdd"},
    mos("pfet_01v8_lvt", 8, 1, 2), None)
dev("pfet_01v8_lvt", "M6", 850, -600, {"S": "vdd", "G": "d1", "D": "x", "B": "vdd"},
    mos("pfet_01v8_lvt", 8, 1, 2), "1 uA each, M7 is 14 of these fingers\\nso it matches M8 at balance")
dev("nfet_01v8_lvt", "M3", 500, -380, {"D": "d1", "G": "inm", "S": "tail", "B": "vss"},
    mos("nfet_01v8_lvt", 20, 1, 4), None)
dev("nfet_01v8_lvt", "M4", 850, -380, {"D": "x", "G": "inp", "S": "tail", "B": "vss"},
    mos("nfet_01v8_lvt", 20, 1, 4), "lvt pair in weak inversion, the tail keeps\\n80 mV at an input of 0.55 V at ss -40 C")
dev("nfet_01v8", "M9", 680, -160, {"D": "tail", "G": "nb", "S": "vss", "B": "vss"},
    mos("nfet_01v8", 8, 2, 4), "four unit fingers, 2 uA tail")

out.append("T {output stage and compensation} 1160 -760 0 0 0.3 0.3 {}")
dev("pfet_01v8_lvt", "M7", 1500, -600, {"S": "vdd", "G": "x", "D": "out", "B": "vdd"},
    mos("pfet_01v8_lvt", 112, 1, 28), "14 load fingers at 14 uA, gm 0.23 mS\\nagainst 42 pF when R_B is 5 kohm")
dev("nfet_01v8", "M8", 1500, -160, {"D": "out", "G": "nb", "S": "vss", "B": "vss"},
    mos("nfet_01v8", 56, 2, 28), "28 unit fingers, 14 uA")
dev("res_high_po", "R1", 1200, -440, {"P": "x", "M": "zc", "B": "vss"},
    [("W", 1.41), ("L", 80), ("model", "res_high_po"), ("spiceprefix", "X"), ("mult", 1)],
    "about 19 kohm, zero in the left\\nhalf plane near the output pole", nx=(110, -10))
dev("cap_mim_m3_1", "C1", 1200, -250, {"c0": "zc", "c1": "out"},
    [("W", 45), ("L", 45), ("MF", 1), ("model", "cap_mim_m3_1"), ("spiceprefix", "X")],
    "about 4 pF, unity gain\\nnear 0.55 MHz at tt", nx=(110, -10))

print(hdr)
print("T {typed out by xschem/generators/bias_buffer.py} -300 -900 0 0 0.3 0.3 {}")
print("\n".join(out))
