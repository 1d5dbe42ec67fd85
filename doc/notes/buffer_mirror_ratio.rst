Buffer mirror ratio
===================

A single 2 um finger mirrored from a single 4 um finger gave 19% more current than the
ratio, from the narrow-width effect, and the buffer drew 21 uA. The ibias diode is now two
fingers equal to the mirror's, and the mirrors use L = 4 um (PMOS) and 2 um (NMOS), which
also brought the current's sigma over mismatch from 1.6 to 0.9 uA.
