Forward body bias start-up
==========================

The first body_bias fed vbody through 320 kohm into a 40 pF reservoir. vbody charges
through that resistor alone until the diode conducts, so at slow_cold it settled within
10 mV only 27 us after the supply, past the 20 us start-up row. The start-up bench measured
VB only and missed it, and the function bench's tones at 8 us met a vbody still rising,
which read about 0.5 dB of extra loss in the review's simplified core.

R_UP is now 160 kohm and C_BODY 20 pF. The start-up bench waits for VB within 3% and vbody
within 10 mV, which takes 8.3 us at slow_cold, and the function bench starts its tones at
12 us. The smaller reservoir dips 60 to 141 mV at a mode change and recovers in about a
microsecond. The switching row holds with 18.1 ns at slow_hot and the phase margin with
65.4 degrees at fast_hot, where the buffer's output stage sinks the diode's current
(CI run of commit dc28df2).
