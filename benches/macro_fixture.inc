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

* The gate rail's pump is held off in every operating point, and so at the start of every
* transient, by its enable's inverter output tied to VDD through a 1 ohm switch that opens at
* 1 ns. With the pump's enable on, the operating point puts its ring at the unstable balance of
* its five stages: at ss, 1.62 V, -40 C no operating point converged, and ngspice's transient
* fallback left VB at 0.771 V in place of 0.850 V, or the reference in its zero state. With the
* pump held off every corner converges directly. VB and the reference current
* are the same with the pump held off (0.84973 V and 0.9229 uA at that corner on the loss
* bench, both ways).
vpump_hold pump_hold 0 dc 1 pwl(0 1 1n 1 1.001n 0)
spump_hold xdut.xopen.xboost.en_n vdd pump_hold 0 pump_hold_switch
.model pump_hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15
