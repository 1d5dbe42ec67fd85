* Gate rail at the low edge of its window for the loss, isolation, compression and switching
* benches. The operating point is taken with the rail where the supply leaves it (about VDD - 0.4 V,
* the pump held off by the fixture), and a switch of 100 ohm then lays 2.15 V on VG from 10 ps
* to 40 ns: C_VG (40 pF) charges in about 20 ns, and the on arms' gates behind R_G (a few ns) and
* the compensation branches (about 9 ns) follow before the pump regulates from there. Released
* at 1 ns, VG fell to 2.136 V as the gates drew their charge from C_VG; released at 15 ns it still
* drooped 3.4 mV over the next 45 ns. VG held in the operating point, by .ic or a source, left the
* doubler's flying plates, refill gates and output well to fA of junction leakage: at ss, 1.62 V,
* -40 C that operating point failed even with itl1 at 1000, and ngspice's transient fallback lost
* the rail's value (iso read VG at 1.21 V).
vvg_pre vg_pre 0 dc 2.15
vvg_pre_on vg_pre_on 0 dc 0 pwl(0 0 10p 1 40n 1 40.01n 0)
svg_pre xdut.xopen.vg vg_pre vg_pre_on 0 vg_pre_switch
.model vg_pre_switch sw vt=0.5 vh=0 ron=100 roff=1e15
