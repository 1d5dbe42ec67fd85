Reference supply sensitivity
============================

The first bias_ref moved the set voltage by 7% from 1.62 to 1.98 V, because the
weak-inversion NMOS that fed the PTAT share into the sum conducts about 4% more for
0.36 V more drain voltage, even at L = 16 um. The share now enters the sum diode through a
PMOS, and cascodes sit on the core's wide device and on the iref sink. The set voltage
now moves 1.4% to 2.2% over the supply range.
