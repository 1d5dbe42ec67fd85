Arm driver leakage
==================

The first body driver's pfet_01v8_lvt pull-up at L = 0.35 um leaked 8.2 uA at fast_hot
with its output low. It is now L = 0.5 um and W = 50 um, still 1.1 kohm at 0.8 V, ss,
-40 C, and leaks about 1 uA at fast_hot.
