Buffer phase margin with low R_B
================================

The first bias_buffer had a 4 uA tail, a 12 uA output stage and a nulling resistor near
1/gm2. Below a few MHz the R_B branches put their 8 to 12 pF on the output, so the load
reached about 42 pF, the output pole fell near 1 MHz and the phase margin was 42 degrees.
The tail was halved to 2 uA, the output stage raised to 14 uA and the nulling resistor
set to 18 kohm, which brought the margin above 66 degrees over the corners and the input
range of that design.
