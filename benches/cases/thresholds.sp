Noosig LOS at a set threshold: silence, 1.6 dB above the deassert point, 4.4 dB below it
* Run with `--at deassert_mv=3` and `--at deassert_mv=20` for the ends of the level range.
.param nclk=750
.include benches/inc/ip_bench.inc

* silence until 1.12 ms, 1.2 x the deassert amplitude until 1.42 ms, then 0.6 x
BTONE tone 0 V = {deassert_mv}*1m*pwl(time, 0,0, 1.12m,0, 1.12m,1.2, 1.42m,1.2, 1.42m,0.6, 1.82m,0.6)
+ * sin(2*3.14159265359*100k*time)

.tran 100n 1.82m
.save v(vdd) v(vref) v(level) v(los) v(ready)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran los_quiet_min min v(los) from=0.8m to=1.12m
meas tran los_above find v(los) at=1.42m
meas tran los_below find v(los) at=1.82m
meas tran lev_quiet avg v(level) from=1.02m to=1.12m
meas tran ref_quiet avg v(vref) from=1.02m to=1.12m
let quiet_mv = (lev_quiet - ref_quiet)*1000
let quiet_los_high = los_quiet_min gt vhalf
let above_los_low = los_above lt vhalf
let below_los_high = los_below gt vhalf
print quiet_mv quiet_los_high above_los_low below_los_high
.endc
.end
