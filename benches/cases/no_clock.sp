Noosig without a clock: one CLK pulse while RST_N is low, then none
* The single pulse falls inside reset, so the logic never sees an edge after the release.
.param nclk=1
.include benches/inc/ip_bench.inc

BTONE tone 0 V = 10m*sin(2*3.14159265359*100k*time)

.tran 100n 1.0m
.save v(vdd) v(vref) v(level) v(los) v(ready) v(cal_fault)

.control
run
meas tran vsup find v(vdd) at=0.9m
let vhalf = vsup/2
meas tran ready_v find v(ready) at=1.0m
meas tran los_v find v(los) at=1.0m
meas tran fault_v find v(cal_fault) at=1.0m
meas tran lev avg v(level) from=0.9m to=1.0m
meas tran ref avg v(vref) from=0.9m to=1.0m
let ready_high = ready_v gt vhalf
let los_high = los_v gt vhalf
let fault_high = fault_v gt vhalf
let level_mv = (lev - ref)*1000
print ready_high los_high fault_high level_mv
.endc
.end
