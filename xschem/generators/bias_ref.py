P = dict(
    pu=dict(W=4, L=8),
    mn1=dict(W=8, L=4, nf=2),
    mn2=dict(W=64, L=4, nf=16),
    mn2c=dict(W=32, L=0.5, nf=8),
    rp=dict(W=0.35, L=489),
    ma=dict(W=8, L=1, nf=2),
    mb=dict(W=16, L=1, nf=4),
    rc=dict(W=0.35, L=1842),
    nu=dict(W=2, L=16),
    mn8c=dict(W=8, L=0.5, nf=2),
    ms1=dict(W=1, L=1, nf=1),
    ms2=dict(W=0.42, L=20, nf=1),
    ms3=dict(W=8, L=4, nf=2),
)
PORTS = [('iref', 'opin'), ('ibuf', 'opin'), ('vdd', 'iopin'), ('vss', 'iopin')]
NOTES = [('beta multiplier', -40, -170), ('vbe over r', 640, -170), ('sum and outputs', 1320, -170),
         ('start-up', 2340, -170)]

D = []
def dev(model, name, col, row, pins, par, note=''):
    D.append((model, name, 340 * col, 260 * row, pins, par, note))
def m(base, n):
    d = dict(base); d['mult'] = n; return d

# beta multiplier
dev('pfet_01v8_lvt', 'MP1', 0, 0, dict(S='vdd', G='pg', D='ng', B='vdd'), m(P['pu'], 2), 'two units, J = 2')
dev('pfet_01v8_lvt', 'MP2', 1, 0, dict(S='vdd', G='pg', D='pg', B='vdd'), m(P['pu'], 1), 'lvt unit, headroom at 1.62 V')
dev('nfet_01v8', 'MN1', 0, 1, dict(D='ng', G='ng', S='vss', B='vss'), P['mn1'], 'weak inversion at 0.37 uA')
dev('nfet_01v8_lvt', 'MN2C', 1, 1, dict(D='pg', G='nc', S='nx', B='vss'), P['mn2c'], 'cascode, MN2 drain off the supply')
dev('nfet_01v8', 'MN2', 1, 2, dict(D='nx', G='ng', S='nr', B='vss'), P['mn2'], 'eight times MN1')
dev('res_high_po', 'RP', 1, 3, dict(P='nr', M='vss', B='vss'), P['rp'], 'PTAT, 0.19 uA')

# vbe over r
dev('pfet_01v8_lvt', 'MP3', 2, 0, dict(S='vdd', G='pg', D='na', B='vdd'), m(P['pu'], 1), 'unit, biases Q1')
dev('nfet_01v8_lvt', 'MA', 2, 1, dict(D='na', G='na', S='qe', B='vss'), P['ma'], 'weak inversion above Q1')
dev('pnp_05v5_W3p40L3p40', 'Q1', 2, 2, dict(E='qe', B='vss', C='vss'), None, 'vertical pnp')
dev('nfet_01v8_lvt', 'MB', 3, 1, dict(D='ps', G='na', S='nc', B='vss'), P['mb'], 'MA density at twice the current')
dev('res_high_po', 'RC', 3, 2, dict(P='nc', M='vss', B='vss'), P['rc'], 'VBE/RC, slope against RP')
dev('pfet_01v8_lvt', 'MP4', 3, 0, dict(S='vdd', G='ps', D='ps', B='vdd'), m(P['pu'], 2), 'lvt, room for MB when cold')

# sum and outputs
dev('pfet_01v8_lvt', 'MP6', 4, 0, dict(S='vdd', G='ps', D='nd', B='vdd'), m(P['pu'], 2), 'VBE/R share, 1:1')
dev('pfet_01v8_lvt', 'MP7', 5, 0, dict(S='vdd', G='pg', D='nd', B='vdd'), m(P['pu'], 2), 'PTAT share, two units')
dev('nfet_01v8', 'MN6', 4, 1, dict(D='nd', G='nd', S='vss', B='vss'), m(P['nu'], 3), 'three units for the sum')
dev('nfet_01v8', 'MN7', 5, 1, dict(D='ibuf', G='nd', S='vss', B='vss'), m(P['nu'], 4), 'four units, 1 uA')
dev('nfet_01v8_lvt', 'MN8C', 6, 1, dict(D='iref', G='nd', S='nq', B='vss'), P['mn8c'], 'cascode, supply rejection')
dev('nfet_01v8', 'MN8', 6, 2, dict(D='nq', G='nd', S='vss', B='vss'), m(P['nu'], 4), 'four units, 0.95 uA')

# start-up
n = 6
for i in range(n):
    top = 'vdd' if i == 0 else 'su%d' % i
    bot = 'su' if i == n - 1 else 'su%d' % (i + 1)
    dev('pfet_01v8_hvt', 'MS2%s' % chr(ord('A') + i), 7, i, dict(S=top, G='vss', D=bot, B='vdd'), P['ms2'],
        'six in series, under 0.13 uA' if i == 0 else '')
dev('nfet_01v8', 'MS1', 8, 0, dict(D='pg', G='su', S='vss', B='vss'), P['ms1'], 'off once running')
dev('nfet_01v8', 'MS3', 8, 5, dict(D='su', G='ng', S='vss', B='vss'), P['ms3'], 'outruns the pull-up')
DEVICES = D
