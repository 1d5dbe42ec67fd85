P = dict(
    up=dict(W=0.35, L=172),
    diode=dict(W=100, L=1, nf=20),
)
PORTS = [('vbody', 'opin'), ('vb', 'iopin'), ('vdd', 'iopin'), ('vss', 'iopin')]
NOTES = [('vbody sits one source-gate voltage of the lvt diode above vb', -40, -200),
         ('the drop falls as the die warms, so the on arms get the most forward bias where their loss is highest', -40, -160)]

D = []
def dev(model, name, col, row, pins, par, note=''):
    D.append((model, name, 340 * col, 260 * row, pins, par, note))

dev('res_high_po', 'RUP', 0, 0, dict(P='vdd', M='vbody', B='vss'), P['up'], '160k, 1.6 to 6 uA over the corners')
dev('pfet_01v8_lvt', 'MPD', 1, 0, dict(S='vbody', G='vb', D='vb', B='vbody'), P['diode'],
    'weak inversion, 0.57 V at slow_cold, 0.23 V at fast_hot')
DEVICES = D
