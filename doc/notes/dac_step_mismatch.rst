DAC step under mismatch
=======================

The step at code 8 reached 3.1% over mismatch samples, past the 2.6% budget, and weights
built from fingers moved the step by 0.25% with the corner while mixed unit geometries
gave a ratio error of two. The DAC now uses one unit geometry (pfet_01v8, 0.8/16 um, in
strong inversion) for the input, the 37-unit base and the binary weights. The step is at
most 2.52% over 100 samples.
