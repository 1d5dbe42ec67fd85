Well diodes solved wrongly by ngspice
=====================================

The kit's p-well to deep n-well and substrate to deep n-well diodes carry rs = 900e-12.
Under the kit's scale of 1e-6, ngspice then solves any node they touch wrongly and gives no
warning. A p-well reverse biased from 0.8 V through 10 kohm sat at 0.655 V with 29 uA
flowing, so the on arm's body rested near 0.55 V and the receive loss read 10.5 dB at
slow_cold. The operating point of a mismatch sample also failed to converge and fell
into ngspice's transient operating point, which did not finish in 5 minutes.

Every bench sets rs to zero on the eight well diodes of the switch core before its
first operating point (benches/trim_search.inc). Area and perimeter stay as drawn, so the
junction capacitance is the kit's (275 fF for the 840 um2 p-well of a series arm).
