Noosig with a low bias current: calibration, then silence and a 3 mV tone, 100 kHz
* Run with `--at ibias_ua=0.01` for a missing bias, or at the default 10 uA for comparison.
.param nclk=750
.include benches/inc/ip_bench.inc

BTONE tone 0 V = 3m*sin(2*3.14159265359*100k*time)*(time >= 1.02m)

.tran 100n 1.42m
.save v(vdd) v(vref) v(level) v(los) v(ready) v(cal_fault)

.control
run
meas tran vsup find v(vdd) at=1m
let vhalf = vsup/2
meas tran tready when v(ready)=vhalf rise=1
meas tran fault_v find v(cal_fault) at=1.42m
let ready_us = tready*1e6
let fault_high = fault_v gt vhalf

* LOS from READY on, through the silence and the tone
meas tran los_min min v(los) from=$&tready to=1.42m
let los_fell = los_min lt vhalf

meas tran lev_quiet avg v(level) from=0.92m to=1.02m
meas tran ref_quiet avg v(vref) from=0.92m to=1.02m
meas tran lev_tone avg v(level) from=1.32m to=1.42m
meas tran ref_tone avg v(vref) from=1.32m to=1.42m
let quiet_mv = (lev_quiet - ref_quiet)*1000
let tone_mv = (lev_tone - ref_tone)*1000
print ready_us fault_high los_fell quiet_mv tone_mv
.endc
.end
