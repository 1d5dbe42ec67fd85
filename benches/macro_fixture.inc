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
