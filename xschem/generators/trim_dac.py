P = dict(
    unit=dict(W=0.8, L=16),
    nin=20, nbase=37,
    sw=dict(W=0.5, L=0.5, nf=1),
    rl=dict(W=0.35, L=385),
)
PORTS = [('iref', 'iopin'), ('trim0', 'ipin'), ('trim1', 'ipin'), ('trim2', 'ipin'), ('trim3', 'ipin'),
         ('vset', 'opin'), ('vdd', 'iopin'), ('vss', 'iopin')]
NOTES = [('vset falls as the code rises, because a high trim bit opens its switch', -40, -240),
         ('at code 8 the base and seven units conduct, and one step is 1/44 of vset', -40, -200)]

D = []
def dev(model, name, col, row, pins, par, note=''):
    D.append((model, name, 340 * col, 260 * row, pins, par, note))

def units(n):
    u = P['unit']
    return dict(W=u['W'], L=u['L'], nf=1, mult=n)

dev('pfet_01v8', 'MPI', 0, 0, dict(S='vdd', G='iref', D='iref', B='vdd'), units(P['nin']), '20 units, 47 nA each')
dev('pfet_01v8', 'MPB', 1, 0, dict(S='vdd', G='iref', D='vset', B='vdd'), units(P['nbase']), 'base, 37 units')
for k in range(4):
    dev('pfet_01v8', 'MPW%d' % k, 2 + k, 0, dict(S='vdd', G='iref', D='w%d' % k, B='vdd'), units(2 ** k),
        '%d unit%s' % (2 ** k, 's' if k else ', 0.8/16 for step matching'))
    dev('pfet_01v8', 'MSW%d' % k, 2 + k, 1, dict(S='w%d' % k, G='trim%d' % k, D='vset', B='vdd'), P['sw'],
        'on while trim%d is low' % k)
dev('res_high_po', 'RL', 1, 2, dict(P='vset', M='vss', B='vss'), P['rl'], 'width of RP and RC, 0.80 V at code 8')
DEVICES = D
