Branch model's body network
===========================

The first branch model joined every pair of an arm's four pins with a conductance and a
capacitance, fitted from the arm's admittances at 2.45 GHz. At tt the off series arm came
out with a channel conductance of -0.12 mS, and the gate-drain and gate-source branches
had negative conductances too, so the fit was refused. The kit's nfet_01v8 has a body
resistance network (rbodymod 1, three 50 ohm resistors), and its junction and gate-body
capacitances meet behind it. Seen from the pins, that star puts negative real parts on
the pairs that do not touch the body.

The model now has an inner body node. The drain and source junctions and the gate's body
capacitance meet there, and r_body joins it to the body pin. The fit takes r_body from the
body pin's own admittance, which is a capacitance in series with it, and removes the star
from the other pairs before it reads the channel and the gate overlaps. It finds 16.7 ohm
on every arm, the three 50 ohm resistors in parallel. The model's loss is then within
0.016 dB of the extracted core over the band at tt, slow_cold and fast_hot, and within
0.15 dB from 0.1 to 6 GHz (`signoff sim signoff/arundo.toml model` and `make sparams`
on commit 45386bf).
