* trim pins, set by the trim search
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* probe on the bias test pin
cprobe vbias_test 0 100p

* temperature sensor for the trim search, tied to nothing of the macro
btemp temp_sense 0 v=temper

* With the default gmin of 1e-12 S across every junction, the operating point at ss, 1.62 V,
* -40 C landed the reference in its zero state in the function deck and, after a change of
* the gate rail's filter, in the boost deck; every macro bench uses 1e-15 S
.option gmin=1e-15
