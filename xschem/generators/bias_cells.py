#!/usr/bin/env python3
"""Types out xschem schematics and symbols from the device tables in bias_ref.py and trim_dac.py.

usage: gen.py OUTDIR CELL..."""
import sys, importlib

PIN = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'pnp': {'E': (20, -30), 'B': (-20, 0), 'C': (20, 30)},
}
SYM = {
    'nfet_01v8': ('sky130_fd_pr/nfet_01v8.sym', 'nmos'),
    'nfet_01v8_lvt': ('sky130_fd_pr/nfet_01v8_lvt.sym', 'nmos'),
    'pfet_01v8': ('sky130_fd_pr/pfet_01v8.sym', 'pmos'),
    'pfet_01v8_lvt': ('sky130_fd_pr/pfet_01v8_lvt.sym', 'pmos'),
    'pfet_01v8_hvt': ('sky130_fd_pr/pfet_01v8_hvt.sym', 'pmos'),
    'res_high_po': ('sky130_fd_pr/res_high_po.sym', 'res'),
    'pnp_05v5_W3p40L3p40': ('sky130_fd_pr/pnp_05v5.sym', 'pnp'),
}
MOSATTR = ('nf={nf} mult={mult}\n'
           'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
           'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
           'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0\n')


def sch(cell):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
           'T {typed out by xschem/generators/bias_cells.py from %s.py} -200 -500 0 0 0.3 0.3 {}' % cell.__name__]
    lab = 0
    for i, port in enumerate(cell.PORTS):
        name, kind = port
        out.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, -200, -400 + 40 * i, 100 + i, name))
    for dev in cell.DEVICES:
        model, name, x, y, pins, par, note = dev
        symfile, kind = SYM[model]
        if kind in ('nmos', 'pmos'):
            attr = 'name=%s\nL=%s\nW=%s\n' % (name, par['L'], par['W']) + MOSATTR.format(nf=par.get('nf', 1), mult=par.get('mult', 1)) + \
                'model=%s\nspiceprefix=X\n' % model
        elif kind == 'res':
            attr = 'name=%s\nW=%s\nL=%s\nmodel=res_high_po\nspiceprefix=X\nmult=1' % (name, par['W'], par['L'])
        else:
            attr = 'name=%s\nmodel=%s\nm=1\nspiceprefix=X' % (name, model)
        out.append('C {%s} %d %d 0 0 {%s}' % (symfile, x, y, attr))
        for pin, net in pins.items():
            dx, dy = PIN[kind][pin]
            if dx < 0:
                ex, ey, flip = dx - 20, dy, 0
            elif dy == 0:
                ex, ey, flip = dx + 80, dy, 1
            else:
                ex, ey, flip = dx, dy + (20 if dy > 0 else -20), 1
            lab += 1
            out.append('N %d %d %d %d {lab=%s}' % (x + dx, y + dy, x + ex, y + ey, net))
            out.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' %
                       (x + ex, y + ey, flip, lab, net))
        if note:
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x - 70, y + 60))
    for text, x, y in getattr(cell, 'NOTES', []):
        out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (text, x, y))
    return '\n'.join(out) + '\n'


def sym(cell, name):
    n = len(cell.PORTS)
    h = 20 * n + 20
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           'L 4 -80 -%d 80 -%d {}' % (h // 2, h // 2), 'L 4 -80 %d 80 %d {}' % (h // 2, h // 2),
           'L 4 -80 -%d -80 %d {}' % (h // 2, h // 2), 'L 4 80 -%d 80 %d {}' % (h // 2, h // 2)]
    for i, (port, kind) in enumerate(cell.PORTS):
        y = -h // 2 + 20 + 20 * i
        d = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[kind]
        out.append('B 5 -102.5 %g -97.5 %g {name=%s dir=%s}' % (y - 2.5, y + 2.5, port, d))
        out.append('L 7 -100 %d -80 %d {}' % (y, y))
        out.append('T {%s} -75 %d 0 0 0.2 0.2 {}' % (port, y - 6))
    out.append('T {@symname} -60 -%d 0 0 0.25 0.25 {}' % (h // 2 + 30))
    out.append('T {@name} -60 %d 0 0 0.2 0.2 {}' % (h // 2 + 5))
    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    outdir = sys.argv[1]
    for cellname in sys.argv[2:]:
        cell = importlib.import_module(cellname)
        open('%s/%s.sch' % (outdir, cellname), 'w').write(sch(cell))
        open('%s/%s.sym' % (outdir, cellname), 'w').write(sym(cell, cellname))
