Compression bench stopped at a crossing
=======================================

At ff with res and cap high, 1.62 V, the compression bench stopped during its 15 dBm step
with a time step too small at the on TX arm's body, which swings from -0.5 to 2.2 V with
the tone. Gear integration stopped at the same place. The circuit was not at fault: with
steps of at most 2 ps and reltol = 1e-4, abstol = 1e-13 and vntol = 1e-7 the same run
finished, and the gain moved by less than 0.3 dB up to 18 dBm. The bench now runs with
those settings, which take it from about 80 s to about 180 s a corner.
