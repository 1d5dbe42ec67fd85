Function bench time step
========================

The function bench asked for a 10 ps step over its whole 8.5 us, and ngspice takes the
step as its largest, so the quiet start-up took 800,000 points and 5 minutes. The
transient now has a 1 ns largest step, and trtol = 1 with reltol = 1e-4 keeps about 28
points in each period of the tone once it starts. The tone windows were shortened to
100 ns in each mode. At tt the loss read 0.8725 and 0.9164 dB against 0.8609 and 0.9103 dB from a run with 10 ps steps throughout, and the run takes seconds instead of minutes. The tone measurement refuses windows with
fewer than 8 points a period, which caught the first attempt at 13 points a period with
a loose tolerance.
