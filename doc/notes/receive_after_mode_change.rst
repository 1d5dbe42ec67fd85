Receive loss just after a mode change
=====================================

The function bench reads the receive tone 100 to 140 ns after the change from transmit to
receive. A mode change raises two arm bodies from 0 V to vbody, and vbody then dips and
recovers through R_UP with the diode off. With the wired core, C_BODY of 20 pF and R_UP
of 0.35 x 172 µm (168 kohm in the kit's model at tt), the CI run of commit 941ab98 gave
function 1.815 dB at ss_res_low against 1.764 dB of settled receive loss on il, so the
row failed by 0.015 dB. At slow_cold the reading was 0.11 dB over the settled loss (1.778
against 1.665 dB). The switching bench of that run gave vbody dips of 56 to 89 mV.

C_BODY was doubled to 40 pF (eight 50 x 50 µm MIM units), which halves the dip. R_UP was
first cut to 0.35 x 86 µm (about 85 kohm) to keep vbody's start-up as fast. The CI run of
commit 135c843 then gave 1.779 dB at ss_res_low and 1.714 dB at slow_cold, and vbody dips
of 23 to 49 mV, but at fast_hot (ff, 1.98 V, 85 C) the function bench gave no figure:
during the tones VB sat at 0.810 V against its trimmed 0.772 V. The diode returns R_UP's
current into VB, about 12 µA at 1.98 V with that R_UP, and the bias buffer's output stage
could not sink it.

R_UP is now 0.35 x 118 µm, 115.6 kohm at tt. The CI run of commit aa0dc1d gave function
1.788 dB at ss_res_low and 1.778 dB at slow_cold (il 1.758 and 1.652 dB), VB within 0.14%
of its trimmed value at fast_hot, vbody dips of 24 to 53 mV, and the bias ready 13.8 µs
after the supply at slow_cold (limit 20 µs). The function row keeps only 0.012 dB of margin
at ss_res_low. A bias buffer that sinks more current would let R_UP fall again.
