Fully floating body
===================

A body resistor of 1 Mohm, which lets the body float almost completely, raised the insertion
loss by 0.47 dB in the switch core's testbench, because the on arm's body no longer held VB
and its threshold took back the body effect. R_BODY is 10 kohm, which still lets the body
follow the swing at 2.4 GHz and settles within the switching budget.
